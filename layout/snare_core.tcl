# ------------------------------------------------------------------------------
# snare_core.tcl: the drawn core, its parts placed and wired flat
# ------------------------------------------------------------------------------

# ---- floorplan ---------------------------------------------------------------
# distances in um
set core(row_gap)       6.0    ;# supply row to bias row, the vdd bar between
set core(block_gap)     4.0    ;# between the blocks of the bias row
set core(column)        7.9    ;# vss column along the left edge, its right side
set core(track)         0.8    ;# channel tracks on met3
set core(track_space)   0.5
set core(out_reach)     2.0    ;# out stub clear of COUT (capm.11)
set core(out_stub)      4.0    ;# out up to the top edge

# Supply paths for I3 + I1 at the hot fast corners (51 mA and 10 mA) against
# the kit's limits at 90 C: met3 and met4 6.8 mA/um, met5 10.17 mA/um, via3
# 0.48 mA and via4 2.49 mA a cut
set core(vss_strap)     8.0    ;# 61 mA: met4 + met5 under the RF chain, met3 + met4 at the trunk
set core(vdd_tongue)    28.0   ;# 61 mA: met4 off CB1's plate, 36 via4 in the row gap
set core(vdd_trunk)     28.0   ;# 61 mA: met5 from the row gap up to the RF chain
set core(vdd_trunk_rf)  8.0    ;# 61 mA: met5 over the driver, clear of C_F
set core(vdd_strap)     8.0    ;# 61 mA: met4 + met5 above the RF chain
set core(strap_clear)   1.0    ;# RF chain to the vdd strap

# Channel tracks from the top down, on met3. Risers from the RF chain come
# down on met2 and those from the bias row go up on met4, so that the two
# sides never meet and the tracks may take any order. fb, g1, iref_mon and
# pd leave at the left edge.
set core(tracks)        {fb g1 iref_mon pd vg1 vcas vcasr vg3 vcas3 vcas3r}
set core(left_exits)    {fb g1 iref_mon pd}
set core(riser_above)   0.4    ;# met2
set core(riser_below)   0.6    ;# met4, wide enough for via3 cuts at both ends
array set track_width   {fb 2.5 g1 2.5}
array set riser_width   {fb 2.0 g1 1.0}

# Port order of ip/snare_core.spice
set core(ports)         {vdd vss rfin fb g1 d2 d3 dout out iref_mon pd}
set core(probes)        {vg1 vg3 vcas vcas3}

# ---- drawing tools -----------------------------------------------------------
# Parts draw in their own um; place sets the origin that rect adds.
set origin {0.0 0.0}

# 5 nm grid
proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer xa ya xb yb} {
    lassign $::origin ox oy
    box values [on_grid [expr {$ox + min($xa, $xb)}]]um [on_grid [expr {$oy + min($ya, $yb)}]]um \
        [on_grid [expr {$ox + max($xa, $xb)}]]um [on_grid [expr {$oy + max($ya, $yb)}]]um
    paint $layer
}

# Metals from one level to another over a box, vias between, the cuts inset
# to meet every enclosure rule; a via4 box needs 1.44 um on each side
proc stack {xa ya xb yb from to} {
    set metals {m1 m2 m3 m4 m5}
    set cuts   {via1 via2 via3 via4}
    set insets {0.06 0.06 0.06 0.13}
    set low  [expr {min([lsearch $metals $from], [lsearch $metals $to])}]
    set high [expr {max([lsearch $metals $from], [lsearch $metals $to])}]
    for {set level $low} {$level <= $high} {incr level} {
        rect [lindex $metals $level] $xa $ya $xb $yb
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [lindex $insets $level]
        rect [lindex $cuts $level] [expr {min($xa, $xb) + $inset}] [expr {min($ya, $yb) + $inset}] \
            [expr {max($xa, $xb) - $inset}] [expr {max($ya, $yb) - $inset}]
    }
}

