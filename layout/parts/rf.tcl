# ------------------------------------------------------------------------------
# rf.tcl: RF chain of snare_core, drawn flat
# ------------------------------------------------------------------------------

# ---- device sizes ------------------------------------------------------------
# MOS in fingers of finger_width x finger_length; MIM as unit width, length,
# units and columns; res_high_po as length and units in parallel. R_F, R_GS,
# R_D and R_LD are 5.73 um wide, the two bias feeds 0.69 um and R_SH 1.41 um
# (the kit's 5p73, 0p69 and 1p41 generators).
set rf_size(finger_width)     2.0              ;# equal to the replica unit
set rf_size(finger_length)    0.15
set rf_size(m1_fingers)       74               ;# I1 5.9 mA at 80 uA a finger
set rf_size(m2_fingers)       74               ;# cascode, same as M1
set rf_size(m3_fingers)       256              ;# I3 28.7 mA at 112 uA a finger
set rf_size(m4_fingers)       256              ;# cascode, same as M3
set rf_size(m1u_fingers)      1                ;# M1u, the unit of M1
set rf_size(m3u_fingers)      1                ;# M3u, the unit of M3
set rf_size(cin)              {30.0 30.0 4 2}  ;# CIN 7.3 pF
set rf_size(cf)               {24.3 24.3 4 2}  ;# C_F 4.8 pF in the feedback
set rf_size(cint)             {13.8 13.8 4 2}  ;# CINT 1.56 pF
set rf_size(cout)             {30.0 30.0 5 3}  ;# COUT 9.1 pF; three columns keep the chain low
set rf_size(rf)               {1.66 1}         ;# R_F 167 ohm
set rf_size(rgs)              {0.55 3}         ;# R_GS 35 ohm; Magic flags l = 0.5
set rf_size(rd)               {1.6 2}          ;# R_D 82 ohm beside L2
set rf_size(rld)              {2.42 2}         ;# R_LD 105 ohm beside LD3
set rf_size(driver_feed)      {10.0 1}         ;# vg1 to g1i, 5.2 kohm
set rf_size(stage_feed)       {10.0 1}         ;# vg3 to g3, 5.2 kohm
set rf_size(rsh)              {5.704 1}        ;# R_SH 1.6 kohm from out to vss

# Supply paths, sized for the hot fast corners (I3 51 mA, I1 10 mA) against
# the kit's average-current limits at 90 C: met2 2.8 mA/um, met3 6.8 mA/um
set rf_size(vss_tab)          12.0   ;# I3 + I1 61 mA: met3 to the lower edge
set rf_size(dout_plate)       6.0    ;# I3 51 mA along M4: 7.85 um of met3 drain plate
set rf_size(dout_tab)         10.0   ;# I3 51 mA: met3 to the upper edge
set rf_size(d2_tab)           5.0    ;# I1 10 mA: met2 to the upper edge

# ---- drawing tools -----------------------------------------------------------
# finger pitch of a nfet row
proc rf_pitch {fingers length} {
    set half [expr {($fingers == 1 ? $length : max($length, 0.185)) / 2.0}]
    return [expr {2.0 * ceil($half * 200.0 - 1e-6) / 200.0 + 0.29}]
}

# nfet row with its lower-left corner at (x, y), checked against the drawn box:
# strip i at x + 0.835 + i pitch; source strips (even) take via1 in their lower
# half and drain strips (odd) in their upper half. Gate pads alternate bottom
# (even fingers) and top (odd) because L = 0.15 um is too short for a contact
# at both ends.
proc rf_row {fingers x y ring_via} {
    global rf_size
    set w $rf_size(finger_width)
    set l $rf_size(finger_length)
    set pitch [rf_pitch $fingers $l]
    set width [expr {1.67 + $fingers * $pitch}]
    set height [expr {$w + 2.1}]
    set parameters [list w $w l $l nf $fingers]
    if {$ring_via} {
        lappend parameters viagb 100
    }
    set drawn [device sky130_fd_pr__nfet_01v8 $parameters $x $y corner]
    if {abs([lindex $drawn 0] - $width) > 0.01 || abs([lindex $drawn 1] - $height) > 0.01} {
        error "snare_rf: $fingers-finger nfet drawn $drawn, not $width x $height"
    }
    set middle [expr {$y + $height / 2.0}]
    set strip_low [expr {$middle - $w / 2.0}]
    set strip_high [expr {$middle + $w / 2.0}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set center [expr {$x + 0.835 + $i * $pitch}]
        if {$i % 2 == 0} {
            rect via1 [expr {$center - 0.13}] [expr {$strip_low + 0.05}] \
                [expr {$center + 0.13}] [expr {$middle - 0.25}]
        } else {
            rect via1 [expr {$center - 0.13}] [expr {$middle + 0.25}] \
                [expr {$center + 0.13}] [expr {$strip_high - 0.05}]
        }
    }

    # guard ring to the plate below
    if {$ring_via} {
        rect via1 [expr {$x + 0.4}] [expr {$y + 0.135}] [expr {$x + $width - 0.4}] [expr {$y + 0.395}]
    }
    return [dict create x $x y $y width $width height $height pitch $pitch fingers $fingers \
        middle $middle right [expr {$x + $width}] top [expr {$y + $height}] \
        low [expr {$strip_low - 0.39}] high [expr {$strip_high + 0.39}]]
}

