# Drawing helpers shared by the ringamp_core layout scripts (Magic, IHP SG13G2).
snap internal
# Coordinates are in microns. Devices come from the kit's own generators (magic::gencell).

# a rectangle of one layer
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a kit device with its lower-left corner at (x, y); returns the instance name
proc device {kind name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$kind $name {*}$args
    return $name
}

# one via between metal n and n+1 centred on (x, y), with the kit's enclosures,
# and a stack of them from metal `from` up to metal `to`
proc via {n x y} {
    set h 0.105
    set saved [units]
    units internal
    box [expr {$x - $h}]um [expr {$y - $h}]um [expr {$x + $h}]um [expr {$y + $h}]um
    sg13g2::via${n}_draw
    units {*}$saved
}
proc vstack {x y from to} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

# a port: the rectangle is painted on its metal and labelled with the port's name
proc pin {name layer x1 y1 x2 y2 {index ""}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    if {$index eq ""} { port make } else { port make $index }
    select clear
}

# a substrate tap (p+ in the p-substrate) or a well tap (n+ in n-well), as a strip from (x1, y1) to (x2, y2)
proc ptap {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::subconn_draw
}
proc ntap {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint nsc
    box [expr {$x1 - 0.07}]um [expr {$y1 - 0.07}]um [expr {$x2 + 0.07}]um [expr {$y2 + 0.07}]um
    paint nsd
    box [expr {$x1 - 0.31}]um [expr {$y1 - 0.31}]um [expr {$x2 + 0.31}]um [expr {$y2 + 0.31}]um
    paint nwell
    box ${x1}um [expr {$y1 - 0.05}]um ${x2}um [expr {$y2 + 0.05}]um
    paint m1
}

# a cap_cmim of w by l with its lower-left corner at (x, y): the dielectric with TopVia1 over all of it.
# The kit's generator gives a 1.15 um unit no TopVia1, so units are painted here. The caller draws the
# Metal5 bottom plate (0.6 um beyond the dielectric) and a TopMetal1 top plate at least 1.64 um wide.
proc mim {x y w l} {
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect mimcc $x $y [expr {$x + $w}] [expr {$y + $l}]
}
