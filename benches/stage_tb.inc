* ramres stage testbench: supplies, references, clock, code and next-stage load

.param bias_code=13
.param code3={floor(bias_code/8)} code2={floor(bias_code/4)-2*floor(bias_code/8)}
.param code1={floor(bias_code/2)-2*floor(bias_code/4)} code0={bias_code-2*floor(bias_code/2)}

.include $ROOT/spice/ramres_stage.spice

* supplies and references through 10 ohm with 20 pF
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 10
crefp vrefp 0 20p
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 10
ccm vcm 0 20p
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10
crefn vrefn 0 20p

* reset through 50 ohm; each deck drives clk_s, which reaches the clock pin through 50 ohm
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 3n 0 3.05n {vdd})
rrst rst_s rst_n 50

* bias code pins
vcode3 code3_s 0 {code3*vdd}
vcode2 code2_s 0 {code2*vdd}
vcode1 code1_s 0 {code1*vdd}
vcode0 code0_s 0 {code0*vdd}
rcode3 code3_s code3 50
rcode2 code2_s code2 50
rcode1 code1_s code1 50
rcode0 code0_s code0 50

* inputs through 50 ohm; each deck defines vin_p and vin_n
rinp vin_p vinp 50
rinn vin_n vinn 50

xdut vinp vinn vout_p vout_n phi2 clk rst_n code3 code2 code1 code0 d1 d0 vrefp vcm vrefn vdd 0 ramres_stage

* backend register inputs
cd1 d1 0 5f
cd0 d0 0 5f

* next stage: 0.25 pF sampled through a transmission gate on phi2, its clock buffer on a supply of its own
* The gate is sized so that the next stage tracks to 14 bits within amplify at ss_cold (about 2 kohm at mid-rail).
vdd_next vdd_nx 0 {vdd}
xlinv phi2b_l phi2 vdd_nx vdd_nx sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xlinvn phi2b_l phi2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xlsp_n vout_p phi2 load_p 0 sg13_lv_nmos w=8u l=0.2u ng=1 m=1
xlsp_p load_p phi2b_l vout_p vdd sg13_lv_pmos w=16u l=0.2u ng=1 m=1
xlsn_n vout_n phi2 load_n 0 sg13_lv_nmos w=8u l=0.2u ng=1 m=1
xlsn_p load_n phi2b_l vout_n vdd sg13_lv_pmos w=16u l=0.2u ng=1 m=1
xcload_p load_p 0 cap_cmim w=12.9u l=12.9u m=1
xcload_n load_n 0 cap_cmim w=12.9u l=12.9u m=1

* threshold taps, whose ladder takes microseconds to charge their 4 pF
* No preset on the ladder's inner nodes. They join kit resistors only and have no matrix diagonal, which KLU
* needs for an .ic, and under Sparse their preset changed no waveform.
.ic v(xdut.xsubadc.tapp)=0.675 v(xdut.xsubadc.xc1.1)=0.675 v(xdut.xsubadc.tapn)=0.525 v(xdut.xsubadc.xc2.1)=0.525

* references and their decoupling start charged
.ic v(vrefp)={vrefp} v(vcm)={vcm} v(vrefn)={vrefn}
