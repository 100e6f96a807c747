ramres settle80: full-scale and 10 mV steps at 80 MS/s

.param period=12.5n
.include $ROOT/benches/stage_tb.inc
.include $ROOT/benches/trapped_ic.inc
vclk clk_s 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})

* eight warm-up conversions at zero, then sixteen steps of both signs at every code
vinp_src vin_p 0 pwl(0 0.6 94.5n 0.6 95.5n 0.9 107n 0.9 108n 0.3 119.5n 0.3 120.5n 0.7525 132n 0.7525
+ 133n 0.4475 144.5n 0.4475 145.5n 0.7475 157n 0.7475 158n 0.4525 169.5n 0.4525 170.5n 0.6775 182n 0.6775
+ 183n 0.5225 194.5n 0.5225 195.5n 0.6725 207n 0.6725 208n 0.5275 219.5n 0.5275 220.5n 0.6025 232n 0.6025
+ 233n 0.5975 244.5n 0.5975 245.5n 0.825 257n 0.825 258n 0.375 269.5n 0.375 270.5n 0.625 282n 0.625
+ 283n 0.575 294.5n 0.575)
vinn_src vin_n 0 pwl(0 0.6 94.5n 0.6 95.5n 0.3 107n 0.3 108n 0.9 119.5n 0.9 120.5n 0.4475 132n 0.4475
+ 133n 0.7525 144.5n 0.7525 145.5n 0.4525 157n 0.4525 158n 0.7475 169.5n 0.7475 170.5n 0.5225 182n 0.5225
+ 183n 0.6775 194.5n 0.6775 195.5n 0.5275 207n 0.5275 208n 0.6725 219.5n 0.6725 220.5n 0.5975 232n 0.5975
+ 233n 0.6025 244.5n 0.6025 245.5n 0.375 257n 0.375 258n 0.825 269.5n 0.825 270.5n 0.575 282n 0.575
+ 283n 0.625 294.5n 0.625)

.control
set num_threads=1
option method=gear reltol=1e-5 trtol=50 maxord=2 klu
save v(vinp) v(vinn) v(vout_p) v(vout_n) v(load_p) v(load_n) v(phi2) v(d1) v(d0) v(xdut.phi1) v(xdut.phi1e) v(xdut.clk_cmp) v(xdut.x_p) v(xdut.x_n) v(xdut.xcore.cmc) i(vdd) v(clk) v(xdut.xcore.xcmfb.csf) v(xdut.xcore.xcmfb.csc) v(xdut.xcore.xcmfb.ocm) v(xdut.xcore.xcmfb.ref)
tran 10p 302n 0 50p uic
linearize
wrdata settle80.dat v(vinp) v(vinn) v(vout_p) v(vout_n) v(load_p) v(load_n) v(phi2) v(d1) v(d0) v(xdut.phi1) v(xdut.phi1e) v(xdut.clk_cmp) v(xdut.x_p) v(xdut.x_n) v(xdut.xcore.cmc) i(vdd) v(clk) v(xdut.xcore.xcmfb.csf) v(xdut.xcore.xcmfb.csc) v(xdut.xcore.xcmfb.ocm) v(xdut.xcore.xcmfb.ref)
echo "settle80: waveforms written"
.endc
.end
