# Ring amplifier layout

# place a kit MOS centred on x with its gate-side diffusion edge at y; dir 1 puts the body above
# the edge and the gate contact below it, dir -1 the other way round
proc ringamp_place {type name x edge dir args} {
    set contacts [expr {$dir > 0 ? {topc 0 botc 1} : {topc 1 botc 0}}]
    device sg13_lv_${type}mos $name 0 0 {*}$args {*}$contacts viasrc 0 viadrn 0 viagate 0

    # move it into place: the kit's cell reaches 0.37 um past the diffusion on its gate-contact side
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    if {$dir > 0} {
        set dy [expr {$edge - ($y1 + 0.37)}]
    } else {
        set dy [expr {$edge - ($y2 - 0.37)}]
    }
    if {$dx >= 0} { move e [format %.3f $dx]um } else { move w [format %.3f [expr {-$dx}]]um }
    if {$dy >= 0} { move n [format %.3f $dy]um } else { move s [format %.3f [expr {-$dy}]]um }
    select clear
}

# draw one device with its wiring to the channel and return the {net x} of every via2 it needs on a track
# Strips are named west to east, two for one finger and three for two fingers (only the middle one a net).
proc ringamp_device {type name x edge dir rail tracks w nf gate strips {side 1}} {
    set s $dir
    ringamp_place $type $name $x $edge $dir w $w l 0.13 nf $nf conn_gates [expr {$nf > 1}]
    set far [expr {$edge + $s * $w}]
    set vy [expr {$edge + $s * 0.28}]
    set taps {}

    # run rail strips to the rail in Metal1, and net strips by via1 and a Metal2 jog to their own slot
    if {$nf == 1} {
        set xs [list [expr {$x - 0.255}] [expr {$x + 0.255}]]
        set slots [list [expr {$x - 0.43}] [expr {$x + 0.43}]]
    } else {
        set xs [list [expr {$x - 0.51}] $x [expr {$x + 0.51}]]
        set slots [list {} $x {}]
    }
    foreach net $strips sx $xs slot $slots {
        if {$net eq "vdd" || $net eq "vss"} {
            ringamp_rect metal1 [expr {$sx - 0.13}] [expr {$far - $s * 0.1}] [expr {$sx + 0.13}] $rail
            continue
        }
        set reach [expr {max($w - 0.07, 0.45)}]
        ringamp_rect metal1 [expr {$sx - 0.13}] [expr {$edge + $s * 0.07}] [expr {$sx + 0.13}] [expr {$edge + $s * $reach}]
        via 1 $sx $vy
        ringamp_rect metal2 [expr {min($sx, $slot) - 0.105}] [expr {$vy - 0.15}] [expr {max($sx, $slot) + 0.105}] [expr {$vy + 0.15}]
        set ty [dict get $tracks $net]
        ringamp_rect metal2 [expr {$slot - 0.105}] $vy [expr {$slot + 0.105}] [expr {$ty - $s * 0.15}]
        lappend taps $net $slot
    }

    # tie a dummy's gate to its west strip in Metal1
    if {$gate eq "vdd" || $gate eq "vss"} {
        ringamp_rect metal1 [expr {$x - 0.385}] [expr {$edge - $s * 0.30}] [expr {$x + 0.13}] [expr {$edge - $s * 0.14}]
        ringamp_rect metal1 [expr {$x - 0.385}] [expr {$edge - $s * 0.30}] [expr {$x - 0.125}] [expr {$edge + $s * 0.1}]
        return $taps
    }

    # take the gate off its contact row by a Metal1 stem and a via1, then in Metal2 to its track
    set gx [expr {$nf == 1 ? $x : $x + $side * 0.43}]
    set gy [expr {$edge - $s * 0.35}]
    ringamp_rect metal1 [expr {$gx - 0.13}] [expr {$edge - $s * 0.2}] [expr {$gx + 0.13}] $gy
    via 1 $gx $gy
    set ty [dict get $tracks $gate]
    ringamp_rect metal2 [expr {$gx - 0.105}] $gy [expr {$gx + 0.105}] [expr {$ty - $s * 0.15}]
    lappend taps $gate $gx
    return $taps
}

