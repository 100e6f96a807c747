* ramres trapped-charge nodes, one preset for every corner

* cmc and the pump capacitors start at vcm, a value no corner was tuned to.
* Their top plates are on vss, so the kit's inner node behind 55 mohm starts right at 0 V.
* ngspice drops an .ic on a node it cannot find, so every bench also writes these nodes with wrdata,
* which then writes no file and fails the bench.
.ic v(xdut.xcore.cmc)={vcm}
.ic v(xdut.xcore.xcmfb.csf)={vcm}
.ic v(xdut.xcore.xcmfb.csc)={vcm}