# Gate bars along both pad rows, joined outside the ring at both ends
proc rf_gate_bars {row} {
    dict with row {
        rect m1 [expr {$x - 0.55}] $low [expr {$right + 0.55}] [expr {$low + 0.23}]
        rect m1 [expr {$x - 0.55}] [expr {$high - 0.23}] [expr {$right + 0.55}] $high
        rect m1 [expr {$x - 0.55}] $low [expr {$x - 0.15}] $high
        rect m1 [expr {$right + 0.15}] $low [expr {$right + 0.55}] $high
    }
}

# Cascode pair: the lower row under the upper one, one shared guard ring
proc rf_cascode {lower upper x y} {
    set bottom [rf_row $lower $x $y 1]
    set top [rf_row $upper $x [expr {[dict get $bottom top] - 0.53}] 0]
    rf_gate_bars $bottom
    rf_gate_bars $top
    return [list $bottom $top]
}

# Strip teeth on met2, each from its strip onto a met3 plate through three
# via2 cuts: sources down, drains up. A strip of M3 or M4 carries two fingers,
# 0.40 mA at ff_hot, more than a via1 cut takes (0.29 mA), so each gets five
# cuts from its own end. The teeth overlap no more than the cuts need, because
# their side capacitance loads the drain. The via1 run starts 0.12 um in from
# the strip end: from 0.05 to 0.09 um Magic flags via.5a against the
# generator's mcon rows.
proc rf_teeth {row} {
    global rf_size
    set w $rf_size(finger_width)
    set reach [expr {min($w - 0.05, 1.67)}]
    dict with row {
        set strip_low [expr {$middle - $w / 2.0}]
        set strip_high [expr {$middle + $w / 2.0}]
        for {set i 0} {$i <= $fingers} {incr i} {
            set center [expr {$x + 0.835 + $i * $pitch}]
            if {$i % 2 == 0} {
                set cut [list [expr {$strip_low + 0.12}] [expr {$strip_low + $reach}]]
                set tooth [list [expr {$strip_low - 0.5}] [expr {$strip_low + $reach + 0.05}]]
                set cuts [list [expr {$strip_low - 0.455}] [expr {$middle - 0.225}]]
            } else {
                set cut [list [expr {$strip_high - $reach}] [expr {$strip_high - 0.12}]]
                set tooth [list [expr {$strip_high - $reach - 0.05}] [expr {$strip_high + 0.5}]]
                set cuts [list [expr {$middle + 0.225}] [expr {$strip_high + 0.455}]]
            }
            rect via1 [expr {$center - 0.13}] [lindex $cut 0] [expr {$center + 0.13}] [lindex $cut 1]
            rect m2 [expr {$center - 0.15}] [lindex $tooth 0] [expr {$center + 0.15}] [lindex $tooth 1]
            rect via2 [expr {$center - 0.14}] [lindex $cuts 0] [expr {$center + 0.14}] [lindex $cuts 1]
        }
    }
}

# Resistor bank: rows of units side by side, heads merged along each row;
# returns the bottom and top head boxes of every row
proc rf_bank {generator length units per_row x y} {
    set heads {}
    set row_y $y
    set width 0
    for {set placed 0} {$placed < $units} {incr placed $count} {
        set count [expr {min($per_row, $units - $placed)}]
        set drawn [device $generator [list l $length nx $count guard 0] $x $row_y corner]
        set right [expr {$x + [lindex $drawn 0] - 0.02}]
        set low [list [expr {$x + 0.02}] [expr {$row_y + 0.06}] $right [expr {$row_y + 2.105}]]
        set high [list [expr {$x + 0.02}] [expr {$row_y + $length + 2.055}] \
            $right [expr {$row_y + $length + 4.1}]]
        rect m1 {*}$low
        rect m1 {*}$high
        lappend heads [list $low $high]
        set width [expr {max($width, [lindex $drawn 0])}]
        set row_y [expr {$row_y + [lindex $drawn 1] + 1.0}]
    }
    return [dict create width $width height [expr {$row_y - 1.0 - $y}] heads $heads]
}

