# ------------------------------------------------------------------------------
# bias.tcl: bias_ref and bias_mirror of snare_core, drawn flat
# ------------------------------------------------------------------------------

# ---- device sizes ------------------------------------------------------------
# MOS as total width, length and fingers; res_high_po as width and length in
# um. The replicas M1u, M2u, M3u and M4u are drawn with the RF chain.
set bias_size(n_unit)   {10 3 2}      ;# MNA, MNB1-8, MNM: W L = 30 um^2 each
set bias_size(p_finger) {15 1.5}      ;# finger of every PMOS copy of vbp
set bias_size(mpx)      {240 1.5 16}  ;# half unit, the vbpc diode
set bias_size(mc1)      {160 0.5 16}  ;# wide-swing cascode of MP1
set bias_size(mc3)      {280 0.5 28}  ;# wide-swing cascode of MP3
set bias_size(ms1)      {0.42 20 1}   ;# start-up pull-up, under 1 uA
set bias_size(ms2)      {1 1 1}       ;# start-up sense on vbn
set bias_size(ms3)      {1 0.5 1}     ;# start-up kick into vbp
set bias_size(mnmc)     {10 1 1}      ;# monitor cascode, gate at vdd
set bias_size(mg)       {2 0.15 1}    ;# MG, MNL and MNG, a unit
set bias_size(rs)       {2.85 28.1}   ;# R_S, 3.35 kohm
set bias_size(ry)       {1.41 20}     ;# RY, 4.9 kohm
set bias_size(rx)       {1.41 40}     ;# RX, 9.5 kohm
set bias_size(rc)       {0.69 54}     ;# RC, 25 kohm
set bias_size(rv)       {1.41 13.5}   ;# RV, and a unit of RVL
set bias_size(rg)       {1.41 4.5}    ;# RG, vdd to s4r
set bias_size(rgl)      {1.41 4.34}   ;# a unit of RGL
set bias_size(rl)       {0.69 9.9}    ;# a unit of RL
set bias_size(mni1)     {1 0.15 1}    ;# pd buffer, first inverter
set bias_size(mpi1)     {2 0.15 1}
set bias_size(mni2)     {4 0.15 1}    ;# pd buffer, second inverter
set bias_size(mpi2)     {8 0.15 2}
set bias_size(mpl)      {380 0.5 38}  ;# 5 units, vcas line copy
set bias_size(mpgl)     {340 0.5 34}  ;# 4.5 units, vcas3 line copy
set bias_size(switch)   {40 0.15 4}   ;# MSL, MSG and MNSG
set bias_size(stack)    {8 0.15 4}    ;# M1L and M2L
set bias_size(mgl)      {6 0.15 3}    ;# three units at M4's density

# PMOS copies of vbp: total width of each, in p_finger fingers
set bias_copies {MPA 480 MPB 480 MP1 480 MPV 120 MP3 840 MPG 720}

# Mirror array: four rows of 26 drain strips, two fingers to a strip, a dummy
# finger at each end. The rows take this order, then reversed twice, then as
# written, so every copy has its centroid at the array's centre. The row is its
# own mirror image but for one pair that trades places at each reversal: MPV
# and a strip of MP3.
set bias_array_row  {G 3 A B G 3 1 V A B G 3 1 1 3 G B A 3 1 3 G B A 3 G}
set bias_array_keys {A {MPA vbn} B {MPB vbp} 1 {MP1 p1} V {MPV vcasr} 3 {MP3 p3} G {MPG vcas3r}}

# ---- wiring ------------------------------------------------------------------
# Horizontal runs on met2, vertical lines on met3 (0.6 um), via2 where they
# join. Channel H under the array holds one met2 track a net; channel V right
# of the array holds the array's lines down to H. The line drivers' lines rise
# only to the lowest tracks, under every line that comes down, and the _band
# tracks join their nets' tracks at the band's left.
set bias_h_tracks {vdd vbn vbp p1 p3 vcasr vcas vcas3r vcas3 iref_mon px vbpc pd
                   vdd_band vbp_band vcas_band vcas3_band pdi pdb}
set bias_v_lines  {vdd vbn vbp p1 p3 vcasr vcas vcas3r vcas3 iref_mon pd}
set bias_outputs  {vcasr vcas vcas3r vcas3 iref_mon pd}

# met3 line at x over ya..yb; pieces at one x join
proc bias_line {x ya yb} {
    global bias_lines
    set key [format %.3f $x]
    set low [expr {min($ya, $yb)}]
    set high [expr {max($ya, $yb)}]
    if {[dict exists $bias_lines $key]} {
        lassign [dict get $bias_lines $key] old_low old_high
        set low [expr {min($low, $old_low)}]
        set high [expr {max($high, $old_high)}]
    }
    dict set bias_lines $key [list $low $high]
}

# via2 from met2 over ya..yb onto the line at x. A bar under 0.4 um (the
# start-up's) gets no cut from Magic, so the met2 grows to 0.4 um there.
# Vias of one line closer than 0.45 um join into one, drawn with the lines.
proc bias_via {x ya yb} {
    global bias_vias
    set middle [expr {($ya + $yb) / 2.0}]
    set half [expr {max(0.2, abs($yb - $ya) / 2.0)}]
    dict lappend bias_vias [format %.3f $x] [list [expr {$middle - $half}] [expr {$middle + $half}]]
    bias_line $x [expr {$middle - $half}] [expr {$middle + $half}]
}

# line at x from a met2 pin over ya..yb to the net's H track
proc bias_drop {net x ya yb} {
    global bias_track_y bias_tracks
    bias_via $x $ya $yb
    bias_via $x {*}$bias_track_y($net)
    lassign [dict get $bias_tracks $net] left right
    dict set bias_tracks $net [list [expr {min($left, $x - 0.3)}] [expr {max($right, $x + 0.3)}]]
}

# via1 with met1 and met2 over a box, the cut inset 0.03 um where it fits
proc bias_via1 {xa ya xb yb} {
    rect m1 $xa $ya $xb $yb
    rect m2 $xa $ya $xb $yb
    set dx [expr {max(0.0, min(0.03, (abs($xb - $xa) - 0.26) / 2.0))}]
    set dy [expr {max(0.0, min(0.03, (abs($yb - $ya) - 0.26) / 2.0))}]
    rect via1 [expr {min($xa, $xb) + $dx}] [expr {min($ya, $yb) + $dy}] \
        [expr {max($xa, $xb) - $dx}] [expr {max($ya, $yb) - $dy}]
}

