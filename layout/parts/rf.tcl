# ------------------------------------------------------------------------------
# rf.tcl: RF chain of snare_core, drawn flat
# ------------------------------------------------------------------------------

# ---- device sizes ------------------------------------------------------------
# MOS in fingers of finger_width x finger_length, MIM sides and res_high_po
# lengths in um. A MIM of several units is drawn as that many units in two
# columns. R_F, R_GS, R_D and R_D3 are 5.73 um wide, the two bias feeds
# 0.69 um (the kit's 5p73 and 0p69 generators).
set rf_size(finger_width)         2.0    ;# equal to the bias_mirror replica unit
set rf_size(finger_length)        0.15
set rf_size(m1_fingers)           74     ;# I1 = 5.9 mA at 81 uA a finger
set rf_size(m2_fingers)           74     ;# cascode, same as M1
set rf_size(m3_fingers)           96     ;# I3 = 27.6 mA at 287 uA a finger
set rf_size(cin_width)            30.0   ;# CIN unit, four make 7.3 pF
set rf_size(cin_length)           30.0
set rf_size(cin_units)            4
set rf_size(cf_width)             14.0   ;# C_F 0.40 pF in the feedback
set rf_size(cf_length)            14.0
set rf_size(cint_width)           20.0   ;# CINT unit, four make 3.2 pF
set rf_size(cint_length)          20.0
set rf_size(cint_units)           4
set rf_size(cout_width)           30.0   ;# COUT unit, four make 7.2 pF
set rf_size(cout_length)          30.0
set rf_size(cout_units)           4
set rf_size(mim_contact_cover)    100    ;# percent of a MIM's width under via3
set rf_size(rf_length)            1.07   ;# R_F 134 ohm
set rf_size(rgs_length)           0.55   ;# R_GS unit 104 ohm
set rf_size(rgs_units)            3      ;# in parallel, 35 ohm
set rf_size(rd_length)            0.85   ;# R_D 121 ohm
set rf_size(rd3_length)           0.8    ;# R_D3 unit 118 ohm
set rf_size(rd3_units)            5      ;# in parallel, 23.7 ohm, one row
set rf_size(rld_length)           2.0    ;# R_LD 371 ohm across LD3, 2.85 um wide
set rf_size(driver_feed_length)   10.0   ;# vg1 to g1i, 5.2 kohm
set rf_size(stage_feed_length)    10.0   ;# vg3 to g3, 5.2 kohm

# Supply paths in um, sized for ff_hot (I3 = 48.2 mA, I1 = 9.9 mA) against
# the kit's average-current limits at 90 C: met2 2.8 mA/um, met3 6.8 mA/um
set rf_size(vss_tab)              12.0   ;# I3 + I1 58 mA: 12 um met3 to the lower edge
set rf_size(dout_plate)           6.0    ;# I3 34 mA along M3: 7.85 um met3 drain plate
set rf_size(dout_riser)           10.0   ;# I3 48 mA: 10 um met3 to the upper edge
set rf_size(doutr_plate)          4.0    ;# I3 12 mA along R_D3's upper heads: 6 um met3
set rf_size(doutr_riser)          12.0   ;# I3 48 mA: 12 um met3, at least half the row
set rf_size(d2r_tab)              5.0    ;# I1 9.9 mA: 5 um met2, 102 via1, 60 via2

