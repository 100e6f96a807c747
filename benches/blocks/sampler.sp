sampling network block bench
.include header.inc
.include cells.inc

.param fin={7/64*50e6} amp={0.3*10**(-0.5/20)}

* supplies, bootstraps on their own source for power
vdd vdd 0 {vdd}
vdd_bs vdd_bs 0 {vdd}
vhi hi 0 {vdd}

* references through 10 ohm with 20 pF
vrefp_src vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 10
crefp vrefp 0 20p
vcm_src vcm_src 0 {vcm}
rcm vcm_src vcm 10
ccm vcm 0 20p
vrefn_src vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 10
crefn vrefn 0 20p

* differential input, 7 cycles in 64 conversions, 50 ohm a side
* then, after the last recorded sample, one conversion past full scale at 0.95 and 0.25 V
.param vover=0.35
vover_w over_w 0 pwl(0 0 1312n 0 1313n 1)
bin_p vin_p_src 0 v = {vcm} + (1 - v(over_w)) * {amp} * sin(2 * pi * {fin} * time + pi / 9) + v(over_w) * {vover}
rin_p vin_p_src vin_p 50
bin_n vin_n_src 0 v = {vcm} - (1 - v(over_w)) * {amp} * sin(2 * pi * {fin} * time + pi / 9) - v(over_w) * {vover}
rin_n vin_n_src vin_n 50

* clock phases, 50 ps edges centred on the nominal times, through 50 ohm
vphi1 phi1_src 0 pulse(0 {vdd} 0.575n 50p 50p 9.75n 20n)
rphi1 phi1_src phi1 50
vphi1b phi1b_src 0 pulse({vdd} 0 0.575n 50p 50p 9.75n 20n)
rphi1b phi1b_src phi1b 50
vphi1e phi1e_src 0 pulse(0 {vdd} 0.575n 50p 50p 9.45n 20n)
rphi1e phi1e_src phi1e 50
vphi1eb phi1eb_src 0 pulse({vdd} 0 0.575n 50p 50p 9.45n 20n)
rphi1eb phi1eb_src phi1eb 50
vphi2 phi2_src 0 pulse(0 {vdd} 11.625n 50p 50p 8.4n 20n)
rphi2 phi2_src phi2 50
vphi2b phi2b_src 0 pulse({vdd} 0 11.625n 50p 50p 8.4n 20n)
rphi2b phi2b_src phi2b 50
vphi2d phi2d_src 0 pulse(0 {vdd} 11.625n 50p 50p 8.6n 20n)
rphi2d phi2d_src phi2d 50
vphi2db phi2db_src 0 pulse({vdd} 0 11.625n 50p 50p 8.6n 20n)
rphi2db phi2db_src phi2db 50

* sub-DAC selects cycle through D = +1, 0, -1
vsel_p sel_p_src 0 pulse(0 {vdd} 11.625n 50p 50p 8.6n 60n)
rsel_p sel_p_src sel_p 50
vsel_m sel_m_src 0 pulse(0 {vdd} 31.625n 50p 50p 8.6n 60n)
rsel_m sel_m_src sel_m 50
vsel_n sel_n_src 0 pulse(0 {vdd} 51.625n 50p 50p 8.6n 60n)
rsel_n sel_n_src sel_n 50

* sampling network
xbs_p vin_p s_p f_p phi1 phi1b vdd_bs 0 bootstrap_switch
xbs_n vin_n s_n f_n phi1 phi1b vdd_bs 0 bootstrap_switch
xmdac s_p f_p s_n f_n x_p x_n vout_p vout_n vrefp vcm vrefn sel_p sel_m sel_n
+ phi1 phi1b phi1e phi1eb phi2d phi2db vdd 0 mdac_array

* ringamp input, estimated
cx_p x_p 0 30f
cx_n x_n 0 30f

* next stage, 0.25 pF through a gate closed on phi2
xload_np vout_p phi2 load_p 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xload_pp vout_p phi2b load_p vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xcload_p load_p 0 cap_cmim w=12.8u l=12.8u m=1
xload_nn vout_n phi2 load_n 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xload_pn vout_n phi2b load_n vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xcload_n load_n 0 cap_cmim w=12.8u l=12.8u m=1

* Ron at 0.3, 0.6 and 0.9 V, 0.1 mA drawn from each switch
.param vlo=0.3 vmid=0.6 vhigh=0.9
vvin_lo vin_lo_src 0 {vlo}
rvin_lo vin_lo_src vin_lo 50
vr_lo r_lo 0 {vlo-0.1}
rs_lo s_lo r_lo 1k
rf_lo f_lo r_lo 1k
xbs_lo vin_lo s_lo f_lo phi1 phi1b vdd 0 bootstrap_switch
vvin_mid vin_mid_src 0 {vmid}
rvin_mid vin_mid_src vin_mid 50
vr_mid r_mid 0 {vmid-0.1}
rs_mid s_mid r_mid 1k
rf_mid f_mid r_mid 1k
xbs_mid vin_mid s_mid f_mid phi1 phi1b vdd 0 bootstrap_switch
vvin_hi vin_hi_src 0 {vhigh}
rvin_hi vin_hi_src vin_hi 50
vr_hi r_hi 0 {vhigh-0.1}
rs_hi s_hi r_hi 1k
rf_hi f_hi r_hi 1k
xbs_hi vin_hi s_hi f_hi phi1 phi1b vdd 0 bootstrap_switch