# via1 and via2 over a head, with met2 and met3
proc rf_head_stack {head} {
    lassign $head left bottom right top
    rect m2 $left $bottom $right $top
    rect m3 $left $bottom $right $top
    rect via1 [expr {$left + 0.03}] [expr {$bottom + 0.03}] [expr {$right - 0.03}] [expr {$top - 0.03}]
    rect via2 [expr {$left + 0.05}] [expr {$bottom + 0.05}] [expr {$right - 0.05}] [expr {$top - 0.05}]
}

# MIM units in rows of the given columns, bottom plates on one met3 sheet.
# The via3 column of a unit's bottom plate (at its right) ends 0.06 um inside
# the unit, so the top plates join on met4 across the gaps between rows, and a
# band through the middle gap (or above a single row) leaves on the right.
# Returns the width and height, the sheet's top, the band's bottom and top,
# and the top plate's met4 of the first unit in the top row.
proc rf_mims {size x y} {
    lassign $size width length units columns
    set columns [expr {min($columns, $units)}]
    set rows [expr {($units + $columns - 1) / $columns}]
    set unit_width [expr {$width + 1.86}]
    set unit_height [expr {$length + 0.4}]
    set column_pitch [expr {$unit_width + 1.0}]
    set row_pitch [expr {$unit_height + 3.2}]
    for {set i 0} {$i < $units} {incr i} {
        set drawn [device sky130_fd_pr__cap_mim_m3_1 [list w $width l $length] \
            [expr {$x + ($i % $columns) * $column_pitch}] [expr {$y + ($i / $columns) * $row_pitch}] \
            corner]
        if {abs([lindex $drawn 0] - $unit_width) > 0.01 \
                || abs([lindex $drawn 1] - $unit_height) > 0.01} {
            error "snare_rf: MIM drawn $drawn, not $unit_width x $unit_height"
        }
    }
    set array_width [expr {$columns * $column_pitch - 1.0}]
    set sheet_height [expr {$rows * $row_pitch - 3.2}]
    set last_row [expr {$y + ($rows - 1) * $row_pitch}]
    set last_width [expr {($units - ($rows - 1) * $columns) * $column_pitch - 1.0}]
    rect m3 $x $y [expr {$x + $array_width}] $last_row
    rect m3 $x $last_row [expr {$x + $last_width}] [expr {$y + $sheet_height}]

    # band in the middle gap
    set gap [expr {($rows - 1) / 2}]
    set band_low [expr {$y + $gap * $row_pitch + $length + 0.74}]
    set band_high [expr {$y + ($gap + 1) * $row_pitch - 0.34}]
    rect m4 [expr {$x + 0.395}] $band_low [expr {$x + $array_width}] $band_high

    # joins from each plate to the plate above, or to the band
    set half [expr {($width - 0.4) / 2.0 + 0.005}]
    for {set i 0} {$i < $units} {incr i} {
        set row [expr {$i / $columns}]
        if {$rows > 1 && $row == $rows - 1} continue
        set center [expr {$x + ($i % $columns) * $column_pitch + 0.2 + $width / 2.0}]
        set bottom [expr {$y + $row * $row_pitch + $length + 0.005 - 1.0}]
        set top [expr {$i + $columns < $units ? $y + ($row + 1) * $row_pitch + 1.395 : $band_high}]
        rect m4 [expr {$center - $half}] $bottom [expr {$center + $half}] $top
    }
    set center [expr {$x + 0.2 + $width / 2.0}]
    return [dict create width $array_width height [expr {max($sheet_height, $band_high - $y)}] \
        sheet_top [expr {$y + $sheet_height}] band_low $band_low band_high $band_high \
        plate [list [expr {$center - $half}] [expr {$last_row + 0.395}] [expr {$center + $half}] \
            [expr {$last_row + $length + 0.005}]]]
}

