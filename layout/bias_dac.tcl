# Bias DAC layout

namespace eval bias_dac {
    # unit capacitor grid. Rows are 4.8 um apart so that any unit can drop its top plate
    # into the gap above or below it (TopVia1 onto a Metal5 island, with its TopMetal1
    # 1.64 um clear of the next strip); columns are 3.28 um apart so that neighbouring
    # units of different nets keep their strips 1.64 um apart.
    variable px 3.28
    variable py 4.8
    variable unit 1.15
    variable ax0 1.2
    variable ay0 2.8

    # block centre line and the n half of the switch column: nmos, cap node link, pmos
    variable xc 59.7
    variable cx0 45.8
    variable un 7.5
    variable um 8.7
    variable up 9.9
    variable uc 13.9

    # shields beside the gate buses: vss on the nmos side, vdd on the pmos side
    variable shieldw 5.2
    variable shielde 12.3

    # switch rows
    variable rowtop 53.9
    variable rowpitch 3.2

    # edges
    variable top 60.2
    variable width 119.4

    variable busy
    variable busx
}

proc bias_dac_f {v} {
    return [format %.3f $v]
}

# mirror x about the centre line for the p half
proc bias_dac_x {side x} {
    if {$side eq "n"} { return $x }
    return [expr {2.0 * $bias_dac::xc - $x}]
}

# column coordinate u to x
proc bias_dac_u {side u} {
    return [bias_dac_x $side [expr {$bias_dac::cx0 + $u}]]
}

proc bias_dac_rect {side layer x1 y1 x2 y2} {
    set x1 [bias_dac_x $side $x1]
    set x2 [bias_dac_x $side $x2]
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect $layer [bias_dac_f $x1] [bias_dac_f $y1] [bias_dac_f $x2] [bias_dac_f $y2]
}

