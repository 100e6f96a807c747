# Common-mode feedback layout

# terminal positions of each generated device cell
array set cmfb_terminals {}

# place a kit MOS centred on x with its lower edge at y; returns {L {x y} R {x y} G {x y}}
proc cmfb_mos {kind name x y args} {
    global cmfb_terminals
    device $kind $name $x $y {*}$args
    select cell $name
    set b [box values]
    set half [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}]
    move w ${half}um
    select clear

    # read the labels of a new device cell once
    set def [instance list celldef $name]
    if {![info exists cmfb_terminals($def)]} {
        set parent [cellname list self]
        load $def
        select top cell
        set corner [box values]
        box values -1000um -1000um 1000um 1000um
        select area label
        set texts [setlabel text]
        set boxes [setlabel box]
        select clear
        load $parent
        set found {}
        foreach text $texts lb $boxes {
            dict set found $text [list [expr {[lindex $lb 0] - [lindex $corner 0]}] \
                                      [expr {[lindex $lb 1] - [lindex $corner 1]}]]
        }
        set cmfb_terminals($def) $found
    }

    # return drain, source and gate as left, right and gate
    set x0 [expr {$x - $half}]
    set out {}
    foreach {pin side} {D L S R G G} {
        lassign [dict get $cmfb_terminals($def) $pin] dx dy
        dict set out $side [list [expr {$x0 + $dx}] [expr {$y + $dy}]]
    }
    return $out
}

# stack vias with pads large enough for the minimum metal area
proc cmfb_stack {x y from to} {
    for {set n [expr {$from + 1}]} {$n < $to} {incr n} {
        rect metal$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

# Pads follow the wires (Metal1 and Metal3 run vertically, Metal2 and Metal4 horizontally),
# so pads on neighbouring tracks never face each other across 0.2 um.
proc cmfb_via {n x y} {
    foreach layer [list metal$n metal[expr {$n + 1}]] {
        if {$layer in {metal1 metal3}} {
            rect $layer [expr {$x - 0.11}] [expr {$y - 0.155}] [expr {$x + 0.11}] [expr {$y + 0.155}]
        } else {
            rect $layer [expr {$x - 0.155}] [expr {$y - 0.11}] [expr {$x + 0.155}] [expr {$y + 0.11}]
        }
    }
    rect via$n [expr {$x - 0.105}] [expr {$y - 0.105}] [expr {$x + 0.105}] [expr {$y + 0.105}]
}

# TopVia1 from a Metal5 pad to TopMetal1; the kit's via5_draw wants a 0.62 um box
proc cmfb_topvia {x y} {
    set saved [units]
    units internal
    box [expr {$x - 0.31}]um [expr {$y - 0.31}]um [expr {$x + 0.31}]um [expr {$y + 0.31}]um
    sg13g2::via5_draw
    units {*}$saved
}

# Paint the Metal5 sheet and the TopMetal1 plate before the MIM, because mimcap
# replaces Metal5 and mimcc replaces TopMetal1 wherever they are painted later.
proc cmfb_cap {x y w l} {
    rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $w + 0.6}] [expr {$y + $l + 0.6}]
    rect metal6 $x $y [expr {$x + $w}] [expr {$y + $l}]
    mim $x $y $w $l
}

# run a terminal to a track on Metal1
proc cmfb_stub {x y1 y2} {
    rect metal1 [expr {$x - 0.11}] [expr {min($y1, $y2)}] [expr {$x + 0.11}] [expr {max($y1, $y2)}]
    cmfb_via 1 $x $y2
}

# Drop Metal4 onto a Metal2 track between two clock jumpers, with a Metal3 pad
# narrow enough for the jumpers and tall enough for the minimum area.
proc cmfb_drop {x y} {
    rect metal3 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    rect metal2 [expr {$x - 0.155}] [expr {$y - 0.11}] [expr {$x + 0.155}] [expr {$y + 0.11}]
    rect metal4 [expr {$x - 0.155}] [expr {$y - 0.11}] [expr {$x + 0.155}] [expr {$y + 0.11}]
    rect via2 [expr {$x - 0.105}] [expr {$y - 0.105}] [expr {$x + 0.105}] [expr {$y + 0.105}]
    rect via3 [expr {$x - 0.105}] [expr {$y - 0.105}] [expr {$x + 0.105}] [expr {$y + 0.105}]
}