# Bias feed and the stacked replica beside a cascode pair. The feed runs from
# the lower row's right join (bottom head) to the replica's gate line (top
# head). The pair's own cascode line and the replica's leave on met2 risers to
# the lower edge, as does the gate line. Between the line's riser and the feed
# a 0.8 um slot is left for a drop onto the lower row's right join. Returns
# the risers' centres and the right edge.
proc rf_replicas {pair feed_length fingers} {
    lassign $pair lower upper
    set row_y [dict get $lower y]
    set upper_y [dict get $upper y]
    set right [expr {max([dict get $lower right], [dict get $upper right])}]
    set low [expr {[dict get $lower low] - $row_y}]
    set high [expr {[dict get $lower high] - $row_y}]

    # feed, bottom head on the lower row's right join
    set feed_x [expr {$right + 2.0}]
    set feed [rf_bank sky130_fd_pr__res_high_po_0p69 $feed_length 1 1 $feed_x [expr {$row_y + 0.66}]]
    lassign [lindex [dict get $feed heads] 0] feed_low feed_high
    rect m1 [expr {[dict get $lower right] + 0.15}] [expr {$row_y + 1.2}] \
        [expr {$feed_x + 0.5}] [expr {$row_y + 2.4}]

    # pair's cascode line from the upper row's right join
    set line [expr {[dict get $upper right] + 0.35}]
    rect via1 [expr {$line - 0.2}] [expr {$upper_y + $low + 0.2}] \
        [expr {$line + 0.2}] [expr {$upper_y + $high - 0.2}]
    rect m2 [expr {$line - 0.2}] 0.0 [expr {$line + 0.2}] [expr {$upper_y + $high - 0.2}]

    # replica unit under its cascode unit
    set unit_x [expr {$feed_x + 2.7}]
    set unit [rf_row $fingers $unit_x $row_y 1]
    set cascode [rf_row 1 $unit_x $upper_y 0]
    set unit_right [dict get $unit right]
    set pad_left [expr {$unit_x + 0.91}]
    set pad_right [expr {$unit_x + 1.2}]

    # replica's cascode line: the cascode unit's lower pad; its upper pad
    # grows to the least met1 area
    set replica_line [expr {$feed_x + 1.25}]
    rect m1 [expr {$replica_line - 0.25}] [expr {$upper_y + $low - 0.2}] \
        $pad_right [expr {$upper_y + $low + 0.23}]
    rect via1 [expr {$replica_line - 0.25}] [expr {$upper_y + $low - 0.2}] \
        [expr {$replica_line + 0.25}] [expr {$upper_y + $low + 0.2}]
    rect m2 [expr {$replica_line - 0.25}] 0.0 [expr {$replica_line + 0.25}] \
        [expr {$upper_y + $low + 0.2}]
    rect m1 $pad_left [expr {$upper_y + $high - 0.23}] $pad_right [expr {$upper_y + $high + 0.07}]

    # gate line: the unit's gate bars, the cascode unit's drain plate and the
    # feed's top head, on a met1 column right of the units
    set gate_left [expr {$unit_right + 0.15}]
    set gate_right [expr {$unit_right + 0.55}]
    set gate_top [expr {[lindex $feed_high 3] + 0.1}]
    rect m1 $pad_left [expr {$row_y + $low}] $gate_right [expr {$row_y + $low + 0.23}]
    rect m1 $pad_left [expr {$row_y + $high - 0.23}] $gate_right [expr {$row_y + $high}]
    rect m1 $gate_left [expr {$row_y - 1.2}] $gate_right $gate_top
    rect m2 [expr {$feed_x - 0.1}] [expr {[dict get $cascode middle] + 0.2}] \
        [expr {$unit_right + 0.6}] $gate_top
    rect via1 [expr {$feed_x + 0.15}] [expr {[lindex $feed_high 1] + 0.15}] \
        [expr {$feed_x + 0.54}] [expr {[lindex $feed_high 3] - 0.15}]
    rect via1 $gate_left [expr {$gate_top - 1.0}] $gate_right [expr {$gate_top - 0.1}]
    rect via1 $gate_left [expr {$row_y - 1.2}] $gate_right [expr {$row_y - 0.6}]
    rect m2 $gate_left 0.0 $gate_right [expr {$row_y - 0.6}]

    # the units' common node between them, and vss under the unit
    rect m2 [expr {$unit_x + 0.2}] [expr {[dict get $unit middle] + 0.2}] \
        [expr {$unit_right - 0.2}] [expr {[dict get $cascode middle] - 0.2}]
    return [dict create line $line replica_line $replica_line slot [expr {$right + 0.75}] \
        gate_line [expr {($gate_left + $gate_right) / 2.0}] right $gate_right \
        vss_plate [list [expr {$unit_x + 0.2}] [expr {$unit_right - 0.2}] \
            [expr {[dict get $unit middle] - 0.2}]]]
}

