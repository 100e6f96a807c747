# Ring-amplifier core layout

set here [file dirname [file normalize [info script]]]
foreach part {lib ringamp cmfb bias_dac} {
    source [file join $here $part.tcl]
}

# outline and pin centres of a block, in its own coordinates
proc core_outline {cell} {
    load $cell
    select top cell
    set outline [box values]
    select clear
    return $outline
}
proc core_pin {cell name} {
    load $cell
    select top cell
    edit
    select clear
    box -1um -1um -1um -1um
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    if {$x1 < 0} {
        error "core_pin: no label $name in $cell"
    }
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# place a block with its lower-left corner at (x, y), under its instance name in the schematic
proc core_place {cell instance x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $instance
    select clear
}

# wires of width w: a horizontal run on Metal3 and a vertical run on Metal4
proc core_h {x1 x2 y {w 0.4}} {
    rect metal3 [expr {min($x1, $x2) - $w / 2}] [expr {$y - $w / 2}] [expr {max($x1, $x2) + $w / 2}] [expr {$y + $w / 2}]
}
proc core_v {x y1 y2 {w 0.4}} {
    rect metal4 [expr {$x - $w / 2}] [expr {min($y1, $y2) - $w / 2}] [expr {$x + $w / 2}] [expr {max($y1, $y2) + $w / 2}]
}

# an L from a Metal3 point to another through one Metal4 column at x
proc core_jog {x1 y1 x y2 x2 {w 0.4}} {
    core_h $x1 $x $y1 $w
    via 3 $x $y1
    core_v $x $y1 $y2 $w
    via 3 $x $y2
    core_h $x $x2 $y2 $w
}

# a core port: a Metal3 square on the wire, labelled
proc core_port {name x y} {
    pin $name metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

units microns
drc off
draw_ringamp
draw_cmfb
draw_bias_dac

# read the blocks
set amp [core_outline ringamp]
set fb [core_outline cmfb]
set dac [core_outline bias_dac]
foreach name {inp inn outp outn cmc dzn dzp amp_en amp_enb vdd vss} {
    set pa($name) [core_pin ringamp $name]
}
foreach name {outp outn cmc vcm phi1e phi1eb phi2 phi2b vdd vss} {
    set pf($name) [core_pin cmfb $name]
}
foreach name {dzn dzp amp_en amp_enb bias_code[0] bias_code[1] bias_code[2] bias_code[3] vdd vss} {
    set pd($name) [core_pin bias_dac $name]
}

cellname create ringamp_core
load ringamp_core
select top cell
edit
select clear
units microns

# floorplan: the DAC at the bottom, a routing channel over it, then the ringamp and,
# east of it, the cmfb with their cmc pins level; the DAC's amp_en lines up under the ringamp's
set gap 5.0
set channel 8.3
proc x_of {point} { return [lindex $point 0] }
proc y_of {point} { return [lindex $point 1] }
set fx [expr {[lindex $amp 2] + $gap}]
set dx [expr {[x_of $pa(amp_en)] - [x_of $pd(amp_en)]}]
set fy [expr {[lindex $dac 3] + $channel}]
set ay [expr {$fy + [y_of $pf(cmc)] - [y_of $pa(cmc)]}]
core_place bias_dac xdac $dx 0
core_place ringamp xamp 0 $ay
core_place cmfb xcmfb $fx $fy

# pins in core coordinates
foreach name [array names pa] { set ca($name) [list [x_of $pa($name)] [expr {[y_of $pa($name)] + $ay}]] }
foreach name [array names pf] { set cf($name) [list [expr {[x_of $pf($name)] + $fx}] [expr {[y_of $pf($name)] + $fy}]] }
foreach name [array names pd] { set cd($name) [list [expr {[x_of $pd($name)] + $dx}] [y_of $pd($name)]] }

# core outline: power risers west of the DAC, pins on the west and south edges
set west [expr {$dx - 4.0}]
set south -3.0
set riser_vdd [expr {$dx - 1.6}]
set riser_vss [expr {$dx - 2.8}]
set top [expr {$fy + [lindex $fb 3] + 1.5}]

# ringamp to cmfb: cmc straight, outp and outn crossed on Metal4 in the gap
set east_amp [lindex $amp 2]
core_h $east_amp $fx [y_of $ca(cmc)]
core_jog $east_amp [y_of $ca(outp)] [expr {$east_amp + 1.5}] [y_of $cf(outp)] $fx
core_jog $east_amp [y_of $ca(outn)] [expr {$east_amp + 3.0}] [y_of $cf(outn)] $fx
core_port outp [expr {$fx - 0.8}] [y_of $cf(outp)]
core_port outn [expr {$fx - 0.8}] [y_of $cf(outn)]

# summing-node inputs to the west edge
foreach name {inp inn} {
    core_h $west 0 [y_of $ca($name)]
    core_port $name [expr {$west + 0.3}] [y_of $ca($name)]
}

# channel tracks, top to bottom
for {set i 1} {$i <= 6} {incr i} { set track($i) [expr {$fy - 1.0 * $i}] }

# ringamp to DAC: amp_en straight down, the others through the channel
set bottom_amp [expr {$ay + 0.3}]
set top_dac [expr {[lindex $dac 3] - 0.3}]
via 3 [x_of $ca(amp_en)] $bottom_amp
core_v [x_of $ca(amp_en)] $bottom_amp $top_dac
via 3 [x_of $cd(amp_en)] $top_dac
foreach name {dzn amp_enb dzp} row {2 3 4} {
    via 3 [x_of $ca($name)] $bottom_amp
    core_v [x_of $ca($name)] $bottom_amp $track($row)
    via 3 [x_of $ca($name)] $track($row)
    core_h [x_of $ca($name)] [x_of $cd($name)] $track($row)
    via 3 [x_of $cd($name)] $track($row)
    core_v [x_of $cd($name)] $track($row) $top_dac
    via 3 [x_of $cd($name)] $top_dac
}

# amp_en and amp_enb on to the west edge
via 3 [x_of $ca(amp_en)] $track(5)
core_h $west [x_of $ca(amp_en)] $track(5)
core_port amp_en [expr {$west + 0.3}] $track(5)
core_h $west [x_of $ca(amp_enb)] $track(3)
core_port amp_enb [expr {$west + 0.3}] $track(3)

# cmfb clocks straight down to the south edge, vcm round the DAC's east side
set bottom_fb [expr {$fy + 0.3}]
foreach name {phi1e phi1eb phi2 phi2b} {
    via 3 [x_of $cf($name)] $bottom_fb
    core_v [x_of $cf($name)] $bottom_fb [expr {$south + 0.3}]
    via 3 [x_of $cf($name)] [expr {$south + 0.3}]
    core_port $name [x_of $cf($name)] [expr {$south + 0.3}]
}
set vcm_x [expr {[lindex $dac 2] + $dx + 1.5}]
via 3 [x_of $cf(vcm)] $bottom_fb
core_v [x_of $cf(vcm)] $bottom_fb $track(6)
via 3 [x_of $cf(vcm)] $track(6)
core_h [x_of $cf(vcm)] $vcm_x $track(6)
via 3 $vcm_x $track(6)
core_v $vcm_x $track(6) [expr {$south + 0.3}]
via 3 $vcm_x [expr {$south + 0.3}]
core_port vcm $vcm_x [expr {$south + 0.3}]

# bias code pins straight down to the south edge
foreach bit {0 1 2 3} {
    set point $cd(bias_code\[$bit\])
    rect metal3 [expr {[x_of $point] - 0.3}] $south [expr {[x_of $point] + 0.3}] 0.3
    core_port bias_code\[$bit\] [x_of $point] [expr {$south + 0.3}]
}

# vss: the DAC's pin to the south edge, a strap west to the riser, the riser up to track 1,
# and the ringamp's and cmfb's pins down to track 1
set vss_x [x_of $cd(vss)]
rect metal3 [expr {$vss_x - 0.4}] $south [expr {$vss_x + 0.4}] 0.3
core_port vss $vss_x [expr {$south + 0.3}]
via 3 $vss_x [expr {$south + 0.4}]
core_h $riser_vss $vss_x [expr {$south + 0.4}] 0.6
rect metal4 [expr {$riser_vss - 0.4}] [expr {$south + 0.1}] [expr {$vss_x + 0.4}] [expr {$south + 0.7}]
core_v $riser_vss [expr {$south + 0.4}] $track(1) 0.8
via 3 $riser_vss $track(1)
core_h $riser_vss [x_of $cf(vss)] $track(1) 0.6
foreach point [list $ca(vss) $cf(vss)] {
    via 3 [x_of $point] [expr {[y_of $point] - 0.0}]
    core_v [x_of $point] [y_of $point] $track(1) 0.6
    via 3 [x_of $point] $track(1)
}

# vdd: the DAC's pin to the south edge, a strap on Metal4 west to the riser, the riser up over the
# blocks, and a strap east over them to the ringamp's and cmfb's pins
set vdd_x [x_of $cd(vdd)]
rect metal3 [expr {$vdd_x - 0.4}] $south [expr {$vdd_x + 0.4}] 0.3
via 3 $vdd_x -1.4
rect metal4 [expr {$riser_vdd - 0.4}] -1.7 [expr {$vdd_x + 0.4}] -1.1
core_v $riser_vdd -1.4 $top 0.8
via 3 $riser_vdd $top
core_h $riser_vdd [x_of $cf(vdd)] $top 0.8
foreach point [list $ca(vdd) $cf(vdd)] {
    rect metal3 [expr {[x_of $point] - 0.4}] [y_of $point] [expr {[x_of $point] + 0.4}] $top
}
core_port vdd [expr {$riser_vdd + 1.0}] $top

# write the core
select top cell
puts "ringamp_core: [box values]"
gds write ringamp_core.gds
quit -noprompt
