mdac_array switch resistances
.include header.inc
.include cells.inc

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vhi hi 0 {vdd}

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
.endc
.end
