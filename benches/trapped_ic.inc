* ramres trapped-charge nodes, one preset for every corner

* Set both the net and the kit capacitor's inner plate, which sits behind 55 mohm.
* cmc and the pump capacitors start at vcm, a value no corner was tuned to.
.ic v(xdut.xcore.cmc)={vcm} v(xdut.xcore.xcmfb.xcbig.1)={vcm}
.ic v(xdut.xcore.xcmfb.csf)={vcm} v(xdut.xcore.xcmfb.xcsf.1)={vcm}
.ic v(xdut.xcore.xcmfb.csc)={vcm} v(xdut.xcore.xcmfb.xcsc.1)={vcm}