# run a terminal straight onto a rail
proc cmfb_tie {x y1 y2} {
    rect metal1 [expr {$x - 0.11}] [expr {min($y1, $y2)}] [expr {$x + 0.11}] [expr {max($y1, $y2)}]
}

# name the track of a net: the sensed nodes and the clocks run the whole strip
proc cmfb_key {cell channel net} {
    if {($channel eq "1" && $net in {ocm ref}) || ($channel eq "3" && $net in {phi1e phi1eb phi2b})} {
        return all.$channel.$net
    }
    return $cell.$channel.$net
}

# start a track or stretch it to x
proc cmfb_reach {key y x} {
    global cmfb_track
    if {[info exists cmfb_track($key)]} {
        lassign $cmfb_track($key) y low high
        set cmfb_track($key) [list $y [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set cmfb_track($key) [list $y $x $x]
    }
}

# join tracks with a Metal3 jumper at x, reaching on to any extra heights
proc cmfb_jumper {x keys args} {
    global cmfb_track
    set heights $args
    foreach key $keys {
        set y [lindex $cmfb_track($key) 0]
        lappend heights $y
        cmfb_reach $key $y $x
        cmfb_via 2 $x $y
    }
    set low [expr {[tcl::mathfunc::min {*}$heights] - 0.15}]
    set high [expr {[tcl::mathfunc::max {*}$heights] + 0.15}]
    rect metal3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
}

# draw the tracks on Metal2, none shorter than 0.8 um
proc cmfb_tracks {} {
    global cmfb_track
    foreach key [array names cmfb_track] {
        lassign $cmfb_track($key) y low high
        set low [expr {$low - 0.15}]
        set high [expr {$high + 0.15}]
        set short [expr {0.8 - ($high - $low)}]
        if {$short > 0} {
            set low [expr {$low - $short / 2}]
            set high [expr {$high + $short / 2}]
        }
        rect metal2 $low [expr {$y - 0.11}] $high [expr {$y + 0.11}]
    }
}

proc draw_cmfb {} {
    global cmfb_track
    array unset cmfb_track

    # create the cell in memory, so that no cmfb.mag on the search path is read
    if {[lsearch -exact [cellname list allcells] cmfb] < 0} {
        cellname create cmfb
    }
    load cmfb
    units microns
    box values 0 0 0 0

    # mirror axis of the matched capacitors
    set axis 18.5

    # draw the feedback pair on one cmc sheet
    rect metal5 2.0 [expr {$axis - 7.02}] 8.8 [expr {$axis + 7.02}]
    rect metal5 0 [expr {$axis - 0.4}] 2.0 [expr {$axis + 0.4}]
    foreach s {1 -1} {
        set inner [expr {$axis + $s * 0.82}]
        set outer [expr {$axis + $s * 6.42}]
        rect metal6 0 [expr {min($inner, $outer)}] 8.2 [expr {max($inner, $outer)}]
        set sense [expr {$axis + $s * 4.82}]
        rect metal6 8.2 [expr {min($inner, $sense)}] 15.84 [expr {max($inner, $sense)}]
    }
    mim 2.6 [expr {$axis + 0.82}] 5.6 5.6
    mim 2.6 [expr {$axis - 6.42}] 5.6 5.6

    # drop outp, outn and cmc to the west pins
    foreach s {1 -1} name {outp outn} {
        set y [expr {$axis + $s * 3.7}]
        rect metal5 0 [expr {$y - 1.1}] 1.6 [expr {$y + 1.1}]
        cmfb_topvia 1.0 $y
        set y [expr {$axis + $s * 3.0}]
        cmfb_stack 0.4 $y 3 5
        pin $name metal3 0 [expr {$y - 0.4}] 0.8 [expr {$y + 0.4}]
    }
    cmfb_stack 0.4 $axis 3 5
    pin cmc metal3 0 [expr {$axis - 0.4}] 0.8 [expr {$axis + 0.4}]

    # Sensing column, north to south: dummy, CRF_P, CSN_P, CSN_N, CRF_N, dummy.
    # ocm and ref both have their centroid on the axis.
    set column 11.84
    rect metal5 11.24 [expr {$axis - 5.42}] 16.44 [expr {$axis + 5.42}]
    rect metal5 16.44 [expr {$axis - 0.3}] 19.7 [expr {$axis + 0.3}]
    foreach s {1 -1} {
        # ref sheet and its tongue
        rect metal5 11.24 [expr {$axis + $s * 5.86}] 16.44 [expr {$axis + $s * 11.06}]
        rect metal5 16.44 [expr {$axis + $s * 5.9}] 18.8 [expr {$axis + $s * 6.5}]
        cmfb_stack 18.6 [expr {$axis + $s * 6.2}] 3 5

        # vcm plate and its tab
        rect metal6 $column [expr {$axis + $s * 6.46}] 15.84 [expr {$axis + $s * 10.46}]
        rect metal6 15.84 [expr {$axis + $s * 8.82}] 18.0 [expr {$axis + $s * 10.46}]
        rect metal5 16.89 [expr {$axis + $s * 8.6}] 17.51 [expr {$axis + $s * 9.95}]
        cmfb_topvia 17.2 [expr {$axis + $s * 9.64}]
        cmfb_stack 17.2 [expr {$axis + $s * 8.85}] 3 5

        # dummy with both plates on its own vss sheet
        rect metal5 11.24 [expr {$axis + $s * 11.5}] 16.44 [expr {$axis + $s * 18.0}]
        rect metal6 $column [expr {$axis + $s * 12.1}] 15.84 [expr {$axis + $s * 18.2}]
        cmfb_topvia 13.84 [expr {$axis + $s * 17.5}]
        cmfb_stack 11.6 [expr {$axis + $s * 17.5}] 4 5
        rect metal4 8.85 [expr {$axis + $s * 17.5 - 0.15}] 11.75 [expr {$axis + $s * 17.5 + 0.15}]
        via 3 9.0 [expr {$axis + $s * 17.5}]
    }
    foreach row {14.1 8.46 2.82 -2.82 -8.46 -14.1} {
        mim $column [expr {$axis + $row - 2.0}] 4.0 4.0
    }

    # run vss, vcm and ref along the column
    rect metal3 8.7 0 9.3 [expr {$axis + 17.8}]
    pin vss metal3 8.7 0 9.3 0.6
    rect metal3 17.05 0 17.35 [expr {$axis + 8.85}]
    pin vcm metal3 16.9 0 17.5 0.6
    rect metal3 18.45 [expr {$axis - 6.35}] 18.75 [expr {$axis + 6.35}]

    # Transistor strip: input row A, latch row B and PMOS row C. Channel 2a takes row A's
    # drains and sources and 2b row B's, so their Metal1 stubs never overlap.
    set base [expr {$axis - 2.0}]
    set left 19.0
    set right 64.6
    foreach {name y} {
        A 2.45 B 8.25 C 13.15
        1.ref 1.0 1.ocm 2.0
        2a.dp 3.9 2a.ct 4.4 2a.dn 4.9
        2b.up 6.3 2b.dq 6.3 2b.dp 6.8 2b.dn 6.8 2b.op 7.3 2b.on 7.3 2b.ct 7.8
        2b.pdSF 6.3 2b.pdSC 6.3 2b.csf 6.8 2b.csc 6.8 2b.cmc 7.3
        2b.ocm 6.3 2b.ref 6.3 2b.vcm 6.8 2b.opbU 7.3 2b.opbF 7.8
        3.phi1e 10.2 3.op 10.7 3.dqF 10.7 3.dqD 10.7 3.on 11.2 3.phi2 11.2
        3.opbF 11.7 3.opbU 11.7 3.upF 11.7 3.upU 10.7 3.phi2b 12.2 3.phi1eb 12.7
        4.up 15.43 4.dq 15.43 4.puSF 15.43 4.puSC 15.43 4.ocm 15.43 4.ref 15.43
        4.op 15.93 4.on 15.93 4.csf 15.93 4.csc 15.93 4.vcm 15.93 4.opbU 15.93 4.opbF 15.93
        4.dp 16.43 4.dn 16.43 4.cmc 16.43
    } {
        set level($name) [expr {$base + $y}]
    }

    # draw the rails on Metal1 and Metal2 with their taps
    foreach y {0 5.3 16.83} {
        set y [expr {$base + $y}]
        rect metal1 $left $y $right [expr {$y + 0.6}]
        rect metal2 $left $y $right [expr {$y + 0.6}]
        rect via1 [expr {$left + 0.3}] [expr {$y + 0.195}] [expr {$right - 0.3}] [expr {$y + 0.405}]
    }
    ptap [expr {$left + 0.2}] [expr {$base + 0.15}] [expr {$right - 0.2}] [expr {$base + 0.45}]
    ptap [expr {$left + 0.2}] [expr {$base + 5.45}] [expr {$right - 0.2}] [expr {$base + 5.75}]
    rect nwell $left [expr {$base + 13.0}] $right [expr {$base + 17.74}]
    ntap [expr {$left + 0.31}] [expr {$base + 16.98}] [expr {$right - 0.31}] [expr {$base + 17.28}]

    # Cell centres sit on a 1.2 um grid and row C half a step off it,
    # so the gate stubs of rows B and C never meet in channel 3.
    set x_zero 21.8
    set x_fine 29.0
    set x_up 38.6
    set x_down 48.2
    set x_pump 56.6

    # list the devices: cell row x kind w l name left right gate
    set devices {}
    lappend devices \
        z B [expr {$x_zero - 1.2}] n 0.3 0.13 MSZ1 vcm ocm phi1e \
        z B [expr {$x_zero + 1.2}] n 0.3 0.13 MSZ3 ref vcm phi1e \
        z C [expr {$x_zero - 1.8}] p 0.3 0.13 MSZ2 vcm ocm phi1eb \
        z C [expr {$x_zero + 1.8}] p 0.3 0.13 MSZ4 ref vcm phi1eb
    foreach c {F U D} xc [list $x_fine $x_up $x_down] pattern {{I R R I} {R I R I R I R} {I R I R I R I}} {
        set n [llength $pattern]
        set count(I) 0
        set count(R) 0
        for {set i 0} {$i < $n} {incr i} {
            set side [lindex $pattern $i]
            set name [expr {$side eq "I" ? "MCI" : "MCR"}]$c[incr count($side)]
            set drain [expr {$side eq "I" ? "dp" : "dn"}]
            set gate [expr {$side eq "I" ? "ocm" : "ref"}]
            set x [expr {$xc + 1.3 * ($i - ($n - 1) / 2.0)}]
            if {2 * $i < $n} {
                lappend devices $c A $x n 0.5 0.26 $name $drain ct $gate
            } else {
                lappend devices $c A $x n 0.5 0.26 $name ct $drain $gate
            }
        }
        lappend devices \
            $c B [expr {$xc - 2.4}] n 0.15 0.13 MIN${c}1 up vss op \
            $c B [expr {$xc - 1.2}] n 0.6 0.13 MCL${c}1 op dp on \
            $c B $xc n 1 0.13 MCT$c ct vss phi2b \
            $c B [expr {$xc + 1.2}] n 0.6 0.13 MCL${c}2 dn on op \
            $c B [expr {$xc + 2.4}] n 0.15 0.13 MIN${c}2 vss dq on \
            $c C [expr {$xc - 4.2}] p 0.3 0.13 MIP${c}1 up vdd op \
            $c C [expr {$xc - 3.0}] p 0.3 0.13 MCS${c}1 op vdd phi2b \
            $c C [expr {$xc - 1.8}] p 0.3 0.13 MCS${c}3 dp vdd phi2b \
            $c C [expr {$xc - 0.6}] p 0.6 0.13 MCL${c}3 op vdd on \
            $c C [expr {$xc + 0.6}] p 0.6 0.13 MCL${c}4 vdd on op \
            $c C [expr {$xc + 1.8}] p 0.3 0.13 MCS${c}4 vdd dn phi2b \
            $c C [expr {$xc + 3.0}] p 0.3 0.13 MCS${c}2 vdd on phi2b \
            $c C [expr {$xc + 4.2}] p 0.3 0.13 MIP${c}2 vdd dq on
    }
    lappend devices \
        p B [expr {$x_pump - 3.6}] n 0.15 0.13 MPDSF2 vss pdSF dqF \
        p B [expr {$x_pump - 2.4}] n 0.15 0.13 MPDSF1 pdSF csf phi1e \
        p B [expr {$x_pump - 1.2}] n 0.6 0.2 MSHSF1 csf cmc phi2 \
        p B [expr {$x_pump + 1.2}] n 0.6 0.2 MSHSC1 cmc csc phi2 \
        p B [expr {$x_pump + 2.4}] n 0.15 0.13 MPDSC1 csc pdSC phi1e \
        p B [expr {$x_pump + 3.6}] n 0.15 0.13 MPDSC2 pdSC vss dqD \
        p C [expr {$x_pump - 3.0}] p 0.3 0.13 MPUSF2 vdd puSF opbF \
        p C [expr {$x_pump - 1.8}] p 0.3 0.13 MPUSF1 puSF csf phi1eb \
        p C [expr {$x_pump - 0.6}] p 1.2 0.2 MSHSF2 csf cmc phi2b \
        p C [expr {$x_pump + 0.6}] p 1.2 0.2 MSHSC2 cmc csc phi2b \
        p C [expr {$x_pump + 1.8}] p 0.3 0.13 MPUSC1 csc puSC phi1eb \
        p C [expr {$x_pump + 3.0}] p 0.3 0.13 MPUSC2 puSC vdd opbU \
        p C [expr {$x_pump + 4.2}] p 0.3 0.13 MIPU3 opbU vdd upU \
        p B [expr {$x_pump + 4.8}] n 0.15 0.13 MINU3 opbU vss upU \
        p C [expr {$x_pump + 5.4}] p 0.3 0.13 MIPF3 vdd opbF upF \
        p B [expr {$x_pump + 6.0}] n 0.15 0.13 MINF3 vss opbF upF

    # place the devices and run every terminal to its channel or rail
    foreach {c row x kind w l name left_net right_net gate_net} $devices {
        switch $row {
            A { set options {topc 0 botc 1} ; set channel_sd 2a ; set channel_gate 1 }
            B { set options {topc 1 botc 0} ; set channel_sd 2b ; set channel_gate 3 }
            C { set options {topc 0 botc 1} ; set channel_sd 4 ; set channel_gate 3 }
        }
        set terminals [cmfb_mos sg13_lv_${kind}mos $name $x $level($row) w $w l $l nf 1 \
                           viasrc 0 viadrn 0 viagate 0 {*}$options]
        foreach side {L R G} net [list $left_net $right_net $gate_net] {
            lassign [dict get $terminals $side] tx ty
            set channel [expr {$side eq "G" ? $channel_gate : $channel_sd}]
            switch $net {
                vss { cmfb_tie $tx $ty [expr {$base + 5.6}] }
                vdd { cmfb_tie $tx $ty [expr {$base + 17.13}] }
                default {
                    set y $level($channel.$net)
                    cmfb_reach [cmfb_key $c $channel $net] $y $tx
                    cmfb_stub $tx $ty $y
                }
            }
        }
    }

    # Give dp and dn tracks of equal length and a phi1e line above on, as phi1e runs
    # below op, so that both latch halves see the same wiring.
    foreach c {F U D} xc [list $x_fine $x_up $x_down] {
        lassign $cmfb_track($c.2a.dp) y_dp low_dp high_dp
        lassign $cmfb_track($c.2a.dn) y_dn low_dn high_dn
        set low [expr {min($low_dp, $low_dn)}]
        set high [expr {max($high_dp, $high_dn)}]
        set cmfb_track($c.2a.dp) [list $y_dp $low $high]
        set cmfb_track($c.2a.dn) [list $y_dn $low $high]
        set span($c) [list $low $high]
        lassign $cmfb_track($c.3.on) y_on low high
        set cmfb_track($c.3.shield) [list [expr {$base + 11.7}] $low $high]
        cmfb_jumper [expr {$xc + 3.6}] [list all.3.phi1e $c.3.shield]
    }

    # Run the coarse-up and fine dp tracks on into the gaps beside their cells, because
    # dn sits next to the vss rail and has one device more in the coarse-up cell.
    lassign $cmfb_track(U.2a.dp) y_dp
    set cmfb_track(U.2a.dp) [list $y_dp [expr {[lindex $span(F) 1] + 0.6}] [expr {[lindex $span(D) 0] - 0.6}]]
    lassign $cmfb_track(F.2a.dp) y_dp low high
    set cmfb_track(F.2a.dp) [list $y_dp [expr {$low - 0.8}] $high]

    # join the channels in each cell
    cmfb_jumper [expr {$x_zero - 0.6}] {all.1.ocm z.2b.ocm z.4.ocm}
    cmfb_jumper [expr {$x_zero + 0.6}] {all.1.ref z.2b.ref z.4.ref}
    foreach c {F U D} xc [list $x_fine $x_up $x_down] {
        cmfb_jumper [expr {$xc - 1.8}] [list $c.2b.up $c.4.up]
        cmfb_jumper [expr {$xc - 1.2}] [list $c.2b.op $c.3.op $c.4.op]
        cmfb_jumper [expr {$xc - 0.6}] [list $c.2a.dp $c.2b.dp $c.4.dp]
        cmfb_jumper $xc [list $c.2a.ct $c.2b.ct]
        cmfb_jumper [expr {$xc + 0.6}] [list $c.2a.dn $c.2b.dn $c.4.dn]
        cmfb_jumper [expr {$xc + 1.2}] [list $c.2b.on $c.3.on $c.4.on]
        cmfb_jumper [expr {$xc + 1.8}] [list $c.2b.dq $c.4.dq]
    }

    # Drive the pumps from buffered copies of opF and opU, so that each latch node
    # carries one inverter and its own short wiring.
    foreach {x1 x2 key y} [list \
        [expr {$x_fine + 1.8}] [expr {$x_pump - 3.0}] p.3.dqF 9.3 \
        [expr {$x_down + 1.8}] [expr {$x_pump + 3.0}] p.3.dqD 8.1] {
        set y [expr {$base + $y}]
        rect metal4 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
        cmfb_via 3 $x1 $y
        cmfb_via 3 $x2 $y
        cmfb_jumper $x2 [list $key] $y
    }

    # carry upF and upU east to the buffers beyond the pumps
    foreach {x1 x2 key y} [list \
        [expr {$x_fine - 1.8}] [expr {$x_pump + 5.9}] p.3.upF 8.7 \
        [expr {$x_up - 1.8}] [expr {$x_pump + 4.9}] p.3.upU 9.9] {
        set y [expr {$base + $y}]
        set drop [lindex $cmfb_track($key) 0]
        cmfb_reach $key $drop $x2
        rect metal4 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
        rect metal4 [expr {$x2 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$drop + 0.15}]
        cmfb_via 3 $x1 $y
        cmfb_drop $x2 $drop
    }

    # return opbF over the pumps and join opbU between the pump and its buffer
    set y [expr {$base + 12.4}]
    set x_return [expr {$x_pump + 6.9}]
    rect metal4 [expr {$x_pump - 2.55}] [expr {$y - 0.15}] [expr {$x_return + 0.15}] [expr {$y + 0.15}]
    cmfb_via 3 [expr {$x_pump - 2.4}] $y
    cmfb_jumper [expr {$x_pump - 2.4}] {p.3.opbF} $y
    foreach key {p.2b.opbF p.4.opbF} {
        set drop [lindex $cmfb_track($key) 0]
        cmfb_reach $key $drop $x_return
        cmfb_drop $x_return $drop
    }
    set low [lindex $cmfb_track(p.2b.opbF) 0]
    set high [lindex $cmfb_track(p.4.opbF) 0]
    rect metal4 [expr {$x_return - 0.15}] [expr {$low - 0.15}] [expr {$x_return + 0.15}] [expr {$high + 0.15}]
    cmfb_jumper [expr {$x_pump + 3.7}] {p.2b.opbU p.3.opbU p.4.opbU}

    # take csf, csc and cmc down out of the strip
    cmfb_jumper [expr {$x_pump - 1.8}] {p.2b.csf p.4.csf} 12.9
    cmfb_jumper [expr {$x_pump + 1.8}] {p.2b.csc p.4.csc} 12.9
    cmfb_jumper $x_pump {p.2b.cmc p.4.cmc} 15.15
    cmfb_via 3 $x_pump 15.15

    # bring the clocks up from the south pins
    foreach x {61.0 62.0 63.0 64.0} key {all.3.phi2b p.3.phi2 all.3.phi1eb all.3.phi1e} name {phi2b phi2 phi1eb phi1e} {
        cmfb_jumper $x [list $key] 0.15
        pin $name metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6
    }

    # connect vcm, ref and ocm from the column
    cmfb_jumper 17.2 {z.2b.vcm z.4.vcm} [expr {$axis + 8.85}]
    cmfb_jumper 18.6 {all.1.ref}
    cmfb_reach all.1.ocm $axis 19.4
    cmfb_stack 19.4 $axis 2 5

    cmfb_tracks

    # Shield ocm and ref with vss on both sides, so that each sees the same neighbours
    # and little of the other.
    foreach y {1.5 2.5} {
        set y [expr {$base + $y}]
        rect metal2 18.4 [expr {$y - 0.11}] 54.0 [expr {$y + 0.11}]
    }
    rect metal2 53.7 [expr {$base + 0.3}] 54.0 [expr {$base + 3.51}]

    # put vss below dp as the rail lies above dn
    rect metal2 [expr {$x_fine - 3.0}] [expr {$base + 3.29}] 54.0 [expr {$base + 3.51}]

    # join the vss rails where the input row leaves room
    foreach x [list $x_zero 32.8 43.4 $x_pump] {
        rect metal1 [expr {$x - 0.15}] $base [expr {$x + 0.15}] [expr {$base + 5.9}]
    }

    # take vdd to the north edge
    set top [expr {$axis + 18.2}]
    cmfb_stack 42.0 [expr {$base + 17.13}] 1 3
    rect metal3 41.7 [expr {$base + 16.9}] 42.3 $top
    pin vdd metal3 41.7 [expr {$top - 0.6}] 42.3 $top

    # feed the strip's vss rails from the vss column
    rect metal4 8.85 5.8 19.5 6.1
    via 3 9.0 5.95
    rect metal4 19.1 5.8 19.5 17.0
    cmfb_stack 19.3 [expr {$base + 0.3}] 1 4

    # draw CBIG below the strip on its own cmc sheet, top plate on vss
    cmfb_cap 20.1 0.6 16 16
    rect metal6 18.2 4.7 20.1 6.34
    rect metal5 18.59 5.21 19.21 6.2
    cmfb_topvia 18.9 5.52
    via 4 18.9 5.95

    # tie the cmc sheet to the feedback sheet (west) and to the share switches (east)
    via 4 19.8 3.95
    rect metal4 4.8 3.75 19.95 4.15
    rect metal4 4.8 3.75 5.2 [expr {$axis - 6.55}]
    via 4 5.0 [expr {$axis - 6.7}]
    rect metal5 36.7 14.85 37.7 15.45
    via 4 37.4 15.15
    rect metal4 37.25 15.0 [expr {$x_pump + 0.15}] 15.3

    # Keep CSC and CSF west of the clock jumpers, because their bottom plates
    # carry csc and csf.
    cmfb_cap 51.0 2.6 6.4 6.4
    rect metal5 57.7 9.0 58.71 13.1
    cmfb_stack 58.4 12.9 3 5
    cmfb_cap 52.0 10.6 1.7 1.7
    rect metal5 51.4 10.0 55.1 13.1
    cmfb_stack 54.8 12.9 3 5

    # take both top plates to the vss rail
    rect metal6 52.0 9.0 53.7 16.82
    rect metal5 52.54 15.69 53.16 17.05
    cmfb_topvia 52.85 16.0
    cmfb_stack 52.85 [expr {$base + 0.3}] 1 5
}
