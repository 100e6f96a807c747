* ramres trapped-charge nodes at their design values

* the kit capacitor hides its plate behind 55 mohm, so both nodes are set
.ic v(xdut.xcore.cmc)=0.66 v(xdut.xcore.xcmfb.xcbig.1)=0.66 v(xdut.xcore.xcmfb.cs)=0.66 v(xdut.xcore.xcmfb.xcsmall.1)=0.66

