* ramres trapped-charge nodes, one preset for every corner

* cmc and the pump capacitors start at vcm, a value no corner was tuned to.
* Their top plates are on vss, so the kit's inner node behind 55 mohm starts right at 0 V.
.ic v(xdut.xcore.cmc)={vcm}
.ic v(xdut.xcore.xcmfb_csf)={vcm}
.ic v(xdut.xcore.xcmfb_csc)={vcm}
