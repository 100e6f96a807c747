ramres loop: the ringamp core in the stage's own sampling network and array, phases from the phase generator

.param period=20n bias_code=13
.param code3={floor(bias_code/8)} code2={floor(bias_code/4)-2*floor(bias_code/8)}
.param code1={floor(bias_code/2)-2*floor(bias_code/4)} code0={bias_code-2*floor(bias_code/2)}

* supply, and vcm through 10 ohm with 20 pF
vdd vdd 0 {vdd}
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 10
ccm vcm 0 20p

* clock through 50 ohm with 50 ps edges into the stage's own phase generator
vclk clk_s 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
rclk clk_s clk 50
xphase clk phi1 phi1b phi1e phi1eb clk_cmp phi2 phi2b phi2d phi2db amp_en amp_enb vdd 0 phase_gen

* clk_cmp's load in the stage: the sub-ADC's clock inputs (17 fF in an AC run at tt) and the logic's two inv_1 (2.9 fF each)
xccmp clk_cmp 0 cap_cmim w=3.9u l=3.9u m=1

* bias code pins through 50 ohm
vcode3 code3_s 0 {code3*vdd}
vcode2 code2_s 0 {code2*vdd}
vcode1 code1_s 0 {code1*vdd}
vcode0 code0_s 0 {code0*vdd}
rcode3 code3_s code3 50
rcode2 code2_s code2 50
rcode1 code1_s code1 50
rcode0 code0_s code0 50

* six conversions at zero, then nine residues from -0.55 to +0.55 V, twice in different orders
vin_p_src vin_p_s 0 pwl(0n 0.6000 112.5n 0.6000 113.5n 0.7375 132.5n 0.7375 133.5n 0.5650 152.5n 0.5650
+ 153.5n 0.7050 172.5n 0.7050 173.5n 0.4625 192.5n 0.4625 193.5n 0.6350 212.5n 0.6350 213.5n 0.4950
+ 232.5n 0.4950 233.5n 0.6700 252.5n 0.6700 253.5n 0.6000 272.5n 0.6000 273.5n 0.5300 292.5n 0.5300
+ 293.5n 0.5300 312.5n 0.5300 313.5n 0.7375 332.5n 0.7375 333.5n 0.6000 352.5n 0.6000 353.5n 0.4625
+ 372.5n 0.4625 373.5n 0.6700 392.5n 0.6700 393.5n 0.6350 412.5n 0.6350 413.5n 0.4950 432.5n 0.4950
+ 433.5n 0.7050 452.5n 0.7050 453.5n 0.5650)
vin_n_src vin_n_s 0 pwl(0n 0.6000 112.5n 0.6000 113.5n 0.4625 132.5n 0.4625 133.5n 0.6350 152.5n 0.6350
+ 153.5n 0.4950 172.5n 0.4950 173.5n 0.7375 192.5n 0.7375 193.5n 0.5650 212.5n 0.5650 213.5n 0.7050
+ 232.5n 0.7050 233.5n 0.5300 252.5n 0.5300 253.5n 0.6000 272.5n 0.6000 273.5n 0.6700 292.5n 0.6700
+ 293.5n 0.6700 312.5n 0.6700 313.5n 0.4625 332.5n 0.4625 333.5n 0.6000 352.5n 0.6000 353.5n 0.7375
+ 372.5n 0.7375 373.5n 0.5300 392.5n 0.5300 393.5n 0.5650 412.5n 0.5650 413.5n 0.7050 432.5n 0.7050
+ 433.5n 0.4950 452.5n 0.4950 453.5n 0.6350)
rin_p vin_p_s vin_p 50
rin_n vin_n_s vin_n 50

* the stage's sampling network and array, its sub-DAC held at the middle code while phi2d is high
xboot_p vin_p in_s_p in_f_p phi1 phi1b vdd 0 bootstrap_switch
xboot_n vin_n in_s_n in_f_n phi1 phi1b vdd 0 bootstrap_switch
xmdac in_s_p in_f_p in_s_n in_f_n x_p x_n vout_p vout_n vcm vcm vcm drive_p drive_m drive_n
+ phi1 phi1b phi1e phi1eb phi2d phi2db vdd 0 mdac_array
xdrive_p drive_p 0 vdd 0 sg13g2_buf_8
xdrive_m drive_m phi2d vdd 0 sg13g2_buf_8
xdrive_n drive_n 0 vdd 0 sg13g2_buf_8

* next stage: 0.25 pF a side sampled through a transmission gate on phi2
xlinv phi2b_l phi2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xlinvn phi2b_l phi2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xlsp_n vout_p phi2 load_p 0 sg13_lv_nmos w=8u l=0.2u ng=1 m=1
xlsp_p load_p phi2b_l vout_p vdd sg13_lv_pmos w=16u l=0.2u ng=1 m=1
xlsn_n vout_n phi2 load_n 0 sg13_lv_nmos w=8u l=0.2u ng=1 m=1
xlsn_p load_n phi2b_l vout_n vdd sg13_lv_pmos w=16u l=0.2u ng=1 m=1
xcload_p load_p 0 cap_cmim w=12.9u l=12.9u m=1
xcload_n load_n 0 cap_cmim w=12.9u l=12.9u m=1

xdut x_p x_n vout_p vout_n amp_en amp_enb phi1e phi1eb phi2 phi2b code3 code2 code1 code0 vcm vdd 0 ringamp_core

* trapped charge at its design value, as in every bench but startup
.ic v(xdut.cmc)={vcm} v(xdut.xcmfb.csf)={vcm} v(xdut.xcmfb.csc)={vcm} v(vcm)={vcm}

.control
set num_threads=1
option method=gear reltol=1e-5 maxord=2
save v(vin_p) v(vin_n) v(vout_p) v(vout_n) v(x_p) v(x_n) v(phi1e) v(phi2) v(clk) v(xdut.cmc)
tran 10p 481n 0 50p uic
linearize
wrdata loop.dat v(vin_p) v(vin_n) v(vout_p) v(vout_n) v(x_p) v(x_n) v(phi1e) v(phi2) v(clk) v(xdut.cmc)
echo "loop: waveforms written"
.endc
.end
