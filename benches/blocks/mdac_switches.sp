mdac_array switch resistances, settling of the mid-rail switches, and the array's parasitics
.include header.inc
.include cells.inc

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vhi hi 0 {vdd}

*** 1. resistances at 10 uA, operating point

* top plate, output reset and vcm sub-DAC gates closed
xa ia_s_p ia_f_p ia_s_n ia_f_n xa_p xa_n va_p va_n vrefp vcm vrefn 0 hi 0 hi 0 hi 0 0 hi vdd vss mdac_array
ia_x 0 xa_p 10u
ia_v 0 va_p 10u
ia_s 0 ia_s_p 10u
ra_f ia_f_p 0 1g
ra_fn ia_f_n 0 1g
ra_sn ia_s_n 0 1g

* sel_p: in_s_p to vrefp, in_s_n to vrefn
xb ib_s_p ib_f_p ib_s_n ib_f_n xb_p xb_n vb_p vb_n vrefp vcm vrefn hi 0 0 0 hi 0 hi 0 hi vdd vss mdac_array
ib_sp vrefp ib_s_p 10u
ib_sn 0 ib_s_n 10u
rb_x xb_p 0 1g
rb_xn xb_n 0 1g
rb_v vb_p 0 1g
rb_vn vb_n 0 1g

* flip gates closed with vout held at the ends and the middle of its range
xc ic_f_p_s ic_f_p ic_s_n ic_f_n xc_p xc_n vc_p vc_n vrefp vcm vrefn 0 0 0 0 hi 0 hi hi 0 vdd vss mdac_array
vc_p vc_p 0 0.3
vc_n vc_n 0 0.9
ic_p 0 ic_f_p 10u
ic_n 0 ic_f_n 10u
rc_s ic_f_p_s 0 1g
rc_sn ic_s_n 0 1g
rc_x xc_p 0 1g
rc_xn xc_n 0 1g
xd id_s_p id_f_p id_s_n id_f_n xd_p xd_n vd_p vd_n vrefp vcm vrefn 0 0 0 0 hi 0 hi hi 0 vdd vss mdac_array
vd_p vd_p 0 {vcm}
id_p 0 id_f_p 10u
rd_s id_s_p 0 1g
rd_sn id_s_n 0 1g
rd_fn id_f_n 0 1g
rd_x xd_p 0 1g
rd_xn xd_n 0 1g
rd_vn vd_n 0 1g

*** 2. settling of each mid-rail switch in its own phase, with the phase lengths of ss_cold
* (phase_gen at ss_cold: phi1e high 1.78 to 10.40 ns, phi1 rising 0.3 ns after it;
* amplify about 7.2 ns from phi2d rising). Gates switch in 0.1 ns from ideal sources.
.param t1e=1.78n t1=2.08n t1ef=10.40n t2=20n tamp=7.2n
vt_p1e t_p1e 0 pwl(0 0 {t1e} 0 {t1e+0.1n} {vdd} {t1ef-0.05n} {vdd} {t1ef+0.05n} 0)
vt_p1eb t_p1eb 0 pwl(0 {vdd} {t1e} {vdd} {t1e+0.1n} 0 {t1ef-0.05n} 0 {t1ef+0.05n} {vdd})
vt_p1 t_p1 0 pwl(0 0 {t1} 0 {t1+0.1n} {vdd})
vt_p1b t_p1b 0 pwl(0 {vdd} {t1} {vdd} {t1+0.1n} 0)
vt_p2 t_p2 0 pwl(0 0 {t2} 0 {t2+0.1n} {vdd})
vt_p2b t_p2b 0 pwl(0 {vdd} {t2} {vdd} {t2+0.1n} 0)
vt_p2s t_p2s 0 pwl(0 0 {t2} 0 {t2+0.1n} {vdd})