# paint a rectangle given two opposite corners in any order
proc ringamp_rect {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# draw a Metal3 line from x1 to x2 at y, at least as long as the Metal3 minimum area needs
proc ringamp_track {x1 x2 y} {
    if {$x2 - $x1 < 0.8} {
        set grow [expr {(0.8 - ($x2 - $x1)) / 2.0}]
        set x1 [expr {$x1 - $grow}]
        set x2 [expr {$x2 + $grow}]
    }
    ringamp_rect metal3 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.105}]
}

# draw the whole ringamp cell and leave it loaded
proc draw_ringamp {} {
    set units [units]
    units microns
    cellname create ringamp
    load ringamp

    # set out the columns: stage 1 of the away half, stage 1 of the home half, stage 2, output pair
    set c(0) 2.40
    set c(1) [expr {$c(0) + 1.42}]
    set c(2) [expr {$c(1) + 1.42}]
    set c(3) [expr {$c(2) + 1.30}]
    set c(4) [expr {$c(3) + 1.30}]
    set c(5) [expr {$c(4) + 2.50}]
    set c(6) [expr {$c(5) + 2.50}]
    set c(7) [expr {$c(6) + 1.30}]
    set c(8) [expr {$c(7) + 1.30}]
    set c(9) [expr {$c(8) + 1.42}]
    set c(10) [expr {$c(9) + 1.42}]
    set c(11) [expr {$c(10) + 1.30}]
    set c(12) [expr {$c(11) + 1.30}]
    set c(14) [expr {$c(12) + 3.08}]
    set c(15) [expr {$c(14) + 2.60}]
    set c(16) [expr {$c(15) + 1.30}]
    set dzp_x [expr {$c(15) + 4.50}]
    set dzn_x [expr {$c(15) + 5.40}]
    set width [format %.2f [expr {$c(15) + 7.20}]]
    set vdd_x 0.70
    set vss_west 1.40
    set vss_east [expr {$width - 1.20}]
    set shared [dict create amp_en [expr {$c(5) - 0.9}] cmc $c(5) amp_enb [expr {$c(5) + 0.9}] dzp $dzp_x dzn $dzn_x]

    # set out the rows from the mirror axis outward: runs, vss rail, NMOS, channel, PMOS, vdd rail
    set nrail 4.00
    set nedge 5.80
    set pedge [expr {$nedge + 7.74}]
    set prail [expr {$pedge + 3.10}]
    set half [expr {$pedge + 4.20}]
    set height [format %.2f [expr {2 * $half}]]
    set axis $half

    # The north block is the home of the n half and the south block, its mirror image, that of the p half.
    # Each block also holds the other half's away units: stage 1 in the west and one output device.
    set rows {
        p { 0 DP_0 1.0 1 vdd {vdd vdd} 1
            1 M1P_A_1 2.5 2 in_A {vdd a_A vdd} A
            2 MT1_A_1 2.0 1 cmc {vdd a_A} 1
            3 MD1_A_1 1.0 1 a_A {a_A vdd} 1
            4 MS1P_A_1 1.0 1 amp_enb {a_A b_A} 1
            5 DP_1 1.0 1 vdd {vdd vdd} 1
            6 MS1P_H_0 1.0 1 amp_enb {b_H a_H} 1
            7 MD1_H_0 1.0 1 a_H {vdd a_H} 1
            8 MT1_H_0 2.0 1 cmc {a_H vdd} 1
            9 M1P_H_0 2.5 2 in_H {vdd a_H vdd} 1
            10 DP_2 1.0 1 vdd {vdd vdd} 1
            11 M2P_H 1.0 1 b_H {vdd e_H} 1
            12 MRP_H 1.1 1 dzp {e_H f_H} 1
            14 M3P_H_0 0.6 1 e_H {vdd out_H} 1
            15 M3P_A_1 0.6 1 e_A {vdd out_A} 1
            16 DP_3 1.0 1 vdd {vdd vdd} 1 }
        n { 0 DN_0 0.5 1 vss {vss vss} 1
            1 M1N_A_1 1.25 2 in_A {vss b_A vss} A
            2 MT2_A_1 1.0 1 cmc {vss b_A} 1
            3 MD2_A_1 0.5 1 b_A {b_A vss} 1
            4 MS1N_A_1 0.5 1 amp_en {a_A b_A} 1
            5 DN_1 0.5 1 vss {vss vss} 1
            6 MS1N_H_0 0.5 1 amp_en {b_H a_H} 1
            7 MD2_H_0 0.5 1 b_H {vss b_H} 1
            8 MT2_H_0 1.0 1 cmc {b_H vss} 1
            9 M1N_H_0 1.25 2 in_H {vss b_H vss} 1
            10 DN_2 0.5 1 vss {vss vss} 1
            11 M2N_H 0.5 1 a_H {vss f_H} 1
            12 MRN_H 1.1 1 dzn {f_H e_H} 1
            14 M3N_H_0 0.3 1 f_H {vss out_H} 1
            15 M3N_A_1 0.3 1 f_A {vss out_A} 1
            16 DN_3 0.5 1 vss {vss vss} 1 }
    }

    # give every channel net its track, and every half its three rows of runs
    set ptrack {a_A 0 a_H 0 e_H 0 e_A 0 cmc 1 f_H 1 out_H 1 out_A 1 b_A 2 b_H 2 dzp 2 in_A 3 amp_enb 3 in_H 3}
    set ntrack {b_A 0 b_H 0 f_H 0 f_A 0 cmc 1 e_H 1 out_H 1 out_A 1 a_A 2 a_H 2 dzn 2 in_A 3 amp_en 3 in_H 3}
    set runrow {in 1 out 1 a 2 f 2 b 3 e 3}

    # place the links of the home nets down to their runs, and of the away nets across the axis
    set homelinks [list in_H [expr {$c(9) + 0.43}] a_H [expr {$c(6) + 0.43}] b_H [expr {$c(6) - 0.43}] \
        e_H [expr {$c(12) + 0.85}] f_H [expr {$c(12) + 1.75}] out_H [expr {$c(14) + 0.43}]]
    set awaylinks(n) [list in_A [expr {$c(1) + 0.43}] a_A [expr {$c(4) - 0.43}] b_A [expr {$c(4) + 0.43}] \
        e_A [expr {$c(15) - 0.43}] out_A [expr {$c(15) + 1.29}] f_A [expr {$c(15) + 3.0}]]
    set awaylinks(p) [list in_A [expr {$c(1) - 0.43}] a_A [expr {$c(2) + 0.43}] b_A [expr {$c(3) + 0.03}] \
        e_A [expr {$c(15) - 1.29}] out_A [expr {$c(15) + 0.43}] f_A [expr {$c(15) + 2.15}]]

    set awayside(n) 1
    set awayside(p) -1

    # draw the two blocks, each with its channel tracks and the links of its nets to the runs
    set runs {}
    set shields {}
    set count 0
    foreach home {n p} away {p n} sign {1 -1} {
        set names [list in_H in$home in_A in$away out_H out$home out_A out$away _H _$home _A _$away]
        set tracks(p) {}
        set tracks(n) {}
        foreach {net k} $ptrack {
            dict set tracks(p) [string map $names $net] [expr {$axis + $sign * ($pedge - 0.79 - 0.88 * $k)}]
        }
        foreach {net k} $ntrack {
            dict set tracks(n) [string map $names $net] [expr {$axis + $sign * ($nedge + 0.79 + 0.88 * $k)}]
        }
        set edge(p) [expr {$axis + $sign * $pedge}]
        set edge(n) [expr {$axis + $sign * $nedge}]
        set rail(p) [expr {$axis + $sign * $prail}]
        set rail(n) [expr {$axis + $sign * $nrail}]
        set dir(p) $sign
        set dir(n) [expr {-$sign}]

        # place both rows
        foreach type {p n} {
            set taps($type) {}
            foreach {col name w nf gate strips side} [dict get $rows $type] {
                if {$side eq "A"} { set side $awayside($home) }
                set name [string map $names $name]
                if {[string match D* $name]} { set name ${name}_$home }
                set gate [string map $names $gate]
                set strips [string map $names $strips]
                lappend taps($type) {*}[ringamp_device $type $name $c($col) $edge($type) $dir($type) \
                    $rail($type) $tracks($type) $w $nf $gate $strips $side]
                incr count
            }
            set ends($type) {}
        }

        # link each net to its run: home nets on this side of the axis, away nets across it
        foreach {net x} [concat $homelinks $awaylinks($home)] {
            set owner [expr {[string match *_H $net] ? $home : $away}]
            set base [lindex [split $net _] 0]
            set net [string map $names $net]
            set side [expr {$owner eq "n" ? 1 : -1}]
            set ys [list [expr {$axis + $side * 0.88 * [dict get $runrow $base]}]]
            foreach type {p n} {
                if {[dict exists $tracks($type) $net]} {
                    lappend ys [dict get $tracks($type) $net]
                    lappend ends($type) $net $x
                }
            }
            ringamp_rect metal4 [expr {$x - 0.105}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
                [expr {$x + 0.105}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
            foreach y $ys { via 3 $x $y }
            dict lappend runs $net $x
        }

        # take the shared nets to their verticals
        foreach type {p n} {
            dict for {net x} $shared {
                if {[dict exists $tracks($type) $net]} {
                    lappend ends($type) $net $x
                    via 3 $x [dict get $tracks($type) $net]
                }
            }
        }

        # draw the tracks from the westmost to the eastmost via of each net
        foreach type {p n} {
            set spans {}
            foreach {net x} [concat $taps($type) $ends($type)] { dict lappend spans $net $x }
            dict for {net list} $spans {
                ringamp_track [expr {[tcl::mathfunc::min {*}$list] - 0.15}] \
                    [expr {[tcl::mathfunc::max {*}$list] + 0.15}] [dict get $tracks($type) $net]
            }
            foreach {net x} $taps($type) { via 2 $x [dict get $tracks($type) $net] }
        }

        # shield the runs of the two halves from each other, and the outputs from the f runs
        foreach dy {0.44 1.32} {
            lappend shields [expr {$axis + $sign * $dy}]
        }

        # draw the rails: vdd with its well tap at the outer edge, vss with its substrate tap by the axis
        set outer [expr {$axis + $sign * $half}]
        set inner [expr {$axis + $sign * ($half - 1.2)}]
        ringamp_rect metal1 0.2 $outer [expr {$width - 0.2}] $inner
        ntap 0.35 [expr {$axis + $sign * ($half - 0.35)}] [expr {$width - 0.35}] [expr {$axis + $sign * ($half - 1.05)}]
        ringamp_rect metal2 0.2 [expr {$axis + $sign * ($half - 0.25)}] [expr {$width - 0.2}] [expr {$axis + $sign * ($half - 0.95)}]
        ringamp_rect nwell 0.04 [expr {$axis + $sign * ($half - 0.04)}] [expr {$width - 0.04}] [expr {$axis + $sign * ($pedge - 0.31)}]
        ringamp_rect metal1 0.2 [expr {$axis + $sign * 2.9}] [expr {$width - 0.2}] [expr {$axis + $sign * 4.1}]
        ptap 0.35 [expr {$axis + $sign * 3.1}] [expr {$width - 0.35}] [expr {$axis + $sign * 3.9}]
        ringamp_rect metal2 0.2 [expr {$axis + $sign * 3.15}] [expr {$width - 0.2}] [expr {$axis + $sign * 3.85}]
        for {set x 0.6} {$x < $width - 0.5} {set x [expr {$x + 1.0}]} {
            via 1 $x [expr {$axis + $sign * ($half - 0.6)}]
            via 1 $x [expr {$axis + $sign * 3.5}]
        }
        foreach {x dy} [list $vdd_x [expr {$half - 0.65}] $vss_west 3.65 $vss_east 3.65] {
            set y [expr {$axis + $sign * $dy}]
            via 2 $x $y
            via 3 $x $y
            ringamp_rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
    }
    puts "ringamp: $count devices placed"

    # draw the runs between the axis and the vss rails, the p half south of the axis and the n half north
    dict for {net list} $runs {
        if {[string match in* $net]} { lappend list 0.15 }
        if {[string match out* $net]} { lappend list [expr {$width - 0.15}] }
        set half_name [expr {[string match *n $net] ? "n" : "p"}]
        set base [lindex [split [string map {inp in_p inn in_n outp out_p outn out_n} $net] _] 0]
        set y [expr {$axis + ($half_name eq "n" ? 1 : -1) * 0.88 * [dict get $runrow $base]}]
        ringamp_track [expr {[tcl::mathfunc::min {*}$list] - 0.15}] [expr {[tcl::mathfunc::max {*}$list] + 0.15}] $y
    }
    ringamp_track [expr {$c(5) - 0.15}] $width $axis
    via 3 $c(5) $axis
    foreach y $shields {
        ringamp_track [expr {$vss_west - 0.15}] [expr {$vss_east + 0.15}] $y
        via 3 $vss_west $y
        via 3 $vss_east $y
    }

    # run the shared nets and the supplies on Metal4, cmc between its two outer tracks only
    foreach net {amp_en amp_enb dzp dzn} {
        set x [dict get $shared $net]
        ringamp_rect metal4 [expr {$x - 0.105}] 0 [expr {$x + 0.105}] $height
    }
    set cmc_y [expr {$pedge - 0.79 - 0.88 + 0.15}]
    ringamp_rect metal4 [expr {$c(5) - 0.105}] [expr {$axis - $cmc_y}] [expr {$c(5) + 0.105}] [expr {$axis + $cmc_y}]
    ringamp_rect metal4 [expr {$vdd_x - 0.105}] 0.3 [expr {$vdd_x + 0.105}] [expr {$height - 0.3}]
    ringamp_rect metal4 [expr {$vss_west - 0.105}] 0 [expr {$vss_west + 0.105}] $height
    ringamp_rect metal4 [expr {$vss_east - 0.105}] [expr {$axis - $pedge + 1.08}] [expr {$vss_east + 0.105}] [expr {$axis + $pedge - 1.08}]

    # place the pins
    set runy [expr {0.88 * [dict get $runrow in]}]
    pin inp metal3 0 [expr {$axis - $runy - 0.3}] 0.6 [expr {$axis - $runy + 0.3}] 1
    pin inn metal3 0 [expr {$axis + $runy - 0.3}] 0.6 [expr {$axis + $runy + 0.3}] 2
    set runy [expr {0.88 * [dict get $runrow out]}]
    pin outp metal3 [expr {$width - 0.6}] [expr {$axis - $runy - 0.3}] $width [expr {$axis - $runy + 0.3}] 3
    pin outn metal3 [expr {$width - 0.6}] [expr {$axis + $runy - 0.3}] $width [expr {$axis + $runy + 0.3}] 4
    pin cmc metal3 [expr {$width - 0.6}] [expr {$axis - 0.3}] $width [expr {$axis + 0.3}] 5
    foreach {net x index} [list vss $vss_west 11 amp_en [dict get $shared amp_en] 8 \
            amp_enb [dict get $shared amp_enb] 9 dzp $dzp_x 7 dzn $dzn_x 6] {
        pin $net metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6 $index
        via 3 $x 0.3
    }
    pin vdd metal3 3.0 [expr {$height - 0.6}] 5.0 $height 10
    foreach x {3.25 3.75 4.25 4.75} { via 2 $x [expr {$height - 0.3}] }

    units {*}$units
    puts "ringamp: drawn, $width x $height um"
}