# ---- devices -----------------------------------------------------------------
# MOS with its guard ring, centred at (x, y). strips: the net of each strip
# ("ring" ties an end strip to the ring); gates: the net of each finger ("="
# ties an end finger to its outer strip as a dummy). levels: met2 bars from top
# to bottom, each a list of {net xa xb}, reached by the strips of that net and,
# for the ring's net, the ring's sides. top and bottom: the gate bar
# {net xa xb}, or "" for no gate contacts on that side. Returns the ring box,
# the bars' spans and the strips' x.
proc bias_mos {kind size x y strips gates levels top bottom {extra {}}} {
    lassign $size width length fingers
    set w [expr {double($width) / $fingers}]
    set l $length
    if {$kind eq "n"} {
        set generator sky130_fd_pr__nfet_01v8
        set pad 0.275
        set ring_net vss
    } else {
        set generator sky130_fd_pr__pfet_01v8
        set pad 0.32
        set ring_net vdd
    }
    # Short fingers take their gate contacts in turn below and above, the
    # first below: both bars then carry the gate
    set interleaved [expr {$fingers > 1 && $l < 0.26}]
    if {$interleaved && $bottom eq ""} {
        set bottom $top
    }
    set topc [expr {$top ne ""}]
    set botc [expr {$bottom ne ""}]

    # Ring vias cover 80% of a side: at 100% the side and end strips overlap
    # in the corners (mcon.2, met1.1)
    device $generator [dict merge [list w $w l $l nf $fingers topc $topc botc $botc \
        viagl 80 viagr 80] $extra] $x $y
    set pitch [bias_pitch $size]
    set above [expr {$topc ? $pad + 0.165 : 0.13}]
    set below [expr {$botc ? $pad + 0.165 : 0.13}]
    set yd [expr {$y - ($above - $below) / 2.0}]
    set ring_x [expr {($fingers * $pitch + 1.14) / 2.0}]
    set ring_y [expr {($w + $above + $below + 0.69) / 2.0}]
    set ring_left [expr {$x - $ring_x}]
    set ring_right [expr {$x + $ring_x}]
    set xs {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend xs [expr {$x + ($k - $fingers / 2.0) * $pitch}]
    }

    # end strips to the ring
    foreach k [list 0 $fingers] side [list $ring_left $ring_right] {
        if {[lindex $strips $k] ne "ring"} continue
        rect m1 [lindex $xs $k] [expr {$yd - $w / 2.0}] $side [expr {$yd + $w / 2.0}]
    }

    # source and drain bars
    set count [llength $levels]
    set room [expr {$w - 0.16}]
    set spans {}
    if {$count > 0} {
        set height [expr {min(1.0, ($room - ($count - 1) * 0.3) / $count)}]
        if {$height < 0.26} {
            error "snare_bias: $count bars do not fit a $w um finger"
        }
        set step [expr {$count > 1 ? ($room - $height) / ($count - 1) : 0}]
        set i 0
        foreach level $levels {
            set yb [expr {$yd + $room / 2.0 - $i * $step}]
            set ya [expr {$yb - $height}]
            lappend spans [list $ya $yb]
            foreach segment $level {
                lassign $segment net xa xb
                rect m2 $xa $ya $xb $yb
                set targets {}
                foreach sx $xs net_x $strips {
                    if {$net_x eq $net} {lappend targets $sx}
                }
                if {$net eq $ring_net} {
                    lappend targets $ring_left $ring_right
                }
                foreach sx $targets {
                    if {$sx < min($xa, $xb) || $sx > max($xa, $xb)} continue
                    rect m1 [expr {$sx - 0.145}] [expr {max($ya - 0.1, $yd - $w / 2.0)}] \
                        [expr {$sx + 0.145}] [expr {min($yb + 0.1, $yd + $w / 2.0)}]
                    rect via1 [expr {$sx - 0.13}] $ya [expr {$sx + 0.13}] $yb
                }
            }
            incr i
        }
    }

    # gate pads and bars
    set gate_spans {}
    foreach side {top bottom} sign {1 -1} {
        set bar [set $side]
        set yc [expr {$yd + $sign * ($w / 2.0 + $pad)}]
        set ya [expr {$yc - $sign * 0.115}]
        set yb [expr {$yc + $sign * 0.25}]
        dict set gate_spans $side [list [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
        if {$bar eq ""} continue
        lassign $bar net xa xb
        rect m2 $xa $ya $xb $yb
        for {set k 0} {$k < $fingers} {incr k} {
            set fx [expr {[lindex $xs $k] + $pitch / 2.0}]
            set gate [lindex $gates $k]
            if {$gate eq "=" && $side eq "top"} {
                set outer [expr {$k == 0 ? [lindex $xs 0] - 0.115 : [lindex $xs end] + 0.115}]
                rect m1 $outer [expr {$yd + $w / 2.0 - 0.3}] $fx [expr {$yc + 0.115}]
            }
            if {$gate ne $net || ($interleaved && $k % 2 == ($side eq "top" ? 0 : 1))} continue
            set half [expr {max($l / 2.0, 0.18)}]
            rect m1 [expr {$fx - $half + 0.02}] [expr {$yc - $sign * 0.115}] \
                [expr {$fx + $half - 0.02}] [expr {$yc + $sign * 0.205}]
            rect via1 [expr {$fx - $half + 0.05}] [expr {$yc - $sign * 0.085}] \
                [expr {$fx + $half - 0.05}] [expr {$yc + $sign * 0.175}]
        }
    }
    if {!$botc} {
        dict unset gate_spans bottom
    }
    return [dict create left $ring_left right $ring_right \
        bottom [expr {$y - $ring_y}] top [expr {$y + $ring_y}] \
        levels $spans gates $gate_spans strips $xs]
}

# res_high_po units side by side in one ring, centred at (x, y); returns the
# ring box and each unit's x with its upper and lower head centres
proc bias_res {size x y {units 1} {extra {}}} {
    lassign $size w l
    set name [dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} $w]
    device sky130_fd_pr__res_high_po_$name [dict merge [list l $l nx $units \
        viagl 80 viagr 80] $extra] $x $y
    set pitch [expr {$w + 0.48}]
    set pads {}
    for {set i 0} {$i < $units} {incr i} {
        lappend pads [list [expr {$x + ($i - ($units - 1) / 2.0) * $pitch}] \
            [expr {$y + $l / 2.0 + 0.9975}] [expr {$y - $l / 2.0 - 0.9975}]]
    }
    set ring_x [expr {$units * $pitch / 2.0 + 0.325}]
    set ring_y [expr {$l / 2.0 + 2.645}]
    return [dict create left [expr {$x - $ring_x}] right [expr {$x + $ring_x}] \
        bottom [expr {$y - $ring_y}] top [expr {$y + $ring_y}] pads $pads]
}

# Finger pitch: the generator spaces short fingers 0.48 um apart, for their
# inner contacts, but a single finger 0.44 um
proc bias_pitch {size} {
    lassign $size width length fingers
    return [expr {$fingers > 1 ? max($length + 0.29, 0.48) : $length + 0.29}]
}

# half sizes of a device's ring, centreline to centreline
proc bias_mos_x {size} {
    lassign $size width length fingers
    return [expr {($fingers * [bias_pitch $size] + 1.14) / 2.0}]
}
proc bias_mos_y {kind size topc botc} {
    lassign $size width length fingers
    set pad [expr {$kind eq "n" ? 0.44 : 0.485}]
    return [expr {($width / double($fingers) + ($topc ? $pad : 0.13) + ($botc ? $pad : 0.13) \
        + 0.69) / 2.0}]
}
proc bias_res_x {size {units 1}} {
    return [expr {$units * ([lindex $size 0] + 0.48) / 2.0 + 0.325}]
}
proc bias_res_y {size} {
    return [expr {[lindex $size 1] / 2.0 + 2.645}]
}

# MOS with its ring's lower-left corner at (left, bottom), gate contacts on
# top, or on both sides for interleaved fingers
proc bias_mos_at {kind size left bottom strips gates levels top} {
    lassign $size width length fingers
    set x [expr {$left + [bias_mos_x $size]}]
    set y [expr {$bottom + [bias_mos_y $kind $size 1 [expr {$fingers > 1 && $length < 0.26}]]}]
    if {$kind eq "p"} {
        return [bias_mos $kind $size $x $y $strips $gates $levels $top ""]
    }

    # On the rail. A 1 um finger leaves the ring's side met1 0.12 um over the
    # rail's: the sides join it
    set drawn [bias_mos $kind $size $x $y $strips $gates $levels $top "" {viagb 80}]
    if {$width / double($fingers) > 1.5} {
        return $drawn
    }
    foreach side [list [dict get $drawn left] [dict get $drawn right]] {
        rect m1 [expr {$side - 0.115}] $bottom [expr {$side + 0.115}] [expr {$bottom + 0.3}]
    }
    return $drawn
}

# via2 from a device's gate bars onto the line at x
proc bias_gate {x drawn} {
    dict for {side span} [dict get $drawn gates] {
        bias_via $x {*}$span
    }
}

# resistor units with their ring's lower-left corner at (left, bottom)
proc bias_res_at {size units left bottom} {
    set x [expr {$left + [bias_res_x $size $units]}]
    set y [expr {$bottom + [bias_res_y $size]}]
    return [bias_res $size $x $y $units {viagb 80}]
}

# a bar across the units' heads at one end (1 upper, 2 lower), on to the line at x
proc bias_heads {resistor end x} {
    set pads [dict get $resistor pads]
    set y [lindex [lindex $pads 0] $end]
    set first [lindex [lindex $pads 0] 0]
    set last [lindex [lindex $pads end] 0]
    bias_via1 [expr {$first - 0.3}] [expr {$y - 0.3}] [expr {$last + 0.3}] [expr {$y + 0.3}]
    rect m2 [expr {min($first, $x - 0.3)}] [expr {$y - 0.3}] [expr {max($last, $x + 0.3)}] \
        [expr {$y + 0.3}]
    bias_via $x [expr {$y - 0.3}] [expr {$y + 0.3}]
}

# the caller's line(NAME) for each name from x at 1.2 um pitch; returns the
# next ring's left edge, 0.9 um on
proc lines_from {x names} {
    upvar line line
    foreach name $names {
        set line($name) $x
        set x [expr {$x + 1.2}]
    }
    return [expr {$x - 0.3}]
}

# strips alternating between two nets, the first one's at both ends
proc bias_alternate {fingers even odd} {
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$k % 2 ? $odd : $even}]
    }
    return $strips
}