# ---- block -------------------------------------------------------------------
# Draws CIN, C_F, R_F, R_GS, M1, M2, R_D and the driver's bias feed, CINT and
# its feed, M3, R_D3, R_LD, COUT, and the replicas M1u, M2u and M3u beside
# their RF rows, into the edit cell with the lower-left corner at (x0, y0) um.
# Returns NET -> {x y layer} for every outgoing net, plus width and height.
proc snare_rf {x0 y0} {
    global rf_size
    foreach key [array names rf_size] {
        set $key $rf_size($key)
    }
    set ports [dict create]

    # Tools: the top script's lambdas, and this part's own below
    set rect $::part_rect
    set device $::part_device
    set port {{net layer x y} {
        upvar 1 ports ports x0 x0 y0 y0
        dict set ports $net [list [expr {$x0 + $x}] [expr {$y0 + $y}] $layer]
    }}

    # MOS row geometry, checked against the drawn box: strip i at
    # x = 0.835 + i * pitch, gate pads alternate bottom (even) and top (odd)
    # because L = 0.15 um is too short for a contact at both ends.
    set finger_pitch {{fingers l} {
        set half [expr {($fingers == 1 ? $l : max($l, 0.185)) / 2.0}]
        return [expr {2.0 * ceil($half * 200.0 - 1e-6) / 200.0 + 0.29}]
    }}
    set mos_row [list {fingers x y ring_via} [string map [list RECT [list $rect] \
        DEVICE [list $device] PITCH [list $finger_pitch]] {
        upvar 1 finger_width w finger_length l x0 x0 y0 y0
        set pitch [apply PITCH $fingers $l]
        set width [expr {1.67 + $fingers * $pitch}]
        set height [expr {$w + 2.1}]
        set parameters [list w $w l $l nf $fingers]
        if {$ring_via} {
            lappend parameters viagb 100
        }
        set drawn [apply DEVICE sky130_fd_pr__nfet_01v8 $parameters $x $y]
        if {abs([lindex $drawn 0] - $width) > 0.01 \
                || abs([lindex $drawn 1] - $height) > 0.01} {
            error "snare_rf: $fingers-finger nfet drawn $drawn, not $width x $height"
        }
        set middle [expr {$y + $height / 2.0}]
        set strip_low [expr {$middle - $w / 2.0}]
        set strip_high [expr {$middle + $w / 2.0}]

        # Source side (even strips) down, drain side (odd strips) up
        for {set i 0} {$i <= $fingers} {incr i} {
            set center [expr {$x + 0.835 + $i * $pitch}]
            if {$i % 2 == 0} {
                apply RECT via1 [expr {$center - 0.13}] [expr {$strip_low + 0.05}] \
                    [expr {$center + 0.13}] [expr {$middle - 0.25}]
            } else {
                apply RECT via1 [expr {$center - 0.13}] [expr {$middle + 0.25}] \
                    [expr {$center + 0.13}] [expr {$strip_high - 0.05}]
            }
        }

        # Guard ring to the plate below
        if {$ring_via} {
            apply RECT via1 [expr {$x + 0.4}] [expr {$y + 0.135}] \
                [expr {$x + $width - 0.4}] [expr {$y + 0.395}]
        }
        return [dict create width $width height $height pitch $pitch \
            middle $middle bar_low [expr {$strip_low - 0.39 - $y}] \
            bar_high [expr {$strip_high + 0.39 - $y}]]
    }]]

    # Gate bars along both pad rows, joined outside the ring at both ends
    set gate_bars [list {x y row} [string map [list RECT [list $rect]] {
        upvar 1 x0 x0 y0 y0
        set width [dict get $row width]
        set low [dict get $row bar_low]
        set high [dict get $row bar_high]
        apply RECT m1 [expr {$x - 0.55}] [expr {$y + $low}] \
            [expr {$x + $width + 0.55}] [expr {$y + $low + 0.23}]
        apply RECT m1 [expr {$x - 0.55}] [expr {$y + $high - 0.23}] \
            [expr {$x + $width + 0.55}] [expr {$y + $high}]
        apply RECT m1 [expr {$x - 0.55}] [expr {$y + $low}] \
            [expr {$x - 0.15}] [expr {$y + $high}]
        apply RECT m1 [expr {$x + $width + 0.15}] [expr {$y + $low}] \
            [expr {$x + $width + 0.55}] [expr {$y + $high}]
    }]]

    # Resistor bank: rows of units side by side, heads merged along each
    # row; returns the bottom and top head boxes of every row
    set bank [list {generator length units per_row x y} [string map \
        [list RECT [list $rect] DEVICE [list $device]] {
        upvar 1 x0 x0 y0 y0
        set heads {}
        set row_y $y
        set width 0
        for {set placed 0} {$placed < $units} {incr placed $count} {
            set count [expr {min($per_row, $units - $placed)}]
            set drawn [apply DEVICE $generator \
                [list l $length nx $count guard 0] $x $row_y]
            set right [expr {$x + [lindex $drawn 0] - 0.02}]
            set low [list [expr {$x + 0.02}] [expr {$row_y + 0.06}] \
                $right [expr {$row_y + 2.105}]]
            set high [list [expr {$x + 0.02}] [expr {$row_y + $length + 2.055}] \
                $right [expr {$row_y + $length + 4.1}]]
            apply RECT m1 {*}$low
            apply RECT m1 {*}$high
            lappend heads [list $low $high]
            set width [expr {max($width, [lindex $drawn 0])}]
            set row_y [expr {$row_y + [lindex $drawn 1] + 1.0}]
        }
        return [dict create width $width height [expr {$row_y - 1.0 - $y}] \
            heads $heads]
    }]]

    # MIM: returns its box and its top plate's met4 box. Magic extracts
    # about 0.09 fF/um2 of met4 over met3 across that plate in parallel with
    # the MIM, so a partial contact cover (centred, full length) trims it.
    set mim [list {width length x y} [string map [list DEVICE [list $device]] {
        upvar 1 x0 x0 y0 y0 mim_contact_cover cover
        set drawn [apply DEVICE sky130_fd_pr__cap_mim_m3_1 \
            [list w $width l $length ccov $cover] $x $y]
        set half [expr {max(0.32, ($width - 0.4) * $cover / 100.0) / 2.0 + 0.005}]
        set center [expr {$x + 0.2 + $width / 2.0}]
        return [dict create width [lindex $drawn 0] height [lindex $drawn 1] \
            plate [list [expr {$center - $half}] [expr {$y + 0.395}] \
                [expr {$center + $half}] [expr {$y + $length + 0.005}]]]
    }]]

    # MIM array: units in columns of two, bottom plates on one met3 sheet.
    # The via3 column of a unit's bottom plate (at its right) ends 0.06 um
    # inside the unit, so the top plates join on met4 across the gaps
    # between rows, and a band through the middle gap leaves on the right
    # between those columns. Returns the width and height, the sheet's top
    # and the band's bottom and top.
    set mim_array [list {width length units x y} [string map [list RECT [list $rect] \
        DEVICE [list $device]] {
        upvar 1 x0 x0 y0 y0 mim_contact_cover cover
        set columns [expr {min(2, $units)}]
        set rows [expr {($units + $columns - 1) / $columns}]
        set unit_width [expr {$width + 1.86}]
        set unit_height [expr {$length + 0.4}]
        set column_pitch [expr {$unit_width + 1.0}]
        set row_pitch [expr {$unit_height + 3.2}]
        for {set i 0} {$i < $units} {incr i} {
            set drawn [apply DEVICE sky130_fd_pr__cap_mim_m3_1 \
                [list w $width l $length ccov $cover] \
                [expr {$x + ($i % $columns) * $column_pitch}] \
                [expr {$y + ($i / $columns) * $row_pitch}]]
            if {abs([lindex $drawn 0] - $unit_width) > 0.01 \
                    || abs([lindex $drawn 1] - $unit_height) > 0.01} {
                error "snare_rf: MIM drawn $drawn, not $unit_width x $unit_height"
            }
        }
        set array_width [expr {$columns * $column_pitch - 1.0}]
        set sheet_height [expr {$rows * $row_pitch - 3.2}]
        set last_row [expr {$y + ($rows - 1) * $row_pitch}]
        set last_width [expr {($units - ($rows - 1) * $columns) * $column_pitch - 1.0}]
        apply RECT m3 $x $y [expr {$x + $array_width}] $last_row
        apply RECT m3 $x $last_row [expr {$x + $last_width}] [expr {$y + $sheet_height}]

        # Band in the middle gap, or above a single row
        set gap [expr {($rows - 1) / 2}]
        set band_low [expr {$y + $gap * $row_pitch + $length + 0.74}]
        set band_high [expr {$y + ($gap + 1) * $row_pitch - 0.34}]
        apply RECT m4 [expr {$x + 0.395}] $band_low [expr {$x + $array_width}] $band_high

        # Joins from each plate to the plate above, or up to the band
        set half [expr {max(0.32, ($width - 0.4) * $cover / 100.0) / 2.0 + 0.005}]
        for {set i 0} {$i < $units} {incr i} {
            set row [expr {$i / $columns}]
            if {$rows > 1 && $row == $rows - 1} continue
            set center [expr {$x + ($i % $columns) * $column_pitch + 0.2 + $width / 2.0}]
            set bottom [expr {$y + $row * $row_pitch + $length + 0.005 - 1.0}]
            if {$i + $columns < $units} {
                set top [expr {$y + ($row + 1) * $row_pitch + 0.395 + 1.0}]
            } else {
                set top $band_high
            }
            apply RECT m4 [expr {$center - $half}] $bottom [expr {$center + $half}] $top
        }
        return [dict create width $array_width \
            height [expr {max($sheet_height, $band_high - $y)}] \
            sheet_top [expr {$y + $sheet_height}] \
            band_low $band_low band_high $band_high]
    }]]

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
    set cin [apply $mim_array $cin_width $cin_length $cin_units 0.0 0.0]
    set cin_right [dict get $cin width]
    set height [dict get $cin height]
    apply $port rfin m3 0.0 [expr {[dict get $cin sheet_top] / 2.0}]
    set band_low [dict get $cin band_low]
    set band_high [dict get $cin band_high]
    set fb_left [expr {$cin_right + 0.6}]
    set fb_right [expr {$fb_left + 2.0}]
    apply $rect m4 [expr {$cin_right - 1.0}] $band_low $fb_right $band_high
    apply $rect via3 [expr {$fb_left + 0.1}] [expr {$band_low + 0.1}] \
        [expr {$fb_right - 0.1}] [expr {$band_high - 0.1}]
    apply $port fb m3 [expr {($fb_left + $fb_right) / 2.0}] 0.0

    # R_GS: units stacked, g1i heads (bottom) to M1's gate, g1 heads (top)
    # to the lower edge on met2
    set rgs_x [expr {$fb_right + 0.8}]
    set rgs [apply $bank sky130_fd_pr__res_high_po_5p73 $rgs_length $rgs_units 1 \
        $rgs_x 0.5]
    set rgs_right [expr {$rgs_x + [dict get $rgs width]}]
    set g1i_left [expr {$rgs_right + 0.19}]
    set g1i_right [expr {$rgs_right + 0.69}]
    set g1_left [expr {$rgs_x + 0.4}]
    set g1_right [expr {$rgs_x + 1.4}]
    foreach row [dict get $rgs heads] {
        lassign $row low high
        apply $rect m1 [lindex $low 2] [lindex $low 1] $g1i_right [lindex $low 3]
        apply $rect via1 $g1_left [expr {[lindex $high 1] + 0.2}] \
            $g1_right [expr {[lindex $high 3] - 0.2}]
        set rgs_top [lindex $high 3]
    }
    set g1i_low [lindex [dict get $rgs heads] 0 0 1]
    set g1i_high [lindex [dict get $rgs heads] end 0 3]
    apply $rect m2 $g1_left 0.0 $g1_right [expr {$rgs_top - 0.2}]
    apply $port g1 m2 [expr {($g1_left + $g1_right) / 2.0}] 0.0

    # C_F above R_GS, its bottom plate on the fb strap; fbr leaves upward
    set cf_x [expr {$fb_right + 1.4}]
    set cf_y [expr {$rgs_top + 1.0}]
    set cf [apply $mim $cf_width $cf_length $cf_x $cf_y]
    apply $rect m3 $fb_left 0.0 $fb_right [expr {max($band_high, $cf_y + 2.0)}]
    apply $rect m3 $fb_right $cf_y [expr {$cf_x + 1.0}] [expr {$cf_y + 2.0}]
    lassign [dict get $cf plate] plate_left plate_bottom plate_right plate_top
    set cf_top [expr {$cf_y + [dict get $cf height]}]
    set fbr_low [expr {$cf_y + $cf_length + 0.2 + $cap_clear}]
    set fbr_high [expr {$fbr_low + 2.0}]
    set stub_left [expr {max($plate_left, ($plate_left + $plate_right) / 2.0 - 3.0)}]
    set stub_right [expr {min($plate_right, ($plate_left + $plate_right) / 2.0 + 3.0)}]
    apply $rect m4 $stub_left [expr {$plate_top - 1.0}] $stub_right $fbr_high
    apply $rect via3 [expr {$stub_left + 0.1}] [expr {$fbr_low + 0.1}] \
        [expr {$stub_right - 0.1}] [expr {$fbr_high - 0.1}]

    # R_F right of C_F: fbr head down, d3 head up
    set rf_x [expr {$cf_x + [dict get $cf width] + 1.5}]
    set rf_y [expr {$fbr_low - 0.06}]
    set rfb [apply $bank sky130_fd_pr__res_high_po_5p73 $rf_length 1 1 $rf_x $rf_y]
    lassign [lindex [dict get $rfb heads] 0] fbr_head d3_head
    apply $rect m3 $stub_left $fbr_low [lindex $fbr_head 2] $fbr_high
    apply $rect via1 [expr {$rf_x + 0.3}] [expr {[lindex $fbr_head 1] + 0.2}] \
        [expr {$rf_x + 5.4}] [expr {[lindex $fbr_head 3] - 0.2}]
    apply $rect via2 [expr {$rf_x + 0.3}] [expr {[lindex $fbr_head 1] + 0.2}] \
        [expr {$rf_x + 5.4}] [expr {[lindex $fbr_head 3] - 0.2}]
    set d3_low [lindex $d3_head 1]
    set d3_high [lindex $d3_head 3]
    apply $rect via1 [expr {$rf_x + 0.3}] [expr {$d3_low + 0.2}] \
        [expr {$rf_x + 5.4}] [expr {$d3_high - 0.2}]
    apply $rect via2 [expr {$rf_x + 0.3}] [expr {$d3_low + 0.2}] \
        [expr {$rf_x + 5.4}] [expr {$d3_high - 0.2}]
    set height [expr {max($height, $d3_high + 2.5, $cf_top)}]

    # ---- driver: M1 under M2, one shared ring --------------------------------
    # The d2 and d2r tabs rise at M2's right end; the driver moves right
    # when a large C_F would put R_F over them.
    set rf_right [expr {$rf_x + 5.73}]
    set m2_pitch [apply $finger_pitch $m2_fingers $finger_length]
    set m2_width [expr {1.67 + $m2_fingers * $m2_pitch}]
    set driver_x [expr {max($g1i_right + 1.6, $rf_right + 11.0 - $m2_width)}]
    set m1 [apply $mos_row $m1_fingers $driver_x $row_y 1]
    set m2_y [expr {$row_y + [dict get $m1 height] - 0.53}]
    set m2 [apply $mos_row $m2_fingers $driver_x $m2_y 0]
    apply $gate_bars $driver_x $row_y $m1
    apply $gate_bars $driver_x $m2_y $m2
    set m1_right [expr {$driver_x + [dict get $m1 width]}]
    set m2_right [expr {$driver_x + [dict get $m2 width]}]
    set driver_right [expr {max($m1_right, $m2_right)}]
    set m1_middle [dict get $m1 middle]
    set m2_middle [dict get $m2 middle]
    set m2_top [expr {$m2_y + [dict get $m2 height]}]

    # g1i from R_GS to M1's left join
    apply $rect m1 $g1i_left $g1i_low $g1i_right [expr {max($g1i_high, $row_y + 2.4)}]
    apply $rect m1 $g1i_left [expr {$row_y + 1.2}] $driver_x [expr {$row_y + 2.4}]

    # Plates: vss under M1, s2 between the rows, d2 over M2
    lappend vss_plates [expr {$driver_x + 0.2}] [expr {$m1_right - 0.2}] \
        [expr {$m1_middle - 0.2}]
    apply $rect m2 [expr {$driver_x + 0.2}] [expr {$m1_middle + 0.2}] \
        [expr {$driver_right - 0.2}] [expr {$m2_middle - 0.2}]
    set rd_y [expr {$m2_top + 0.3}]
    set d2_top [expr {$rd_y + 2.1}]
    apply $rect m2 [expr {$driver_x + 0.2}] [expr {$m2_middle + 0.2}] \
        [expr {$m2_right - 0.2}] $d2_top

    # R_D on the d2 plate, d2r up to the upper edge on met2 under the d3
    # route, stepping to met3 at the edge
    set rd_x [expr {$m2_right - 6.5}]
    set rd [apply $bank sky130_fd_pr__res_high_po_5p73 $rd_length 1 1 $rd_x $rd_y]
    lassign [lindex [dict get $rd heads] 0] low high
    apply $rect via1 [expr {$rd_x + 0.3}] [expr {[lindex $low 1] + 0.15}] \
        [expr {$rd_x + 5.4}] [expr {[lindex $low 3] - 0.15}]
    lassign $high left bottom right top
    apply $rect m2 $left $bottom $right $top
    apply $rect via1 [expr {$left + 0.03}] [expr {$bottom + 0.03}] \
        [expr {$right - 0.03}] [expr {$top - 0.03}]
    set center [expr {($left + $right) / 2.0}]
    lappend upper_tabs d2r m2m3 [expr {$center - $d2r_tab / 2.0}] \
        [expr {$center + $d2r_tab / 2.0}] $bottom
    lappend upper_tabs d2 m2 [expr {$rd_x - 3.5}] [expr {$rd_x - 1.5}] \
        [expr {$d2_top - 1.0}]

    # Bias feed xrb: g1i (bottom head) at M1's right join, vg1 (top head)
    set feed_x [expr {$driver_right + 1.2}]
    set feed_y [expr {$row_y + 0.66}]
    set feed [apply $bank sky130_fd_pr__res_high_po_0p69 $driver_feed_length 1 1 \
        $feed_x $feed_y]
    lassign [lindex [dict get $feed heads] 0] feed_low feed_high
    apply $rect m1 [expr {$m1_right + 0.15}] [expr {$row_y + 1.2}] \
        [expr {$feed_x + 0.5}] [expr {$row_y + 2.4}]

    # Replicas M1u under M2u, shared ring, beside the driver rows
    set unit_x [expr {$feed_x + 2.7}]
    set m1u [apply $mos_row 1 $unit_x $row_y 1]
    set m2u [apply $mos_row 1 $unit_x $m2_y 0]
    set unit_width [dict get $m1u width]
    set unit_right [expr {$unit_x + $unit_width}]
    set pad_left [expr {$unit_x + 0.91}]
    set pad_right [expr {$unit_x + 1.2}]
    set low [dict get $m1u bar_low]
    set high [dict get $m1u bar_high]

    # vcas: M2's right join to M2u's gate, down to the lower edge
    apply $rect m1 [expr {$m2_right + 0.15}] [expr {$m2_y + $low}] \
        $pad_right [expr {$m2_y + $low + 0.23}]
    apply $rect m1 $pad_left [expr {$m2_y + $high - 0.23}] \
        $pad_right [expr {$m2_y + $high + 0.07}]
    set vcas_x [expr {$feed_x + 1.0}]
    apply $rect m1 $vcas_x [expr {$m2_y + $low - 0.2}] \
        [expr {$vcas_x + 0.5}] [expr {$m2_y + $low + 0.23}]
    apply $rect via1 $vcas_x [expr {$m2_y + $low - 0.2}] \
        [expr {$vcas_x + 0.5}] [expr {$m2_y + $low + 0.2}]
    apply $rect m2 $vcas_x 0.0 [expr {$vcas_x + 0.5}] [expr {$m2_y + $low + 0.2}]
    apply $port vcas m2 [expr {$vcas_x + 0.25}] 0.0

    # vg1: M1u's gate, M2u's drain plate and the feed's top head
    set vg1_left [expr {$unit_right + 0.15}]
    set vg1_right [expr {$unit_right + 0.55}]
    apply $rect m1 $pad_left [expr {$row_y + $low}] \
        $vg1_right [expr {$row_y + $low + 0.23}]
    apply $rect m1 $pad_left [expr {$row_y + $high - 0.23}] \
        $pad_right [expr {$row_y + $high + 0.07}]
    set vg1_top [expr {[lindex $feed_high 3] + 0.1}]
    apply $rect m1 $vg1_left [expr {$row_y - 1.2}] $vg1_right $vg1_top
    apply $rect m2 [expr {$feed_x - 0.1}] [expr {$m2_middle + 0.2}] \
        [expr {$unit_right + 0.6}] $vg1_top
    apply $rect via1 [expr {$feed_x + 0.15}] [expr {[lindex $feed_high 1] + 0.15}] \
        [expr {$feed_x + 0.54}] [expr {[lindex $feed_high 3] - 0.15}]
    apply $rect via1 $vg1_left [expr {$vg1_top - 1.0}] $vg1_right [expr {$vg1_top - 0.1}]
    apply $rect via1 $vg1_left [expr {$row_y - 1.2}] $vg1_right [expr {$row_y - 0.6}]
    apply $rect m2 $vg1_left 0.0 $vg1_right [expr {$row_y - 0.6}]
    apply $port vg1 m2 [expr {($vg1_left + $vg1_right) / 2.0}] 0.0

    # m1d: plate between the replicas, down to the lower edge
    set m1d_left [expr {$unit_right + 0.85}]
    set m1d_right [expr {$unit_right + 1.45}]
    apply $rect m2 [expr {$unit_x + 0.2}] [expr {$m1_middle + 0.2}] \
        $m1d_right [expr {$m2_middle - 0.2}]
    apply $rect m2 $m1d_left 0.0 $m1d_right [expr {$m2_middle - 0.2}]
    apply $port m1d m2 [expr {($m1d_left + $m1d_right) / 2.0}] 0.0
    lappend vss_plates [expr {$unit_x + 0.2}] [expr {$unit_right - 0.2}] \
        [expr {$m1_middle - 0.2}]
    set driver_end [expr {$m1d_right + 1.5}]

    # ---- interstage: CINT, bottom plate d3, top plate g3 ---------------------
    set cint_x $driver_end
    set cint_y [expr {$rail_high + $cap_clear}]
    set cint [apply $mim_array $cint_width $cint_length $cint_units $cint_x $cint_y]
    set cint_right [expr {$cint_x + [dict get $cint width]}]
    set sheet_top [dict get $cint sheet_top]
    set height [expr {max($height, $cint_y + [dict get $cint height])}]

    # d3: R_F's head to CINT's sheet on met3, and to the upper edge
    apply $rect m3 [expr {$rf_x + 0.1}] $d3_low [expr {$cint_x + 1.0}] $d3_high
    apply $rect m3 $cint_x [expr {min($d3_low, $sheet_top - 2.0)}] \
        [expr {$cint_x + 2.0}] [expr {max($d3_high, $cint_y + 2.0)}]
    lappend upper_tabs d3 m3 $cint_x [expr {$cint_x + 2.0}] [expr {$sheet_top - 1.0}]

    # g3: CINT's band lands on a met3 strap down to M3's left join
    set band_low [dict get $cint band_low]
    set band_high [dict get $cint band_high]
    set g3_left [expr {$cint_right + 0.6}]
    set g3_right [expr {$g3_left + 2.0}]
    apply $rect m4 [expr {$cint_right - 1.0}] $band_low $g3_right $band_high
    apply $rect via3 [expr {$g3_left + 0.1}] [expr {$band_low + 0.1}] \
        [expr {$g3_right - 0.1}] [expr {$band_high - 0.1}]

    # ---- power stage: M3 -----------------------------------------------------
    set stage_x [expr {$g3_right + 0.6}]
    set m3 [apply $mos_row $m3_fingers $stage_x $row_y 1]
    apply $gate_bars $stage_x $row_y $m3
    set m3_width [dict get $m3 width]
    set stage_right [expr {$stage_x + $m3_width}]
    set m3_middle [dict get $m3 middle]
    set low [dict get $m3 bar_low]
    set high [dict get $m3 bar_high]
    apply $rect m3 $g3_left [expr {$row_y + $low}] $g3_right $band_high
    apply $rect m3 $g3_left [expr {$row_y + $low}] \
        [expr {$stage_x - 0.1}] [expr {$row_y + $high}]
    apply $rect via2 [expr {$stage_x - 0.55}] [expr {$row_y + $low + 0.2}] \
        [expr {$stage_x - 0.15}] [expr {$row_y + $high - 0.2}]
    apply $rect via1 [expr {$stage_x - 0.55}] [expr {$row_y + $low + 0.2}] \
        [expr {$stage_x - 0.15}] [expr {$row_y + $high - 0.2}]

    # Strip collection: a strip carries two fingers, 1.0 mA at ff_hot, more
    # than the two via1 cuts of half a strip take (0.29 mA a cut). Each strip
    # gets five via1 cuts from its own end under an m2 tooth; source teeth
    # reach down and drain teeth up, each onto its m3 plate through three
    # via2 cuts, so that a tooth carries about half its strip. The teeth
    # overlap no more than the five cuts need, because their side
    # capacitance loads dout. The via1 run starts 0.12 um in from the strip
    # end: from 0.05 to 0.09 um, Magic flags via.5a against the generator's
    # mcon rows on every strip.
    set pitch [dict get $m3 pitch]
    set strip_low [expr {$m3_middle - $finger_width / 2.0}]
    set strip_high [expr {$m3_middle + $finger_width / 2.0}]
    set reach [expr {min($finger_width - 0.05, 1.67)}]
    for {set i 0} {$i <= $m3_fingers} {incr i} {
        set center [expr {$stage_x + 0.835 + $i * $pitch}]
        if {$i % 2 == 0} {
            set cut_low [expr {$strip_low + 0.12}]
            set cut_high [expr {$strip_low + $reach}]
            set tooth_low [expr {$strip_low - 0.5}]
            set tooth_high [expr {$cut_high + 0.05}]
            set via_low [expr {$tooth_low + 0.045}]
            set via_high [expr {$m3_middle - 0.225}]
        } else {
            set cut_low [expr {$strip_high - $reach}]
            set cut_high [expr {$strip_high - 0.12}]
            set tooth_low [expr {$cut_low - 0.05}]
            set tooth_high [expr {$strip_high + 0.5}]
            set via_low [expr {$m3_middle + 0.225}]
            set via_high [expr {$tooth_high - 0.045}]
        }
        apply $rect via1 [expr {$center - 0.13}] $cut_low [expr {$center + 0.13}] $cut_high
        apply $rect m2 [expr {$center - 0.15}] $tooth_low \
            [expr {$center + 0.15}] $tooth_high
        apply $rect via2 [expr {$center - 0.14}] $via_low \
            [expr {$center + 0.14}] $via_high
    }

    # Guard ring's m2 down onto the vss plate
    apply $rect m2 [expr {$stage_x + 0.4}] [expr {$row_y - 1.0}] \
        [expr {$stage_right - 0.4}] [expr {$row_y + 0.395}]
    apply $rect via2 [expr {$stage_x + 0.6}] [expr {$row_y - 0.9}] \
        [expr {$stage_right - 0.6}] [expr {$row_y - 0.1}]

    # Plates on m3: vss under the middle, its tab down to the lower edge at
    # M3's left end; dout above, tall enough to carry I3 to its riser
    set plate_left [expr {$stage_x + 0.35}]
    set plate_right [expr {$stage_right - 0.35}]
    apply $rect m3 $plate_left $rail_low $plate_right [expr {$m3_middle - 0.2}]
    apply $rect m3 $plate_left 0.0 [expr {$plate_left + $vss_tab}] $rail_low
    apply $port vss m3 [expr {$plate_left + $vss_tab / 2.0}] 0.0
    set dout_low [expr {$row_y + [dict get $m3 height]}]
    set dout_high [expr {$dout_low + $dout_plate}]

    # ---- R_D3 over M3 --------------------------------------------------------
    # One row of units, vdd on the lower heads and doutr on the upper ones.
    # Every head carries I3 / 5, 9.6 mA, through via1 and via2 over its
    # whole area (108 and 70 cuts); vdd comes down on m4 over the row onto
    # the lower heads (380 via3), and doutr rises on m3 from a plate over
    # the upper heads.
    set rd3_x [expr {$stage_x + 1.0}]
    set rd3_y [expr {$dout_high + 1.5}]
    set rd3 [apply $bank sky130_fd_pr__res_high_po_5p73 $rd3_length $rd3_units \
        $rd3_units $rd3_x $rd3_y]
    lassign [lindex [dict get $rd3 heads] 0] vdd_head doutr_head
    foreach head [list $vdd_head $doutr_head] {
        lassign $head left bottom right top
        apply $rect m2 $left $bottom $right $top
        apply $rect via1 [expr {$left + 0.03}] [expr {$bottom + 0.03}] \
            [expr {$right - 0.03}] [expr {$top - 0.03}]
        apply $rect via2 [expr {$left + 0.05}] [expr {$bottom + 0.05}] \
            [expr {$right - 0.05}] [expr {$top - 0.05}]
    }
    lassign $vdd_head left bottom right top
    apply $rect m3 $left $bottom $right $top
    apply $rect via3 [expr {$left + 0.06}] [expr {$bottom + 0.06}] \
        [expr {$right - 0.06}] [expr {$top - 0.06}]
    lappend upper_tabs vdd m4 $left $right $bottom
    lassign $doutr_head left bottom right top
    set doutr_top [expr {$top + $doutr_plate}]
    apply $rect m3 $left $bottom $right $doutr_top
    set riser [expr {max($doutr_riser, ($right - $left) / 2.0)}]
    set center [expr {($left + $right) / 2.0}]
    lappend upper_tabs doutr m3 [expr {$center - $riser / 2.0}] \
        [expr {$center + $riser / 2.0}] [expr {$doutr_top - 1.0}]
    set doutr_tab_right [expr {$center + $riser / 2.0}]
    set height [expr {max($height, $doutr_top + 2.5)}]

    # dout: the drain plate and its riser right of R_D3
    set riser_left [expr {$right + 1.5}]
    set riser_right [expr {$riser_left + $dout_riser}]
    apply $rect m3 $plate_left [expr {$m3_middle + 0.2}] \
        [expr {max($plate_right, $riser_right)}] $dout_high
    lappend upper_tabs dout m3 $riser_left $riser_right [expr {$dout_high - 1.0}]

    # ---- R_LD across LD3, right of the dout riser ----------------------------
    # One unit above the interstage feed: the lower head on dout, the upper
    # head on doutr. Both heads leave on met2 under the dout riser and land on
    # met3 by via2; R_LD carries only RF current, about 1 mA peak.
    set rld_x [expr {$riser_right + 1.5}]
    set rld_y [expr {$dout_high + 10.0}]
    set rld [apply $bank sky130_fd_pr__res_high_po_2p85 $rld_length 1 1 $rld_x $rld_y]
    lassign [lindex [dict get $rld heads] 0] dout_head doutr_head
    foreach head [list $dout_head $doutr_head] {
        lassign $head left bottom right top
        apply $rect via1 [expr {$left + 0.03}] [expr {$bottom + 0.03}] \
            [expr {$right - 0.03}] [expr {$top - 0.03}]
    }
    lassign $dout_head left bottom right top
    apply $rect m2 [expr {$riser_left + 1.0}] $bottom $right $top
    apply $rect via2 [expr {$riser_left + 1.2}] [expr {$bottom + 0.05}] \
        [expr {$riser_right - 1.2}] [expr {$top - 0.05}]
    lassign $doutr_head left bottom right top
    apply $rect m2 [expr {$doutr_tab_right - 4.0}] $bottom $right $top
    apply $rect via2 [expr {$doutr_tab_right - 3.8}] [expr {$bottom + 0.05}] \
        [expr {$doutr_tab_right - 0.5}] [expr {$top - 0.05}]

    # Interstage feed xrb: g3 (bottom head) at M3's right join, vg3 (top
    # head); M3u beside it
    set feed_x [expr {$stage_right + 1.2}]
    set feed [apply $bank sky130_fd_pr__res_high_po_0p69 $stage_feed_length 1 1 \
        $feed_x $feed_y]
    lassign [lindex [dict get $feed heads] 0] feed_low feed_high
    apply $rect m1 [expr {$stage_right + 0.15}] [expr {$row_y + 1.2}] \
        [expr {$feed_x + 0.5}] [expr {$row_y + 2.4}]
    set unit_x [expr {$feed_x + 1.7}]
    set m3u [apply $mos_row 1 $unit_x $row_y 1]
    set unit_right [expr {$unit_x + [dict get $m3u width]}]
    set pad_left [expr {$unit_x + 0.91}]
    set pad_right [expr {$unit_x + 1.2}]
    set low [dict get $m3u bar_low]
    set high [dict get $m3u bar_high]

    # vg3: M3u's gate to the feed's top head and the lower edge
    set vg3_left [expr {$unit_right + 0.15}]
    set vg3_right [expr {$unit_right + 0.55}]
    apply $rect m1 $pad_left [expr {$row_y + $low}] \
        $vg3_right [expr {$row_y + $low + 0.23}]
    apply $rect m1 $pad_left [expr {$row_y + $high - 0.23}] \
        $pad_right [expr {$row_y + $high + 0.07}]
    set vg3_top [expr {[lindex $feed_high 3] - 0.3}]
    apply $rect m1 $vg3_left [expr {$row_y - 1.2}] $vg3_right $vg3_top
    apply $rect m1 [expr {$feed_x + 0.05}] [expr {$vg3_top - 0.8}] $vg3_right $vg3_top
    apply $rect via1 $vg3_left [expr {$row_y - 1.2}] $vg3_right [expr {$row_y - 0.6}]
    apply $rect m2 $vg3_left 0.0 $vg3_right [expr {$row_y - 0.6}]
    apply $port vg3 m2 [expr {($vg3_left + $vg3_right) / 2.0}] 0.0

    # d3r: M3u's drain plate, down to the lower edge
    set d3r_left [expr {$unit_right + 0.85}]
    set d3r_right [expr {$unit_right + 1.45}]
    set d3r_top [expr {$row_y + [dict get $m3u height] - 0.3}]
    apply $rect m2 [expr {$unit_x + 0.2}] [expr {$m3_middle + 0.2}] $d3r_right $d3r_top
    apply $rect m2 $d3r_left 0.0 $d3r_right $d3r_top
    apply $port d3r m2 [expr {($d3r_left + $d3r_right) / 2.0}] 0.0
    lappend vss_plates [expr {$unit_x + 0.2}] [expr {$unit_right - 0.2}] \
        [expr {$m3_middle - 0.2}]

    # ---- vss rail along the lower edge, met3 over the vss plates -------------
    set rail_left [expr {$driver_x + 0.2}]
    set rail_right [expr {$unit_right - 0.2}]
    apply $rect m3 $rail_left $rail_low $rail_right $rail_high
    foreach {left right top} $vss_plates {
        apply $rect m2 $left $rail_low $right $top
        apply $rect via2 [expr {$left + 0.2}] [expr {$rail_low + 0.3}] \
            [expr {$right - 0.2}] [expr {$rail_high - 0.3}]
    }

    # ---- output: COUT, bottom plate dout, top plate out ----------------------
    # The dout strip over M3 runs into COUT's sheet; the band lands on a met3
    # pad at the right edge
    set cout_x [expr {max($d3r_right + 1.0, $riser_right + 1.6)}]
    set cout [apply $mim_array $cout_width $cout_length $cout_units $cout_x 0.0]
    set cout_right [expr {$cout_x + [dict get $cout width]}]
    set height [expr {max($height, [dict get $cout height])}]
    apply $rect m3 [expr {$stage_x + 0.6}] [expr {$dout_high - 3.0}] \
        [expr {$cout_x + 1.0}] $dout_high
    set band_low [dict get $cout band_low]
    set band_high [dict get $cout band_high]
    set out_left [expr {$cout_right + 0.6}]
    set width [expr {$out_left + 2.0}]
    apply $rect m4 [expr {$cout_right - 1.0}] $band_low $width $band_high
    apply $rect via3 [expr {$out_left + 0.1}] [expr {$band_low + 0.1}] \
        [expr {$width - 0.1}] [expr {$band_high - 0.1}]
    apply $rect m3 $out_left [expr {$band_low - 1.5}] $width [expr {$band_high + 1.5}]
    apply $port out m3 $width [expr {($band_low + $band_high) / 2.0}]

    # ---- tabs to the upper edge ----------------------------------------------
    # A tab on m2m3 rises on met2 and steps to met3 in its last 2 um
    foreach {net layer left right bottom} $upper_tabs {
        if {$layer eq "m2m3"} {
            apply $rect m2 $left $bottom $right $height
            set layer m3
            set bottom [expr {$height - 2.0}]
            apply $rect via2 [expr {$left + 0.05}] [expr {$bottom + 0.05}] \
                [expr {$right - 0.05}] [expr {$height - 0.05}]
        }
        apply $rect $layer $left $bottom $right $height
        apply $port $net $layer [expr {($left + $right) / 2.0}] $height
    }

    dict set ports width $width
    dict set ports height $height
    return $ports
}
