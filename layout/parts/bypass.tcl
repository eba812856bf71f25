# ------------------------------------------------------------------------------
# bypass.tcl: supply and bias-line bypass of snare_core, drawn flat
# ------------------------------------------------------------------------------

# ---- device sizes ------------------------------------------------------------
# One plate stands for each 10 pF or 4 pF, since LVS compares a MIM's total area
# only. The kit's generator draws plates over 30 um; the limit is its dialog's.
set bypass_size(supply_width)      46.6   ;# 5000 um^2 a plate, 8 units of 25 x 25 um
set bypass_size(supply_length)     107.3
set bypass_size(supply_direct)     1      ;# xcb1 on vdd, 10 pF
set bypass_size(supply_damped)     7      ;# xcb2 on vddq, 70 pF
set bypass_size(damping_length)    0.55   ;# xrq unit 103 ohm; Magic flags l = 0.5
set bypass_size(damping_units)     15     ;# rows, under a plate's height
set bypass_size(damping_columns)   2      ;# side by side, 30 units in parallel, 3.4 ohm
set bypass_size(bias_width)        44.6   ;# xcbg1, xcbc, xcbg3, xcbc3: 4 pF a plate
set bypass_size(bias_length)       44.6
set bypass_size(bias_nets)         {vg1 vcas vg3 vcas3}
set bypass_size(supply_strap)      8.0    ;# vdd, vddq and vss bars on metal3
set bypass_size(bias_strap)        3.0
set bypass_size(supply_tab)        8.0    ;# vss end tabs on metal3, met4 and met5 from the core
set bypass_size(bias_tab)          12.0   ;# I3 + I1 61 mA at ff_hot: 12 um met3
set bypass_size(gap)               2.0    ;# between plates

