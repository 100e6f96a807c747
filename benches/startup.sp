ramres startup: every trapped-charge node at a rail, then 24 conversions of full-scale residues

.param period=20n start=1
.include $ROOT/benches/stage_tb.inc
vclk clk_s 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})

* trapped nodes at one rail; dzp at the other, so the dead-zone resistor starts fully on or fully off
* The bias DAC's capacitors take no preset: their top plates sit behind the kit's inner node, which
* starts at 0 V under uic, and every reset phase recharges them before the first amplify.
* csf and csc are also written by wrdata, which fails the bench if a renamed node dropped its .ic.
.ic v(xdut.xcore.cmc)={start*vdd}
.ic v(xdut.xcore.xcmfb.csf)={start*vdd}
.ic v(xdut.xcore.xcmfb.csc)={start*vdd}
.ic v(xdut.xcore.xcmfb.ocm)={start*vdd}
.ic v(xdut.xcore.xcmfb.ref)={start*vdd}
.ic v(xdut.xcore.dzn)={start*vdd}
.ic v(xdut.xcore.dzp)={(1-start)*vdd}

* residues of +0.6, -0.6, +0.3 and -0.3 V from the first conversion on
vinp_src vin_p 0 pwl(0 0.9 13n 0.9 14n 0.3 33n 0.3 34n 0.825 53n 0.825
+ 54n 0.375 73n 0.375 74n 0.9 93n 0.9 94n 0.3 113n 0.3
+ 114n 0.825 133n 0.825 134n 0.375 153n 0.375 154n 0.9 173n 0.9
+ 174n 0.3 193n 0.3 194n 0.825 213n 0.825 214n 0.375 233n 0.375
+ 234n 0.9 253n 0.9 254n 0.3 273n 0.3 274n 0.825 293n 0.825
+ 294n 0.375 313n 0.375 314n 0.9 333n 0.9 334n 0.3 353n 0.3
+ 354n 0.825 373n 0.825 374n 0.375 393n 0.375 394n 0.9 413n 0.9
+ 414n 0.3 433n 0.3 434n 0.825 453n 0.825 454n 0.375)
vinn_src vin_n 0 pwl(0 0.3 13n 0.3 14n 0.9 33n 0.9 34n 0.375 53n 0.375
+ 54n 0.825 73n 0.825 74n 0.3 93n 0.3 94n 0.9 113n 0.9
+ 114n 0.375 133n 0.375 134n 0.825 153n 0.825 154n 0.3 173n 0.3
+ 174n 0.9 193n 0.9 194n 0.375 213n 0.375 214n 0.825 233n 0.825
+ 234n 0.3 253n 0.3 254n 0.9 273n 0.9 274n 0.375 293n 0.375
+ 294n 0.825 313n 0.825 314n 0.3 333n 0.3 334n 0.9 353n 0.9
+ 354n 0.375 373n 0.375 374n 0.825 393n 0.825 394n 0.3 413n 0.3
+ 414n 0.9 433n 0.9 434n 0.375 453n 0.375 454n 0.825)

.control
set num_threads=1
option method=gear reltol=1e-5 trtol=50 maxord=2 klu
save v(vinp) v(vinn) v(vout_p) v(vout_n) v(load_p) v(load_n) v(phi2) v(d1) v(d0) v(xdut.phi1) v(xdut.phi1e) v(xdut.clk_cmp) v(xdut.x_p) v(xdut.x_n) v(xdut.xcore.cmc) i(vdd) v(clk) v(xdut.xcore.xcmfb.csf) v(xdut.xcore.xcmfb.csc) v(xdut.xcore.xcmfb.ocm) v(xdut.xcore.xcmfb.ref)

* start at vdd
tran 10p 482n 0 50p uic
linearize
wrdata startup_vdd.dat v(vinp) v(vinn) v(vout_p) v(vout_n) v(load_p) v(load_n) v(phi2) v(d1) v(d0) v(xdut.phi1) v(xdut.phi1e) v(xdut.clk_cmp) v(xdut.x_p) v(xdut.x_n) v(xdut.xcore.cmc) i(vdd) v(clk) v(xdut.xcore.xcmfb.csf) v(xdut.xcore.xcmfb.csc) v(xdut.xcore.xcmfb.ocm) v(xdut.xcore.xcmfb.ref)
echo "startup: start at vdd written"

* start at vss
alterparam start=0
reset
tran 10p 482n 0 50p uic
linearize
wrdata startup_vss.dat v(vinp) v(vinn) v(vout_p) v(vout_n) v(load_p) v(load_n) v(phi2) v(d1) v(d0) v(xdut.phi1) v(xdut.phi1e) v(xdut.clk_cmp) v(xdut.x_p) v(xdut.x_n) v(xdut.xcore.cmc) i(vdd) v(clk) v(xdut.xcore.xcmfb.csf) v(xdut.xcore.xcmfb.csc) v(xdut.xcore.xcmfb.ocm) v(xdut.xcore.xcmfb.ref)
echo "startup: start at vss written"
.endc
.end