* Cs and Cf by the charge through vcm while the top plates hold it
vcal_cm cal_cm 0 {vcm}
vcal_s cal_s_src 0 pwl(0 {vrefn} 100n {vrefn} 100.05n {vrefp})
rcal_s cal_s_src cal_s_p 50
vcal_f cal_f_src 0 pwl(0 {vrefn} 300n {vrefn} 300.05n {vrefp})
rcal_f cal_f_src cal_f_p 50
rcal_sn cal_s_n vcm 50
rcal_fn cal_f_n vcm 50
xcal cal_s_p cal_f_p cal_s_n cal_f_n cal_x_p cal_x_n vcm vcm vrefp cal_cm vrefn 0 0 0
+ 0 hi hi 0 0 hi vdd 0 mdac_array
ccal_p cal_x_p 0 30f
ccal_n cal_x_n 0 30f

* feedback factor from a step on the Cf bottom plate with the top plates open
vbeta_f beta_f_src 0 pwl(0 {vcm} 100n {vcm} 100.05n {vcm+0.1})
rbeta_f beta_f_src beta_f_p 50
rbeta_s beta_s_p vcm 50
rbeta_sn beta_s_n vcm 50
rbeta_fn beta_f_n vcm 50
xbeta beta_s_p beta_f_p beta_s_n beta_f_n beta_x_p beta_x_n vcm vcm vrefp vcm vrefn 0 0 0
+ 0 hi 0 hi 0 hi vdd 0 mdac_array
cbeta_p beta_x_p 0 30f
cbeta_n beta_x_n 0 30f

* the deck starts in hold, with the bootstraps' boost capacitors charged; this start lets the
* operating point converge with the top plates floating
.nodeset v(xbs_p.gate)=0 v(xbs_p.boost_bot)=0 v(xbs_p.gate_p)={vdd} v(xbs_p.boost_top)={vdd}
.nodeset v(xbs_n.gate)=0 v(xbs_n.boost_bot)=0 v(xbs_n.gate_p)={vdd} v(xbs_n.boost_top)={vdd}
.nodeset v(xbs_lo.gate)=0 v(xbs_lo.boost_bot)=0 v(xbs_lo.gate_p)={vdd} v(xbs_lo.boost_top)={vdd}
.nodeset v(xbs_mid.gate)=0 v(xbs_mid.boost_bot)=0 v(xbs_mid.gate_p)={vdd} v(xbs_mid.boost_top)={vdd}
.nodeset v(xbs_hi.gate)=0 v(xbs_hi.boost_bot)=0 v(xbs_hi.gate_p)={vdd} v(xbs_hi.boost_top)={vdd}
.nodeset v(x_p)={vcm} v(x_n)={vcm} v(beta_x_p)={vcm} v(beta_x_n)={vcm}
.control
set num_threads=1
option method=gear reltol=1e-5
tran 100p 1341n

* Ron of every switch in the middle of the second track phase
let ron_min = 1e9
let ron_max = 0
foreach level lo mid hi
  foreach side s f
    let vsw = v(vin_$level) - v({$side}_$level)
    let isw = (v({$side}_$level) - v(r_$level)) / 1k
    let rsw = vsw / isw
    let probe = -1
    meas tran probe find rsw at=29.9n
    if probe < 0
      echo "sampler: Ron measurement failed at $level $side"
      quit 1
    end
    echo "ron_{$side}_{$level}_ohm = $&probe"
    if probe < ron_min
      let ron_min = probe
    end
    if probe > ron_max
      let ron_max = probe
    end
  end
end
echo "ron_min_ohm = $&ron_min"
echo "ron_max_ohm = $&ron_max"