# ---- block -------------------------------------------------------------------
# Band along the lower edge: R_S, the beta multiplier's array with MNM, MNMC
# and the start-up, MG, RV and RG, RY, the pd buffer and the line drivers.
# Channel H over the band, the mirror array over H, channel V right of the
# array, and MC3, MC1, MPX, RC and RX right of V. Draws with the lower-left corner at
# the origin; returns NET -> {x y layer} for the outgoing nets, width, height.
proc snare_bias {} {
    global bias_size bias_copies bias_array_row bias_array_keys
    global bias_h_tracks bias_v_lines bias_outputs bias_lines bias_tracks bias_track_y bias_vias
    set bias_lines [dict create]
    set bias_vias [dict create]
    set bias_tracks [dict create]
    set ports [dict create]
    set clear 0.9    ;# a guard ring's centreline to a line
    set pitch 1.2    ;# between lines
    set rail 2.0     ;# vss: the ring centreline of the band's devices

    # ---- check the mirror array against the copies ---------------------------
    lassign $bias_size(p_finger) p_w p_l
    dict for {key copy} $bias_array_keys {
        set strips [llength [lsearch -all -exact $bias_array_row $key]]
        set expected [expr {[dict get $bias_copies [lindex $copy 0]] / $p_w}]
        if {8 * $strips != $expected} {
            error "snare_bias: the array row gives [lindex $copy 0] [expr {8 * $strips}] fingers, not $expected"
        }
    }

    # ---- band: R_S and the lines beside it -----------------------------------
    set rs_x [bias_res_x $bias_size(rs)]
    set rs_cx [expr {0.21 + $rs_x}]
    set rs [bias_res $bias_size(rs) $rs_cx [expr {$rail + [bias_res_y $bias_size(rs)]}] 1 {viagb 80}]
    lassign [lindex [dict get $rs pads] 0] px ptop pbottom
    rect m1 [expr {$px - 0.5}] $rail [expr {$px + 0.5}] $pbottom
    set x [expr {[dict get $rs right] + $clear}]
    foreach net {ns vdd vbn vbp} {
        set line($net) $x
        set x [expr {$x + $pitch}]
    }
    bias_via1 [expr {$px - 0.8}] [expr {$ptop - 0.3}] [expr {$px + 0.8}] [expr {$ptop + 0.3}]
    rect m2 $px [expr {$ptop - 0.3}] [expr {$line(ns) + 0.3}] [expr {$ptop + 0.3}]
    bias_via $line(ns) [expr {$ptop - 0.3}] [expr {$ptop + 0.3}]

    # ---- band: MNB around MNA, MNM beside the middle row ---------------------
    set n_unit $bias_size(n_unit)
    set unit_x [bias_mos_x $n_unit]
    set unit_y [bias_mos_y n $n_unit 1 0]
    set left [expr {$line(vbp) + $clear}]
    set array_x [expr {$left + $unit_x}]
    set array_left $left
    set array_right [expr {$array_x + 5 * $unit_x}]
    set mnm_x [expr {$array_x + 6 * $unit_x}]
    set mnm_right [expr {$mnm_x + $unit_x}]
    set line(mc) [expr {$mnm_right + $clear}]
    set fingers [lindex $n_unit 2]
    for {set row 0} {$row < 3} {incr row} {
        set cy [expr {$rail + (2 * $row + 1) * $unit_y}]
        set levels [list \
            [list [list vbp [expr {$line(vbp) - 0.3}] $array_right]] \
            [list [list ns [expr {$line(ns) - 0.3}] $array_right]] {} {}]
        set top [list vbn [expr {$line(vbn) - 0.3}] [expr {$array_right - 0.6}]]
        if {$row == 1} {
            lset levels 2 [list [list vbn [expr {$line(vbn) - 0.3}] $array_right] \
                [list mc [expr {$mnm_x - $unit_x + 0.3}] [expr {$line(mc) + 0.3}]]]
            lset levels 3 [list [list vss [expr {$array_left - 0.2}] [expr {$mnm_right + 0.2}]]]
            lset top 2 [expr {$mnm_right - 0.6}]
        }
        set extra [lindex {{viagb 80} {} {viagt 80}} $row]
        for {set col 0} {$col < 3} {incr col} {
            set cx [expr {$array_x + 2 * $col * $unit_x}]
            set strips [bias_alternate $fingers ns vbp]
            if {$row == 1 && $col == 1} {
                set strips [bias_alternate $fingers vss vbn]
            }
            set drawn [bias_mos n $n_unit $cx $cy $strips [lrepeat $fingers vbn] \
                $levels $top "" $extra]
        }
        if {$row == 1} {
            bias_mos n $n_unit $mnm_x $cy [bias_alternate $fingers vss mc] \
                [lrepeat $fingers vbn] $levels $top ""
        }
        set spans [dict get $drawn levels]
        bias_via $line(vbp) {*}[lindex $spans 0]
        bias_via $line(ns) {*}[lindex $spans 1]
        bias_via $line(vbn) {*}[dict get $drawn gates top]
        if {$row == 1} {
            bias_via $line(vbn) {*}[lindex $spans 2]
            bias_via $line(mc) {*}[lindex $spans 2]
        }
    }
    set array_top [dict get $drawn top]
    set array_vbp [lindex $spans 0]
    set array_vbn [dict get $drawn gates top]
    rect m1 $array_left [expr {$array_top - 0.115}] $array_right [expr {$array_top + 0.115}]

    # ---- band: start-up, MS3 and MS2 on the array, MS1 above -----------------
    # MS3 and MS2 share their diffusion centre so that MS2's gate bar passes
    # under MS3's drain bar; their rings are strapped down to the array's.
    set ms3_x [bias_mos_x $bias_size(ms3)]
    set ms2_x [bias_mos_x $bias_size(ms2)]
    set ms3_cx [expr {$left + 0.085 + $ms3_x}]
    set ms2_cx [expr {$ms3_cx + $ms3_x + 1.6 + $ms2_x}]
    set line(st) [expr {$ms3_cx + $ms3_x + 0.8}]
    set ms2_cy [expr {$array_top + 1.0 + [bias_mos_y n $bias_size(ms2) 0 1]}]
    set ms3_cy [expr {$ms2_cy + 0.31}]
    set ms3 [bias_mos n $bias_size(ms3) $ms3_cx $ms3_cy {vbp ring} {st} \
        [list [list [list vbp [expr {$line(vbp) - 0.3}] [expr {$ms3_cx - 0.2}]]] {}] \
        [list st [expr {$ms3_cx - $ms3_x + 0.3}] [expr {$line(st) + 0.3}]] "" {viagb 80}]
    set ms2 [bias_mos n $bias_size(ms2) $ms2_cx $ms2_cy {st ring} {vbn} \
        [list [list [list st [expr {$line(st) - 0.3}] [expr {$ms2_cx + 0.2}]]]] "" \
        [list vbn [expr {$line(vbn) - 0.3}] [expr {$ms2_cx + $ms2_x - 0.3}]] {viagb 80}]
    bias_via $line(vbp) {*}[lindex [dict get $ms3 levels] 0]
    bias_via $line(vbn) {*}[dict get $ms2 gates bottom]
    bias_via $line(st) {*}[dict get $ms3 gates top]
    bias_via $line(st) {*}[lindex [dict get $ms2 levels] 0]
    foreach drawn [list $ms3 $ms2] {
        rect m1 [expr {[dict get $drawn left] + 0.3}] [expr {$array_top - 0.1}] \
            [expr {[dict get $drawn right] - 0.3}] [expr {[dict get $drawn bottom] + 0.1}]
    }

    # MS1's gate (vss) drops on met1 to the array's upper ring
    set ms1_x [bias_mos_x $bias_size(ms1)]
    set ms1_cx [expr {$left + 0.265 + $ms1_x}]
    set ms_top [expr {max([dict get $ms3 top], [dict get $ms2 top]) + 0.085}]
    set ms1_cy [expr {$ms_top + 1.0 + 0.265 + [bias_mos_y p $bias_size(ms1) 1 0]}]
    set ms1_left [expr {$ms1_cx - $ms1_x}]
    set ms1 [bias_mos p $bias_size(ms1) $ms1_cx $ms1_cy {st ring} {vss} \
        [list [list [list vdd [expr {$line(vdd) - 0.3}] [expr {$ms1_left + 0.2}]] \
            [list st [expr {$ms1_left + 0.41}] [expr {$line(st) + 0.3}]]]] \
        [list vss [expr {$ms1_left + 0.3}] [expr {$ms1_cx + $ms1_x + 1.2}]] ""]
    bias_via $line(vdd) {*}[lindex [dict get $ms1 levels] 0]
    bias_via $line(st) {*}[lindex [dict get $ms1 levels] 0]
    set gate_x [expr {$ms1_cx + $ms1_x + 0.9}]
    lassign [dict get $ms1 gates top] ya yb
    rect via1 [expr {$gate_x - 0.3}] $ya [expr {$gate_x + 0.3}] $yb
    rect m1 [expr {$gate_x - 0.3}] [expr {$array_top - 0.1}] [expr {$gate_x + 0.3}] $yb
    set startup_top [expr {[dict get $ms1 top] + 0.265}]

    # ---- band: MNMC beside MNM -----------------------------------------------
    set size $bias_size(mnmc)
    set mnmc_x [bias_mos_x $size]
    set mnmc_cx [expr {$line(mc) + $clear + $mnmc_x}]
    set mnmc_right [expr {$mnmc_cx + $mnmc_x}]
    set line(iref_mon) [expr {$mnmc_right + $clear}]
    set line(vdd_mnmc) [expr {$line(iref_mon) + $pitch}]
    set mnmc [bias_mos n $size $mnmc_cx [expr {$rail + [bias_mos_y n $size 1 0]}] {mc iref_mon} \
        {vdd} [list [list [list mc [expr {$line(mc) - 0.3}] [expr {$mnmc_cx + 0.2}]]] \
            [list [list iref_mon [expr {$mnmc_cx - 0.2}] [expr {$line(iref_mon) + 0.3}]]]] \
        [list vdd [expr {$mnmc_cx - $mnmc_x + 0.3}] [expr {$line(vdd_mnmc) + 0.3}]] "" {viagb 80}]
    bias_via $line(mc) {*}[lindex [dict get $mnmc levels] 0]

    # ---- band: MG, RV, RG ----------------------------------------------------
    # The resistors' lower heads meet MG's source s4r on its lower bar. RV's
    # upper head takes vdd, RG's the ring.
    set size $bias_size(mg)
    set mg_x [bias_mos_x $size]
    set mg_cy [expr {$rail + [bias_mos_y n $size 1 0]}]
    set line(vcas3r) [expr {$line(vdd_mnmc) + $pitch}]
    set mg_cx [expr {$line(vcas3r) + $clear + $mg_x}]
    set rv_x [bias_res_x $bias_size(rv)]
    set rg_x [bias_res_x $bias_size(rg)]
    set rv_cx [expr {$mg_cx + $mg_x + $rv_x}]
    set rg_cx [expr {$rv_cx + $rv_x + $rg_x}]
    set rv [bias_res $bias_size(rv) $rv_cx [expr {$rail + [bias_res_y $bias_size(rv)]}] 1 {viagb 80}]
    set rg [bias_res $bias_size(rg) $rg_cx [expr {$rail + [bias_res_y $bias_size(rg)]}] 1 \
        {viagb 80 viagt 80}]
    set rv_r [lindex [dict get $rv pads] 0]
    set rg_r [lindex [dict get $rg pads] 0]
    set mg [bias_mos n $size $mg_cx $mg_cy {s4r vcas3r} {vcas3r} \
        [list [list [list vcas3r [expr {$line(vcas3r) - 0.3}] [expr {$mg_cx + 0.4}]]] \
            [list [list s4r [expr {$mg_cx - 0.4}] [expr {[lindex $rg_r 0] + 0.3}]]]] \
        [list vcas3r [expr {$line(vcas3r) - 0.3}] [expr {$mg_cx + 0.4}]] "" {viagb 80}]
    foreach pad [list $rv_r $rg_r] {
        lassign $pad hx head_top head_bottom
        lassign [lindex [dict get $mg levels] 1] ya yb
        rect via1 [expr {$hx - 0.2}] [expr {max($ya, $head_bottom - 0.97)}] \
            [expr {$hx + 0.2}] [expr {min($yb, $head_bottom + 0.97)}]
    }
    set rv_top [lindex $rv_r 1]
    bias_via1 [expr {[lindex $rv_r 0] - 0.7}] [expr {$rv_top - 0.3}] \
        [expr {[lindex $rv_r 0] + 0.7}] [expr {$rv_top + 0.3}]
    rect m1 [expr {[lindex $rg_r 0] - 0.3}] [lindex $rg_r 1] [expr {[lindex $rg_r 0] + 0.3}] \
        [dict get $rg top]
    rect m1 [expr {[lindex $rg_r 0] - 0.7}] [expr {[lindex $rg_r 1] - 0.3}] \
        [expr {[lindex $rg_r 0] + 0.7}] [expr {[lindex $rg_r 1] + 0.3}]

    # ---- band: RY, px up from its upper head, vbpc beside it -----------------
    set ry_cx [expr {[dict get $rg right] + [bias_res_x $bias_size(ry)]}]
    set ry [bias_res $bias_size(ry) $ry_cx [expr {$rail + [bias_res_y $bias_size(ry)]}] 1 {viagb 80}]
    lassign [lindex [dict get $ry pads] 0] hx ry_top ry_bottom
    set line(px) $hx
    set line(vbpc) [expr {[dict get $ry right] + $clear}]
    bias_via1 [expr {$hx - 0.3}] [expr {$ry_top - 0.3}] [expr {$hx + 0.3}] [expr {$ry_top + 0.3}]
    bias_via1 [expr {$hx - 0.3}] [expr {$ry_bottom - 0.3}] [expr {$hx + 0.3}] [expr {$ry_bottom + 0.3}]
    rect m2 $hx [expr {$ry_bottom - 0.3}] [expr {$line(vbpc) + 0.3}] [expr {$ry_bottom + 0.3}]
    set line(vdd_drop) [expr {$line(vbpc) + $pitch}]

    # ---- band: pd buffer and the line drivers --------------------------------
    # Lower row on the rail: nfets and resistors; upper row above it: pfets.
    # Lines between the devices, local or up to H; a line of the lower row
    # passes under the upper row's devices, never under its lines.
    set width_n [expr {2 * [bias_mos_x $bias_size(mni1)]}]
    set width_p [expr {2 * [bias_mos_x $bias_size(mpi2)]}]
    set low [expr {$rail + 2 * [bias_res_y $bias_size(rv)]}]
    set up [expr {$low + 1.4}]
    set drops {}

    # pd buffer: two columns, nfet under pfet
    set col1 [expr {$line(vdd_drop) + $clear}]
    set col2 [lines_from [expr {$col1 + $width_n + $clear}] {pd pdb}]
    set left [lines_from [expr {$col2 + $width_p + $clear}] {pdi vbp_b vdd_b}]
    foreach {name kind bottom} [list mni1 n $rail mpi1 p $up] {
        set middle [expr {$col1 + $width_n / 2.0}]
        set levels [list [list [list pdb $middle [expr {$line(pdb) + 0.3}]]]]
        if {$kind eq "p"} {
            set levels [linsert $levels 0 [list [list vdd [expr {$line(vdd_drop) - 0.3}] [expr {$col1 + 0.2}]]]]
        }
        set drawn [bias_mos_at $kind $bias_size($name) $col1 $bottom {ring pdb} {pd} $levels \
            [list pd [expr {$col1 + 0.3}] [expr {$line(pd) + 0.3}]]]
        bias_via $line(pdb) {*}[lindex [dict get $drawn levels] end]
        bias_gate $line(pd) $drawn
        if {$kind eq "p"} {
            bias_via $line(vdd_drop) {*}[lindex [dict get $drawn levels] 0]
        }
    }
    set mni2 [bias_mos_at n $bias_size(mni2) [expr {$col2 + ($width_p - $width_n) / 2.0}] $rail \
        {ring pdi} {pdb} [list [list [list pdi [expr {$col2 + $width_p / 2.0}] [expr {$line(pdi) + 0.3}]]]] \
        [list pdb [expr {$line(pdb) - 0.3}] [expr {$col2 + $width_p / 2.0 + 0.2}]]]
    set mpi2 [bias_mos_at p $bias_size(mpi2) $col2 $up {ring pdi ring} {pdb pdb} \
        [list [list [list vdd [expr {$col2 - 0.2}] [expr {$line(vdd_b) + 0.3}]]] \
            [list [list pdi [expr {$col2 + $width_p / 2.0 - 0.2}] [expr {$line(pdi) + 0.3}]]]] \
        [list pdb [expr {$line(pdb) - 0.3}] [expr {$col2 + $width_p - 0.6}]]]
    foreach drawn [list $mni2 $mpi2] {
        bias_via $line(pdi) {*}[lindex [dict get $drawn levels] end]
        bias_gate $line(pdb) $drawn
    }
    bias_via $line(vdd_b) {*}[lindex [dict get $mpi2 levels] 0]
    lappend drops pd $line(pd) pdb $line(pdb) pdi $line(pdi)

    # Upper row: MPL and MSL, then MPGL and MSG, rings shared. The switch's
    # interleaved gate contacts lift its fingers 0.18 um: the two drain bars
    # overlap left of the shared side, clear of the switch's lower gate bar.
    set lower_left $left
    set lines_l [list vcas_s pdi_s vbp_g vdd_g]
    set lines_g [list vcas3_g pdi_g]
    foreach {copy switch out vbp_line vdd_line after} \
            [list mpl msl vcas vbp_b vdd_b $lines_l mpgl msg vcas3 vbp_g vdd_g $lines_g] {
        set copy_width [expr {2 * [bias_mos_x $bias_size($copy)]}]
        set switch_left [expr {$left + $copy_width}]
        set switch_right [expr {$switch_left + 2 * [bias_mos_x $bias_size(switch)]}]
        set next [lines_from [expr {$switch_right + $clear}] $after]
        set pin [expr {$copy eq "mpl" ? "pl" : "pg"}]
        set out_line [lindex $after 0]
        set pdi_line [lindex $after 1]
        set fingers [lindex $bias_size($copy) 2]
        set drawn [bias_mos_at p $bias_size($copy) $left $up [bias_alternate $fingers vdd $pin] \
            [lrepeat $fingers vbp] \
            [list [list [list vdd [expr {$line($vdd_line) - 0.3}] [expr {$switch_left + 0.2}]]] \
                [list [list $pin [expr {$left + 0.3}] [expr {$switch_left - 0.2}]]]] \
            [list vbp [expr {$line($vbp_line) - 0.3}] [expr {$switch_left - 0.6}]]]
        bias_via $line($vdd_line) {*}[lindex [dict get $drawn levels] 0]
        bias_gate $line($vbp_line) $drawn
        set drawn [bias_mos_at p $bias_size(switch) $switch_left $up [bias_alternate 4 $pin $out] \
            [lrepeat 4 pdi] \
            [list [list [list $out [expr {$switch_left + 0.8}] [expr {$line($out_line) + 0.3}]]] \
                [list [list $pin [expr {$switch_left - 0.6}] [expr {$switch_right - 0.3}]]]] \
            [list pdi [expr {$switch_left + 0.3}] [expr {$line($pdi_line) + 0.3}]]]
        bias_via $line($out_line) {*}[lindex [dict get $drawn levels] 0]
        bias_gate $line($pdi_line) $drawn
        lappend drops vbp_band $line($vbp_line) vdd_band $line($vdd_line) ${out}_band $line($out_line) \
            pdi $line($pdi_line)
        set left $next
    }
    set upper_right [expr {$line(pdi_g) + 0.3}]
    set upper_top [expr {[dict get $drawn top] + 0.265}]

    # lower row under MPL: RL, M1L and M2L, MNL
    set left $lower_left
    set rl [bias_res_at $bias_size(rl) 4 $left $rail]
    set left [lines_from [expr {[dict get $rl right] + $clear}] {vgl}]
    set stack_width [expr {2 * [bias_mos_x $bias_size(stack)]}]
    set m2l_left [expr {$left + $stack_width}]
    set m2l_right [expr {$m2l_left + $stack_width}]
    set mnl_left [lines_from [expr {$m2l_right + $clear}] {vcas_m}]
    set next [lines_from [expr {$mnl_left + $width_n + $clear}] {pdi_m vcas3_m}]
    bias_heads $rl 1 $line(vcas_m)
    bias_heads $rl 2 $line(vgl)
    set m1l [bias_mos_at n $bias_size(stack) $left $rail {vss m1l vss m1l vss} [lrepeat 4 vgl] \
        [list [list [list vss [expr {$left - 0.2}] [expr {$m2l_left + 0.2}]]] \
            [list [list m1l [expr {$left + 0.3}] [expr {$m2l_right - 0.3}]]] {}] \
        [list vgl [expr {$line(vgl) - 0.3}] [expr {$m2l_left - 0.6}]]]
    set m2l [bias_mos_at n $bias_size(stack) $m2l_left $rail {m1l vgl m1l vgl m1l} [lrepeat 4 vcas] \
        [list {} [list [list m1l [expr {$left + 0.3}] [expr {$m2l_right - 0.3}]]] \
            [list [list vgl [expr {$line(vgl) - 0.3}] [expr {$m2l_right - 0.3}]]]] \
        [list vcas [expr {$m2l_left + 0.3}] [expr {$line(vcas_m) + 0.3}]]]
    bias_gate $line(vgl) $m1l
    bias_via $line(vgl) {*}[lindex [dict get $m2l levels] 2]
    bias_gate $line(vcas_m) $m2l
    set mnl [bias_mos_at n $bias_size(mg) $mnl_left $rail {ring vcas} {pdi} \
        [list [list [list vcas [expr {$line(vcas_m) - 0.3}] [expr {$mnl_left + $width_n - 0.3}]]]] \
        [list pdi [expr {$mnl_left + 0.3}] [expr {$line(pdi_m) + 0.3}]]]
    bias_via $line(vcas_m) {*}[lindex [dict get $mnl levels] 0]
    bias_gate $line(pdi_m) $mnl
    lappend drops vcas $line(vcas_m) pdi $line(pdi_m)
    foreach {net x} [list vdd $line(vdd_b) vbp $line(vbp_b) vcas $line(vcas_m) vcas3 $line(vcas3_m)] {
        lappend drops $net $x ${net}_band $x
    }

    # lower row under MPGL: RVL, MGL, MNG, RGL, MNSG. RGL's upper heads take
    # s4l over MNG and MGL, its lower heads s4g under MNSG's bar.
    set left [expr {max($next, $line(vdd_g) + $clear)}]
    set rvl [bias_res_at $bias_size(rv) 3 $left $rail]
    set left [lines_from [expr {[dict get $rvl right] + $clear}] {vdd_c s4l}]
    set mgl_left $left
    set mgl_right [expr {$left + 2 * [bias_mos_x $bias_size(mgl)]}]
    set mng_left [lines_from [expr {$mgl_right + $clear}] {vcas3_c}]
    set left [lines_from [expr {$mng_left + $width_n + $clear}] {pdi_c}]
    set rgl [bias_res_at $bias_size(rgl) 3 $left $rail]
    set mnsg_left [lines_from [expr {[dict get $rgl right] + $clear}] {s4g}]
    set mnsg_right [expr {$mnsg_left + 2 * [bias_mos_x $bias_size(switch)]}]
    lines_from [expr {$mnsg_right + $clear}] {pdb_c}
    bias_heads $rvl 1 $line(vdd_c)
    bias_heads $rvl 2 $line(s4l)
    bias_heads $rgl 1 $line(s4l)
    bias_heads $rgl 2 $line(s4g)
    set mgl [bias_mos_at n $bias_size(mgl) $mgl_left $rail {s4l vcas3 s4l vcas3} [lrepeat 3 vcas3] \
        [list [list [list s4l [expr {$line(s4l) - 0.3}] [expr {$mgl_right - 0.3}]]] \
            [list [list vcas3 [expr {$mgl_left + 0.8}] [expr {$line(vcas3_c) + 0.3}]]]] \
        [list vcas3 [expr {$mgl_left + 0.3}] [expr {$line(vcas3_c) + 0.3}]]]
    bias_via $line(s4l) {*}[lindex [dict get $mgl levels] 0]
    bias_via $line(vcas3_c) {*}[lindex [dict get $mgl levels] 1]
    bias_gate $line(vcas3_c) $mgl
    set mng [bias_mos_at n $bias_size(mg) $mng_left $rail {ring vcas3} {pdi} \
        [list [list [list vcas3 [expr {$line(vcas3_c) - 0.3}] [expr {$mng_left + $width_n - 0.3}]]]] \
        [list pdi [expr {$mng_left + 0.3}] [expr {$line(pdi_c) + 0.3}]]]
    bias_via $line(vcas3_c) {*}[lindex [dict get $mng levels] 0]
    bias_gate $line(pdi_c) $mng
    set mnsg [bias_mos_at n $bias_size(switch) $mnsg_left $rail {vss s4g vss s4g vss} [lrepeat 4 pdb] \
        [list [list [list vss [expr {$mnsg_left - 0.2}] [expr {$mnsg_right + 0.2}]]] \
            [list [list s4g [expr {$line(s4g) - 0.3}] [expr {$mnsg_right - 0.3}]]]] \
        [list pdb [expr {$mnsg_left + 0.3}] [expr {$line(pdb_c) + 0.3}]]]
    bias_via $line(s4g) {*}[lindex [dict get $mnsg levels] 1]
    bias_gate $line(pdb_c) $mnsg
    lappend drops vdd_band $line(vdd_c) vcas3_band $line(vcas3_c) pdi $line(pdi_c) pdb $line(pdb_c)
    if {$line(pdb_c) > $line(vcas3_g) - 1.2} {
        error "snare_bias: the lower row's lines reach the upper row's"
    }
    set band_right [expr {max($upper_right, $line(pdb_c) + 0.3)}]

    # ---- channel H over the band ---------------------------------------------
    set band_top [expr {max([dict get $rs top], $startup_top, [dict get $rv top], $upper_top, \
        [dict get $ry top]) + 0.21}]
    set y [expr {$band_top + 0.6}]
    foreach net [lreverse $bias_h_tracks] {
        set bias_track_y($net) [list $y [expr {$y + 0.5}]]
        dict set bias_tracks $net {1e9 -1e9}
        set y [expr {$y + 0.8}]
    }
    set h_top [expr {$y - 0.3}]

    # band's drops to H
    foreach {net x pin} [list \
            vdd $line(vdd) [lindex [dict get $ms1 levels] 0] \
            vbn $line(vbn) $array_vbn \
            vbp $line(vbp) $array_vbp \
            iref_mon $line(iref_mon) [lindex [dict get $mnmc levels] 1] \
            vdd $line(vdd_mnmc) [dict get $mnmc gates top] \
            vcas3r $line(vcas3r) [lindex [dict get $mg levels] 0] \
            vcas3r $line(vcas3r) [dict get $mg gates top] \
            vdd [lindex $rv_r 0] [list [expr {$rv_top - 0.3}] [expr {$rv_top + 0.3}]] \
            px $line(px) [list [expr {$ry_top - 0.3}] [expr {$ry_top + 0.3}]] \
            vbpc $line(vbpc) [list [expr {$ry_bottom - 0.3}] [expr {$ry_bottom + 0.3}]]] {
        bias_drop $net $x {*}$pin
    }

    foreach {net x} $drops {
        bias_drop $net $x {*}$bias_track_y($net)
    }

    # vdd drop to the lower edge, onto the core's vdd bar below
    bias_drop vdd $line(vdd_drop) {*}$bias_track_y(vdd)
    bias_line $line(vdd_drop) 0.0 [lindex $bias_track_y(vdd) 1]
    dict set ports vdd [list $line(vdd_drop) 0.3 m3]

    # ---- mirror array over H -------------------------------------------------
    # Dummy fingers at both ends, gates tied to vdd
    set fingers [expr {2 * [llength $bias_array_row] + 2}]
    set size [list [expr {$fingers * $p_w}] $p_l $fingers]
    set row_x [bias_mos_x $size]
    set row_y [bias_mos_y p $size 1 0]
    set rows_cx [expr {0.265 + $row_x}]
    set row_left [expr {$rows_cx - $row_x}]
    set row_right [expr {$rows_cx + $row_x}]
    set rows_bottom [expr {$h_top + 0.6 + 0.265}]
    set x [expr {$row_right + 0.265 + $clear}]
    foreach net $bias_v_lines {
        set line(v_$net) $x
        set x [expr {$x + $pitch}]
    }
    set v_right [expr {$x - $pitch + 0.3}]
    set forward $bias_array_row
    set reverse [lreverse $bias_array_row]
    foreach order [list $forward $reverse $reverse $forward] row {0 1 2 3} {
        set cy [expr {$rows_bottom + (2 * $row + 1) * $row_y}]
        set strips {vdd vdd}
        set gates {=}
        foreach key $order {
            lappend strips [lindex [dict get $bias_array_keys $key] 1] vdd
            lappend gates vbp vbp
        }
        lappend strips vdd
        lappend gates =
        set levels {}
        foreach net {vdd vbn vbp p1 vcasr p3 vcas3r} {
            set from [expr {$net eq "vdd" ? $row_left - 0.2 : $row_left + 0.3}]
            lappend levels [list [list $net $from [expr {$line(v_$net) + 0.3}]]]
        }
        set drawn [bias_mos p $size $rows_cx $cy $strips $gates $levels \
            [list vbp [expr {$row_left + 0.3}] [expr {$line(v_vbp) + 0.3}]] ""]
        foreach net {vdd vbn vbp p1 vcasr p3 vcas3r} span [dict get $drawn levels] {
            bias_via $line(v_$net) {*}$span
        }
        bias_via $line(v_vbp) {*}[dict get $drawn gates top]
    }
    set array_top [expr {[dict get $drawn top] + 0.265}]

    # V's lines down to H
    foreach net $bias_v_lines {
        bias_drop $net $line(v_$net) {*}$bias_track_y($net)
    }

    # ---- right of V: MC3 over MC1 over MPX -----------------------------------
    # Their drops to H run left of them; vg3 and vg1 rise right of them
    set x [expr {$v_right + $clear}]
    foreach net {vdd p3 p1 vbpc px} {
        set line(s_$net) $x
        set x [expr {$x + $pitch}]
    }
    set column [expr {$x - $pitch + 0.3 + $clear}]
    set block_top [expr {$array_top + 0.5}]
    set y [expr {$block_top - 0.5 - 0.265}]
    set mc3_size $bias_size(mc3)
    set mc1_size $bias_size(mc1)
    set mpx_size $bias_size(mpx)
    set mc3_x [bias_mos_x $mc3_size]
    set line(vg3) [expr {$column + 0.265 + 2 * $mc3_x + $clear}]
    set line(vg1) [expr {$line(vg3) + $pitch}]
    foreach {name size drain source} [list mc3 $mc3_size vg3 p3 mc1 $mc1_size vg1 p1] {
        set half_x [bias_mos_x $size]
        set half_y [bias_mos_y p $size 1 0]
        set cx [expr {$column + 0.265 + $half_x}]
        set cy [expr {$y - $half_y}]
        set fingers [lindex $size 2]
        set drawn [bias_mos p $size $cx $cy [bias_alternate $fingers $source $drain] \
            [lrepeat $fingers vbpc] \
            [list [list [list vdd [expr {$line(s_vdd) - 0.3}] [expr {$cx - $half_x + 0.2}]]] \
                [list [list $source [expr {$line(s_$source) - 0.3}] [expr {$cx + $half_x - 0.3}]]] \
                [list [list $drain [expr {$cx - $half_x + 0.3}] [expr {$line($drain) + 0.3}]]]] \
            [list vbpc [expr {$line(s_vbpc) - 0.3}] [expr {$cx + $half_x - 0.6}]] ""]
        set spans [dict get $drawn levels]
        bias_drop vdd $line(s_vdd) {*}[lindex $spans 0]
        bias_drop $source $line(s_$source) {*}[lindex $spans 1]
        bias_via $line($drain) {*}[lindex $spans 2]
        bias_drop vbpc $line(s_vbpc) {*}[dict get $drawn gates top]
        set y [expr {$cy - $half_y}]
    }
    foreach net {vg3 vg1} {
        bias_line $line($net) $block_top $block_top
        dict set ports $net [list $line($net) $block_top m3]
    }

    # MPX, drain and gate on px
    set half_x [bias_mos_x $mpx_size]
    set half_y [bias_mos_y p $mpx_size 1 0]
    set cx [expr {$column + 0.265 + $half_x}]
    set cy [expr {$y - $half_y}]
    set fingers [lindex $mpx_size 2]
    set drawn [bias_mos p $mpx_size $cx $cy [bias_alternate $fingers vdd px] [lrepeat $fingers px] \
        [list [list [list vdd [expr {$line(s_vdd) - 0.3}] [expr {$cx + $half_x + 0.2}]]] \
            [list [list px [expr {$line(s_px) - 0.3}] [expr {$cx + $half_x - 0.3}]]]] \
        [list px [expr {$line(s_px) - 0.3}] [expr {$cx + $half_x - 0.6}]] ""]
    bias_drop vdd $line(s_vdd) {*}[lindex [dict get $drawn levels] 0]
    bias_drop px $line(s_px) {*}[lindex [dict get $drawn levels] 1]
    bias_drop px $line(s_px) {*}[dict get $drawn gates top]
    set side_right [expr {$cx + $half_x + 0.265}]

    # ---- right of V: RC, then RX ---------------------------------------------
    # RC: upper head on vg1, lower head down to H on vcasr
    set rc_x [bias_res_x $bias_size(rc)]
    set rc_cx [expr {max($line(vg1) + $clear, $side_right + $clear) + $rc_x}]
    set rc [bias_res $bias_size(rc) $rc_cx [expr {$h_top + 0.6 + [bias_res_y $bias_size(rc)]}] 1 \
        {viagb 80}]
    lassign [lindex [dict get $rc pads] 0] hx top bottom
    bias_via1 [expr {$hx - 0.3}] [expr {$top - 0.3}] [expr {$hx + 0.3}] [expr {$top + 0.3}]
    rect m2 [expr {$line(vg1) - 0.3}] [expr {$top - 0.3}] $hx [expr {$top + 0.3}]
    bias_via $line(vg1) [expr {$top - 0.3}] [expr {$top + 0.3}]
    bias_via1 [expr {$hx - 0.3}] [expr {$bottom - 0.3}] [expr {$hx + 0.3}] [expr {$bottom + 0.3}]
    bias_drop vcasr $hx [expr {$bottom - 0.3}] [expr {$bottom + 0.3}]

    # RX: upper head on vbpc, beside it down to H; lower head straight down
    # through H and the band to the vss rail
    set rx_cx [expr {[dict get $rc right] + [bias_res_x $bias_size(rx)]}]
    set rx [bias_res $bias_size(rx) $rx_cx [expr {$h_top + 0.6 + [bias_res_y $bias_size(rx)]}] 1 \
        {viagb 80}]
    lassign [lindex [dict get $rx pads] 0] hx top bottom
    set line(rx_vbpc) [expr {[dict get $rx right] + $clear}]
    bias_via1 [expr {$hx - 0.3}] [expr {$top - 0.3}] [expr {$hx + 0.3}] [expr {$top + 0.3}]
    rect m2 $hx [expr {$top - 0.3}] [expr {$line(rx_vbpc) + 0.3}] [expr {$top + 0.3}]
    bias_drop vbpc $line(rx_vbpc) [expr {$top - 0.3}] [expr {$top + 0.3}]
    bias_via1 [expr {$hx - 0.3}] [expr {$bottom - 0.3}] [expr {$hx + 0.3}] [expr {$bottom + 0.3}]
    bias_via $hx [expr {$bottom - 0.3}] [expr {$bottom + 0.3}]
    rect m1 [expr {$hx - 0.5}] [dict get $rx bottom] [expr {$hx + 0.5}] $bottom
    bias_via1 [expr {$hx - 0.3}] [expr {$rail - 0.3}] [expr {$hx + 0.3}] [expr {$rail + 0.3}]
    bias_via $hx [expr {$rail - 0.3}] [expr {$rail + 0.3}]
    set block_right [expr {$line(rx_vbpc) + 0.3}]
    foreach {net x} $drops {
        if {abs($x - $hx) < $pitch} {
            error "snare_bias: RX's line to the rail meets the line of $net"
        }
    }

    # ---- outputs at the upper edge -------------------------------------------
    foreach net $bias_outputs {
        bias_line $line(v_$net) $block_top $block_top
        dict set ports $net [list $line(v_$net) $block_top m3]
    }

    # ---- vss rail and port ---------------------------------------------------
    rect m1 0.0 [expr {$rail - 0.115}] $block_right [expr {$rail + 0.115}]
    bias_via1 0.0 [expr {$rail - 0.3}] 1.5 [expr {$rail + 0.3}]
    dict set ports vss [list 0.3 $rail m2]

    # ---- lines and tracks ----------------------------------------------------
    dict for {key span} $bias_lines {
        rect m3 [expr {$key - 0.3}] [lindex $span 0] [expr {$key + 0.3}] [lindex $span 1]
    }
    dict for {key spans} $bias_vias {
        set joined {}
        foreach span [lsort -real -index 0 $spans] {
            lassign $span ya yb
            if {[llength $joined] && $ya < [lindex $joined end 1] + 0.45} {
                lset joined end 1 [expr {max($yb, [lindex $joined end 1])}]
            } else {
                lappend joined $span
            }
        }
        foreach span $joined {
            rect m2 [expr {$key - 0.3}] [lindex $span 0] [expr {$key + 0.3}] [lindex $span 1]
            set inset [expr {[lindex $span 1] - [lindex $span 0] > 0.45 ? 0.03 : 0.0}]
            rect via2 [expr {$key - 0.3}] [expr {[lindex $span 0] + $inset}] [expr {$key + 0.3}] \
                [expr {[lindex $span 1] - $inset}]
        }
    }
    foreach net $bias_h_tracks {
        lassign [dict get $bias_tracks $net] xa xb
        if {$xa > $xb} {
            error "snare_bias: nothing reaches channel H's track $net"
        }
        rect m2 $xa [lindex $bias_track_y($net) 0] $xb [lindex $bias_track_y($net) 1]
    }
    dict set ports width [expr {max($block_right, $band_right)}]
    dict set ports height $block_top
    return $ports
}
