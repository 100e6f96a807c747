ramres settle: full-scale and 10 mV steps at 50 MS/s

.param period=20n
.include $ROOT/benches/stage_tb.inc
.include $ROOT/benches/trapped_ic.inc
vclk clk_s 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})

* eight warm-up conversions at zero, then sixteen steps of both signs at every code
vinp_src vin_p 0 pwl(0 0.6 152n 0.6 153n 0.9 172n 0.9 173n 0.3 192n 0.3 193n 0.7525 212n 0.7525
+ 213n 0.4475 232n 0.4475 233n 0.7475 252n 0.7475 253n 0.4525 272n 0.4525 273n 0.6775 292n 0.6775
+ 293n 0.5225 312n 0.5225 313n 0.6725 332n 0.6725 333n 0.5275 352n 0.5275 353n 0.6025 372n 0.6025
+ 373n 0.5975 392n 0.5975 393n 0.825 412n 0.825 413n 0.375 432n 0.375 433n 0.625 452n 0.625
+ 453n 0.575 472n 0.575)
vinn_src vin_n 0 pwl(0 0.6 152n 0.6 153n 0.3 172n 0.3 173n 0.9 192n 0.9 193n 0.4475 212n 0.4475
+ 213n 0.7525 232n 0.7525 233n 0.4525 252n 0.4525 253n 0.7475 272n 0.7475 273n 0.5225 292n 0.5225
+ 293n 0.6775 312n 0.6775 313n 0.5275 332n 0.5275 333n 0.6725 352n 0.6725 353n 0.5975 372n 0.5975
+ 373n 0.6025 392n 0.6025 393n 0.375 412n 0.375 413n 0.825 432n 0.825 433n 0.575 452n 0.575
+ 453n 0.625 472n 0.625)

.control
set num_threads=1
option method=gear reltol=1e-5 trtol=50 maxord=2 klu
save v(vinp) v(vinn) v(vout_p) v(vout_n) v(load_p) v(load_n) v(phi2) v(d1) v(d0) v(xdut.phi1) v(xdut.phi1e) v(xdut.clk_cmp) v(xdut.x_p) v(xdut.x_n) v(xdut.xcore.cmc) i(vdd) v(clk) v(xdut.xcore.xcmfb.csf) v(xdut.xcore.xcmfb.csc) v(xdut.xcore.xcmfb.ocm) v(xdut.xcore.xcmfb.ref)
* 100 ps maximum step: error_mv and drift_mv moved by under 4 uV against 50 ps at tt and ff_hot
tran 10p 482n 0 100p uic
linearize
wrdata settle.dat v(vinp) v(vinn) v(vout_p) v(vout_n) v(load_p) v(load_n) v(phi2) v(d1) v(d0) v(xdut.phi1) v(xdut.phi1e) v(xdut.clk_cmp) v(xdut.x_p) v(xdut.x_n) v(xdut.xcore.cmc) i(vdd) v(clk) v(xdut.xcore.xcmfb.csf) v(xdut.xcore.xcmfb.csc) v(xdut.xcore.xcmfb.ocm) v(xdut.xcore.xcmfb.ref)
echo "settle: waveforms written"
.endc
.end
