ramres noise: amplify-phase .noise at the settled point, and the sampled kT/C

.param bias_code=13
.param code3={floor(bias_code/8)} code2={floor(bias_code/4)-2*floor(bias_code/8)}
.param code1={floor(bias_code/2)-2*floor(bias_code/4)} code0={bias_code-2*floor(bias_code/2)}

* dead-zone bias for the operating point; the control block replaces it by the DAC's own transient
.param dzn_v={vdd/2} dzp_v={vdd/2}

* supplies and references
vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
vcm_array vcm_a 0 dc {vcm} ac {1-sampling*probe}

* static phases of the amplify state (sampling=0) or of the sampling state with the ringamp off (sampling=1)
.param sampling=0
vphi1 phi1 0 {sampling*vdd}
vphi1b phi1b 0 {(1-sampling)*vdd}
vphi1e phi1e 0 0
vphi1eb phi1eb 0 {vdd}
vphi2d phi2d 0 {vdd}
vphi2db phi2db 0 0
vampen amp_en 0 {(1-sampling)*vdd}
vampenb amp_enb 0 {sampling*vdd}
vselm sel_m 0 {vdd}
vselp sel_p 0 0
vseln sel_n 0 0
vcore_phi1e core_phi1e 0 {vdd}
vcore_phi1eb core_phi1eb 0 0
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0
vboot_off boot_off 0 0
vboot_offb boot_offb 0 {vdd}
vcode3 code3 0 {code3*vdd}
vcode2 code2 0 {code2*vdd}
vcode1 code1 0 {code1*vdd}
vcode0 code0 0 {code0*vdd}

* the stage's amplify network: bootstraps open, array flipped, sub-DAC at vcm, next-stage load closed
xboot_p vcm in_s_p in_f_p boot_off boot_offb vdd 0 bootstrap_switch
xboot_n vcm in_s_n in_f_n boot_off boot_offb vdd 0 bootstrap_switch
xarray in_s_p in_f_p in_s_n in_f_n x_p x_n vout_p vout_n vrefp vcm_a vrefn sel_p sel_m sel_n
+ phi1 phi1b phi1e phi1eb phi2d phi2db vdd 0 mdac_array
xcore x_p x_n vout_p vout_n amp_en amp_enb core_phi1e core_phi1eb phi2 phi2b code3 code2 code1 code0 vcm vdd 0 ringamp_core
xcload_p vout_p 0 cap_cmim w=12.9u l=12.9u m=1
xcload_n vout_n 0 cap_cmim w=12.9u l=12.9u m=1

* DC paths for the operating point only: 1 GH meets Cf's reactance near 10 Hz (1 kH would near 10 kHz), so down to
* 12.2 kHz, the first bin of a 4096-conversion record at 50 MS/s, the switched-capacitor loop sets the noise
lfb_p vout_p x_p 1g
lfb_n vout_n x_n 1g
vcmc_src cmc_s 0 {vcm}
lcmc cmc_s xcore.cmc 1g
vdzn_src dzn_s 0 {dzn_v}
ldzn dzn_s xcore.dzn 1g
vdzp_src dzp_s 0 {dzp_v}
ldzp dzp_s xcore.dzp 1g

* a second core, alone, whose bias DAC precharges for 10 ns and shares for 8 ns as in a conversion
vten ten_s 0 pwl(0 0 10n 0 10.05n {vdd})
vtenb tenb_s 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
rten ten_s t_amp_en 50
rtenb tenb_s t_amp_enb 50
xcore_t vcm vcm t_out_p t_out_n t_amp_en t_amp_enb phi1e phi1eb phi2 phi2b code3 code2 code1 code0 vcm vdd 0 ringamp_core
xtload_p t_out_p 0 cap_cmim w=12.9u l=12.9u m=1
xtload_n t_out_n 0 cap_cmim w=12.9u l=12.9u m=1
ltcmc cmc_s xcore_t.cmc 1k

* probe current for the summing-node capacitance
iprobe 0 x_p dc 0 ac {sampling*probe}
.param probe=1

.control
set num_threads=1

* The high-gain amplify network has no operating point at ss_cold without a path to ground on every node;
* 10 Gohm adds under 1 nV/rtHz at the summing node.
option rshunt=1e10

* dead-zone bias at the end of an amplify phase, from the bias DAC's own transient
tran 50p 18n
meas tran dzn find v(xcore_t.dzn) at=18n
meas tran dzp find v(xcore_t.dzp) at=18n
let dzn_v = dzn
let dzp_v = dzp
set dzn_s = "$&dzn_v"
set dzp_s = "$&dzp_v"
alter vdzn_src dc = $dzn_s
alter vdzp_src dc = $dzp_s

* amplify state: output noise of the loop
op
noise v(vout_p,vout_n) vcm_array dec 20 12.2k 1e10
setplot noise2
let amp = onoise_total
set amp_s = "$&amp"

* sampling state at 1 MHz, where every switch's resistance is far below the capacitors' reactance
alterparam sampling=1
reset
op
ac lin 1 1e6 1e6
let cx = imag(1/v(x_p))/(2*pi*1e6)
set cx_s = "$&cx"

* the array's share: the bottom plates driven by 1 V, read on the floating summing node
alterparam probe=0
reset
op
ac lin 1 1e6 1e6
let ratio = real(v(x_p))
let cx = $cx_s
let amp_out = $amp_s
let dzn = $dzn_s
let dzp = $dzp_s
print amp_out cx ratio dzn dzp
wrdata noise.dat amp_out cx ratio dzn dzp
echo "noise: runs done"
.endc
.end
