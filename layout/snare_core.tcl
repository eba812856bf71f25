# ------------------------------------------------------------------------------
# snare_core.tcl: the drawn core, its parts placed and wired flat
# ------------------------------------------------------------------------------

# ---- floorplan ---------------------------------------------------------------
# distances in um
set core(row_gap)       5.0    ;# supply row to bias row; vdd stack 1.34 um clear of CB1
set core(block_gap)     4.0    ;# between the blocks of the bias row
set core(column)        7.9    ;# vss column along the left edge, its right side
set core(reach)         1.0    ;# pin extension past a block's edge
set core(riser)         0.4    ;# channel risers on met2
set core(track)         0.8    ;# channel tracks on met3
set core(track_space)   0.5
# Supply paths for I3 + I1 at ff_hot against the kit's limits at 90 C: met3 and
# met4 6.8 mA/um, met5 10.17 mA/um, via3 0.48 mA, via4 2.49 mA a cut
set core(vss_tab)       12.0   ;# I3 + I1 58 mA: 12 um met3, 493 via3 to the strap
set core(vss_strap)     8.0    ;# 58 mA: met4 + met5, met3 + met4 under the trunk
set core(vdd_tongue)    28.0   ;# 49 mA: 34 via4 in the row gap
set core(vdd_trunk)     28.0   ;# 49 mA: met5 from CB1 up to the RF chain
set core(vdd_trunk_rf)  12.0   ;# 49 mA: met5 over the RF chain, clear of C_F and R_F
set core(vdd_strap)     8.0    ;# 48 mA: met4 + met5 above the RF chain
set core(vdd_tab)       24.0   ;# 48 mA: met4 down onto R_D3, 75 via4 from the strap
set core(pad_stub)      2.0    ;# inductor pads up to the top edge
set core(out_stub)      4.0    ;# out up to the top edge
set core(out_reach)     2.0    ;# out stub clear of COUT (capm.11)

# channel nets, top track first
set core(channel)       {fb g1 vcas vg1 vg3 d3r iref_mon}
set core(left_exits)    {fb g1 iref_mon}
set core(top_pads)      {d2 d2r d3 doutr dout}
array set riser_width   {fb 2.0 g1 1.0}
array set track_width   {fb 2.5 g1 2.5}
array set pad_width     {d2r 4.0 doutr 12.0 dout 10.0}  ;# I1 on d2r, I3 on doutr and dout

# Port order of ip/snare_core.spice
set core(ports)         {vdd vss rfin fb g1 d2 d2r d3 dout doutr out iref_mon}

# ---- drawing tools -----------------------------------------------------------
# box snapped to 5 nm grid
proc core_paint {layer xa ya xb yb} {
    set values {}
    foreach value [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
            [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]] {
        lappend values [format %.3fum [expr {round($value * 200.0) / 200.0}]]
    }
    box values {*}$values
    paint $layer
}

# Metals from one level to another over a box, vias between, the cuts inset
# to meet every enclosure rule; a via4 box needs 1.44 um on each side
proc core_stack {xa ya xb yb from to} {
    set metals {m1 m2 m3 m4 m5}
    set cuts   {via1 via2 via3 via4}
    set insets {0.06 0.06 0.06 0.13}
    set low  [expr {min([lsearch $metals $from], [lsearch $metals $to])}]
    set high [expr {max([lsearch $metals $from], [lsearch $metals $to])}]
    set left   [expr {min($xa, $xb)}]
    set right  [expr {max($xa, $xb)}]
    set bottom [expr {min($ya, $yb)}]
    set top    [expr {max($ya, $yb)}]
    for {set level $low} {$level <= $high} {incr level} {
        core_paint [lindex $metals $level] $left $bottom $right $top
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [lindex $insets $level]
        core_paint [lindex $cuts $level] [expr {$left + $inset}] [expr {$bottom + $inset}] \
            [expr {$right - $inset}] [expr {$top - $inset}]
    }
}