* track: the top plates start at 0.53 V (the ringamp's trip point at ss_cold) with the bottom
* plates at one extreme; when phi1 closes, the bottom plates jump to the other extreme through
* 65 ohm (the 50 ohm source and the bootstrap switch). The top plates must be back at vcm
* within 0.1 mV when phi1e falls. Two instances take the two directions of the jump.
vtu_p tu_in_p 0 pwl(0 0.3 {t1} 0.3 {t1+0.1n} 0.95)
vtu_n tu_in_n 0 pwl(0 0.9 {t1} 0.9 {t1+0.1n} 0.25)
rtu_sp tu_in_p tu_s_p 65
rtu_fp tu_in_p tu_f_p 65
rtu_sn tu_in_n tu_s_n 65
rtu_fn tu_in_n tu_f_n 65
xtu tu_s_p tu_f_p tu_s_n tu_f_n tu_x_p tu_x_n tu_v_p tu_v_n vrefp vcm vrefn 0 0 0
+ t_p1 t_p1b t_p1e t_p1eb 0 hi vdd vss mdac_array
vtd_p td_in_p 0 pwl(0 0.9 {t1} 0.9 {t1+0.1n} 0.25)
vtd_n td_in_n 0 pwl(0 0.3 {t1} 0.3 {t1+0.1n} 0.95)
rtd_sp td_in_p td_s_p 65
rtd_fp td_in_p td_f_p 65
rtd_sn td_in_n td_s_n 65
rtd_fn td_in_n td_f_n 65
xtd td_s_p td_f_p td_s_n td_f_n td_x_p td_x_n td_v_p td_v_n vrefp vcm vrefn 0 0 0
+ t_p1 t_p1b t_p1e t_p1eb 0 hi vdd vss mdac_array
* 1 Gohm keeps the operating point regular; it adds nothing within the 60 ns run
rtu_xp tu_x_p vcm 1g
rtu_xn tu_x_n vcm 1g
rtd_xp td_x_p vcm 1g
rtd_xn td_x_n vcm 1g
.ic v(tu_x_p)=0.53 v(tu_x_n)=0.53 v(td_x_p)=0.53 v(td_x_n)=0.53
.ic v(tu_v_p)=0.95 v(tu_v_n)=0.25 v(td_v_p)=0.25 v(td_v_n)=0.95

* amplify: the top plates are held at vcm (the loop's virtual ground), the bottom plates start
* at the sampled extremes, and when phi2d closes, Cf flips onto vout (held at 0.6 and 0.65 V)
* and Cs goes to vcm through the sub-DAC (sel_m, on a source of its own so that its load is
* measured apart). Both must settle within 0.1 mV in 7.2 ns.
vau_x au_x 0 {vcm}
vau_vp au_v_p 0 0.6
vau_vn au_v_n 0 0.65
xau au_s_p au_f_p au_s_n au_f_n au_x au_x au_v_p au_v_n vrefp vcm vrefn 0 t_p2s 0
+ 0 hi 0 hi t_p2 t_p2b vdd vss mdac_array
vad_x ad_x 0 {vcm}
vad_vp ad_v_p 0 0.6
vad_vn ad_v_n 0 0.65
xad ad_s_p ad_f_p ad_s_n ad_f_n ad_x ad_x ad_v_p ad_v_n vrefp vcm vrefn 0 t_p2s 0
+ 0 hi 0 hi t_p2 t_p2b vdd vss mdac_array
rau_sp au_s_p vcm 1g
rau_fp au_f_p vcm 1g
rau_sn au_s_n vcm 1g
rau_fn au_f_n vcm 1g
rad_sp ad_s_p vcm 1g
rad_fp ad_f_p vcm 1g
rad_sn ad_s_n vcm 1g
rad_fn ad_f_n vcm 1g
.ic v(au_s_p)=0.95 v(au_f_p)=0.95 v(au_s_n)=0.25 v(au_f_n)=0.25
.ic v(ad_s_p)=0.25 v(ad_f_p)=0.25 v(ad_s_n)=0.95 v(ad_f_n)=0.95

* output reset in track: vout from a full-scale residue back to vcm, on 0.1 pF (the ringamp's
* output devices and sense capacitors, an estimate)
xrs rs_s_p rs_f_p rs_s_n rs_f_n rs_x_p rs_x_n rs_v_p rs_v_n vrefp vcm vrefn 0 0 0
+ t_p1 t_p1b 0 hi 0 hi vdd vss mdac_array
crs_p rs_v_p 0 0.1p
crs_n rs_v_n 0 0.1p
rrs_sp rs_s_p vcm 1k
rrs_fp rs_f_p vcm 1k
rrs_sn rs_s_n vcm 1k
rrs_fn rs_f_n vcm 1k
.ic v(rs_v_p)=0.95 v(rs_v_n)=0.25
rrs_xp rs_x_p vcm 1g
rrs_xn rs_x_n vcm 1g

*** 3. parasitic capacitance of the array at x and at vout, in amplify (top plates open, flip
* and sub-DAC vcm switches closed), from the charge of a 10 mV step; Cs and Cf calibrated on
* the same instance by steps on their bottom plates with the flip and sub-DAC switches open
vcx_x cx_x 0 pwl(0 {vcm} 30n {vcm} 30.1n {vcm+0.01})
vcx_v cx_v 0 pwl(0 {vcm} 50n {vcm} 50.1n {vcm+0.01})
xcx cx_s cx_f cx_sn cx_fn cx_x cx_xn cx_v cx_vn vrefp vcm vrefn 0 hi 0
+ 0 hi 0 hi hi 0 vdd vss mdac_array
vcx_xn cx_xn 0 {vcm}
vcx_vn cx_vn 0 {vcm}
* Cs and Cf: bottom plates driven, top plate held by its own source
vcc_x cc_x 0 {vcm}
vcc_s cc_s 0 pwl(0 {vcm} 30n {vcm} 30.1n {vcm+0.01})
vcc_f cc_f 0 pwl(0 {vcm} 50n {vcm} 50.1n {vcm+0.01})
xcc cc_s cc_f cc_sn cc_fn cc_x cc_xn cc_vp cc_vn vrefp vcm vrefn 0 0 0
+ 0 hi 0 hi 0 hi vdd vss mdac_array
vcc_xn cc_xn 0 {vcm}
rcc_sn cc_sn vcm 1k
rcc_fn cc_fn vcm 1k
rcc_vp cc_vp vcm 1k
rcc_vn cc_vn vcm 1k

.control
set num_threads=1
op
let r_top = (v(xa_p) - v(vcm)) / 10u
let r_reset = (v(va_p) - v(vcm)) / 10u
let r_vcm = (v(ia_s_p) - v(vcm)) / 10u
let r_vrefp = (v(ib_s_p) - v(vrefp)) / 10u
let r_vrefn = (v(ib_s_n) - v(vrefn)) / 10u
let r_flip_low = (v(ic_f_p) - v(vc_p)) / 10u
let r_flip_high = (v(ic_f_n) - v(vc_n)) / 10u
let r_flip_mid = (v(id_f_p) - v(vd_p)) / 10u
echo "top_switch_ohm = $&r_top"
echo "reset_switch_ohm = $&r_reset"
echo "vcm_dac_switch_ohm = $&r_vcm"
echo "vrefp_switch_ohm = $&r_vrefp"
echo "vrefn_switch_ohm = $&r_vrefn"
echo "flip_switch_low_ohm = $&r_flip_low"
echo "flip_switch_mid_ohm = $&r_flip_mid"
echo "flip_switch_high_ohm = $&r_flip_high"

* slowest sub-DAC settling against a 0.25 pF Cs
let r_dac = (r_vrefp + r_vrefn + abs(r_vrefp - r_vrefn)) / 2
let r_dac = (r_dac + r_vcm + abs(r_dac - r_vcm)) / 2
let subdac_rc_ps = r_dac * 0.25p * 1e12
echo "subdac_rc_ps = $&subdac_rc_ps"

option method=gear reltol=1e-5 vntol=1e-7
tran 5p 60n 0 20p
let t1 = 2.08n
let t1ef = 10.40n
let t2 = 20n
let tamp = 7.2n

* top plates: distance from vcm just before phi1e falls, worst of both instances and sides
let tsample = t1ef - 0.05n
let top_err = 0
foreach node tu_x_p tu_x_n td_x_p td_x_n
  let e = 1
  meas tran e find v($node) at=$&tsample
  let e = abs(e - 0.6)
  let top_err = (top_err + e + abs(top_err - e)) / 2
end
let top_settle_uv = 1e6 * top_err
echo "top_settle_uv = $&top_settle_uv"

* flip and sub-DAC vcm switches: distance from their targets 7.2 ns after phi2d rises
let tend = t2 + 0.05n + tamp
let flip_err = 0
let dac_err = 0
foreach inst au ad
  meas tran ef1 find v({$inst}_f_p) at=$&tend
  meas tran ef2 find v({$inst}_f_n) at=$&tend
  meas tran es1 find v({$inst}_s_p) at=$&tend
  meas tran es2 find v({$inst}_s_n) at=$&tend
  let e = abs(ef1 - 0.6)
  let flip_err = (flip_err + e + abs(flip_err - e)) / 2
  let e = abs(ef2 - 0.65)
  let flip_err = (flip_err + e + abs(flip_err - e)) / 2
  let e = abs(es1 - 0.6)
  let dac_err = (dac_err + e + abs(dac_err - e)) / 2
  let e = abs(es2 - 0.6)
  let dac_err = (dac_err + e + abs(dac_err - e)) / 2
end
let flip_settle_uv = 1e6 * flip_err
let subdac_vcm_settle_uv = 1e6 * dac_err
echo "flip_settle_uv = $&flip_settle_uv"
echo "subdac_vcm_settle_uv = $&subdac_vcm_settle_uv"

* time for each to come within 0.1 mV of its target (from phi1 rising for the top plates,
* from phi2d rising for the others)
meas tran top_in when v(tu_x_p)=0.6001 fall=last to=$&tsample
meas tran top_in2 when v(td_x_p)=0.5999 rise=last to=$&tsample
let top_ns = 1e9 * ((top_in + top_in2 + abs(top_in - top_in2)) / 2 - t1)
echo "top_settle_ns = $&top_ns"
meas tran flip_in when v(au_f_p)=0.6001 fall=last to=$&tend
meas tran flip_in2 when v(ad_f_p)=0.5999 rise=last to=$&tend
let flip_ns = 1e9 * ((flip_in + flip_in2 + abs(flip_in - flip_in2)) / 2 - t2)
echo "flip_settle_ns = $&flip_ns"
meas tran dac_in when v(au_s_p)=0.6001 fall=last to=$&tend
meas tran dac_in2 when v(ad_s_p)=0.5999 rise=last to=$&tend
let dac_ns = 1e9 * ((dac_in + dac_in2 + abs(dac_in - dac_in2)) / 2 - t2)
echo "subdac_vcm_settle_ns = $&dac_ns"

* output reset: distance from vcm when phi1e falls
meas tran er1 find v(rs_v_p) at=$&tsample
meas tran er2 find v(rs_v_n) at=$&tsample
let e1 = abs(er1 - 0.6)
let e2 = abs(er2 - 0.6)
let reset_settle_uv = 1e6 * (e1 + e2 + abs(e1 - e2)) / 2
echo "reset_settle_uv = $&reset_settle_uv"

* loads on the phase lines: charge drawn by one array over the rising edge of phi1e and phi2d
* (two arrays on each source), of phi1eb and phi2db falling, and of sel_m rising, as a capacitance
let q1e = integ(-i(vt_p1e))
let q1eb = integ(i(vt_p1eb))
let q2d = integ(-i(vt_p2))
let q2db = integ(i(vt_p2b))
let q2s = integ(-i(vt_p2s))
meas tran a0 find q1e at=1.7n
meas tran a1 find q1e at=2.0n
meas tran b0 find q1eb at=1.7n
meas tran b1 find q1eb at=2.0n
meas tran c0 find q2d at=19.9n
meas tran c1 find q2d at=20.4n
meas tran d0 find q2db at=19.9n
meas tran d1 find q2db at=20.4n
meas tran e0 find q2s at=19.9n
meas tran e1 find q2s at=20.4n
let phi1e_load_ff = 1e15 * (a1 - a0) / 2 / v(vdd)[0]
let phi1eb_load_ff = 1e15 * (b1 - b0) / 2 / v(vdd)[0]
let phi2d_load_ff = 1e15 * (c1 - c0) / 2 / v(vdd)[0]
let phi2db_load_ff = 1e15 * (d1 - d0) / 2 / v(vdd)[0]
let sel_m_load_ff = 1e15 * (e1 - e0) / 2 / v(vdd)[0]
echo "phi1e_load_ff = $&phi1e_load_ff"
echo "phi1eb_load_ff = $&phi1eb_load_ff"
echo "phi2d_load_ff = $&phi2d_load_ff"
echo "phi2db_load_ff = $&phi2db_load_ff"
echo "sel_m_load_ff = $&sel_m_load_ff"

* parasitics: charge from the sources of 10 mV steps
let qx = integ(-i(vcx_x))
let qv = integ(-i(vcx_v))
let qs = integ(i(vcc_x))
let qf = integ(i(vcc_x))
meas tran qx0 find qx at=29n
meas tran qx1 find qx at=45n
meas tran qv0 find qv at=49n
meas tran qv1 find qv at=59n
meas tran qs0 find qs at=29n
meas tran qs1 find qs at=45n
meas tran qf0 find qf at=49n
meas tran qf1 find qf at=59n
let cx_total = abs(qx1 - qx0) / 0.01
let cvout_total = abs(qv1 - qv0) / 0.01
let cs_meas = abs(qs1 - qs0) / 0.01
let cf_meas = abs(qf1 - qf0) / 0.01
let cp_x_ff = 1e15 * (cx_total - cs_meas - cf_meas)
let cp_vout_ff = 1e15 * (cvout_total - cf_meas)
let cs_ff = 1e15 * cs_meas
let cf_ff = 1e15 * cf_meas
echo "cs_ff = $&cs_ff"
echo "cf_ff = $&cf_ff"
let cx_total_ff = 1e15 * cx_total
let cvout_total_ff = 1e15 * cvout_total
echo "cx_total_ff = $&cx_total_ff"
echo "cvout_total_ff = $&cvout_total_ff"
echo "cp_x_ff = $&cp_x_ff"
echo "cp_vout_ff = $&cp_vout_ff"
.endc
.end
