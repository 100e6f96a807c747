ramres hold: 40 ns amplify phases at residues 0, +0.6 and -0.6 V, each with a common-mode step

.param period=20n
.include $ROOT/benches/stage_tb.inc
.include $ROOT/benches/trapped_ic.inc
vclk clk_s 0 pwl(0 0 0.05n {vdd} 10n {vdd} 10.05n 0 20n 0 20.05n {vdd}
+ 30n {vdd} 30.05n 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0
+ 60n 0 60.05n {vdd} 70n {vdd} 70.05n 0 80n 0 80.05n {vdd}
+ 90n {vdd} 90.05n 0 100n 0 100.05n {vdd} 110n {vdd} 110.05n 0
+ 120n 0 120.05n {vdd} 130n {vdd} 130.05n 0 140n 0 140.05n {vdd}
+ 150n {vdd} 150.05n 0 160n 0 160.05n {vdd} 170n {vdd} 170.05n 0
+ 212n 0 212.05n {vdd} 222n {vdd} 222.05n 0 232n 0 232.05n {vdd}
+ 242n {vdd} 242.05n 0 284n 0 284.05n {vdd} 294n {vdd} 294.05n 0
+ 304n 0 304.05n {vdd} 314n {vdd} 314.05n 0 356n 0 356.05n {vdd}
+ 366n {vdd} 366.05n 0 376n 0)

* eight warm-up conversions at zero, then three long conversions between short ones
vinp_src vin_p 0 pwl(0 0.6 14n 0.6 15n 0.6 34n 0.6 35n 0.6 54n 0.6
+ 55n 0.6 74n 0.6 75n 0.6 94n 0.6 95n 0.6 114n 0.6
+ 115n 0.6 134n 0.6 135n 0.6 154n 0.6 155n 0.6 206n 0.6
+ 207n 0.75 226n 0.75 227n 0.9 278n 0.9 279n 0.75 298n 0.75
+ 299n 0.3 350n 0.3 351n 0.75)
vinn_src vin_n 0 pwl(0 0.6 14n 0.6 15n 0.6 34n 0.6 35n 0.6 54n 0.6
+ 55n 0.6 74n 0.6 75n 0.6 94n 0.6 95n 0.6 114n 0.6
+ 115n 0.6 134n 0.6 135n 0.6 154n 0.6 155n 0.6 206n 0.6
+ 207n 0.45 226n 0.45 227n 0.3 278n 0.3 279n 0.45 298n 0.45
+ 299n 0.9 350n 0.9 351n 0.45)

* common-mode step 10 ns into each long amplify phase, up, down, then up again, through equal caps on both outputs
vkick kick_s 0 pwl(0 0 180n 0 180.05n {vdd} 252n {vdd} 252.05n 0 324n 0 324.05n {vdd})
rkick kick_s cm_kick 50
* 4 um square: about 27 fF, which kicks each output by about 50 mV over its 0.6 pF
xckick_p cm_kick vout_p cap_cmim w=4u l=4u m=1
xckick_n cm_kick vout_n cap_cmim w=4u l=4u m=1

.control
set num_threads=1
* default trtol, so that a wider truncation test cannot damp the ringing that this bench judges
option method=gear reltol=1e-5 maxord=2 klu
save v(vout_p) v(vout_n) v(phi2) v(d1) v(d0) v(xdut.xcore.cmc) v(clk) v(xdut.phi1e) v(cm_kick) v(xdut.xcore.xcmfb.csf) v(xdut.xcore.xcmfb.csc)
tran 10p 378n 0 50p uic
linearize
wrdata hold.dat v(vout_p) v(vout_n) v(phi2) v(d1) v(d0) v(xdut.xcore.cmc) v(clk) v(xdut.phi1e) v(cm_kick) v(xdut.xcore.xcmfb.csf) v(xdut.xcore.xcmfb.csc)
echo "hold: waveforms written"
.endc
.end