# ---- block -------------------------------------------------------------------
proc snare_bypass {group} {
    global bypass_size
    foreach key [array names bypass_size] {
        set $key $bypass_size($key)
    }
    set ports [dict create]

    # ---- row of items --------------------------------------------------------
    if {$group eq "supply"} {
        set mim_width $supply_width
        set mim_length $supply_length
        set strap $supply_strap
        set tab $supply_tab
        set items [concat [lrepeat $supply_direct vdd] damping \
            [lrepeat $supply_damped vddq]]
        set outgoing {vdd vss}
    } elseif {$group eq "bias"} {
        set mim_width $bias_width
        set mim_length $bias_length
        set strap $bias_strap
        set tab $bias_tab
        set items $bias_nets
        set outgoing [concat $bias_nets vss]
    } else {
        error "snare_bypass: group is supply or bias, not $group"
    }

    # MIM unit frame
    set unit_width [expr {$mim_width + 1.86}]
    set unit_height [expr {$mim_length + 0.4}]
    set plate_bottom [expr {$strap + 1.4}]
    set plate_top [expr {$plate_bottom + $unit_height}]
    set sheet_top $plate_top

    # ---- MIM units and the damping column ------------------------------------
    # bars 1.4 um inside their units' plates (capm.11)
    set column_pitch 6.21
    set spread [expr {($damping_columns - 1) * $column_pitch}]
    set slot [expr {9.39 + $spread}]
    set x $tab
    set bars {}
    set joins {}
    foreach item $items {
        if {$item eq "damping"} {
            set column [device sky130_fd_pr__res_high_po_5p73 \
                [list l $damping_length m $damping_units nx $damping_columns viagt 100] \
                [expr {$x + 1.0}] $plate_bottom corner]
            set pitch [expr {$damping_length + 4.68}]
            set half [expr {$damping_units * $pitch / 2.0 + 0.515}]
            if {abs([lindex $column 0] - 7.39 - $spread) > 0.01 \
                    || abs([lindex $column 1] - 2.0 * $half - 0.11) > 0.01} {
                error "snare_bypass: xrq column is $column, expected [expr {7.39 + $spread}] x [expr {2.0 * $half + 0.11}]"
            }
            set left [expr {$x + 1.0 + 3.695}]
            set right [expr {$left + $spread}]
            set center [expr {$plate_bottom + 0.055 + $half}]

            # Heads of a row joined on met1, lower ones to vdd at the left,
            # upper ones to vddq at the right
            for {set i 0} {$i < $damping_units} {incr i} {
                set unit_center [expr {$center + ($i - ($damping_units - 1) / 2.0) * $pitch}]
                set low_top [expr {$unit_center - $damping_length / 2.0 + 0.025}]
                set high_bottom [expr {$unit_center + $damping_length / 2.0 - 0.025}]
                rect m1 $left [expr {$low_top - 1.975}] $right [expr {$low_top - 0.07}]
                rect m1 $left [expr {$high_bottom + 0.07}] $right [expr {$high_bottom + 1.975}]
                rect via1 [expr {$left - 2.8}] [expr {$low_top - 1.945}] \
                    [expr {$left - 0.9}] [expr {$low_top - 0.1}]
                rect via1 [expr {$right + 0.9}] [expr {$high_bottom + 0.1}] \
                    [expr {$right + 2.8}] [expr {$high_bottom + 1.945}]
            }
            rect m2 [expr {$left - 2.8}] 0.5 [expr {$left - 0.9}] $low_top
            rect m2 [expr {$right + 0.9}] 0.5 [expr {$right + 2.8}] \
                [expr {$high_bottom + 2.045}]
            rect via2 [expr {$left - 2.8}] 0.5 [expr {$left - 0.9}] \
                [expr {$strap - 0.5}]
            rect via2 [expr {$right + 0.9}] 0.5 [expr {$right + 2.8}] \
                [expr {$strap - 0.5}]
            lappend bars vdd [expr {$left - 3.1}] [expr {$left - 0.6}]
            lappend bars vddq [expr {$right + 0.6}] [expr {$right + 3.1}]

            # guard ring to the sheet
            set ring [expr {$center + $half}]
            rect via1 [expr {$left - 3.0}] [expr {$ring - 0.255}] \
                [expr {$right + 3.0}] [expr {$ring + 0.1}]
            rect m2 [expr {$left - 3.0}] [expr {$ring - 0.255}] \
                [expr {$right + 3.0}] [expr {$ring + 0.9}]
            rect via2 [expr {$left - 3.0}] [expr {$ring + 0.3}] \
                [expr {$right + 3.0}] [expr {$ring + 0.9}]
            set sheet_top [expr {max($sheet_top, $ring + 1.5)}]
            lappend joins [expr {$x - $gap}] [expr {$x + $slot}]
            set x [expr {$x + $slot + $gap}]
            continue
        }

        set drawn [device sky130_fd_pr__cap_mim_m3_1 \
            [list w $mim_width l $mim_length] $x $plate_bottom corner]
        if {abs([lindex $drawn 0] - $unit_width) > 0.01 \
                || abs([lindex $drawn 1] - $unit_height) > 0.01} {
            error "snare_bypass: MIM is $drawn, expected $unit_width x $unit_height"
        }
        set cap_left [expr {$x + 0.2}]
        set cap_right [expr {$cap_left + $mim_width}]
        set cap_bottom [expr {$plate_bottom + 0.2}]

        # top plate to the bar
        rect m4 [expr {$cap_left + 0.195}] 0.3 \
            [expr {$cap_right - 0.195}] [expr {$cap_bottom + 1.0}]
        rect via3 [expr {$cap_left + 1.6}] 0.4 \
            [expr {$cap_right - 0.5}] [expr {$strap - 0.4}]
        lappend bars $item [expr {$x + 1.4}] [expr {$x + $unit_width - 1.4}]
        lappend joins [expr {$x - $gap}] $x
        set x [expr {$x + $unit_width + $gap}]
    }
    set right [expr {$x - $gap}]
    set width [expr {$right + $tab}]

    # ---- vss sheet and end tabs ----------------------------------------------
    foreach {left end} [lrange $joins 2 end] {
        rect m3 $left $plate_bottom $end $sheet_top
    }
    rect m3 0 0 $tab $plate_top
    rect m3 $right 0 $width $plate_top

    # substrate taps under the tabs
    foreach left [list 0.5 [expr {$right + 0.5}]] {
        set end [expr {$left + $tab - 1.0}]
        set y $plate_bottom
        rect psd $left $y $end [expr {$y + 1.0}]
        rect psc [expr {$left + 0.12}] [expr {$y + 0.12}] \
            [expr {$end - 0.12}] [expr {$y + 0.88}]
        rect li $left $y $end [expr {$y + 2.3}]
        rect m1 $left [expr {$y + 1.3}] $end [expr {$y + 3.4}]
        rect m2 $left [expr {$y + 2.4}] $end [expr {$y + 4.5}]
        set left [expr {$left + 0.15}]
        set end [expr {$end - 0.15}]
        rect mcon $left [expr {$y + 1.45}] $end [expr {$y + 2.15}]
        rect via1 $left [expr {$y + 2.55}] $end [expr {$y + 3.25}]
        rect via2 $left [expr {$y + 3.65}] $end [expr {$y + 4.35}]
    }
    dict set ports vss [list [expr {$tab / 2.0}] 0.2 m3]

    # ---- bars along the lower edge -------------------------------------------
    # one bar a run
    set runs {}
    foreach {net left end} $bars {
        if {[llength $runs] && [lindex $runs end-2] eq $net} {
            lset runs end $end
        } else {
            lappend runs $net $left $end
        }
    }
    foreach {net left end} $runs {
        rect m3 $left 0 $end $strap
        if {$net in $outgoing && ![dict exists $ports $net]} {
            dict set ports $net [list [expr {($left + $end) / 2.0}] 0.2 m3]
        }
    }

    dict set ports width $width
    dict set ports height [expr {max($plate_top, $sheet_top)}]
    return $ports
}