# Kit device, its centre at (x, y), or its lower-left corner with anchor
# corner; returns its width and height. Devices of equal parameters share one
# scratch cell.
set scratch_cells [dict create]
proc device {generator parameters x y {anchor center}} {
    global scratch_cells
    set key [list $generator $parameters]
    set parent [cellname list self]
    if {![dict exists $scratch_cells $key]} {
        set scratch snare_scratch_[dict size $scratch_cells]
        cellname create $scratch
        load $scratch -silent
        box values 0 0 0 0
        sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
        select top cell
        set unit [magic::i2u 1]
        set bounds [lmap value [box values] {expr {$value * $unit}}]
        load $parent -silent
        dict set scratch_cells $key [list $scratch $bounds]
    }
    lassign [dict get $scratch_cells $key] scratch bounds
    lassign $bounds left bottom right top
    lassign $::origin ox oy
    set from [expr {$anchor eq "corner" ? [list $left $bottom] : {0 0}}]
    box values 0 0 0 0
    flatten -doinplace [getcell $scratch child [lindex $from 0]um [lindex $from 1]um \
        parent [on_grid [expr {$ox + $x}]]um [on_grid [expr {$oy + $y}]]um]
    select clear
    return [list [expr {$right - $left}] [expr {$top - $bottom}]]
}

# Part drawn with its lower-left corner at (x, y); its points move there
proc place {call x y} {
    set ::origin [list $x $y]
    set points [{*}$call]
    set ::origin {0.0 0.0}
    set placed [dict create x $x y $y]
    dict for {net point} $points {
        if {$net in {width height}} {
            dict set placed $net $point
            continue
        }
        set rest [lassign $point px py]
        dict set placed $net [list [expr {$x + $px}] [expr {$y + $py}] {*}$rest]
    }
    return $placed
}

