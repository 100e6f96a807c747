# Ring amplifier layout

# place a kit MOS centred on x with its channel-side diffusion edge at y
# (PMOS gates face down and NMOS gates face up, toward the routing channel)
proc ringamp_place {type name x edge args} {
    if {$type eq "p"} {
        device sg13_lv_pmos $name 0 0 {*}$args topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    } else {
        device sg13_lv_nmos $name 0 0 {*}$args topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    }
    # move it into place: the kit's cell reaches 0.37 um past the diffusion on its gate-contact side
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    if {$type eq "p"} {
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
proc ringamp_device {type name x edge rail tracks w nf gate strips {side 1}} {
    set s [expr {$type eq "p" ? 1 : -1}]
    ringamp_place $type $name $x $edge w $w l 0.13 nf $nf conn_gates [expr {$nf > 1}]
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

# draw the whole ringamp cell and leave it loaded
proc draw_ringamp {} {
    set units [units]
    units microns
    cellname create ringamp
    load ringamp

    # set out the columns: one-finger devices at 1.30 um, two-finger ones at 1.56 um
    set fingers {1 1 1 1 1 2 2 2 2 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}
    set pitch {1.30 1.42 1.56}
    set xs {}
    set x 1.1
    set last 0
    foreach nf $fingers {
        if {$last} { set x [expr {$x + [lindex $pitch [expr {$last + $nf - 2}]]}] }
        lappend xs [format %.2f $x]
        set last $nf
    }
    set width [format %.2f [expr {[lindex $xs end] + 1.0}]]
    set height 16.6

    # find the axes of the input pairs, the stage-1 gates and the output pair
    set cin [expr {([lindex $xs 6] + [lindex $xs 7]) / 2.0}]
    set cgate [expr {([lindex $xs 14] + [lindex $xs 15]) / 2.0}]
    set cout [expr {([lindex $xs 21] + [lindex $xs 22]) / 2.0}]
    set firstgate [lindex $xs 13]
    set resistor_p [lindex $xs 19]
    set resistor_n [lindex $xs 24]

    # place the rows and tracks; a net of one half takes the track that its twin takes in the other row
    set pedge 12.40
    set nedge 2.90
    set prail [expr {$height - 1.1}]
    set nrail 1.1
    set ptrack {inp 0 b_p 0 outp 0 cmc 1 amp_enb 1 outn 1 inn 2 b_n 2 f_p 2 f_n 2 a_n 3 dzp 3 e_p 4 a_p 5 e_n 5}
    set ntrack {inn 0 a_n 0 outn 0 cmc 1 amp_en 1 outp 1 inp 2 a_p 2 e_p 2 e_n 2 b_p 3 dzn 3 f_n 4 b_n 5 f_p 5}
    set ptracks {}
    foreach {net k} $ptrack { dict set ptracks $net [expr {$pedge - 0.79 - 0.44 * $k}] }
    set ntracks {}
    foreach {net k} $ntrack { dict set ntracks $net [expr {$nedge + 0.79 + 0.44 * $k}] }
    set mid0 [expr {$nedge + 0.79 + 0.44 * 5 + 0.88}]
    set mtracks [dict create inp $mid0 outp $mid0 cmc [expr {$mid0 + 0.88}] inn [expr {$mid0 + 1.76}] outn [expr {$mid0 + 1.76}]]

    # list the devices west to east: stage 1 and its gates in common centroid (A B B A), stage 2 beside
    # the common-centroid output pair, and a dummy at each end
    set prow {
        DP_0 1.0 1 vdd {vdd vdd} 1
        MD1_p_0 1.0 1 a_p {a_p vdd} 1    MD1_n_0 1.0 1 a_n {a_n vdd} 1
        MT1_p_0 2.0 1 cmc {a_p vdd} 1    MT1_n_0 2.0 1 cmc {a_n vdd} 1
        M1P_p_0 2.5 2 inp {vdd a_p vdd} 1    M1P_n_0 2.5 2 inn {vdd a_n vdd} 1
        M1P_n_1 2.5 2 inn {vdd a_n vdd} -1   M1P_p_1 2.5 2 inp {vdd a_p vdd} -1
        MT1_n_1 2.0 1 cmc {vdd a_n} 1    MT1_p_1 2.0 1 cmc {vdd a_p} 1
        MD1_n_1 1.0 1 a_n {vdd a_n} 1    MD1_p_1 1.0 1 a_p {vdd a_p} 1
        MS1P_p_0 1.0 1 amp_enb {a_p b_p} 1   MS1P_n_0 1.0 1 amp_enb {b_n a_n} 1
        MS1P_n_1 1.0 1 amp_enb {a_n b_n} 1   MS1P_p_1 1.0 1 amp_enb {b_p a_p} 1
        M2P_p 1.0 1 b_p {vdd e_p} 1      M2P_n 1.0 1 b_n {vdd e_n} 1
        MRP_p 1.1 1 dzp {e_p f_p} 1
        M3P_p_0 0.6 1 e_p {vdd outp} 1   M3P_n_0 0.6 1 e_n {outn vdd} 1
        M3P_n_1 0.6 1 e_n {vdd outn} 1   M3P_p_1 0.6 1 e_p {outp vdd} 1
        MRP_n 1.1 1 dzp {f_n e_n} 1
        DP_1 1.1 1 vdd {vdd vdd} 1
    }
    set nrow {
        DN_0 0.5 1 vss {vss vss} 1
        MD2_p_0 0.5 1 b_p {b_p vss} 1    MD2_n_0 0.5 1 b_n {b_n vss} 1
        MT2_p_0 1.0 1 cmc {b_p vss} 1    MT2_n_0 1.0 1 cmc {b_n vss} 1
        M1N_p_0 1.25 2 inp {vss b_p vss} 1   M1N_n_0 1.25 2 inn {vss b_n vss} 1
        M1N_n_1 1.25 2 inn {vss b_n vss} -1  M1N_p_1 1.25 2 inp {vss b_p vss} -1
        MT2_n_1 1.0 1 cmc {vss b_n} 1    MT2_p_1 1.0 1 cmc {vss b_p} 1
        MD2_n_1 0.5 1 b_n {vss b_n} 1    MD2_p_1 0.5 1 b_p {vss b_p} 1
        MS1N_p_0 0.5 1 amp_en {a_p b_p} 1    MS1N_n_0 0.5 1 amp_en {b_n a_n} 1
        MS1N_n_1 0.5 1 amp_en {a_n b_n} 1    MS1N_p_1 0.5 1 amp_en {b_p a_p} 1
        M2N_p 0.5 1 a_p {vss f_p} 1      M2N_n 0.5 1 a_n {vss f_n} 1
        MRN_p 1.1 1 dzn {f_p e_p} 1
        M3N_p_0 0.3 1 f_p {vss outp} 1   M3N_n_0 0.3 1 f_n {outn vss} 1
        M3N_n_1 0.3 1 f_n {vss outn} 1   M3N_p_1 0.3 1 f_p {outp vss} 1
        MRN_n 1.1 1 dzn {e_n f_n} 1
        DN_1 1.1 1 vss {vss vss} 1
    }

    # draw both rows
    set ptaps {}
    set ntaps {}
    foreach x $xs {name w nf gate strips side} $prow {
        lappend ptaps {*}[ringamp_device p $name $x $pedge $prail $ptracks $w $nf $gate $strips $side]
    }
    foreach x $xs {name w nf gate strips side} $nrow {
        lappend ntaps {*}[ringamp_device n $name $x $nedge $nrail $ntracks $w $nf $gate $strips $side]
    }
    puts "ringamp: [expr {[llength $prow] / 3}] devices placed"

    # link the PMOS, middle and NMOS tracks of a net in Metal4
    set links [list \
        inp [expr {$cin - 1.56}] inn [expr {$cin + 1.56}] cmc [lindex $xs 9] \
        a_p [expr {$cgate - 2.0}] b_p [expr {$cgate - 1.3}] b_n [expr {$cgate + 1.3}] a_n [expr {$cgate + 2.0}] \
        e_p [expr {$resistor_p - 0.65}] f_p [expr {$resistor_p + 0.1}] outp [expr {$cout - 0.9}] \
        outn [expr {$cout + 0.9}] f_n [expr {$resistor_n - 0.1}] e_n [expr {$resistor_n + 0.65}]]
    set pends {}
    set nends {}
    foreach {net x} $links {
        set ys {}
        foreach tracks [list $ptracks $mtracks $ntracks] {
            if {[dict exists $tracks $net]} { lappend ys [dict get $tracks $net] }
        }
        set h [expr {$net in {outp outn} ? 0.2 : 0.105}]
        ringamp_rect metal4 [expr {$x - $h}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + $h}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        foreach y $ys { via 3 $x $y }
        if {[dict exists $ptracks $net]} { lappend pends $net $x }
        if {[dict exists $ntracks $net]} { lappend nends $net $x }
    }

    # bring the south pins up to their tracks in Metal4
    set south [list \
        dzn [expr {$cout + 2.2}] n 6 dzp [expr {$cout - 2.2}] p 7 \
        amp_en [expr {$cgate - 0.45}] n 8 amp_enb [expr {$cgate + 0.45}] p 9]
    foreach {net x row index} $south {
        set ty [dict get [expr {$row eq "p" ? $ptracks : $ntracks}] $net]
        pin $net metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6 $index
        via 3 $x 0.3
        ringamp_rect metal4 [expr {$x - 0.105}] 0.15 [expr {$x + 0.105}] [expr {$ty + 0.15}]
        via 3 $x $ty
        lappend ${row}ends $net $x
    }

    # draw the PMOS and NMOS tracks in Metal3 from the westmost to the eastmost via of each net
    foreach tracks [list $ptracks $ntracks] taps [list $ptaps $ntaps] ends [list $pends $nends] {
        set spans {}
        foreach {net x} [concat $taps $ends] { dict lappend spans $net $x }
        dict for {net list} $spans {
            set y [dict get $tracks $net]
            set x1 [expr {[tcl::mathfunc::min {*}$list] - 0.15}]
            set x2 [expr {[tcl::mathfunc::max {*}$list] + 0.15}]
            # stretch the inputs and the outputs to one length a pair, so that their loads match
            if {$net in {inp inn}} {
                set x1 [expr {min($x1, $cin - 2.06)}]
                set x2 [expr {max($x2, $cin + 2.06)}]
            }
            if {$net in {outp outn}} {
                set x1 [expr {min($x1, $cout - 1.67)}]
                set x2 [expr {max($x2, $cout + 1.67)}]
            }
            # run a_n and b_n along the whole stage-1 gate group, as a_p and b_p do, to even the clock coupling
            if {$net eq "a_n"} { set x1 [expr {min($x1, $firstgate - 0.58)}] }
            if {$net eq "b_n"} { set x1 [expr {min($x1, $firstgate + 0.28)}] }
            # lengthen a short track to the Metal3 minimum area
            if {$x2 - $x1 < 0.8} {
                set grow [expr {(0.8 - ($x2 - $x1)) / 2.0}]
                set x1 [expr {$x1 - $grow}]
                set x2 [expr {$x2 + $grow}]
            }
            ringamp_rect metal3 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.105}]
        }
        foreach {net x} $taps { via 2 $x [dict get $tracks $net] }
    }

    # run the inputs to the west edge and the outputs and cmc to the east edge
    set reach [expr {$cin + 2.06}]
    foreach {net x1 x2 h} [list \
            inp 0 $reach 0.105 inn 0 $reach 0.105 \
            cmc [expr {[lindex $xs 9] - 0.15}] $width 0.105 \
            outp [expr {$cout - 1.1}] $width 0.2 outn [expr {$cout - 1.1}] $width 0.2] {
        set y [dict get $mtracks $net]
        ringamp_rect metal3 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    }
    foreach {net index} {inp 1 inn 2} {
        set y [dict get $mtracks $net]
        pin $net metal3 0 [expr {$y - 0.3}] 0.6 [expr {$y + 0.3}] $index
    }
    foreach {net index} {outp 3 outn 4 cmc 5} {
        set y [dict get $mtracks $net]
        pin $net metal3 [expr {$width - 0.6}] [expr {$y - 0.3}] $width [expr {$y + 0.3}] $index
    }

    # draw the rails over the taps with a Metal2 strap, and their pins over the centre of stage 1
    set right [expr {$width - 0.2}]
    ringamp_rect metal1 0.2 0 $right 1.2
    ptap 0.35 0.2 [expr {$width - 0.35}] 1.0
    ringamp_rect metal2 0.2 0.25 $right 0.95
    ringamp_rect metal1 0.2 [expr {$height - 1.2}] $right $height
    ntap 0.35 [expr {$height - 1.05}] [expr {$width - 0.35}] [expr {$height - 0.35}]
    ringamp_rect metal2 0.2 [expr {$height - 0.95}] $right [expr {$height - 0.25}]
    for {set x 0.6} {$x < $width - 0.5} {set x [expr {$x + 1.0}]} {
        via 1 $x 0.75
        via 1 $x [expr {$height - 0.75}]
    }
    pin vss metal3 [expr {$cin - 1.0}] 0 [expr {$cin + 1.0}] 0.6 11
    pin vdd metal3 [expr {$cin - 1.0}] [expr {$height - 0.6}] [expr {$cin + 1.0}] $height 10
    foreach dx {-0.75 -0.25 0.25 0.75} {
        via 2 [expr {$cin + $dx}] 0.3
        via 2 [expr {$cin + $dx}] [expr {$height - 0.3}]
    }

    # cover the PMOS row and its tap with one n-well
    ringamp_rect nwell 0.04 [expr {$pedge - 0.31}] [expr {$width - 0.04}] [expr {$height - 0.04}]
    units {*}$units
    puts "ringamp: drawn, $width x $height um"
}
