# ------------------------------------------------------------------------------
# bias.tcl: bias_ref and bias_mirror of snare_core, drawn flat
# ------------------------------------------------------------------------------

# ---- device sizes ------------------------------------------------------------
# MOS as total width, length and fingers; res_high_po and MIM as width and
# length in um. Devices of one row share its ring lines and so one finger width,
# and the PMOS rows take two fingers to a drain strip, so their counts are even.
set bias_size(n_unit)        {10 3 2}      ;# MNA, MNB1-8, MNM: W L = 30 um^2 each
set bias_size(mnk)           {5 3 1}       ;# half of MNA, 32 uA into the R3 ladder
set bias_size(p_unit)        {480 1.5 32}  ;# MPA, MPB, MP1: the 64 uA mirror unit
set bias_size(mpx)           {240 1.5 16}  ;# half unit, the vbpc diode
set bias_size(mpv)           {120 1.5 8}   ;# quarter unit into vcas
set bias_size(mpq)           {120 1.5 8}   ;# quarter unit feeding MNL
set bias_size(mpl)           {120 1.5 8}   ;# quarter unit, the amplifier's load
set bias_size(mc1)           {160 0.5 16}  ;# wide-swing cascode of MP1
set bias_size(ms1)           {0.42 20 1}   ;# start-up pull-up, under 1 uA
set bias_size(ms2)           {1 1 1}       ;# start-up sense on vbn
set bias_size(ms3)           {1 0.5 1}     ;# start-up kick into vbp
set bias_size(amp)           {40 1 4}      ;# MAA and MAB, each
set bias_size(mnl)           {40 1 4}      ;# tail mirror input
set bias_size(mnt)           {80 1 8}      ;# tail, 2:1 from MNL
set bias_size(mnm)           {10 3 2}      ;# I_ref monitor, equal to MNA
set bias_size(mnmc)          {10 1 1}      ;# monitor cascode, gate at vdd
set bias_size(rs)            {2.85 28.1}   ;# R_S, 3.35 kohm
set bias_size(r3_unit)       {2.85 18.94}  ;# RF1 and RK1-RK9, 2.30 kohm each
set bias_size(ry)            {1.41 20}     ;# RY, 4.9 kohm
set bias_size(rx)            {1.41 40}     ;# RX, 9.5 kohm
set bias_size(rc)            {0.69 54}     ;# RC, 25 kohm
set bias_size(ra)            {0.69 60}     ;# RA, 28 kohm
set bias_size(cc)            {22 22}       ;# CC, 1 pF compensation on vg3