# part placed upside down
proc core_flipped {call x y edge} {
    cellname create snare_core_part
    load snare_core_part -silent
    set points [{*}$call]
    set height [dict get $points height]
    if {$edge eq "top"} {
        set y [expr {$y - $height}]
    }
    load snare_core -silent
    box values 0 0 0 0
    set top [format %.3f [expr {round(($y + $height) * 200.0) / 200.0}]]
    flatten -doinplace [getcell snare_core_part v child 0 0 parent ${x}um ${top}um]
    select clear
    cellname delete snare_core_part
    set placed [dict create width [dict get $points width] height $height \
        x $x y $y]
    dict for {net point} [dict remove $points width height] {
        lassign $point px py layer
        dict set placed $net [list [expr {$x + $px}] [expr {$y + $height - $py}] $layer]
    }
    return $placed
}

# part placed upright
proc core_upright {call x y} {
    set points [{*}$call]
    return [dict merge $points [dict create x $x y $y]]
}

# ---- tools of the parts ------------------------------------------------------
# Lambdas for rf.tcl and bypass.tcl; they read the caller's x0 and y0 by upvar
set part_grid {{value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}}
set part_rect [list {layer xa ya xb yb} [string map [list GRID $part_grid] {
    upvar 1 x0 x0 y0 y0
    set left   [apply {GRID} [expr {$x0 + min($xa, $xb)}]]
    set right  [apply {GRID} [expr {$x0 + max($xa, $xb)}]]
    set bottom [apply {GRID} [expr {$y0 + min($ya, $yb)}]]
    set top    [apply {GRID} [expr {$y0 + max($ya, $yb)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}]]
set part_device [list {generator parameters x y} [string map [list GRID $part_grid] {
    upvar 1 x0 x0 y0 y0
    set parent [cellname list self]
    set scratch snare_part_device
    cellname create $scratch
    load $scratch
    sky130::${generator}_draw \
        [dict merge [sky130::${generator}_defaults] $parameters]
    select top cell
    set bounds [box values]
    load $parent
    set unit [magic::i2u 1]
    set left   [expr {[lindex $bounds 0] * $unit}]
    set bottom [expr {[lindex $bounds 1] * $unit}]
    set px [apply {GRID} [expr {$x0 + $x}]]
    set py [apply {GRID} [expr {$y0 + $y}]]
    set instance [getcell $scratch child ${left}um ${bottom}um \
        parent ${px}um ${py}um]
    select cell $instance
    flatten -doinplace
    select clear
    cellname delete $scratch
    return [list [expr {([lindex $bounds 2] - [lindex $bounds 0]) * $unit}] \
        [expr {([lindex $bounds 3] - [lindex $bounds 1]) * $unit}]]
}]]

# Every step is caught so that an error exits non-zero with no GDS: batch
# Magic stops at an error and exits 0
if {[catch {
    source $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tcl
    foreach part {bias rf bypass} {
        source layout/parts/$part.tcl
    }
    drc off
    cellname create snare_core
    load snare_core -silent

    # ---- blocks --------------------------------------------------------------
    # supply row, bias row
    set supply [core_upright {snare_bypass 0 0 supply} 0 0]
    set supply_top [dict get $supply height]
    set row_y [expr {$supply_top + $core(row_gap)}]
    set bias_x [expr {$core(column) + $core(block_gap)}]
    set bias [core_flipped {snare_bias 0 0} $bias_x $row_y bottom]
    set channel_y [expr {$row_y + [dict get $bias height]}]
    set group_x [expr {$bias_x + [dict get $bias width] + $core(block_gap)}]
    set group [core_flipped {snare_bypass 0 0 bias} $group_x $channel_y top]

    # channel height, RF chain above
    set widths {}
    foreach net $core(channel) {
        set track($net) [expr {[info exists track_width($net)] ? $track_width($net) : $core(track)}]
        set riser($net) [expr {[info exists riser_width($net)] ? $riser_width($net) : $core(riser)}]
        lappend widths $track($net)
    }
    set tracks_bottom [expr {$channel_y + $core(reach) + 0.6}]
    set tracks_top [expr {$tracks_bottom + [tcl::mathop::+ {*}$widths] \
        + ([llength $widths] - 1) * $core(track_space)}]
    set strap_bottom [expr {$tracks_top + 0.5}]
    set strap_top [expr {$strap_bottom + $core(vss_strap)}]
    set rf_y [expr {$strap_top + $core(reach)}]
    set rf [core_upright [list snare_rf 0 $rf_y] 0 $rf_y]
    set rf_top [expr {$rf_y + [dict get $rf height]}]
    set core_top [expr {$rf_top + 1.0 + $core(vdd_strap) + 0.5}]
    set core_width [expr {max([dict get $supply width], $group_x + [dict get $group width], \
        [dict get $rf width] + $core(out_reach) + $core(out_stub))}]

    # ---- channel -------------------------------------------------------------
    # One met3 track a net, reached on met2 risers. Where risers from above and
    # below overlap in x, the lower pin's track must lie below the upper pin's.
    set pins {}
    foreach net $core(channel) {
        if {[dict exists $rf $net]} {
            lassign [dict get $rf $net] x y layer
            lappend pins [list $net above $x $layer]
        }
        foreach block [list $bias $group] {
            if {[dict exists $block $net]} {
                lassign [dict get $block $net] x y layer
                lappend pins [list $net below $x $layer]
            }
        }
    }
    set over [dict create]
    foreach upper $pins {
        lassign $upper net_a side_a x_a
        if {$side_a ne "above"} continue
        foreach lower $pins {
            lassign $lower net_b side_b x_b
            if {$side_b ne "below" || $net_b eq $net_a} continue
            if {abs($x_a - $x_b) < ($riser($net_a) + $riser($net_b)) / 2.0 + 0.3} {
                dict set over $net_b $net_a 1
            }
        }
    }
    set order {}
    set remaining $core(channel)
    while {[llength $remaining]} {
        set picked ""
        foreach net $remaining {
            set free 1
            foreach other $remaining {
                if {[dict exists $over $net $other]} {
                    set free 0
                }
            }
            if {$free} {
                set picked $net
                break
            }
        }
        if {$picked eq ""} {
            error "channel tracks cannot be ordered: $remaining cross each other"
        }
        lappend order $picked
        set remaining [lsearch -all -inline -not -exact $remaining $picked]
    }

    # Tracks from the top down
    set y $tracks_top
    foreach net $order {
        set track_top($net) $y
        set track_bottom($net) [expr {$y - $track($net)}]
        set y [expr {$track_bottom($net) - $core(track_space)}]
        set span($net) [expr {$net in $core(left_exits) ? [list 0.0 0.0] : {}}]
    }

    # risers and vias onto tracks
    set risers {}
    foreach pin $pins {
        lassign $pin net side x layer
        set half [expr {$riser($net) / 2.0}]
        set left [expr {$x - $half}]
        set right [expr {$x + $half}]
        if {$side eq "above"} {
            set edge $rf_y
            set step [expr {$rf_y - $core(reach)}]
            set far [expr {$step + 0.5}]
            set low $track_bottom($net)
            set high [expr {$layer eq "m2" ? $rf_y : $far}]
        } else {
            set edge $channel_y
            set step [expr {$channel_y + $core(reach)}]
            set far [expr {$step - 0.5}]
            set low [expr {$layer eq "m2" ? $channel_y : $far}]
            set high $track_top($net)
        }
        if {$layer ni {m2 m3 m4}} {
            error "pin $net of a part is on $layer, not on met2, met3 or met4"
        }
        if {$layer ne "m2"} {
            core_paint $layer $left $edge $right $step
            core_stack $left $step $right $far $layer m2
        }
        core_paint m2 $left $low $right $high
        core_stack $left $track_bottom($net) $right $track_top($net) m2 m3
        lappend risers [list $net $left $right $low $high]
        lappend span($net) $left $right
    }
    foreach one $risers {
        lassign $one net left right low high
        foreach other $risers {
            lassign $other net_b left_b right_b low_b high_b
            if {$net_b eq $net || $low_b > $high + 0.3 || $high_b < $low - 0.3} continue
            if {$left_b < $right + 0.3 && $right_b > $left - 0.3} {
                error "channel risers of $net and $net_b are too close at x = $left"
            }
        }
    }
    foreach net $order {
        set ends [lsort -real $span($net)]
        core_paint m3 [lindex $ends 0] $track_bottom($net) [lindex $ends end] $track_top($net)
    }

    # ---- vss -----------------------------------------------------------------
    # I3 + I1 take two ways to the vss port, each wide enough for all of it:
    # down the leg onto the supply row's sheet, and along the strap and column.

    # CB1's top plate
    set plate_left [expr {$bypass_size(supply_tab) + 0.395}]
    set plate_right [expr {$bypass_size(supply_tab) + $bypass_size(supply_width) + 0.005}]
    set trunk_right [expr {$plate_right - 0.5}]
    set trunk_left [expr {$trunk_right - $core(vdd_trunk)}]
    set tongue_left [expr {$trunk_right - $core(vdd_tongue)}]
    set gap_left [expr {$trunk_left - 2.0}]
    set gap_right [expr {$trunk_right + 2.0}]
    lassign [dict get $bias vdd] x y layer
    if {$tongue_left < $plate_left + 0.5 || $x < $plate_left + 1.5 || $x > $plate_right - 1.5} {
        error "CB1's top plate is too narrow for the vdd tongue and the bias block's drop"
    }

    # column to the strap, 58 mA
    core_stack 1.0 0.3 [expr {$core(column) - 1.0}] [expr {$supply_top - 1.0}] m3 m4
    core_stack 0.0 0.3 $core(column) $strap_top m4 m5

    # RF chain's tab, 493 via3
    lassign [dict get $rf vss] x y layer
    set tab_left [expr {$x - $core(vss_tab) / 2.0}]
    set tab_right [expr {$x + $core(vss_tab) / 2.0}]
    set top_metal [expr {$tab_right < $gap_left || $tab_left > $gap_right ? "m5" : "m4"}]
    core_paint $layer $tab_left [expr {$strap_bottom + 0.3}] $tab_right $rf_y
    core_stack $tab_left [expr {$strap_bottom + 0.5}] $tab_right [expr {$strap_top - 0.5}] \
        $layer $top_metal

    # Leg down to the group's left tab, met4 and met5 on the tab's met3 all
    # the way to the row gap: 58 mA, 11.6 um of each
    set leg_left [expr {[dict get $group x] + 0.3}]
    set leg_right [expr {[dict get $group x] + $bypass_size(bias_tab) - 0.1}]
    core_stack [expr {$leg_left + 0.1}] [expr {$supply_top + 0.6}] [expr {$leg_right - 0.3}] \
        [expr {$channel_y - 0.4}] m3 m4
    core_stack $leg_left [expr {$supply_top + 0.5}] $leg_right $strap_top m4 m5

    # Strap
    set strap_end [expr {max($tab_right, $leg_right)}]
    core_paint m4 0.0 $strap_bottom $strap_end $strap_top
    core_stack 0.0 $strap_bottom [expr {min($strap_end, $gap_left)}] $strap_top m4 m5
    if {$strap_end > $gap_right + 2.0} {
        core_stack $gap_right $strap_bottom $strap_end $strap_top m4 m5
    }
    if {$strap_end > $gap_left} {
        core_stack $gap_left $strap_bottom [expr {min($strap_end, $gap_right)}] $strap_top m3 m4
    }

    # Bias block's rail on met2
    lassign [dict get $bias vss] x y layer
    core_paint $layer 1.0 [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    core_stack 1.0 [expr {$y - 0.6}] [expr {$core(column) - 1.0}] [expr {$y + 0.6}] $layer m4

    # group's vss tabs
    set tab $bypass_size(bias_tab)
    foreach left [list 0.0 [expr {[dict get $group width] - $tab}]] {
        set left [expr {[dict get $group x] + $left}]
        core_paint m3 $left [expr {$supply_top - 0.5}] [expr {$left + $tab}] \
            [expr {[dict get $group y] + 0.5}]
    }

    # ---- vdd -----------------------------------------------------------------
    # The RF chain's trunk starts from a met4 tongue of CB1's plate in the row
    # gap, because via4 may not sit on the plate's contact.

    # Bias block's drop
    lassign [dict get $bias vdd] x y layer
    set stack_top [expr {$row_y - 1.5}]
    set stack_bottom [expr {$row_y - 3.0}]
    core_paint $layer [expr {$x - 0.3}] $stack_bottom [expr {$x + 0.3}] $row_y
    core_stack [expr {$x - 0.6}] $stack_bottom [expr {$x + 0.6}] $stack_top $layer m4
    core_paint m4 [expr {$x - 1.0}] [expr {$supply_top - 5.0}] [expr {$x + 1.0}] $stack_top

    # tongue, trunk and strap
    lassign [dict get $rf vdd] x y layer
    core_paint m4 $tongue_left [expr {$supply_top - 5.0}] $trunk_right [expr {$row_y - 0.5}]
    core_stack $tongue_left [expr {$supply_top + 0.6}] $trunk_right [expr {$row_y - 0.8}] m4 m5
    set strap_low [expr {$rf_top + 1.0}]
    set strap_high [expr {$strap_low + $core(vdd_strap)}]
    core_paint m5 $trunk_left [expr {$supply_top + 0.6}] $trunk_right $rf_y
    core_paint m5 [expr {$trunk_right - $core(vdd_trunk_rf)}] $rf_y $trunk_right $strap_high
    set tab_left [expr {$x - $core(vdd_tab) / 2.0}]
    set tab_right [expr {$x + $core(vdd_tab) / 2.0}]
    core_paint $layer $tab_left $rf_top $tab_right $strap_high
    core_stack $tab_left [expr {$strap_low + 0.3}] $tab_right [expr {$strap_high - 0.3}] \
        $layer m5
    core_stack [expr {min($trunk_right - $core(vdd_trunk_rf), $tab_left)}] $strap_low \
        [expr {max($trunk_right, $tab_right)}] $strap_high m4 m5

    # ---- pads at the core's edges --------------------------------------------
    # pads to the top edge
    set labels [dict create]
    foreach net $core(top_pads) {
        lassign [dict get $rf $net] x y layer
        set half [expr {([info exists pad_width($net)] ? $pad_width($net) : $core(pad_stub)) / 2.0}]
        core_paint $layer [expr {$x - $half}] $rf_top [expr {$x + $half}] [expr {$rf_top + 1.0}]
        core_stack [expr {$x - $half}] [expr {$rf_top + 0.3}] [expr {$x + $half}] \
            [expr {$rf_top + 1.0}] $layer m3
        core_paint m3 [expr {$x - $half}] [expr {$rf_top + 0.3}] [expr {$x + $half}] $core_top
        dict set labels $net [list $x [expr {$core_top - 0.2}] m3]
    }
    lassign [dict get $rf out] x y layer
    set half [expr {$core(out_stub) / 2.0}]
    set stub_right [expr {$x + $core(out_reach) + $core(out_stub)}]
    core_paint $layer $x [expr {$y - $half}] $stub_right [expr {$y + $half}]
    core_paint $layer [expr {$stub_right - $core(out_stub)}] [expr {$y - $half}] \
        $stub_right $core_top
    dict set labels out [list [expr {$stub_right - $half}] [expr {$core_top - 0.2}] $layer]
    lassign [dict get $rf rfin] x y layer
    dict set labels rfin [list [expr {$x + 0.2}] $y $layer]
    foreach net $core(left_exits) {
        dict set labels $net [list 0.2 [expr {($track_bottom($net) + $track_top($net)) / 2.0}] m3]
    }
    foreach net {vdd vss} {
        lassign [dict get $supply $net] x y layer
        dict set labels $net [list $x $y $layer]
    }

    # ---- ports ---------------------------------------------------------------
    foreach net $core(ports) {
        lassign [dict get $labels $net] x y layer
        set x [format %.3f [expr {round($x * 200.0) / 200.0}]]
        set y [format %.3f [expr {round($y * 200.0) / 200.0}]]
        box values ${x}um ${y}um ${x}um ${y}um
        label $net c $layer
        port make
    }
    puts "snare_core: [format %.2f $core_width] x [format %.2f $core_top] um, tracks $order"

    file mkdir build/gds
    gds write build/gds/snare_core.gds
} message]} {
    puts stderr "snare_core.tcl: $message"
    exit 1
}
quit -noprompt