* largest voltage between any two of the four terminals (drain, gate, source, body) of any
* bootstrap MOS, over the whole run of all five instances, the conversion past full scale
* included; and the largest forward bias of any junction of the cell.
* Terminals (d g s b): Ms, Mf  vi g so|fo bb    Min  vi g bb bb    Mchg bt g sup bt
*   Mbot bb p1b 0 0    Mtop g gp bt bt    Mgpu gp p1 sup sup    Mgp1 gp p1 bb bb
*   Mgp2 gp g bb bb    Mgd g gp bb bb     Mgp3 gp p1b bb sup   (bb, boost_bot, is the isolated p-well)
* Junctions, forward bias: isolated well to the n+ nodes in it (bb - vi, so, fo, g, gp), well to
* n-isolation (bb - vdd), n-isolation to substrate (0 - vdd); Mbot's drain to substrate (0 - bb);
* p+ nodes to the n-well bt of Mchg and Mtop (vdd - bt, g - bt) and bt to substrate (0 - bt);
* the p+ nodes of Mgpu and Mgp3 to their n-well at vdd (gp - vdd, bb - vdd).
let vmax = 0
let gate_peak = 0
let well_fwd = -10
let junction_fwd = -10
set vmax_where = none
set fwd_where = none
foreach inst p n lo mid hi
  let g = v(xbs_{$inst}.gate)
  let bt = v(xbs_{$inst}.boost_top)
  let bb = v(xbs_{$inst}.boost_bot)
  let gp = v(xbs_{$inst}.gate_p)
  let vi = v(vin_{$inst})
  let so = v(s_{$inst})
  let fo = v(f_{$inst})
  let sup = v(vdd)
  let p1 = v(phi1)
  let p1b = v(phi1b)
  foreach pair vi-g vi-so vi-bb g-so g-bb so-bb vi-fo g-fo fo-bb bt-g bt-sup g-sup bb-p1b bb p1b g-gp gp-bt gp-p1 gp-sup p1-sup gp-bb p1-bb gp-p1b p1b-sup bb-sup
    let stress = vecmax(abs($pair))
    if stress > vmax
      let vmax = stress
      set vmax_where = "$inst $pair"
    end
  end
  foreach junction bb-vi bb-so bb-fo bb-g bb-gp bb-sup -sup
    let fwd = vecmax($junction)
    if fwd > well_fwd
      let well_fwd = fwd
    end
    if fwd > junction_fwd
      let junction_fwd = fwd
      set fwd_where = "$inst $junction"
    end
  end
  foreach junction -bb sup-bt g-bt -bt gp-sup
    let fwd = vecmax($junction)
    if fwd > junction_fwd
      let junction_fwd = fwd
      set fwd_where = "$inst $junction"
    end
  end
  let peak = vecmax(g)
  let gate_peak = (gate_peak + peak + abs(gate_peak - peak)) / 2
end
echo "vmax_terminal_v = $&vmax"
echo "sampler: largest terminal voltage at $vmax_where"
echo "well_fwd_v = $&well_fwd"
echo "junction_fwd_v = $&junction_fwd"
echo "sampler: largest forward bias at $fwd_where"
echo "gate_peak_v = $&gate_peak"

* Cs and Cf from the charge delivered by vcm
let qcal = integ(i(vcal_cm))
meas tran q0 find qcal at=90n
meas tran q1 find qcal at=290n
meas tran q2 find qcal at=490n
meas tran vs0 find v(cal_s_p) at=90n
meas tran vs1 find v(cal_s_p) at=290n
meas tran vf0 find v(cal_f_p) at=290n
meas tran vf1 find v(cal_f_p) at=490n
let cs_ff = 1e15 * abs(q1 - q0) / (vs1 - vs0)
let cf_ff = 1e15 * abs(q2 - q1) / (vf1 - vf0)
echo "cs_ff = $&cs_ff"
echo "cf_ff = $&cf_ff"

* feedback factor with the estimated ringamp input
meas tran bx0 find v(beta_x_p) at=90n
meas tran bx1 find v(beta_x_p) at=150n
meas tran bf0 find v(beta_f_p) at=90n
meas tran bf1 find v(beta_f_p) at=150n
let beta = (bx1 - bx0) / (bf1 - bf0)
echo "beta = $&beta"

* charge held on Cs + Cf, sampled 0.25 ns after the top plates open
let cs = cs_ff * 1e-15
let cf = cf_ff * 1e-15
let qheld = cs * (v(s_p) - v(x_p)) + cf * (v(f_p) - v(x_p)) - cs * (v(s_n) - v(x_n)) - cf * (v(f_n) - v(x_n))
let nsamp = 64
let samples = vector(64)
let k = 0
while k < nsamp
  let tk = 50.35n + k * 20n
  let qk = 1e9
  meas tran qk find qheld at=$&tk
  if qk > 1e8
    echo "sampler: charge measurement failed at sample $&k"
    quit 1
  end
  let samples[k] = qk
  let k = k + 1
end

* distortion from a DFT at the bins of harmonics 2 to 9
let index = vector(64)
let samples = samples - mean(samples)
let phase = 2 * pi * 7 * index / 64
let fund = mean(samples * cos(phase))^2 + mean(samples * sin(phase))^2
let harm = 0
foreach bin 14 21 28 29 22 15 8 1
  let phase = 2 * pi * $bin * index / 64
  let harm = harm + mean(samples * cos(phase))^2 + mean(samples * sin(phase))^2
end
let sampler_thd = 10 * log10(harm / fund)
echo "sampler_thd_dbc = $&sampler_thd"

* bootstrap supply power over 64 conversions
meas tran ibs avg i(vdd_bs) from=40n to=1320n
let bootstrap_uw = -1e6 * ibs * v(vdd)[0]
echo "bootstrap_uw = $&bootstrap_uw"
.endc
.end
