ringamp_core bench: flip-around loop, full-scale and 10 mV residues at 50 MS/s

.param period=20n bias_code=13
.param code3={floor(bias_code/8)} code2={floor(bias_code/4)-2*floor(bias_code/8)}
.param code1={floor(bias_code/2)-2*floor(bias_code/4)} code0={bias_code-2*floor(bias_code/2)}

* supply, and vcm through 10 ohm with 20 pF
vdd vdd 0 {vdd}
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 10
ccm vcm 0 20p

* phases through 50 ohm with 50 ps edges, at the phase generator's ss_cold timing (7.5 ns amplify) at every corner
.subckt phase out on={0} width={1n} vhigh={1.2}
vsrc src 0 pulse(0 {vhigh} {on} 50p 50p {width-50p} {period})
rsrc src out 50
.ends
.subckt phaseb out on={0} width={1n} vhigh={1.2}
vsrc src 0 pulse({vhigh} 0 {on} 50p 50p {width-50p} {period})
rsrc src out 50
.ends
xphi1 phi1 phase on=2.08n width=9.11n vhigh={vdd}
xphi1b phi1b phaseb on=2.08n width=9.11n vhigh={vdd}
xphi1e phi1e phase on=1.79n width=8.62n vhigh={vdd}
xphi1eb phi1eb phaseb on=1.79n width=8.62n vhigh={vdd}
xphi2 phi2 phase on=12.4n width=8.03n vhigh={vdd}
xphi2b phi2b phaseb on=12.4n width=8.03n vhigh={vdd}
xphi2d phi2d phase on=12.56n width=8.65n vhigh={vdd}
xphi2db phi2db phaseb on=12.56n width=8.65n vhigh={vdd}
xen amp_en phase on=12.9n width=7.94n vhigh={vdd}
xenb amp_enb phaseb on=12.9n width=7.94n vhigh={vdd}

* end-of-amplify marker on the clock's rising edge
vclk clk 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})

* bias code pins through 50 ohm
vcode3 code3_s 0 {code3*vdd}
vcode2 code2_s 0 {code2*vdd}
vcode1 code1_s 0 {code1*vdd}
vcode0 code0_s 0 {code0*vdd}
rcode3 code3_s code3 50
rcode2 code2_s code2 50
rcode1 code1_s code1 50
rcode0 code0_s code0 50

* eight conversions at zero, then residues of +-0.6 V and +-10 mV twice
vin_p_src vin_p_s 0 pwl(0 0.6 172n 0.6 173n 0.75 192n 0.75 193n 0.45 212n 0.45 213n 0.6025 232n 0.6025
+ 233n 0.5975 252n 0.5975 253n 0.75 272n 0.75 273n 0.45 292n 0.45 293n 0.6025 312n 0.6025 313n 0.5975 332n 0.5975)
vin_n_src vin_n_s 0 pwl(0 0.6 172n 0.6 173n 0.45 192n 0.45 193n 0.75 212n 0.75 213n 0.5975 232n 0.5975
+ 233n 0.6025 252n 0.6025 253n 0.45 272n 0.45 273n 0.75 292n 0.75 293n 0.5975 312n 0.5975 313n 0.6025 332n 0.6025)
rin_p vin_p_s vin_p 50
rin_n vin_n_s vin_n 50

* transmission gate of kit devices
.subckt tgate a b on onb vdd vss wn=8u wp=16u nlength=0.3u plength=0.2u
xn a on b vss sg13_lv_nmos w={wn} l={nlength} ng=1 m=1
xp b onb a vdd sg13_lv_pmos w={wp} l={plength} ng=1 m=1
.ends

* input switch of each side: the stage's bootstrapped switch, because a kit-MOS gate tracks 0.75 V
* 3.6 mV short at ss_cold (doc/notes/ringamp_core.md)
.include $ROOT/build/xschem/bootstrap_switch.spice

* one side of the flip-around array: Cs and Cf of four 62.5 fF units each
* Mid-rail switches are sized as in mdac_array. Narrower 0.2 um gates left x 6.5 mV off after the track phase at ss_cold.
.subckt side vin x vout load vcm phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db vdd vss
xboot vin bs bf phi1 phi1b vdd vss bootstrap_switch
xcs1 bs x cap_cmim w=6.4u l=6.4u m=1
xcs2 bs x cap_cmim w=6.4u l=6.4u m=1
xcs3 bs x cap_cmim w=6.4u l=6.4u m=1
xcs4 bs x cap_cmim w=6.4u l=6.4u m=1
xcf1 bf x cap_cmim w=6.4u l=6.4u m=1
xcf2 bf x cap_cmim w=6.4u l=6.4u m=1
xcf3 bf x cap_cmim w=6.4u l=6.4u m=1
xcf4 bf x cap_cmim w=6.4u l=6.4u m=1
xtop x vcm phi1e phi1eb vdd vss tgate wn=40u wp=48u plength=0.13u
xflip bf vout phi2d phi2db vdd vss tgate wn=12u wp=40u
xdac bs vcm phi2d phi2db vdd vss tgate wn=16u wp=48u
xrst vout vcm phi1 phi1b vdd vss tgate wn=4u wp=8u
xload vout load phi2 phi2b vdd vss tgate wn=8u wp=16u nlength=0.2u
xcload load vss cap_cmim w=12.9u l=12.9u m=1
.ends

xside_p vin_p x_p vout_p load_p vcm phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db vdd 0 side
xside_n vin_n x_n vout_n load_n vcm phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db vdd 0 side

xdut x_p x_n vout_p vout_n amp_en amp_enb phi1e phi1eb phi2 phi2b code3 code2 code1 code0 vcm vdd 0 ringamp_core

* trapped charge at its design value; wrdata also writes csf and csc, so a renamed node fails the bench
.ic v(xdut.cmc)={vcm} v(xdut.xcmfb_csf)={vcm} v(xdut.xcmfb_csc)={vcm} v(vcm)={vcm}

.control
set num_threads=1
option method=gear reltol=1e-5 maxord=2
save v(vin_p) v(vin_n) v(vout_p) v(vout_n) v(x_p) v(x_n) v(phi1e) v(clk) v(xdut.cmc) v(xdut.xcmfb_csf) v(xdut.xcmfb_csc)
tran 10p 341n 0 50p uic
linearize
wrdata core.dat v(vin_p) v(vin_n) v(vout_p) v(vout_n) v(x_p) v(x_n) v(phi1e) v(clk) v(xdut.cmc) v(xdut.xcmfb_csf) v(xdut.xcmfb_csc)
echo "core: waveforms written"
.endc
.end