# wires with square ends, so that corners close cleanly
proc bias_dac_hwire {side layer x1 x2 y {w 0.24}} {
    set h [expr {$w / 2.0}]
    bias_dac_rect $side $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc bias_dac_vwire {side layer x y1 y2 {w 0.24}} {
    set h [expr {$w / 2.0}]
    bias_dac_rect $side $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc bias_dac_via {side n x y} {
    via $n [bias_dac_f [bias_dac_x $side $x]] [bias_dac_f $y]
}

# a via stack with pads of at least the minimum metal area on the inner layers
proc bias_dac_stack {side x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        bias_dac_via $side $n $x $y
        if {$n > $from} {
            bias_dac_rect $side metal$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# TopVia1 from a Metal5 pad to TopMetal1
proc bias_dac_topvia {side x y} {
    set x [bias_dac_x $side $x]
    set saved [units]
    units internal
    box [bias_dac_f [expr {$x - 0.31}]]um [bias_dac_f [expr {$y - 0.31}]]um \
        [bias_dac_f [expr {$x + 0.31}]]um [bias_dac_f [expr {$y + 0.31}]]um
    sg13g2::via5_draw
    units {*}$saved
}

# unit centres of the capacitor grid (ring included)
proc bias_dac_cx {i} { return [expr {$bias_dac::ax0 + $i * $bias_dac::px}] }
proc bias_dac_cy {j} { return [expr {$bias_dac::ay0 + $j * $bias_dac::py}] }

# net of one slot; the ring and the six spare slots are dummies on vss
proc bias_dac_slot {side i j} {
    if {$i == 0 || $i == 13 || $j == 0 || $j == 11} { return vss }
    set a [expr {$i - 1}]
    set b [expr {$j - 1}]
    if {($b == 0 || $b == 9) && $a >= 9} { return vss }
    if {$a >= 10} {
        set map {
            1 {c3 c3} 2 {c2 c2} 3 {c3 c3} 4 {c1 cl}
            5 {c0 c1} 6 {c3 c3} 7 {c2 c2} 8 {c3 c3}
        }
        set cap [lindex [dict get $map $b] [expr {$a - 10}]]
    } else {
        set cap cb
    }
    return [bias_dac_capnet $side $cap]
}

proc bias_dac_capnet {side cap} {
    if {$side eq "n"} {
        set names {cb tb_n cl tl_n c0 tn0 c1 tn1 c2 tn2 c3 tn3}
    } else {
        set names {cb tb_p cl tl_p c0 tp0 c1 tp1 c2 tp2 c3 tp3}
    }
    return [dict get $names $cap]
}

# a drop from a top plate strip: TopMetal1 into the row gap, TopVia1, and for a
# live net a Metal5 island cut out of the vss sheet with Via4 to Metal4
proc bias_dac_drop {side i j dir live} {
    set x [bias_dac_cx $i]
    set y [bias_dac_cy $j]
    set yi [expr {$y + $dir * 1.695}]
    bias_dac_rect $side metal6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] [expr {$y + $dir * 2.325}]
    if {$live} {
        set xm [bias_dac_x $side $x]
        box [bias_dac_f [expr {$xm - 0.52}]]um [bias_dac_f [expr {$yi - 0.52}]]um \
            [bias_dac_f [expr {$xm + 0.52}]]um [bias_dac_f [expr {$yi + 0.52}]]um
        erase metal5
    }
    bias_dac_topvia $side $x $yi
    if {$live} {
        bias_dac_via $side 4 $x $yi
    }
    return [list $x $yi]
}

# one capacitor bank; returns the island points of every live net
proc bias_dac_array {side} {
    # vss bottom plate, down to the vss rail
    set xl [expr {[bias_dac_cx 0] - 1.2}]
    set xr [expr {[bias_dac_cx 13] + 1.2}]
    set yt [expr {[bias_dac_cy 11] + 2.1}]
    bias_dac_rect $side metal5 $xl 0.3 $xr $yt

    set islands [dict create]
    for {set j 0} {$j < 12} {incr j} {
        set y [bias_dac_cy $j]

        # group the row into top plate strips of one net
        set strips {}
        set start 0
        for {set i 1} {$i <= 14} {incr i} {
            if {$i == 14 || [bias_dac_slot $side $i $j] ne [bias_dac_slot $side $start $j]} {
                lappend strips [list $start [expr {$i - 1}] [bias_dac_slot $side $start $j]]
                set start $i
            }
        }

        foreach strip $strips {
            lassign $strip i1 i2 net
            bias_dac_rect $side metal6 [expr {[bias_dac_cx $i1] - 0.82}] [expr {$y - 0.82}] \
                [expr {[bias_dac_cx $i2] + 0.82}] [expr {$y + 0.82}]

            # drop direction: lower half down, upper half up, ring rows outward
            set dir [expr {$j <= 5 ? -1 : 1}]
            if {$net eq "vss"} {
                if {$j == 0 || $j == 11} {
                    foreach i {1 5 9 13} { bias_dac_drop $side $i $j $dir 0 }
                } else {
                    bias_dac_drop $side $i1 $j $dir 0
                }
                continue
            }

            # live strips drop at their inner end; the two C1 units face each other across one gap
            set b [expr {$j - 1}]
            set a [expr {$i2 - 1}]
            if {$a == 10 && $b == 4} { set dir 1 }
            if {$a == 11 && $b == 5} { set dir -1 }
            dict lappend islands $net [bias_dac_drop $side $i2 $j $dir 1]
        }
    }

    # unit capacitors
    set h [expr {$bias_dac::unit / 2.0}]
    for {set j 0} {$j < 12} {incr j} {
        for {set i 0} {$i < 14} {incr i} {
            set x [bias_dac_x $side [bias_dac_cx $i]]
            mim [bias_dac_f [expr {$x - $h}]] [bias_dac_f [expr {[bias_dac_cy $j] - $h}]] \
                $bias_dac::unit $bias_dac::unit
        }
    }
    return $islands
}

# capacitor routing from the islands to the switch column
proc bias_dac_array_route {side islands} {
    set x9 [bias_dac_cx 10]
    set xc3 [expr {[bias_dac_cx 13] - 0.6}]
    set xc2 [expr {[bias_dac_cx 13] + 0.6}]
    set xjog [expr {[bias_dac_cx 13] + 1.2}]
    set xm [bias_dac_u n $bias_dac::um]

    # base capacitor: islands onto a Metal3 collector under column 9
    set tb [bias_dac_capnet $side cb]
    set yt [bias_dac_arrival cb]
    set ys [list $yt]
    foreach point [dict get $islands $tb] {
        lassign $point x y
        if {abs($x - $x9) > 0.01} {
            bias_dac_hwire $side metal4 $x $x9 $y 0.3
        } else {
            bias_dac_rect $side metal4 [expr {$x9 - 0.21}] [expr {$y - 0.21}] [expr {$x9 + 0.21}] [expr {$y + 0.21}]
        }
        bias_dac_via $side 3 $x9 $y
        lappend ys $y
    }
    bias_dac_vwire $side metal3 $x9 [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    bias_dac_via $side 3 $x9 $yt
    bias_dac_hwire $side metal4 $x9 $xm $yt 0.3

    # C3 and C2: Metal3 collectors under the inner ring column
    foreach cap {c3 c2} xcol [list $xc3 $xc2] {
        set net [bias_dac_capnet $side $cap]
        set yt [bias_dac_arrival $cap]
        set ys [list $yt]
        foreach point [dict get $islands $net] {
            lassign $point x y
            bias_dac_hwire $side metal4 $x $xcol $y 0.3
            bias_dac_via $side 3 $xcol $y
            lappend ys $y
        }
        bias_dac_vwire $side metal3 $xcol [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        bias_dac_via $side 3 $xcol $yt
        bias_dac_hwire $side metal4 $xcol $xm $yt 0.3
    }

    # C1: the facing islands are joined on Metal4
    set net [bias_dac_capnet $side c1]
    set pts [lsort -real -index 1 [dict get $islands $net]]
    lassign [lindex $pts 0] x1 y1
    lassign [lindex $pts 1] x2 y2
    bias_dac_hwire $side metal4 $x1 $x2 $y1 0.3
    bias_dac_vwire $side metal4 $x2 $y1 $y2 0.3
    set c1 [list $x2 $y1]

    # C1, C0 and CL jog on Metal3 at the sheet edge to their switch rows
    foreach cap {c1 c0 cl} {
        set net [bias_dac_capnet $side $cap]
        if {$cap eq "c1"} {
            lassign $c1 x y
        } else {
            lassign [lindex [dict get $islands $net] 0] x y
        }
        set yt [bias_dac_arrival $cap]
        bias_dac_hwire $side metal4 $x $xjog $y 0.3
        bias_dac_via $side 3 $xjog $y
        bias_dac_vwire $side metal3 $xjog $y $yt
        bias_dac_via $side 3 $xjog $yt
        bias_dac_hwire $side metal4 $xjog $xm $yt 0.3
    }
}

# switch row that takes each capacitor from the array, and the height of its arrival
proc bias_dac_arrivalrow {cap} {
    return [dict get {cb 1 c3 3 c2 5 c0 8 c1 9 cl 11} $cap]
}

proc bias_dac_arrival {cap} {
    return [expr {[bias_dac_rowy [bias_dac_arrivalrow $cap]] + 1.3}]
}

# a kit device placed by its centre
proc bias_dac_device {side kind name uc yc w} {
    set hx [expr {$kind eq "sg13_lv_pmos" ? 0.715 : ($w < 0.2 ? 0.435 : 0.405)}]
    set hy [expr {$w > 0.5 ? 0.67 : 0.52}]
    set x [bias_dac_u $side $uc]
    device $kind $name [bias_dac_f [expr {$x - $hx}]] [bias_dac_f [expr {$yc - $hy}]] \
        w $w l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0
}

proc bias_dac_capnode {net} {
    return [regexp {^(tb|tl|tn|tp)} $net]
}

# a Metal2 track from a device out to a Metal3 bus; w: buses between the taps and
# the nmos devices, e: buses between the pmos devices and the well tap
proc bias_dac_tobus {side key u y} {
    set ub [dict get $bias_dac::busx($side) $key]
    bias_dac_hwire $side metal2 [bias_dac_u n $u] [bias_dac_u n $ub] $y
    bias_dac_via $side 2 [bias_dac_u n $ub] $y
    dict lappend bias_dac::busy($side) $key $y
}

# one switch row: an nmos and a pmos whose facing terminals share the capacitor node
proc bias_dac_row {side y nmos pmos} {
    set un $bias_dac::un
    set um $bias_dac::um
    set up $bias_dac::up
    set xn [expr {$bias_dac::cx0 + $un}]
    set xm [expr {$bias_dac::cx0 + $um}]
    set xp [expr {$bias_dac::cx0 + $up}]
    lassign {{} {} {} {} {}} nname nw nouter ninner ngate
    lassign {{} {} {} {} {}} pname pw pouter pinner pgate
    if {[llength $nmos]} { lassign $nmos nname nw nouter ninner ngate }
    if {[llength $pmos]} { lassign $pmos pname pw pouter pinner pgate }
    set link ""
    set half ""
    if {$ninner ne "" && $ninner eq $pouter} { set link $ninner }

    if {$nname ne ""} {
        bias_dac_device $side sg13_lv_nmos $nname $un $y $nw
        set lo [expr {$nw > 0.5 ? 0.44 : 0.29}]
        set ph [expr {$nw > 0.5 ? 0.23 : 0.11}]

        # gate up to its track; the unused lower contact gets metal for its area
        bias_dac_rect $side metal1 [expr {$xn - 0.13}] [expr {$y + $lo}] [expr {$xn + 0.13}] [expr {$y + 0.75}]
        bias_dac_rect $side metal1 [expr {$xn - 0.13}] [expr {$y - 0.8}] [expr {$xn + 0.13}] [expr {$y - $lo}]
        bias_dac_via $side 1 $xn [expr {$y + 0.75}]
        if {$ngate eq $pgate} {
            bias_dac_hwire $side metal2 $xn $xp [expr {$y + 0.75}]
        }
        bias_dac_tobus $side w:$ngate $un [expr {$y + 0.75}]

        # outer terminal: substrate tap or a bus
        if {$nouter eq "vss"} {
            bias_dac_rect $side metal1 [bias_dac_u n 0.6] [expr {$y - $ph}] [expr {$xn - 0.125}] [expr {$y + $ph}]
        } else {
            bias_dac_rect $side metal1 [expr {$xn - 0.65}] [expr {$y - $ph}] [expr {$xn - 0.125}] [expr {$y + $ph}]
            bias_dac_via $side 1 [expr {$xn - 0.65}] $y
            bias_dac_tobus $side w:$nouter [expr {$un - 0.65}] $y
        }

        # inner terminal: link to the pmos, or a bus below the row
        if {$link ne "" || [bias_dac_capnode $ninner]} {
            bias_dac_rect $side metal1 [expr {$xn + 0.125}] [expr {$y - $ph}] [expr {$xm + 0.1}] [expr {$y + $ph}]
            set half $ninner
        } else {
            bias_dac_rect $side metal1 [expr {$xn + 0.125}] [expr {$y - $ph}] [expr {$xn + 0.65}] [expr {$y + $ph}]
            bias_dac_via $side 1 [expr {$xn + 0.65}] $y
            bias_dac_vwire $side metal2 [expr {$xn + 0.65}] [expr {$y - 0.75}] $y
            bias_dac_tobus $side w:$ninner [expr {$un + 0.65}] [expr {$y - 0.75}]
        }
    }

    if {$pname ne ""} {
        bias_dac_device $side sg13_lv_pmos $pname $up $y $pw
        set lo [expr {$pw > 0.5 ? 0.44 : 0.29}]
        set ph [expr {$pw > 0.5 ? 0.23 : 0.11}]

        # gate up to its track; the unused lower contact gets metal for its area
        bias_dac_rect $side metal1 [expr {$xp - 0.13}] [expr {$y + $lo}] [expr {$xp + 0.13}] [expr {$y + 0.75}]
        bias_dac_rect $side metal1 [expr {$xp - 0.13}] [expr {$y - 0.8}] [expr {$xp + 0.13}] [expr {$y - $lo}]
        bias_dac_via $side 1 $xp [expr {$y + 0.75}]
        if {$pgate ne $ngate} {
            bias_dac_tobus $side e:$pgate $up [expr {$y + 0.75}]
        }

        # outer terminal: link to the nmos, or a bus below the row
        if {$link ne "" || ($half eq "" && [bias_dac_capnode $pouter])} {
            bias_dac_rect $side metal1 [expr {$xm - 0.1}] [expr {$y - $ph}] [expr {$xp - 0.125}] [expr {$y + $ph}]
            set half $pouter
        } else {
            bias_dac_rect $side metal1 [expr {$xp - 0.65}] [expr {$y - $ph}] [expr {$xp - 0.125}] [expr {$y + $ph}]
            bias_dac_via $side 1 [expr {$xp - 0.65}] $y
            bias_dac_vwire $side metal2 [expr {$xp - 0.65}] [expr {$y - 0.75}] $y
            set key e:$pouter
            if {![dict exists $bias_dac::busx($side) $key]} { set key w:$pouter }
            bias_dac_tobus $side $key [expr {$up - 0.65}] [expr {$y - 0.75}]
        }

        # inner terminal: well tap, back under the row to the nmos outer terminal, or a bus
        if {$pinner eq "vdd"} {
            bias_dac_rect $side metal1 [expr {$xp + 0.125}] [expr {$y - $ph}] \
                [bias_dac_u n [expr {$bias_dac::uc - 0.1}]] [expr {$y + $ph}]
        } elseif {$pinner eq $nouter} {
            bias_dac_rect $side metal1 [expr {$xp + 0.125}] [expr {$y - $ph}] [expr {$xp + 0.65}] [expr {$y + $ph}]
            bias_dac_via $side 1 [expr {$xp + 0.65}] $y
            bias_dac_vwire $side metal2 [expr {$xp + 0.65}] [expr {$y - 0.75}] $y
            bias_dac_hwire $side metal2 [expr {$xn - 0.65}] [expr {$xp + 0.65}] [expr {$y - 0.75}]
            bias_dac_vwire $side metal2 [expr {$xn - 0.65}] [expr {$y - 0.75}] $y
        } else {
            bias_dac_rect $side metal1 [expr {$xp + 0.125}] [expr {$y - $ph}] [expr {$xp + 0.65}] [expr {$y + $ph}]
            bias_dac_via $side 1 [expr {$xp + 0.65}] $y
            bias_dac_tobus $side e:$pinner [expr {$up + 0.65}] $y
        }
    }
    return $half
}

# switch rows from the top; the share row (S) and precharge row (D) of each bit sit
# next to each other, and the precharge source and sink (HL) sit between the bits
proc bias_dac_rows {side} {
    set up [string toupper $side]
    set dz dz$side
    set t [expr {$side eq "n" ? "tn" : "tp"}]
    if {$side eq "n"} {
        set rows {
            {{MZN 0.3 vss dzn amp_enb} {MBH_N 0.6 tb_n vdd amp_en}}
            {{MSB_N 0.6 dzn tb_n amp_en} {MSBP_N 0.6 tb_n dzn amp_enb}}
        }
    } else {
        set rows {
            {{MBH_P 0.3 vss tb_p amp_enb} {MZP 0.6 dzp vdd amp_en}}
            {{MSB_P 0.6 dzp tb_p amp_en} {MSBP_P 0.6 tb_p dzp amp_enb}}
        }
    }
    foreach step {S3 D3 D2 S2 HL S0 D0 D1 S1} {
        set k [string index $step 1]
        switch -glob $step {
            HL {
                lappend rows [list [list ML$up 0.3 vss vl_$side amp_enb] [list MH$up 0.6 vh_$side vdd amp_en]]
            }
            S* {
                lappend rows [list [list MS_$up$k 0.3 $dz $t$k amp_en] [list MSP_$up$k 0.3 $t$k $dz amp_enb]]
            }
            D* {
                set gate [expr {$side eq "n" ? "bitb$k" : "bias_code\[$k\]"}]
                lappend rows [list [list MDN_$up$k 0.15 vl_$side $t$k $gate] \
                    [list MDP_$up$k 0.3 $t$k vh_$side $gate]]
            }
        }
    }
    lappend rows [list [list MSL_$up 0.6 $dz tl_$side amp_en] [list MSLP_$up 0.6 tl_$side $dz amp_enb]]
    if {$side eq "n"} {
        lappend rows {{MBL_N 0.3 vss tl_n amp_enb} {}}
        foreach k {3 2 1 0} {
            lappend rows [list [list MBN$k 0.15 vss bitb$k "bias_code\[$k\]"] \
                [list MBP$k 0.3 bitb$k vdd "bias_code\[$k\]"]]
        }
    } else {
        lappend rows {{} {MBL_P 0.6 tl_p vdd amp_en}}
    }
    return $rows
}

proc bias_dac_rowy {r} {
    return [expr {$bias_dac::ay0 + $bias_dac::rowtop - $r * $bias_dac::rowpitch}]
}

# one half of the switch column
proc bias_dac_column {side} {
    set bias_dac::busy($side) [dict create]
    if {$side eq "n"} {
        set bias_dac::busx($side) [dict create w:bitb3 1.6 w:bitb2 2.2 w:bitb0 2.8 w:bitb1 3.4 \
            w:vl_n 4.0 w:dzn 4.6 w:amp_enb 5.8 w:amp_en 6.4 \
            e:amp_enb 11.1 e:amp_en 11.7 e:vh_n 12.9 \
            "w:bias_code\[0\]" 2.8 "w:bias_code\[1\]" 4.0 "w:bias_code\[2\]" 5.2 "w:bias_code\[3\]" 6.4]
    } else {
        set bias_dac::busx($side) [dict create "w:bias_code\[3\]" 1.6 "w:bias_code\[2\]" 2.2 \
            "w:bias_code\[0\]" 2.8 "w:bias_code\[1\]" 3.4 \
            w:vl_p 4.0 w:dzp 4.6 w:amp_enb 5.8 w:amp_en 6.4 \
            e:amp_enb 11.1 e:amp_en 11.7 e:vh_p 12.9]
    }
    set xm [bias_dac_u n $bias_dac::um]
    set caps [dict create]
    foreach cap {cb c3 c2 c0 c1 cl} {
        dict set caps [bias_dac_arrivalrow $cap] [bias_dac_capnet $side $cap]
    }

    set r 0
    set last ""
    set lasty 0
    foreach row [bias_dac_rows $side] {
        lassign $row nmos pmos
        set y [bias_dac_rowy $r]
        set link [bias_dac_row $side $y $nmos $pmos]

        # rows that share a node are joined on Metal1
        if {$link ne "" && $link eq $last} {
            bias_dac_vwire $side metal1 $xm $y $lasty 0.2
        }

        # the capacitor arrives on Metal4 above its row
        if {[dict exists $caps $r]} {
            bias_dac_vwire $side metal1 $xm $y [expr {$y + 1.3}] 0.2
            bias_dac_stack $side $xm [expr {$y + 1.3}] 1 4
        }

        # inverter output up to its bus
        if {[string match bitb* $link]} {
            bias_dac_vwire $side metal1 $xm $y [expr {$y + 1.3}] 0.2
            bias_dac_via $side 1 $xm [expr {$y + 1.3}]
            bias_dac_tobus $side w:$link $bias_dac::um [expr {$y + 1.3}]
        }
        set last $link
        set lasty $y
        incr r
    }
}

# Metal3 verticals for every bus once all its taps are known
proc bias_dac_verticals {side extra} {
    dict for {key ys} $bias_dac::busy($side) {
        if {[dict exists $extra $key]} { lappend ys {*}[dict get $extra $key] }
        set u [dict get $bias_dac::busx($side) $key]
        bias_dac_vwire $side metal3 [bias_dac_u n $u] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
}

proc bias_dac_busx {side key} {
    return [bias_dac_u $side [dict get $bias_dac::busx($side) $key]]
}

proc draw_bias_dac {} {
    cellname create bias_dac
    load bias_dac

    set xc $bias_dac::xc
    set top $bias_dac::top
    set width $bias_dac::width
    set ylow [expr {[bias_dac_rowy 16] - 1.6}]
    set yhigh [expr {[bias_dac_rowy 0] + 1.3}]

    # capacitor banks
    foreach side {n p} {
        bias_dac_array_route $side [bias_dac_array $side]
    }

    # switch column
    foreach side {n p} {
        bias_dac_column $side
    }

    # n-well across both pmos columns, tapped on the centre line
    rect nwell [bias_dac_f [bias_dac_u n [expr {$bias_dac::up - 0.75}]]] [bias_dac_f $ylow] \
        [bias_dac_f [bias_dac_u p [expr {$bias_dac::up - 0.75}]]] [bias_dac_f $yhigh]
    ntap [bias_dac_f [expr {$xc - 0.3}]] [bias_dac_f [expr {$ylow + 0.4}]] \
        [bias_dac_f [expr {$xc + 0.3}]] [bias_dac_f [expr {$yhigh - 0.4}]]

    # vdd rail over the well tap, down to its pin
    bias_dac_rect n metal3 [expr {$xc - 0.5}] 0 [expr {$xc + 0.5}] [expr {$yhigh + 0.4}]
    for {set r 0} {$r < 16} {incr r} {
        bias_dac_stack n $xc [expr {[bias_dac_rowy $r] - 1.6}] 1 3
    }
    pin vdd metal3 [bias_dac_f [expr {$xc - 0.5}]] 0 [bias_dac_f [expr {$xc + 0.5}]] 0.6

    # substrate taps and the vss rail along the south edge
    bias_dac_rect n metal4 0.3 0.9 [expr {$width - 0.3}] 1.7
    foreach side {n p} {
        ptap [bias_dac_f [expr {min([bias_dac_u $side 0.45], [bias_dac_u $side 0.75])}]] [bias_dac_f $ylow] \
            [bias_dac_f [expr {max([bias_dac_u $side 0.45], [bias_dac_u $side 0.75])}]] [bias_dac_f $yhigh]
        bias_dac_rect $side metal3 [bias_dac_u n 0.2] 0.3 [bias_dac_u n 1.0] [expr {$yhigh + 0.4}]
        bias_dac_via $side 3 [bias_dac_u n 0.6] 1.3
        for {set r 0} {$r < 17} {incr r} {
            bias_dac_stack $side [bias_dac_u n 0.6] [expr {[bias_dac_rowy $r] - 1.6}] 1 3
        }
        for {set x 2.0} {$x < 44.5} {set x [expr {$x + 4.0}]} {
            bias_dac_via $side 4 $x 1.3
        }

        # shields: vss between the nmos gate buses and dzn, vdd between the pmos gate buses and vh
        set ys [expr {$yhigh + 0.2}]
        set xw [bias_dac_u n $bias_dac::shieldw]
        set xe [bias_dac_u n $bias_dac::shielde]
        bias_dac_vwire $side metal3 $xw 19.5 $ys
        bias_dac_hwire $side metal2 [bias_dac_u n 0.6] $xw $ys
        bias_dac_via $side 2 [bias_dac_u n 0.6] $ys
        bias_dac_via $side 2 $xw $ys
        bias_dac_vwire $side metal3 $xe 19.5 $ys
        bias_dac_hwire $side metal2 $xe $xc $ys
        bias_dac_via $side 2 $xe $ys
    }
    bias_dac_via n 2 $xc [expr {$yhigh + 0.2}]
    bias_dac_rect n metal3 [bias_dac_u n 0.2] 0 [bias_dac_u n 1.0] 0.3
    pin vss metal3 [bias_dac_f [bias_dac_u n 0.2]] 0 [bias_dac_f [bias_dac_u n 1.0]] 0.6

    # code bridges under the column; the n bus of each code runs down to its pin
    set ex(n) [dict create]
    set ex(p) [dict create]
    foreach k {0 1 2 3} yb {3.65 3.10 2.55 2.00} {
        set key "w:bias_code\[$k\]"
        set xn [bias_dac_busx n $key]
        set xp [bias_dac_busx p $key]
        bias_dac_hwire n metal2 $xn $xp $yb
        bias_dac_via n 2 $xn $yb
        bias_dac_via n 2 $xp $yb
        dict set ex(n) $key [list $yb 0.12]
        dict set ex(p) $key [list $yb]
        pin "bias_code\[$k\]" metal3 [bias_dac_f [expr {$xn - 0.3}]] 0 [bias_dac_f [expr {$xn + 0.3}]] 0.6
    }

    # north edge: the four buses of amp_en and of amp_enb are joined on Metal4 above the
    # rows; dzn and dzp run straight up to their pins
    set yen 58.5
    set yenb 59.1
    foreach side {n p} dz {dzn dzp} {
        dict set ex($side) w:$dz [list [expr {$top - 0.12}]]
        dict set ex($side) w:amp_en [list $yen]
        dict set ex($side) e:amp_en [list $yen]
        dict set ex($side) w:amp_enb [list $yenb]
        dict set ex($side) e:amp_enb [list $yenb]
        foreach key {w:amp_en e:amp_en} { bias_dac_via n 3 [bias_dac_busx $side $key] $yen }
        foreach key {w:amp_enb e:amp_enb} { bias_dac_via n 3 [bias_dac_busx $side $key] $yenb }
    }
    bias_dac_verticals n $ex(n)
    bias_dac_verticals p $ex(p)
    bias_dac_hwire n metal4 [bias_dac_busx n w:amp_en] [bias_dac_busx p w:amp_en] $yen 0.3
    bias_dac_hwire n metal4 [bias_dac_busx n w:amp_enb] [bias_dac_busx p w:amp_enb] $yenb 0.3
    set xen [expr {$xc - 0.9}]
    set xenb [expr {$xc + 0.9}]
    bias_dac_via n 3 $xen $yen
    bias_dac_via n 3 $xenb $yenb
    bias_dac_vwire n metal3 $xen $yen [expr {$top - 0.12}]
    bias_dac_vwire n metal3 $xenb $yenb [expr {$top - 0.12}]

    set y1 [bias_dac_f [expr {$top - 0.6}]]
    foreach {name x} [list dzn [bias_dac_busx n w:dzn] amp_en $xen amp_enb $xenb dzp [bias_dac_busx p w:dzp]] {
        pin $name metal3 [bias_dac_f [expr {$x - 0.3}]] $y1 [bias_dac_f [expr {$x + 0.3}]] $top
    }

    select top cell
}