# ---- block -------------------------------------------------------------------
# The replicas M1u, M2u and M3u are drawn with the RF chain, not here. Routes
# stay on met1 trunks and met2 bars.
proc snare_bias {x0 y0} {
    global bias_size

    # ---- tools ---------------------------------------------------------------
    # absolute um, 5 nm grid
    set rect {{layer xa ya xb yb} {
        foreach name {xa ya xb yb} {
            set $name [format %.3f [expr {round([set $name] * 200.0) / 200.0}]]
        }
        box values [expr {min($xa, $xb)}]um [expr {min($ya, $yb)}]um \
            [expr {max($xa, $xb)}]um [expr {max($ya, $yb)}]um
        paint $layer
    }}

    # scratch cells shared by parameters
    set device {{generator parameters x y} {
        global snare_bias_cells
        if {![info exists snare_bias_cells]} {
            set snare_bias_cells [dict create]
        }
        set key [list $generator $parameters]
        if {![dict exists $snare_bias_cells $key]} {
            set parent [cellname list window]
            set scratch snare_bias_device_[dict size $snare_bias_cells]
            cellname create $scratch
            load $scratch -silent
            box values 0 0 0 0
            sky130::${generator}_draw \
                [dict merge [sky130::${generator}_defaults] $parameters]
            load $parent -silent
            dict set snare_bias_cells $key $scratch
        }
        set px [format %.3f [expr {round($x * 200.0) / 200.0}]]
        set py [format %.3f [expr {round($y * 200.0) / 200.0}]]
        box values 0 0 0 0
        set scratch [dict get $snare_bias_cells $key]
        flatten -doinplace [getcell $scratch child 0 0 parent ${px}um ${py}um]
    }}

    # via1 inside a box
    set via [list {xa ya xb yb} [string map [list RECT [list $rect]] {
        set dx [expr {max(0.0, min(0.03, (abs($xb - $xa) - 0.26) / 2.0))}]
        set dy [expr {max(0.0, min(0.03, (abs($yb - $ya) - 0.26) / 2.0))}]
        apply RECT via1 [expr {min($xa, $xb) + $dx}] [expr {min($ya, $yb) + $dy}] \
            [expr {max($xa, $xb) - $dx}] [expr {max($ya, $yb) - $dy}]
    }]]

    # MOS with its guard ring. levels: met2 bars top to bottom, each a list of
    # {net xa xb}, reached by the strips of that net (a strip "ring" ties to the
    # ring). top and bottom: the gate bar {net xa xb}, "-" for pads only, or ""
    # for none; a gate "=" ties an end finger to its outer strip as a dummy.
    set mos [list {kind size x y strips gates levels top bottom {extra {}}} \
        [string map [list RECT [list $rect] DEVICE [list $device]] {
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
        set topc [expr {$top ne ""}]
        set botc [expr {$bottom ne ""}]

        # Ring vias cover 80% of a side: at 100% the side and end strips
        # overlap in the corners (mcon.2, met1.1)
        apply DEVICE $generator [dict merge [list w $w l $l nf $fingers \
            topc $topc botc $botc viagl 80 viagr 80] $extra] $x $y
        set pitch [expr {$l + 0.29}]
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

        # strips to the ring
        foreach k [list 0 $fingers] side [list $ring_left $ring_right] {
            if {[lindex $strips $k] ne "ring"} continue
            apply RECT m1 [lindex $xs $k] [expr {$yd - $w / 2.0}] \
                $side [expr {$yd + $w / 2.0}]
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
                    apply RECT m2 $xa $ya $xb $yb
                    set targets {}
                    foreach sx $xs net_x $strips {
                        if {$net_x eq $net} {lappend targets $sx}
                    }
                    if {$net eq $ring_net} {
                        lappend targets $ring_left $ring_right
                    }
                    foreach sx $targets {
                        if {$sx < min($xa, $xb) || $sx > max($xa, $xb)} continue
                        apply RECT m1 [expr {$sx - 0.145}] \
                            [expr {max($ya - 0.1, $yd - $w / 2.0)}] \
                            [expr {$sx + 0.145}] [expr {min($yb + 0.1, $yd + $w / 2.0)}]
                        apply RECT via1 [expr {$sx - 0.13}] $ya [expr {$sx + 0.13}] $yb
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
            if {$bar eq "" || $bar eq "-"} continue
            lassign $bar net xa xb
            apply RECT m2 $xa $ya $xb $yb
            for {set k 0} {$k < $fingers} {incr k} {
                set fx [expr {[lindex $xs $k] + $pitch / 2.0}]
                set gate [lindex $gates $k]
                if {$gate eq "=" && $side eq "top"} {
                    set outer [expr {$k == 0 ? [lindex $xs 0] - 0.115 : [lindex $xs end] + 0.115}]
                    apply RECT m1 $outer [expr {$yd + $w / 2.0 - 0.3}] $fx [expr {$yc + 0.115}]
                }
                if {$gate ne $net} continue
                set half [expr {$l / 2.0}]
                apply RECT m1 [expr {$fx - $half + 0.02}] [expr {$yc - $sign * 0.115}] \
                    [expr {$fx + $half - 0.02}] [expr {$yc + $sign * 0.205}]
                apply RECT via1 [expr {$fx - $half + 0.05}] [expr {$yc - $sign * 0.085}] \
                    [expr {$fx + $half - 0.05}] [expr {$yc + $sign * 0.175}]
            }
        }
        return [dict create left $ring_left right $ring_right \
            bottom [expr {$y - $ring_y}] top [expr {$y + $ring_y}] \
            levels $spans gates $gate_spans strips $xs]
    }]]

    # res_high_po row in a ring
    set res [list {size x y {units 1} {extra {}}} \
        [string map [list DEVICE [list $device]] {
        lassign $size w l
        set name [dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} $w]
        apply DEVICE sky130_fd_pr__res_high_po_$name \
            [dict merge [list l $l nx $units viagl 80 viagr 80] $extra] $x $y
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
    }]]

    # cap_mim_m3_1 with both plates on met2 pads; the top plate lands on met3
    # 1.34 um clear of the plate (capm.11)
    set mim [list {w l x y} [string map [list RECT [list $rect] DEVICE [list $device]] {
        apply DEVICE sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] $x $y
        set hw [expr {$w / 2.0}]
        set hl [expr {$l / 2.0}]
        set xt [expr {$x - $hw}]
        set yt [expr {$y - $hl + 1.0}]
        apply RECT m4   [expr {$xt - 0.3}] [expr {$yt - 0.6}] [expr {$xt - 3.4}] [expr {$yt + 0.6}]
        apply RECT m3   [expr {$xt - 2.1}] [expr {$yt - 0.6}] [expr {$xt - 3.4}] [expr {$yt + 0.6}]
        apply RECT via3 [expr {$xt - 2.2}] [expr {$yt - 0.2}] [expr {$xt - 2.6}] [expr {$yt + 0.2}]
        apply RECT via2 [expr {$xt - 2.9}] [expr {$yt - 0.2}] [expr {$xt - 3.3}] [expr {$yt + 0.2}]
        apply RECT m2   [expr {$xt - 2.8}] [expr {$yt - 1.4}] [expr {$xt - 3.4}] [expr {$yt + 0.3}]
        set xb [expr {$x - $hw - 0.93}]
        set yb [expr {$y - $hl - 0.2}]
        apply RECT m3 $xb $yb [expr {$xb + 1.2}] [expr {$yb - 1.3}]
        apply RECT via2 [expr {$xb + 0.2}] [expr {$yb - 0.5}] [expr {$xb + 0.9}] [expr {$yb - 1.1}]
        apply RECT m2 [expr {$xb + 0.1}] [expr {$yb - 0.4}] [expr {$xb + 1.0}] [expr {$yb - 2.0}]
        return [dict create \
            top [list [expr {$xt - 3.4}] [expr {$yt - 1.4}] [expr {$xt - 2.8}] [expr {$yt + 0.3}]] \
            bottom [list [expr {$xb + 0.1}] [expr {$yb - 2.0}] [expr {$xb + 1.0}] \
                [expr {$yb - 0.4}]]]
    }]]

    # common-centroid drain strips
    set centroid {{counts} {
        set halves {}
        set total 0
        foreach {net strips} $counts {
            dict set halves $net [expr {$strips / 2}]
            incr total [expr {$strips / 2}]
        }
        set placed [dict map {net n} $halves {expr {0}}]
        set half {}
        for {set i 0} {$i < $total} {incr i} {
            set best ""
            foreach {net n} $halves {
                set lag [expr {$n * ($i + 0.5) / $total - [dict get $placed $net]}]
                if {$best eq "" || $lag > $best_lag + 1e-9} {
                    set best $net
                    set best_lag $lag
                }
            }
            lappend half $best
            dict incr placed $best
        }
        set middle {}
        foreach {net strips} $counts {
            if {$strips % 2} {lappend middle $net}
        }
        return [concat $half $middle [lreverse $half]]
    }}

    # via onto a met1 trunk
    set trunks [dict create]
    set hook [list {name x ya yb} [string map [list VIA [list $via]] {
        upvar 1 trunks trunks
        apply VIA [expr {$x - 0.3}] $ya [expr {$x + 0.3}] $yb
        set low [expr {min($ya, $yb)}]
        set high [expr {max($ya, $yb)}]
        if {[dict exists $trunks $name]} {
            lassign [dict get $trunks $name] tx tlow thigh
            set low [expr {min($low, $tlow)}]
            set high [expr {max($high, $thigh)}]
        }
        dict set trunks $name [list $x $low $high]
    }]]
    set reach {{name y} {
        upvar 1 trunks trunks
        lassign [dict get $trunks $name] x low high
        dict set trunks $name [list $x [expr {min($low, $y)}] [expr {max($high, $y)}]]
    }}

    # outgoing net down on met3
    set ports [dict create]
    set drop [list {net name x y} [string map [list RECT [list $rect] HOOK [list $hook]] {
        upvar 1 trunks trunks ports ports y0 y0
        apply RECT m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        apply HOOK $name $x [expr {$y - 0.3}] [expr {$y + 0.3}]
        apply RECT via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        apply RECT m3 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] [expr {$y + 0.3}]
        dict set ports $net [list $x [expr {$y0 + 0.3}] m3]
    }]]

    # ---- plan ----------------------------------------------------------------
    # Lower band, left to right: R_S, beta-multiplier array, amplifier row, R3
    # ladder, resistor column. Upper band over channel H1: PMOS rows, MC1, CC.
    set pitch 1.2
    set clear 0.9
    set mos_x {{size} {
        expr {([lindex $size 2] * ([lindex $size 1] + 0.29) + 1.14) / 2.0}
    }}
    set finger {{size} {expr {double([lindex $size 0]) / [lindex $size 2]}}}
    set res_x {{size {units 1}} {expr {$units * ([lindex $size 0] + 0.48) / 2.0 + 0.325}}}
    set res_y {{size} {expr {[lindex $size 1] / 2.0 + 2.645}}}

    set rail [expr {$y0 + 2.0}]
    # psdm of a guard ring reaches 0.125 um past its diffusion
    set rs_cx [expr {$x0 + 0.125 + 0.085 + [apply $res_x $bias_size(rs)]}]
    set t_ns   [expr {$rs_cx + [apply $res_x $bias_size(rs)] + 0.085 + $clear}]
    set t_vddl [expr {$t_ns + $pitch}]
    set t_vbn  [expr {$t_vddl + $pitch}]
    set t_vbp  [expr {$t_vbn + $pitch}]
    set left   [expr {$t_vbp + $clear}]

    set n_unit $bias_size(n_unit)
    set unit_x [apply $mos_x $n_unit]
    set unit_y [expr {([apply $finger $n_unit] + 0.44 + 0.13 + 0.69) / 2.0}]
    set array_x [expr {$left + 0.085 + $unit_x}]
    set array_right [expr {$array_x + 5 * $unit_x}]
    set mnm_x [expr {$array_x + 6 * $unit_x}]
    set mnk_x [expr {$mnm_x + $unit_x + [apply $mos_x $bias_size(mnk)]}]
    set group_right [expr {$mnk_x + [apply $mos_x $bias_size(mnk)]}]
    set g1_vref3 [expr {$group_right + 0.085 + $clear}]
    set g1_mc    [expr {$g1_vref3 + $pitch}]
    set g1_iref  [expr {$g1_mc + $pitch}]
    set g1_vdd   [expr {$g1_iref + $pitch}]

    set amp_size [list [expr {2 * [lindex $bias_size(amp) 0]}] [lindex $bias_size(amp) 1] \
        [expr {2 * [lindex $bias_size(amp) 2]}]]
    set amp_devices [list mnmc $bias_size(mnmc) mnl $bias_size(mnl) mnt $bias_size(mnt) \
        pair $amp_size]
    set amp_y 0
    foreach {name size} $amp_devices {
        set amp_y [expr {max($amp_y, ([apply $finger $size] + 2 * 0.44 + 0.69) / 2.0)}]
    }
    set amp_cy [expr {$rail + $amp_y}]
    set edge [expr {$g1_vdd + 0.3 + 0.6 + 0.085}]
    foreach {name size} $amp_devices {
        if {$name eq "mnl"} {set edge [expr {$edge + 1.97}]}
        set half [apply $mos_x $size]
        set amp_cx($name) [expr {$edge + $half}]
        set amp_left($name) $edge
        set amp_right($name) [expr {$edge + 2 * $half}]
        set edge $amp_right($name)
    }

    # PMOS drain strips
    set unit $bias_size(p_unit)
    set p_w [apply $finger $unit]
    set p_l [lindex $unit 1]
    set p_y [expr {($p_w + 2 * 0.485 + 0.69) / 2.0}]
    set mirror {}
    foreach {net name} {px mpx p1 p_unit vcas mpv vbl mpq vg3 mpl} {
        set fingers [expr {[lindex $bias_size($name) 0] / $p_w}]
        lappend mirror $net [expr {int(round($fingers)) / 2}]
    }
    set pair_strips [expr {[lindex $unit 2] / 2}]
    set rows {}
    foreach parity {0 1} {
        set counts {}
        foreach {net strips} $mirror {
            lappend counts $net [expr {$parity ? $strips - $strips / 2 : $strips / 2}]
        }
        if {$parity} {
            set reversed {}
            foreach {net strips} $counts {set reversed [linsert $reversed 0 $net $strips]}
            set counts $reversed
        }
        lappend rows [list mirror [apply $centroid $counts]]
    }
    foreach parity {0 1} {
        set first [expr {$parity ? $pair_strips - $pair_strips / 2 : $pair_strips / 2}]
        set counts [expr {$parity ? [list vbp $first vbn $first] : [list vbn $first vbp $first]}]
        lappend rows [list pair [apply $centroid $counts]]
    }
    set row_x 0
    foreach row $rows {
        set fingers [expr {2 * [llength [lindex $row 1]] + 2}]
        set row_x [expr {max($row_x, ($fingers * ($p_l + 0.29) + 1.14) / 2.0)}]
    }
    set rows_cx [expr {$left + 0.265 + $row_x}]
    set rows_right [expr {$rows_cx + $row_x + 0.265}]

    set pos0 [expr {max($amp_right(pair) + 0.085, $rows_right) + $clear}]
    foreach name {vbl px vcas p1 vddr vg3} i {0 1 2 3 4 5} {
        set g2($name) [expr {$pos0 + $i * $pitch}]
    }
    foreach name {d3r vref3 ad} i {1 2 3} {
        set g2($name) [expr {$pos0 + $i * $pitch}]
    }
    set ladder_units 12
    set ladder_x [apply $res_x $bias_size(r3_unit) $ladder_units]
    set ladder_cx [expr {$g2(vg3) + 0.3 + 0.6 + 0.085 + $ladder_x}]
    set ladder_cy [expr {$rail + [apply $res_y $bias_size(r3_unit)]}]

    # ---- beta multiplier: MNB around MNA; MNM and MNK beside the middle row ---
    # MNM and MNK beside MNA
    set alternate {{fingers odd even} {
        set strips {}
        for {set k 0} {$k <= $fingers} {incr k} {lappend strips [expr {$k % 2 ? $odd : $even}]}
        return $strips
    }}
    set unit_fingers [lindex $n_unit 2]
    set mnk_left [expr {$mnk_x - [apply $mos_x $bias_size(mnk)]}]
    set array_left [expr {$array_x - $unit_x}]
    for {set row 0} {$row < 3} {incr row} {
        set cy [expr {$rail + (2 * $row + 1) * $unit_y}]
        set levels [list \
            [list [list vbp [expr {$t_vbp - 0.3}] $array_right]] \
            [list [list ns [expr {$t_ns - 0.3}] $array_right]] {} {}]
        set top [list vbn [expr {$t_vbn - 0.3}] [expr {$array_right - 0.6}]]
        set extra [lindex {{viagb 80} {} {viagt 80}} $row]
        if {$row == 1} {
            lset levels 0 1 [list vref3 [expr {$mnk_left + 0.3}] [expr {$g1_vref3 + 0.3}]]
            lset levels 2 [list [list vbn [expr {$t_vbn - 0.3}] $array_right] \
                [list mc [expr {$mnm_x - $unit_x + 0.3}] [expr {$g1_mc + 0.3}]]]
            lset levels 3 [list [list vss [expr {$array_left - 0.2}] [expr {$group_right + 0.2}]]]
            lset top 2 [expr {$group_right - 0.6}]
        }
        for {set col 0} {$col < 3} {incr col} {
            set cx [expr {$array_x + 2 * $col * $unit_x}]
            set strips [apply $alternate $unit_fingers vbp ns]
            if {$row == 1 && $col == 1} {
                set strips [apply $alternate $unit_fingers vbn vss]
            }
            set drawn [apply $mos n $n_unit $cx $cy $strips [lrepeat $unit_fingers vbn] \
                $levels $top "" $extra]
        }
        if {$row == 1} {
            apply $mos n $bias_size(mnm) $mnm_x $cy \
                [apply $alternate [lindex $bias_size(mnm) 2] mc vss] \
                [lrepeat [lindex $bias_size(mnm) 2] vbn] $levels $top ""
            apply $mos n $bias_size(mnk) $mnk_x $cy \
                [apply $alternate [lindex $bias_size(mnk) 2] vref3 vss] \
                [lrepeat [lindex $bias_size(mnk) 2] vbn] $levels $top ""
        }
        set spans [dict get $drawn levels]
        apply $hook vbp $t_vbp {*}[lindex $spans 0]
        apply $hook ns $t_ns {*}[lindex $spans 1]
        apply $hook vbn $t_vbn {*}[dict get $drawn gates top]
        if {$row == 1} {
            apply $hook vbn $t_vbn {*}[lindex $spans 2]
            apply $hook vref3_g1 $g1_vref3 {*}[lindex $spans 0]
            apply $hook mc $g1_mc {*}[lindex $spans 2]
        }
    }
    set array_top [dict get $drawn top]
    apply $rect m1 $array_left [expr {$array_top - 0.115}] $array_right [expr {$array_top + 0.115}]

    # ---- start-up: MS3 and MS2 on the array, MS1 above -----------------------
    # MS3 and MS2 share their diffusion centre so that MS2's gate bar passes
    # under MS3's drain bar; their rings are strapped down to the array's.
    set ms3_x [apply $mos_x $bias_size(ms3)]
    set ms2_x [apply $mos_x $bias_size(ms2)]
    set ms3_cx [expr {$left + 0.085 + $ms3_x}]
    set ms2_cx [expr {$ms3_cx + $ms3_x + 1.6 + $ms2_x}]
    set jog [expr {$ms3_cx + $ms3_x + 0.8}]
    set ms_ring [expr {([apply $finger $bias_size(ms2)] + 0.44 + 0.13 + 0.69) / 2.0}]
    set ms2_cy [expr {$array_top + 1.0 + $ms_ring}]
    set ms3_cy [expr {$ms2_cy + 0.31}]
    set ms3 [apply $mos n $bias_size(ms3) $ms3_cx $ms3_cy {vbp ring} {st} \
        [list [list [list vbp [expr {$t_vbp - 0.3}] [expr {$ms3_cx - 0.2}]]] {}] \
        [list st [expr {$ms3_cx - $ms3_x + 0.3}] [expr {$jog + 0.3}]] "" {viagb 80}]
    set ms2 [apply $mos n $bias_size(ms2) $ms2_cx $ms2_cy {st ring} {vbn} \
        [list [list [list st [expr {$jog - 0.3}] [expr {$ms2_cx + 0.2}]]]] "" \
        [list vbn [expr {$t_vbn - 0.3}] [expr {$ms2_cx + $ms2_x - 0.3}]] {viagb 80}]
    apply $hook vbp $t_vbp {*}[lindex [dict get $ms3 levels] 0]
    apply $hook vbn $t_vbn {*}[dict get $ms2 gates bottom]
    apply $hook st $jog {*}[dict get $ms3 gates top]
    apply $hook st $jog {*}[lindex [dict get $ms2 levels] 0]
    foreach drawn [list $ms3 $ms2] {
        apply $rect m1 [expr {[dict get $drawn left] + 0.3}] [expr {$array_top - 0.1}] \
            [expr {[dict get $drawn right] - 0.3}] [expr {[dict get $drawn bottom] + 0.1}]
    }

    set ms1_x [apply $mos_x $bias_size(ms1)]
    set ms1_ring [expr {([apply $finger $bias_size(ms1)] + 0.485 + 0.13 + 0.69) / 2.0}]
    set ms1_cx [expr {$left + 0.265 + $ms1_x}]
    set ms_top [expr {max([dict get $ms3 top], [dict get $ms2 top]) + 0.085}]
    set ms1_cy [expr {$ms_top + 1.0 + 0.265 + $ms1_ring}]
    set ms1_left [expr {$ms1_cx - $ms1_x}]
    set ms1 [apply $mos p $bias_size(ms1) $ms1_cx $ms1_cy {st ring} {vss} \
        [list [list [list vdd [expr {$t_vddl - 0.3}] [expr {$ms1_left + 0.2}]] \
            [list st [expr {$ms1_left + 0.41}] [expr {$jog + 0.3}]]]] \
        [list vss [expr {$ms1_left + 0.3}] [expr {$ms1_cx + $ms1_x + 1.2}]] ""]
    apply $hook vddl $t_vddl {*}[lindex [dict get $ms1 levels] 0]
    apply $hook st $jog {*}[lindex [dict get $ms1 levels] 0]
    apply $hook ms1_gate [expr {$ms1_cx + $ms1_x + 0.9}] {*}[dict get $ms1 gates top]
    apply $reach ms1_gate [expr {$array_top - 0.1}]
    set startup_top [expr {[dict get $ms1 top] + 0.265}]

    # ---- R_S beside the array ------------------------------------------------
    set rs_cy [expr {$rail + [apply $res_y $bias_size(rs)]}]
    set rs [apply $res $bias_size(rs) $rs_cx $rs_cy 1 {viagb 80}]
    lassign [lindex [dict get $rs pads] 0] px ptop pbottom
    apply $rect m2 [expr {$px - 0.8}] [expr {$ptop - 0.3}] [expr {$t_ns + 0.3}] [expr {$ptop + 0.3}]
    apply $via [expr {$px - 0.8}] [expr {$ptop - 0.3}] [expr {$px + 0.8}] [expr {$ptop + 0.3}]
    apply $hook ns $t_ns [expr {$ptop - 0.3}] [expr {$ptop + 0.3}]
    apply $rect m1 [expr {$px - 0.5}] $rail [expr {$px + 0.5}] $pbottom

    # ---- amplifier row: MNMC, MNL, MNT and the pair --------------------------
    # MNL's diode closes on a jumper beside MNMC
    set jump [expr {$amp_left(mnl) - 0.9}]
    set levels [list \
        [list [list vg3 [expr {$amp_left(pair) + 0.3}] [expr {$g2(vg3) + 0.3}]]] \
        [list [list ad [expr {$amp_left(pair) + 0.3}] [expr {$g2(ad) + 0.3}]]] \
        [list [list vbl [expr {$jump - 0.3}] [expr {$g2(vbl) + 0.3}]]] \
        [list [list vss [expr {$amp_left(mnl) - 0.2}] [expr {$amp_right(mnt) + 0.2}]]] \
        [list [list tl [expr {$amp_left(mnt) + 0.3}] [expr {$amp_right(pair) - 0.3}]]] \
        [list [list mc [expr {$g1_mc - 0.3}] [expr {$amp_right(mnmc) - 0.3}]]] \
        [list [list iref_mon [expr {$g1_iref - 0.3}] [expr {$amp_right(mnmc) - 0.3}]]]]
    set fingers [lindex $bias_size(mnmc) 2]
    apply $mos n $bias_size(mnmc) $amp_cx(mnmc) $amp_cy \
        [apply $alternate $fingers iref_mon mc] [lrepeat $fingers vdd] $levels \
        [list vdd [expr {$g1_vdd - 0.3}] [expr {$amp_right(mnmc) - 0.6}]] - {viagb 80}
    set vbl_gate [list vbl [expr {$jump - 0.3}] [expr {$amp_right(mnt) - 0.6}]]
    foreach name {mnl mnt} drain {vbl tl} {
        set fingers [lindex $bias_size($name) 2]
        apply $mos n $bias_size($name) $amp_cx($name) $amp_cy \
            [apply $alternate $fingers $drain vss] [lrepeat $fingers vbl] $levels \
            $vbl_gate - {viagb 80}
    }
    set order [apply $centroid [list ad [expr {[lindex $bias_size(amp) 2] / 2}] \
        vg3 [expr {[lindex $bias_size(amp) 2] / 2}]]]
    set strips tl
    set gates {}
    foreach drain $order {
        lappend strips $drain tl
        set gate [expr {$drain eq "ad" ? "d3r" : "vref3"}]
        lappend gates $gate $gate
    }
    set pair [apply $mos n $amp_size $amp_cx(pair) $amp_cy $strips $gates $levels \
        [list d3r [expr {$amp_left(pair) + 0.6}] [expr {$g2(d3r) + 0.3}]] \
        [list vref3 [expr {$amp_left(pair) + 0.6}] [expr {$g2(vref3) + 0.3}]] {viagb 80}]
    set spans [dict get $pair levels]
    apply $hook vg3 $g2(vg3) {*}[lindex $spans 0]
    apply $hook ad $g2(ad) {*}[lindex $spans 1]
    apply $hook vbl $g2(vbl) {*}[lindex $spans 2]
    apply $hook vbl_jump $jump {*}[lindex $spans 2]
    apply $hook vbl_jump $jump {*}[dict get $pair gates top]
    apply $hook mc $g1_mc {*}[lindex $spans 5]
    apply $hook iref_mon $g1_iref {*}[lindex $spans 6]
    apply $hook vdd_g1 $g1_vdd {*}[dict get $pair gates top]
    apply $hook d3r $g2(d3r) {*}[dict get $pair gates top]
    apply $hook vref3 $g2(vref3) {*}[dict get $pair gates bottom]
    set ad_y [lindex $spans 1]
    set amp_top [dict get $pair top]

    # ---- R3 ladder: RF1 and RK1-RK9 between two dummies ----------------------
    # dummy, RK1-RK4, RF1, RK5-RK9, dummy; RK4 reaches RK5 over RF1 on met2
    set ladder [apply $res $bias_size(r3_unit) $ladder_cx $ladder_cy $ladder_units \
        {viagb 80 viagt 80}]
    set pads [dict get $ladder pads]
    set pad_top [lindex $pads 0 1]
    set pad_bottom [lindex $pads 0 2]
    foreach {a b y} [list 2 3 $pad_top 7 8 $pad_top 9 10 $pad_top \
            1 2 $pad_bottom 3 4 $pad_bottom 6 7 $pad_bottom 8 9 $pad_bottom] {
        apply $rect m1 [lindex $pads $a 0] [expr {$y - 1.0}] [lindex $pads $b 0] [expr {$y + 1.0}]
    }
    set upper {{y} {list [expr {$y + 0.2}] [expr {$y + 0.8}]}}
    set lower {{y} {list [expr {$y - 0.8}] [expr {$y - 0.2}]}}
    foreach {net units side from} [list \
            vddr {1 5} [apply $upper $pad_top] $g2(vddr) \
            rk4 {4 6} [apply $lower $pad_top] "" \
            d3r {5} [apply $upper $pad_bottom] $g2(d3r) \
            vref3 {10} [apply $lower $pad_bottom] $g2(vref3)] {
        lassign $side ya yb
        set xa [expr {$from eq "" ? [lindex $pads [lindex $units 0] 0] - 0.7 : $from - 0.3}]
        set xb [expr {[lindex $pads [lindex $units end] 0] + 0.7}]
        apply $rect m2 $xa $ya $xb $yb
        foreach i $units {
            set x [lindex $pads $i 0]
            apply $via [expr {$x - 0.7}] $ya [expr {$x + 0.7}] $yb
        }
        if {$from ne ""} {apply $hook $net $from $ya $yb}
    }
    foreach i [list 0 [expr {$ladder_units - 1}]] \
            side [list [dict get $ladder left] [dict get $ladder right]] {
        set x [lindex $pads $i 0]
        apply $rect m1 [expr {$x - 0.3}] $pad_bottom [expr {$x + 0.3}] $pad_top
        apply $rect m1 $x [expr {$ladder_cy - 0.3}] $side [expr {$ladder_cy + 0.3}]
    }
    set ladder_top [dict get $ladder top]

    # ---- H1 channel: vdd and vref3 across ------------------------------------
    set band_top [expr {max($startup_top, [dict get $rs top] + 0.085, $ladder_top + 0.085, \
        $amp_top + 0.085)}]
    set bus_vdd [list [expr {$band_top + 0.8}] [expr {$band_top + 1.4}]]
    set bus_vref3 [list [expr {$band_top + 2.0}] [expr {$band_top + 2.6}]]
    apply $rect m2 [expr {$t_vddl - 0.3}] [lindex $bus_vdd 0] \
        [expr {$g2(vddr) + 0.3}] [lindex $bus_vdd 1]
    apply $hook vddl $t_vddl {*}$bus_vdd
    apply $hook vdd_g1 $g1_vdd {*}$bus_vdd
    apply $hook vddr $g2(vddr) {*}$bus_vdd
    apply $rect m2 [expr {$g1_vref3 - 0.3}] [lindex $bus_vref3 0] \
        [expr {$g2(vref3) + 0.3}] [lindex $bus_vref3 1]
    apply $hook vref3_g1 $g1_vref3 {*}$bus_vref3
    apply $hook vref3 $g2(vref3) {*}$bus_vref3

    # ---- PMOS rows: two mirror rows under two MPA/MPB rows -------------------
    # dummies at both ends
    set rows_bottom [expr {$band_top + 3.4 + 0.265}]
    set row_index 0
    foreach row $rows {
        lassign $row kind order
        set cy [expr {$rows_bottom + (2 * $row_index + 1) * $p_y}]
        set fingers [expr {2 * [llength $order] + 2}]
        set half [expr {($fingers * ($p_l + 0.29) + 1.14) / 2.0}]
        set row_left [expr {$rows_cx - $half}]
        set row_right [expr {$rows_cx + $half}]
        set strips {vdd vdd}
        set gates {=}
        foreach drain $order {
            lappend strips $drain vdd
            set gate [expr {$drain eq "px" ? "px" : "vbp"}]
            lappend gates $gate $gate
        }
        lappend strips vdd
        lappend gates =
        set size [list [expr {$fingers * $p_w}] $p_l $fingers]
        set supply [list vdd [expr {$t_vddl - 0.3}] [expr {$row_right + 0.2}]]
        set top [list vbp [expr {$t_vbp - 0.3}] [expr {$row_right - 0.6}]]
        if {$kind eq "mirror"} {
            set levels [list [list $supply]]
            foreach net {px p1 vcas vbl vg3} {
                lappend levels [list [list $net [expr {$row_left + 0.3}] [expr {$g2($net) + 0.3}]]]
            }
            set bottom [list px [expr {$row_left + 0.3}] [expr {$g2(px) + 0.3}]]
        } else {
            set levels [list [list $supply] \
                [list [list vbn [expr {$t_vbn - 0.3}] [expr {$row_right - 0.3}]]] \
                [list [list vbp [expr {$t_vbp - 0.3}] [expr {$row_right - 0.3}]]]]
            set bottom -
        }
        set drawn [apply $mos p $size $rows_cx $cy $strips $gates $levels $top $bottom]
        set spans [dict get $drawn levels]
        apply $hook vddl $t_vddl {*}[lindex $spans 0]
        apply $hook vbp $t_vbp {*}[dict get $drawn gates top]
        if {$kind eq "mirror"} {
            foreach net {px p1 vcas vbl vg3} span [lrange $spans 1 end] {
                apply $hook $net $g2($net) {*}$span
            }
            apply $hook px $g2(px) {*}[dict get $drawn gates bottom]
        } else {
            apply $hook vbn $t_vbn {*}[lindex $spans 1]
            apply $hook vbp $t_vbp {*}[lindex $spans 2]
        }
        incr row_index
    }
    set rows_top [expr {[dict get $drawn top] + 0.265}]

    # ---- MC1 beside the MPA/MPB rows, CC under it ----------------------------
    set size $bias_size(mc1)
    set fingers [lindex $size 2]
    set mc1_x [apply $mos_x $size]
    set mc1_ring [expr {([apply $finger $size] + 0.485 + 0.13 + 0.69) / 2.0}]
    set mc1_left [expr {$g2(vg3) + 0.3 + $clear + 0.265}]
    set mc1_cx [expr {$mc1_left + $mc1_x}]
    set mc1_right [expr {$mc1_cx + $mc1_x}]
    set mc1_cy [expr {$rows_top - 0.265 - $mc1_ring}]
    lassign $bias_size(cc) cc_w cc_l
    set cc_left [expr {$g2(vg3) + 0.3 + $clear}]
    set r2 [expr {max($mc1_right + 0.265, $cc_left + $cc_w + 4.33, \
        [dict get $ladder right] + 0.085) + $clear}]
    foreach name {vg1 vbpc px2 vcas2 vdd2} i {0 1 2 3 4} {
        set t($name) [expr {$r2 + $i * $pitch}]
    }
    set mc1 [apply $mos p $size $mc1_cx $mc1_cy [apply $alternate $fingers vg1 p1] \
        [lrepeat $fingers vbpc] \
        [list [list [list vdd [expr {$g2(vddr) - 0.3}] [expr {$mc1_left + 0.2}]]] \
            [list [list p1 [expr {$g2(p1) - 0.3}] [expr {$mc1_right - 0.3}]]] \
            [list [list vg1 [expr {$mc1_left + 0.3}] [expr {$t(vg1) + 0.3}]]]] \
        [list vbpc [expr {$mc1_left + 0.3}] [expr {$t(vbpc) + 0.3}]] ""]
    set spans [dict get $mc1 levels]
    apply $hook vddr $g2(vddr) {*}[lindex $spans 0]
    apply $hook p1 $g2(p1) {*}[lindex $spans 1]
    apply $hook vg1 $t(vg1) {*}[lindex $spans 2]
    apply $hook vbpc $t(vbpc) {*}[dict get $mc1 gates top]

    # px, vcas, vdd to R2
    set y [expr {[dict get $mc1 bottom] - 0.265 - 1.0}]
    foreach {net from to} {px px px2 vcas vcas vcas2 vddr vddr vdd2} {
        apply $rect m2 [expr {$g2($from) - 0.3}] [expr {$y - 0.6}] [expr {$t($to) + 0.3}] $y
        apply $hook $from $g2($from) [expr {$y - 0.6}] $y
        apply $hook $to $t($to) [expr {$y - 0.6}] $y
        set y [expr {$y - 1.2}]
    }

    # CC to vg3 and ring
    set cc_bottom [expr {$ladder_top + 1.2}]
    set cc_cx [expr {$cc_left + $cc_w / 2.0 + 3.4}]
    set cc_cy [expr {$cc_bottom + 2.2 + $cc_l / 2.0}]
    if {$cc_cy + $cc_l / 2.0 + 0.2 > $y} {
        error "snare_bias: CC does not fit under MC1"
    }
    set cc [apply $mim $cc_w $cc_l $cc_cx $cc_cy]
    lassign [dict get $cc top] xa ya xb yb
    apply $rect m2 [expr {$g2(vg3) - 0.3}] [expr {$ya + 0.1}] $xb [expr {$ya + 0.7}]
    apply $hook vg3 $g2(vg3) [expr {$ya + 0.1}] [expr {$ya + 0.7}]
    lassign [dict get $cc bottom] xa ya xb yb
    apply $via $xa $ya $xb [expr {$ya + 0.6}]
    apply $rect m1 [expr {$xa + 0.05}] [expr {$ladder_top - 0.1}] \
        [expr {$xb - 0.05}] [expr {$ya + 0.6}]
    apply $rect m1 [dict get $ladder left] [expr {$ladder_top - 0.115}] \
        [dict get $ladder right] [expr {$ladder_top + 0.115}]

    # ---- resistor column right of R2: RX under RY, RC, RA --------------------
    set column [expr {$t(vdd2) + 0.3 + 0.6 + 0.085}]
    set placed {}
    foreach name {rx rc ra} {
        set half [apply $res_x $bias_size($name)]
        set cx [expr {$column + $half}]
        set cy [expr {$rail + [apply $res_y $bias_size($name)]}]
        set drawn [apply $res $bias_size($name) $cx $cy 1 {viagb 80}]
        dict set placed $name $drawn
        if {$name eq "rx"} {
            set cy [expr {[dict get $drawn top] + 0.77 + [apply $res_y $bias_size(ry)]}]
            dict set placed ry [apply $res $bias_size(ry) $cx $cy]
        }
        set column [expr {[dict get $drawn right] + 0.77}]
    }
    set block_right [expr {$column - 0.77 + 0.085}]
    foreach name {rx rc ra ry} {
        set pad($name) [lindex [dict get $placed $name pads] 0]
    }
    foreach {name end trunk} {rc 2 vg1 rx 1 vbpc ry 1 px2 rc 1 vcas2 ra 1 vdd2} {
        lassign $pad($name) cx
        set y [lindex $pad($name) $end]
        apply $rect m2 [expr {$t($trunk) - 0.3}] [expr {$y - 0.3}] \
            [expr {$cx + 0.5}] [expr {$y + 0.3}]
        apply $via [expr {$cx - 0.3}] [expr {$y - 0.3}] [expr {$cx + 0.3}] [expr {$y + 0.3}]
        apply $hook $trunk $t($trunk) [expr {$y - 0.3}] [expr {$y + 0.3}]
    }
    lassign $pad(rx) cx top_pad
    apply $rect m1 [expr {$cx - 0.3}] $top_pad [expr {$cx + 0.3}] [lindex $pad(ry) 2]
    apply $rect m1 [expr {$cx - 0.3}] $rail [expr {$cx + 0.3}] [lindex $pad(rx) 2]

    # RA's foot to ad
    lassign $pad(ra) cx top_pad bottom_pad
    lassign $ad_y ya yb
    apply $rect m1 [expr {$cx - 0.3}] $bottom_pad [expr {$cx + 0.3}] $yb
    apply $rect m2 [expr {$g2(ad) - 0.3}] $ya [expr {$cx + 0.3}] $yb
    apply $via [expr {$cx - 0.3}] $ya [expr {$cx + 0.3}] $yb
    apply $hook ad $g2(ad) $ya $yb

    # ---- outgoing nets -------------------------------------------------------
    set ladder_line [apply $upper $pad_bottom]
    apply $drop iref_mon iref_mon $g1_iref [expr {$rail + 1.5}]
    apply $drop d3r d3r $g2(d3r) [expr {([lindex $ladder_line 0] + [lindex $ladder_line 1]) / 2.0}]
    apply $drop vg3 vg3 $g2(vg3) [expr {$rail + 5.0}]
    apply $drop vg1 vg1 $t(vg1) [lindex $pad(rc) 2]
    apply $drop vcas vcas2 $t(vcas2) [expr {$rail + 5.0}]

    # vss rail, vdd exit
    set block_top [expr {$rows_top + 1.0}]
    apply $rect m1 $x0 [expr {$rail - 0.115}] $block_right [expr {$rail + 0.115}]
    apply $rect m1 [expr {$x0 + 0.5}] [expr {$rail - 0.3}] $rs_cx [expr {$rail + 0.3}]
    apply $rect m2 $x0 [expr {$rail - 0.3}] [expr {$x0 + 1.5}] [expr {$rail + 0.3}]
    apply $via [expr {$x0 + 0.6}] [expr {$rail - 0.3}] [expr {$x0 + 1.5}] [expr {$rail + 0.3}]
    dict set ports vss [list [expr {$x0 + 0.3}] $rail m2]
    apply $rect m2 [expr {$t_vddl - 0.3}] [expr {$rows_top - 0.6}] [expr {$t_vddl + 0.3}] $block_top
    apply $hook vddl $t_vddl [expr {$rows_top - 0.6}] $rows_top
    dict set ports vdd [list $t_vddl [expr {$block_top - 0.3}] m2]

    # ---- trunks --------------------------------------------------------------
    dict for {name span} $trunks {
        lassign $span x low high
        apply $rect m1 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
    }
    global snare_bias_cells
    dict for {key scratch} $snare_bias_cells {
        cellname delete $scratch
    }
    unset snare_bias_cells
    set points [dict create]
    dict for {net point} $ports {
        lassign $point x y layer
        dict set points $net [list [format %.3f $x] [format %.3f $y] $layer]
    }
    dict set points width [format %.3f [expr {$block_right + 0.125 - $x0}]]
    dict set points height [format %.3f [expr {$block_top - $y0}]]
    return $points
}