# ---- block -------------------------------------------------------------------
# Draws CIN, C_F, R_F, R_GS, M1 and M2 with R_D, the driver's feed and
# replicas, CINT, M3 and M4 with R_LD, the stage's feed and replicas, and COUT,
# with the lower-left corner at the origin. Returns NET -> {x y layer} for every
# outgoing net, the tabs at the upper edge with their width (vdd_l2 and vdd_ld3
# are the two vdd pins), C_F's right edge, and the width and height.
proc snare_rf {} {
    global rf_size
    foreach key [array names rf_size] {
        set $key $rf_size($key)
    }
    set ports [dict create]

    # Distances: met3 of another net stays 1.34 um from a MIM (capm.11); a
    # top plate leaves on met4 and lands on met3 that far out
    set cap_clear 1.6
    set rail_low 2.0
    set rail_high 5.0
    set row_y 7.0
    set vss_plates {}
    set upper_tabs {}

    # ---- input: CIN, R_GS, C_F and R_F ---------------------------------------
    # CIN's bottom plate (rfin) reaches the left edge; its top plate (fb)
    # lands on a met3 strap that runs down to the lower edge and up to C_F
    set cin [rf_mims $cin 0.0 0.0]
    set cin_right [dict get $cin width]
    set height [dict get $cin height]
    dict set ports rfin [list 0.0 [expr {[dict get $cin sheet_top] / 2.0}] m3]
    set band_low [dict get $cin band_low]
    set band_high [dict get $cin band_high]
    set fb_left [expr {$cin_right + 0.6}]
    set fb_right [expr {$fb_left + 2.0}]
    rect m4 [expr {$cin_right - 1.0}] $band_low $fb_right $band_high
    rect via3 [expr {$fb_left + 0.1}] [expr {$band_low + 0.1}] \
        [expr {$fb_right - 0.1}] [expr {$band_high - 0.1}]
    stack $fb_left 0.0 $fb_right 1.0 m3 m2
    dict set ports fb [list [expr {($fb_left + $fb_right) / 2.0}] 0.0 m2]

    # R_GS: units stacked, g1i heads (bottom) to M1's gate, g1 heads (top)
    # to the lower edge on met2
    lassign $rgs rgs_length rgs_units
    set rgs_x [expr {$fb_right + 0.8}]
    set bank [rf_bank sky130_fd_pr__res_high_po_5p73 $rgs_length $rgs_units 1 $rgs_x 0.5]
    set rgs_right [expr {$rgs_x + [dict get $bank width]}]
    set g1i_left [expr {$rgs_right + 0.19}]
    set g1i_right [expr {$rgs_right + 0.69}]
    set g1_left [expr {$rgs_x + 0.4}]
    set g1_right [expr {$rgs_x + 1.4}]
    foreach row [dict get $bank heads] {
        lassign $row low high
        rect m1 [lindex $low 2] [lindex $low 1] $g1i_right [lindex $low 3]
        rect via1 $g1_left [expr {[lindex $high 1] + 0.2}] $g1_right [expr {[lindex $high 3] - 0.2}]
        set rgs_top [lindex $high 3]
    }
    set g1i_low [lindex [dict get $bank heads] 0 0 1]
    set g1i_high [lindex [dict get $bank heads] end 0 3]
    rect m2 $g1_left 0.0 $g1_right [expr {$rgs_top - 0.2}]
    dict set ports g1 [list [expr {($g1_left + $g1_right) / 2.0}] 0.0 m2]

    # C_F above R_GS, its bottom plate on the fb strap
    set cf_x [expr {$fb_right + 1.4}]
    set cf_y [expr {$rgs_top + 1.0}]
    set cap [rf_mims $cf $cf_x $cf_y]
    set cf_right [expr {$cf_x + [dict get $cap width]}]
    dict set ports cf_edge [list $cf_right $cf_y m4]
    rect m3 $fb_left 0.0 $fb_right [expr {max($band_high, $cf_y + 2.0)}]
    rect m3 $fb_right $cf_y [expr {$cf_x + 1.0}] [expr {$cf_y + 2.0}]

    # R_F over C_F: fbr head down onto the top plate's met4 stub, d3 head up
    lassign [dict get $cap plate] plate_left plate_bottom plate_right plate_top
    set stub_center [expr {($plate_left + $plate_right) / 2.0}]
    set stub_left [expr {max($plate_left, $stub_center - 3.0)}]
    set stub_right [expr {min($plate_right, $stub_center + 3.0)}]
    set fbr_low [expr {$plate_top + 0.195 + $cap_clear}]
    set fbr_high [expr {$fbr_low + 2.0}]
    rect m4 $stub_left [expr {$plate_top - 1.0}] $stub_right $fbr_high
    rect via3 [expr {$stub_left + 0.1}] [expr {$fbr_low + 0.1}] \
        [expr {$stub_right - 0.1}] [expr {$fbr_high - 0.1}]
    lassign $rf rf_length rf_units
    set rf_x [expr {$stub_center - 2.885}]
    set bank [rf_bank sky130_fd_pr__res_high_po_5p73 $rf_length $rf_units $rf_units \
        $rf_x [expr {$fbr_low - 0.06}]]
    lassign [lindex [dict get $bank heads] 0] fbr_head d3_head
    rf_head_stack $fbr_head
    rect m3 $stub_left $fbr_low $stub_right $fbr_high
    rf_head_stack $d3_head
    set d3_low [lindex $d3_head 1]
    set d3_high [lindex $d3_head 3]
    set height [expr {max($height, $d3_high + 2.5)}]

    # ---- driver: M1 under M2, R_D beside L2's pads ---------------------------
    # The d2 tab and R_D's vdd tab rise at M2's right end, clear of R_F
    set m2_width [expr {1.67 + $m2_fingers * [rf_pitch $m2_fingers $finger_length]}]
    set driver_x [expr {max($g1i_right + 1.6, $cf_right + 8.0 + $d2_tab - $m2_width)}]
    set pair [rf_cascode $m1_fingers $m2_fingers $driver_x $row_y]
    lassign $pair m1 m2
    set driver_right [expr {max([dict get $m1 right], [dict get $m2 right])}]

    # g1i from R_GS to M1's left join
    rect m1 $g1i_left $g1i_low $g1i_right [expr {max($g1i_high, $row_y + 2.4)}]
    rect m1 $g1i_left [expr {$row_y + 1.2}] $driver_x [expr {$row_y + 2.4}]

    # plates: vss under M1, s2 between the rows, d2 over M2
    lappend vss_plates [expr {$driver_x + 0.2}] [expr {[dict get $m1 right] - 0.2}] \
        [expr {[dict get $m1 middle] - 0.2}]
    rect m2 [expr {$driver_x + 0.2}] [expr {[dict get $m1 middle] + 0.2}] \
        [expr {$driver_right - 0.2}] [expr {[dict get $m2 middle] - 0.2}]
    set rd_y [expr {[dict get $m2 top] + 0.3}]
    set d2_top [expr {$rd_y + 2.1}]
    rect m2 [expr {$driver_x + 0.2}] [expr {[dict get $m2 middle] + 0.2}] \
        [expr {[dict get $m2 right] - 0.2}] $d2_top

    # R_D: its lower head on the d2 plate, its upper head under the vdd tab;
    # both tabs rise on met2 under the d3 route and step to met3 at the edge
    lassign $rd rd_length rd_units
    set rd_x [expr {[dict get $m2 right] - 0.77 - ($rd_units * 6.21 - 0.48)}]
    set bank [rf_bank sky130_fd_pr__res_high_po_5p73 $rd_length $rd_units $rd_units $rd_x $rd_y]
    lassign [lindex [dict get $bank heads] 0] low high
    lassign $low left bottom right top
    rect via1 [expr {$left + 0.28}] [expr {$bottom + 0.15}] [expr {$right - 0.28}] [expr {$top - 0.15}]
    lassign $high left bottom right top
    rect m2 $left $bottom $right $top
    rect via1 [expr {$left + 0.03}] [expr {$bottom + 0.03}] [expr {$right - 0.03}] [expr {$top - 0.03}]
    lappend upper_tabs vdd_l2 m2m3 $left $right $bottom
    lappend upper_tabs d2 m2m3 [expr {$rd_x - 1.0 - $d2_tab}] [expr {$rd_x - 1.0}] [expr {$d2_top - 1.0}]

    # feed and replicas M1u under M2u
    set replicas [rf_replicas $pair [lindex $driver_feed 0] $m1u_fingers]
    dict set ports vcas [list [dict get $replicas line] 0.0 m2]
    dict set ports vcasr [list [dict get $replicas replica_line] 0.0 m2]
    dict set ports vg1 [list [dict get $replicas gate_line] 0.0 m2]
    lappend vss_plates {*}[dict get $replicas vss_plate]
    set driver_end [expr {[dict get $replicas right] + 1.5}]

    # ---- interstage: CINT, bottom plate d3, top plate g3 ---------------------
    set cint_x $driver_end
    set cint_y [expr {$rail_high + $cap_clear}]
    set cap [rf_mims $cint $cint_x $cint_y]
    set cint_right [expr {$cint_x + [dict get $cap width]}]
    set sheet_top [dict get $cap sheet_top]
    set height [expr {max($height, $cint_y + [dict get $cap height])}]

    # d3: R_F's head to CINT's sheet on met3, and to the upper edge
    rect m3 [expr {$rf_x + 0.1}] $d3_low [expr {$cint_x + 1.0}] $d3_high
    rect m3 $cint_x [expr {min($d3_low, $sheet_top - 2.0)}] \
        [expr {$cint_x + 2.0}] [expr {max($d3_high, $cint_y + 2.0)}]
    lappend upper_tabs d3 m3 $cint_x [expr {$cint_x + 2.0}] [expr {max($d3_high, $sheet_top) - 1.0}]

    # g3: CINT's band lands on a met3 strap down to M3's left join
    set band_low [dict get $cap band_low]
    set band_high [dict get $cap band_high]
    set g3_left [expr {$cint_right + 0.6}]
    set g3_right [expr {$g3_left + 2.0}]
    rect m4 [expr {$cint_right - 1.0}] $band_low $g3_right $band_high
    rect via3 [expr {$g3_left + 0.1}] [expr {$band_low + 0.1}] \
        [expr {$g3_right - 0.1}] [expr {$band_high - 0.1}]

    # ---- power stage: M3 under M4 --------------------------------------------
    # Plates on met3: vss under M3, c3 between the rows, dout over M4
    set stage_x [expr {$g3_right + 0.6}]
    set pair [rf_cascode $m3_fingers $m4_fingers $stage_x $row_y]
    lassign $pair m3 m4
    rf_teeth $m3
    rf_teeth $m4
    set stage_right [expr {max([dict get $m3 right], [dict get $m4 right])}]
    set plate_left [expr {$stage_x + 0.35}]
    set plate_right [expr {$stage_right - 0.35}]
    rect m3 $g3_left [dict get $m3 low] $g3_right $band_high
    rect m3 $g3_left [dict get $m3 low] [expr {$stage_x - 0.1}] [dict get $m3 high]
    rect via2 [expr {$stage_x - 0.55}] [expr {[dict get $m3 low] + 0.2}] \
        [expr {$stage_x - 0.15}] [expr {[dict get $m3 high] - 0.2}]
    rect via1 [expr {$stage_x - 0.55}] [expr {[dict get $m3 low] + 0.2}] \
        [expr {$stage_x - 0.15}] [expr {[dict get $m3 high] - 0.2}]

    # guard ring's met2 down onto the vss plate
    rect m2 [expr {$stage_x + 0.4}] [expr {$row_y - 1.0}] [expr {[dict get $m3 right] - 0.4}] \
        [expr {$row_y + 0.395}]
    rect via2 [expr {$stage_x + 0.6}] [expr {$row_y - 0.9}] [expr {[dict get $m3 right] - 0.6}] \
        [expr {$row_y - 0.1}]

    # vss plate and its tab down to the lower edge under M3's middle, so that
    # each half of the plate carries half of I3; c3; dout
    set stage_middle [expr {($stage_x + $stage_right) / 2.0}]
    rect m3 $plate_left $rail_low $plate_right [expr {[dict get $m3 middle] - 0.2}]
    rect m3 [expr {$stage_middle - $vss_tab / 2.0}] 0.0 [expr {$stage_middle + $vss_tab / 2.0}] $rail_low
    dict set ports vss [list $stage_middle 0.0 m3]
    rect m3 $plate_left [expr {[dict get $m3 middle] + 0.2}] $plate_right \
        [expr {[dict get $m4 middle] - 0.2}]
    set dout_high [expr {[dict get $m4 top] + $dout_plate}]
    rect m3 $plate_left [expr {[dict get $m4 middle] + 0.2}] $plate_right $dout_high

    # ---- R_LD and LD3's pads over the middle of M4 ---------------------------
    # R_LD's lower heads sit in the dout plate; the vdd tab rises from its
    # upper heads, the dout tab beside it
    lassign $rld rld_length rld_units
    set bank_width [expr {$rld_units * 6.21 - 0.48}]
    set rld_x [expr {$stage_middle + ($dout_tab + 1.5 - $bank_width) / 2.0}]
    set bank [rf_bank sky130_fd_pr__res_high_po_5p73 $rld_length $rld_units $rld_units \
        $rld_x [expr {$dout_high - 2.2}]]
    lassign [lindex [dict get $bank heads] 0] low high
    rf_head_stack $low
    rf_head_stack $high
    lappend upper_tabs vdd_ld3 m3 [lindex $high 0] [lindex $high 2] [lindex $high 1]
    lappend upper_tabs dout m3 [expr {$rld_x - 1.5 - $dout_tab}] [expr {$rld_x - 1.5}] \
        [expr {$dout_high - 1.0}]
    set height [expr {max($height, [lindex $high 3] + 2.5)}]

    # feed and replicas M3u under M4u
    set replicas [rf_replicas $pair [lindex $stage_feed 0] $m3u_fingers]

    # g3 also reaches M3's right join, on a met4 strap over the vss plate and
    # a drop in the replicas' slot, so that the gate bars are fed from both
    # ends: fed from one end, 125 um of them would put about 11 ohm in series
    # with the gate
    set slot [dict get $replicas slot]
    set strap_low [expr {$row_y + 0.35}]
    set strap_high [expr {$row_y + 2.35}]
    rect m4 $g3_left $strap_low [expr {$slot + 0.8}] $strap_high
    rect via3 [expr {$g3_left + 0.1}] [expr {[dict get $m3 low] + 0.1}] \
        [expr {$g3_right - 0.1}] [expr {$strap_high - 0.1}]
    stack $slot [expr {$row_y + 1.25}] [expr {$slot + 0.8}] $strap_high m4 m1
    dict set ports vcas3 [list [dict get $replicas line] 0.0 m2]
    dict set ports vcas3r [list [dict get $replicas replica_line] 0.0 m2]
    dict set ports vg3 [list [dict get $replicas gate_line] 0.0 m2]
    lappend vss_plates {*}[dict get $replicas vss_plate]
    set stage_end [dict get $replicas right]

    # ---- vss rail along the lower edge, met3 over the vss plates -------------
    rect m3 [expr {$driver_x + 0.2}] $rail_low [expr {$stage_end - 0.75}] $rail_high
    foreach {left right top} $vss_plates {
        rect m2 $left $rail_low $right $top
        rect via2 [expr {$left + 0.2}] [expr {$rail_low + 0.3}] [expr {$right - 0.2}] \
            [expr {$rail_high - 0.3}]
    }

    # ---- output: COUT, bottom plate dout, top plate out ----------------------
    # The dout plate runs over the stage's replicas into COUT's sheet; the
    # band lands on a met3 pad at the right edge
    set cout_x [expr {$stage_end + 2.0}]
    set cap [rf_mims $cout $cout_x 0.0]
    set cout_right [expr {$cout_x + [dict get $cap width]}]
    set height [expr {max($height, [dict get $cap height])}]
    rect m3 [expr {$stage_right - 1.0}] [expr {$dout_high - 3.0}] [expr {$cout_x + 1.0}] $dout_high
    set band_low [dict get $cap band_low]
    set band_high [dict get $cap band_high]
    set out_left [expr {$cout_right + 0.6}]
    set width [expr {$out_left + 2.0}]
    rect m4 [expr {$cout_right - 1.0}] $band_low $width $band_high
    rect via3 [expr {$out_left + 0.1}] [expr {$band_low + 0.1}] \
        [expr {$width - 0.1}] [expr {$band_high - 0.1}]
    rect m3 $out_left [expr {$band_low - 1.5}] $width [expr {$band_high + 1.5}]
    dict set ports out [list $width [expr {($band_low + $band_high) / 2.0}] m3]

    # R_SH under the out pad: its upper head in the pad, its lower head on a
    # met3 column down to the lower edge, where the core's vss strap takes it
    lassign $rsh rsh_length rsh_units
    set rsh_x [expr {$out_left + 0.3}]
    set rsh_y [expr {$band_low - 1.5 - $rsh_length - 4.1}]
    set bank [rf_bank sky130_fd_pr__res_high_po_1p41 $rsh_length $rsh_units 1 $rsh_x $rsh_y]
    lassign [lindex [dict get $bank heads] 0] low high
    rf_head_stack $low
    rf_head_stack $high
    rect m3 $out_left [lindex $high 1] $width $band_low
    rect m3 [lindex $low 0] 0.0 [lindex $low 2] [lindex $low 3]
    dict set ports vss_shunt [list [expr {([lindex $low 0] + [lindex $low 2]) / 2.0}] 0.0 m3 \
        [expr {[lindex $low 2] - [lindex $low 0]}]]

    # ---- tabs to the upper edge ----------------------------------------------
    # A tab on m2m3 rises on met2 and steps to met3 in its last 2 um
    foreach {net layer left right bottom} $upper_tabs {
        if {$layer eq "m2m3"} {
            rect m2 $left $bottom $right $height
            set layer m3
            set bottom [expr {$height - 2.0}]
            rect via2 [expr {$left + 0.05}] [expr {$bottom + 0.05}] \
                [expr {$right - 0.05}] [expr {$height - 0.05}]
        }
        rect $layer $left $bottom $right $height
        dict set ports $net [list [expr {($left + $right) / 2.0}] $height $layer [expr {$right - $left}]]
    }
    dict set ports width $width
    dict set ports height $height
    return $ports
}