# Part placed upside down, its top edge at y
proc place_flipped {call x y} {
    cellname create snare_core_part
    load snare_core_part -silent
    set points [{*}$call]
    set height [dict get $points height]
    load snare_core -silent
    box values 0 0 0 0
    flatten -doinplace [getcell snare_core_part v child 0 0 parent ${x}um [on_grid $y]um]
    select clear
    cellname delete snare_core_part
    set placed [dict create x $x y [expr {$y - $height}]]
    dict for {net point} $points {
        if {$net in {width height}} {
            dict set placed $net $point
            continue
        }
        set rest [lassign $point px py]
        dict set placed $net [list [expr {$x + $px}] [expr {$y - $py}] {*}$rest]
    }
    return $placed
}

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
    # Supply row along the lower edge; bias block and the bias lines' bypass
    # above it, the channel, then the RF chain
    set supply [place {snare_bypass supply} 0.0 0.0]
    set supply_top [dict get $supply height]
    set row_y [expr {$supply_top + $core(row_gap)}]
    set bias_x [expr {$core(column) + $core(block_gap)}]
    set bias [place snare_bias $bias_x $row_y]
    set channel_y [expr {$row_y + [dict get $bias height]}]
    set group_x [expr {$bias_x + [dict get $bias width] + $core(block_gap)}]
    set group [place_flipped {snare_bypass bias} $group_x $channel_y]

    # channel height, vss strap, RF chain above
    set tracks_bottom [expr {$channel_y + 1.6}]
    set y $tracks_bottom
    foreach net [lreverse $core(tracks)] {
        set width [expr {[info exists track_width($net)] ? $track_width($net) : $core(track)}]
        set track($net) [list $y [expr {$y + $width}]]
        set y [expr {$y + $width + $core(track_space)}]
    }
    set tracks_top [expr {$y - $core(track_space)}]
    set strap_bottom [expr {$tracks_top + 0.5}]
    set strap_top [expr {$strap_bottom + $core(vss_strap)}]
    set rf_y [expr {$strap_top + 1.0}]
    set rf [place snare_rf 0.0 $rf_y]
    set rf_top [expr {$rf_y + [dict get $rf height]}]
    set vdd_low [expr {$rf_top + $core(strap_clear)}]
    set vdd_high [expr {$vdd_low + $core(vdd_strap)}]
    set core_top [expr {$vdd_high + 0.5}]
    set core_width [expr {max([dict get $supply width], $group_x + [dict get $group width], \
        [dict get $rf width] + $core(out_reach) + $core(out_stub))}]

    # ---- channel -------------------------------------------------------------
    # One track a net. Below, met4 starts 0.4 um over the edge: the group's
    # plates bring met4 up to its bars, and Magic takes them as unrelated
    # metal (met4.5b).
    set risers {}
    foreach net $core(tracks) {
        lassign $track($net) low high
        set span [expr {$net in $core(left_exits) ? [list 0.0] : {}}]
        foreach block [list $rf $bias $group] side {above below below} {
            if {![dict exists $block $net]} continue
            lassign [dict get $block $net] x y layer
            if {$side eq "above"} {
                set width [expr {[info exists riser_width($net)] ? $riser_width($net) : $core(riser_above)}]
                set left [expr {$x - $width / 2.0}]
                set right [expr {$x + $width / 2.0}]
                if {$layer ne "m2"} {
                    error "pin $net of the RF chain is on $layer, not on met2"
                }
                rect m2 $left $low $right $rf_y
                stack $left $low $right $high m2 m3
                lappend risers [list m2 $net $left $right $low $rf_y]
            } else {
                if {$layer ne "m3"} {
                    error "pin $net of the bias row is on $layer, not on met3"
                }
                set left [expr {$x - $core(riser_below) / 2.0}]
                set right [expr {$x + $core(riser_below) / 2.0}]
                rect m3 $left $channel_y $right [expr {$channel_y + 1.0}]
                stack $left [expr {$channel_y + 0.4}] $right [expr {$channel_y + 1.0}] m3 m4
                rect m4 $left [expr {$channel_y + 0.4}] $right $high
                stack $left $low $right $high m3 m4
                lappend risers [list m4 $net $left $right [expr {$channel_y + 0.4}] $high]
            }
            lappend span $left $right
        }
        set ends [lsort -real $span]
        rect m3 [lindex $ends 0] $low [lindex $ends end] $high
    }

    # risers of two nets on one layer must not meet
    foreach one $risers {
        lassign $one layer net left right low high
        foreach other $risers {
            lassign $other layer_b net_b left_b right_b low_b high_b
            if {$layer_b ne $layer || $net_b eq $net} continue
            if {$low_b < $high + 0.3 && $high_b > $low - 0.3 \
                    && $left_b < $right + 0.3 && $right_b > $left - 0.3} {
                error "channel risers of $net and $net_b meet at x = $left"
            }
        }
    }

    # ---- vss -----------------------------------------------------------------
    # I3 + I1 take two ways to the vss port, each wide enough for all of it:
    # along the strap and the column at the left edge, and down the leg on
    # the group's left tab onto the supply row's sheet.

    # CB1's top plate, the vdd trunk right of C_F, and the gap in the strap's
    # met5 where the trunk rises
    set plate_left [expr {$bypass_size(supply_tab) + 0.395}]
    set plate_right [expr {$bypass_size(supply_tab) + $bypass_size(supply_width) + 0.005}]
    set tongue_right [expr {$plate_right - 0.5}]
    set tongue_left [expr {$tongue_right - $core(vdd_tongue)}]
    lassign [dict get $rf cf_edge] cf_right
    set trunk_right [expr {max($tongue_right, $cf_right + 1.0 + $core(vdd_trunk_rf))}]
    set trunk_left [expr {$trunk_right - $core(vdd_trunk)}]
    set gap_left [expr {$trunk_left - 2.0}]
    set gap_right [expr {$trunk_right + 2.0}]
    lassign [dict get $bias vdd] x y layer
    if {$tongue_left < $plate_left + 0.5} {
        error "CB1's top plate is too narrow for the vdd tongue"
    }
    if {$x < $tongue_left + 1.0 || $x > $trunk_right - 1.0} {
        error "the bias block's vdd drop misses the vdd bar in the row gap"
    }
    if {$gap_right > [dict get $group x] - 1.0} {
        error "the vdd trunk right of C_F reaches the group's vss leg"
    }

    # column to the strap
    stack 1.0 0.3 [expr {$core(column) - 1.0}] [expr {$supply_top - 1.0}] m3 m4
    stack 0.0 0.3 $core(column) $strap_top m4 m5

    # RF chain's tab onto the strap
    lassign [dict get $rf vss] x y layer
    set tab_left [expr {$x - $rf_size(vss_tab) / 2.0}]
    set tab_right [expr {$x + $rf_size(vss_tab) / 2.0}]
    set top_metal [expr {$tab_right < $gap_left || $tab_left > $gap_right ? "m5" : "m4"}]
    rect m3 $tab_left [expr {$strap_bottom + 0.3}] $tab_right $rf_y
    stack $tab_left [expr {$strap_bottom + 0.5}] $tab_right [expr {$strap_top - 0.5}] m3 $top_metal

    # Leg down the group's left tab: met4 and met5 on the tab's met3 all the
    # way to the row gap
    set leg_left [expr {[dict get $group x] + 0.3}]
    set leg_right [expr {[dict get $group x] + $bypass_size(bias_tab) - 0.1}]
    stack [expr {$leg_left + 0.1}] [expr {$supply_top + 0.6}] [expr {$leg_right - 0.3}] \
        [expr {$channel_y - 0.4}] m3 m4
    stack $leg_left [expr {$supply_top + 0.5}] $leg_right $strap_top m4 m5

    # R_SH's column onto the strap
    lassign [dict get $rf vss_shunt] x y layer width
    set shunt_left [expr {$x - $width / 2.0}]
    set shunt_right [expr {$x + $width / 2.0}]
    rect m3 $shunt_left [expr {$strap_bottom + 0.3}] $shunt_right $rf_y
    stack $shunt_left [expr {$strap_bottom + 0.5}] $shunt_right [expr {$strap_top - 0.5}] m3 m4

    # strap, met3 and met4 where the trunk crosses
    set strap_end [expr {max($tab_right, $leg_right, $shunt_right)}]
    rect m4 0.0 $strap_bottom $strap_end $strap_top
    stack 0.0 $strap_bottom [expr {min($strap_end, $gap_left)}] $strap_top m4 m5
    if {$strap_end > $gap_right + 2.0} {
        stack $gap_right $strap_bottom $strap_end $strap_top m4 m5
    }
    if {$strap_end > $gap_left} {
        stack $gap_left $strap_bottom [expr {min($strap_end, $gap_right)}] $strap_top m3 m4
    }

    # bias block's rail to the column
    lassign [dict get $bias vss] x y layer
    rect $layer 1.0 [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    stack 1.0 [expr {$y - 0.6}] [expr {$core(column) - 1.0}] [expr {$y + 0.6}] $layer m4

    # group's vss tabs down to the supply row's sheet
    set tab $bypass_size(bias_tab)
    foreach left [list 0.0 [expr {[dict get $group width] - $tab}]] {
        set left [expr {[dict get $group x] + $left}]
        rect m3 $left [expr {$supply_top - 0.5}] [expr {$left + $tab}] [expr {[dict get $group y] + 0.5}]
    }

    # ---- vdd -----------------------------------------------------------------
    # The RF chain's trunk starts from a met4 tongue of CB1's plate in the row
    # gap, because via4 may not sit on the plate's contact. C_F puts the trunk
    # right of the plate: 4.6 um of met4 and met5 along the row gap carry
    # 78 mA. Over the RF chain the trunk narrows to its right edge.

    # bias block's drop onto the row gap's bar
    lassign [dict get $bias vdd] x y layer
    set stack_top [expr {$row_y - 1.5}]
    set stack_bottom [expr {$row_y - 3.0}]
    rect $layer [expr {$x - 0.3}] $stack_bottom [expr {$x + 0.3}] $row_y
    stack [expr {$x - 0.6}] $stack_bottom [expr {$x + 0.6}] $stack_top $layer m4

    # tongue on the plate, met4 and met5 along the row gap to the trunk
    rect m4 $tongue_left [expr {$supply_top - 5.0}] $tongue_right [expr {$row_y - 0.5}]
    stack $tongue_left [expr {$supply_top + 0.6}] $trunk_right [expr {$row_y - 0.8}] m4 m5
    rect m5 $trunk_left [expr {$supply_top + 0.6}] $trunk_right $rf_y
    set trunk_rf [expr {$trunk_right - $core(vdd_trunk_rf)}]
    rect m5 $trunk_rf $rf_y $trunk_right $vdd_high

    # strap over the RF chain from the trunk to both vdd pins, the pins
    # stacked onto it
    set strap_left $trunk_rf
    set strap_right $trunk_right
    foreach pin {vdd_l2 vdd_ld3} {
        lassign [dict get $rf $pin] x y layer width
        set left [expr {$x - $width / 2.0}]
        set right [expr {$x + $width / 2.0}]
        rect m3 $left $rf_top $right $core_top
        stack $left [expr {$vdd_low + 0.3}] $right [expr {$vdd_high - 0.3}] m3 m5
        set strap_left [expr {min($strap_left, $left)}]
        set strap_right [expr {max($strap_right, $right)}]
    }
    stack $strap_left $vdd_low $strap_right $vdd_high m4 m5

    # ---- pins at the core's edges --------------------------------------------
    # pads to the upper edge under the strap
    set labels [dict create]
    foreach net {d2 d3 dout} {
        lassign [dict get $rf $net] x y layer width
        rect m3 [expr {$x - $width / 2.0}] $rf_top [expr {$x + $width / 2.0}] $core_top
        dict set labels $net [list $x [expr {$core_top - 0.2}] m3]
    }
    foreach pin {vdd_l2 vdd_ld3} {
        lassign [dict get $rf $pin] x y layer width
        dict set labels $pin [list $x [expr {$core_top - 0.2}] m3]
    }

    # out: right of COUT and up to the upper edge
    lassign [dict get $rf out] x y layer
    set half [expr {$core(out_stub) / 2.0}]
    set stub_right [expr {$x + $core(out_reach) + $core(out_stub)}]
    rect $layer $x [expr {$y - $half}] $stub_right [expr {$y + $half}]
    rect $layer [expr {$stub_right - $core(out_stub)}] [expr {$y - $half}] $stub_right $core_top
    dict set labels out [list [expr {$stub_right - $half}] [expr {$core_top - 0.2}] $layer]
    lassign [dict get $rf rfin] x y layer
    dict set labels rfin [list [expr {$x + 0.2}] $y $layer]
    foreach net $core(left_exits) {
        lassign $track($net) low high
        dict set labels $net [list 0.2 [expr {($low + $high) / 2.0}] m3]
    }
    foreach net {vdd vss} {
        lassign [dict get $supply $net] x y layer
        dict set labels $net [list $x $y $layer]
    }

    # ---- ports ---------------------------------------------------------------
    # vdd has three pins: the supply row's, and those beside L2's and LD3's pads
    foreach net [concat $core(ports) vdd_l2 vdd_ld3] {
        lassign [dict get $labels $net] x y layer
        box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
        label [expr {$net in {vdd_l2 vdd_ld3} ? "vdd" : $net}] c $layer
        port make
    }

    # Probe labels on the bias lines, no ports: a bench reads these nets by
    # name in the extraction, also of a faulty layout
    foreach net $core(probes) {
        lassign $track($net) low high
        lassign [dict get $bias $net] x
        box values [on_grid $x]um [on_grid [expr {($low + $high) / 2.0}]]um \
            [on_grid $x]um [on_grid [expr {($low + $high) / 2.0}]]um
        label $net c m3
    }

    dict for {key scratch} $scratch_cells {
        cellname delete [lindex $scratch 0]
    }
    puts "snare_core: [format %.2f $core_width] x [format %.2f $core_top] um"
    file mkdir build/gds
    gds write build/gds/snare_core.gds
} message]} {
    puts stderr "snare_core.tcl: $message"
    exit 1
}
quit -noprompt
