phase_gen edges, orders and power
.include header.inc
.include cells.inc

* supply and a 50 % clock through 50 ohm, rising at 1 ns
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk_s 0 pulse(0 {vdd} 975p 50p 50p 9.95n 20n)
rclk clk_s clk 50

x1 clk phi1 phi1b phi1e phi1eb clk_cmp phi2 phi2b phi2d phi2db amp_en amp_enb vdd vss phase_gen

* start in amplify, because the loops through the driven phases stall the operating point
.nodeset v(phi1)=0 v(phi1b)={vdd} v(phi1e)=0 v(phi1eb)={vdd} v(clk_cmp)=0
+ v(phi2)={vdd} v(phi2b)=0 v(phi2d)={vdd} v(phi2db)=0 v(amp_en)={vdd} v(amp_enb)=0

* loads of the array, ringamp and sub-ADC
cphi1 phi1 0 0.3p
cphi1b phi1b 0 0.3p
cphi1e phi1e 0 0.1p
cphi1eb phi1eb 0 0.1p
cclk_cmp clk_cmp 0 0.05p
cphi2 phi2 0 0.1p
cphi2b phi2b 0 0.1p
cphi2d phi2d 0 0.1p
cphi2db phi2db 0 0.1p
camp_en amp_en 0 0.1p
camp_enb amp_enb 0 0.1p

.options method=gear reltol=1e-4
.control
set num_threads=1
save clk phi1 phi1b phi1e phi1eb clk_cmp phi2 phi2b phi2d phi2db amp_en amp_enb vdd i(vdd)
tran 10p 81n

* third and fourth cycles, after start-up
let half = mean(v(vdd)) / 2
let t0 = 41n
let t1 = 61n
let missing = 0
let failures = 0

* edge times from the clock's rising edge
let phi1_rise = -1
meas tran phi1_rise when v(phi1)=$&half rise=1 td=$&t0
if phi1_rise < t0 | phi1_rise > t1
  let missing = missing + 1
end
let phi1_rise_ns = (phi1_rise - t0) * 1e9
let phi1_fall = -1
meas tran phi1_fall when v(phi1)=$&half fall=1 td=$&t0
if phi1_fall < t0 | phi1_fall > t1
  let missing = missing + 1
end
let phi1_fall_ns = (phi1_fall - t0) * 1e9
let phi1b_rise = -1
meas tran phi1b_rise when v(phi1b)=$&half rise=1 td=$&t0
if phi1b_rise < t0 | phi1b_rise > t1
  let missing = missing + 1
end
let phi1b_rise_ns = (phi1b_rise - t0) * 1e9
let phi1b_fall = -1
meas tran phi1b_fall when v(phi1b)=$&half fall=1 td=$&t0
if phi1b_fall < t0 | phi1b_fall > t1
  let missing = missing + 1
end
let phi1b_fall_ns = (phi1b_fall - t0) * 1e9
let phi1e_rise = -1
meas tran phi1e_rise when v(phi1e)=$&half rise=1 td=$&t0
if phi1e_rise < t0 | phi1e_rise > t1
  let missing = missing + 1
end
let phi1e_rise_ns = (phi1e_rise - t0) * 1e9
let phi1e_fall = -1
meas tran phi1e_fall when v(phi1e)=$&half fall=1 td=$&t0
if phi1e_fall < t0 | phi1e_fall > t1
  let missing = missing + 1
end
let phi1e_fall_ns = (phi1e_fall - t0) * 1e9
let phi1eb_rise = -1
meas tran phi1eb_rise when v(phi1eb)=$&half rise=1 td=$&t0
if phi1eb_rise < t0 | phi1eb_rise > t1
  let missing = missing + 1
end
let phi1eb_rise_ns = (phi1eb_rise - t0) * 1e9
let phi1eb_fall = -1
meas tran phi1eb_fall when v(phi1eb)=$&half fall=1 td=$&t0
if phi1eb_fall < t0 | phi1eb_fall > t1
  let missing = missing + 1
end
let phi1eb_fall_ns = (phi1eb_fall - t0) * 1e9
let clk_cmp_rise = -1
meas tran clk_cmp_rise when v(clk_cmp)=$&half rise=1 td=$&t0
if clk_cmp_rise < t0 | clk_cmp_rise > t1
  let missing = missing + 1
end
let clk_cmp_rise_ns = (clk_cmp_rise - t0) * 1e9
let clk_cmp_fall = -1
meas tran clk_cmp_fall when v(clk_cmp)=$&half fall=1 td=$&t0
if clk_cmp_fall < t0 | clk_cmp_fall > t1
  let missing = missing + 1
end
let clk_cmp_fall_ns = (clk_cmp_fall - t0) * 1e9
let phi2_rise = -1
meas tran phi2_rise when v(phi2)=$&half rise=1 td=$&t0
if phi2_rise < t0 | phi2_rise > t1
  let missing = missing + 1
end
let phi2_rise_ns = (phi2_rise - t0) * 1e9
let phi2_fall = -1
meas tran phi2_fall when v(phi2)=$&half fall=1 td=$&t0
if phi2_fall < t0 | phi2_fall > t1
  let missing = missing + 1
end
let phi2_fall_ns = (phi2_fall - t0) * 1e9
let phi2b_rise = -1
meas tran phi2b_rise when v(phi2b)=$&half rise=1 td=$&t0
if phi2b_rise < t0 | phi2b_rise > t1
  let missing = missing + 1
end
let phi2b_rise_ns = (phi2b_rise - t0) * 1e9
let phi2b_fall = -1
meas tran phi2b_fall when v(phi2b)=$&half fall=1 td=$&t0
if phi2b_fall < t0 | phi2b_fall > t1
  let missing = missing + 1
end
let phi2b_fall_ns = (phi2b_fall - t0) * 1e9
let phi2d_rise = -1
meas tran phi2d_rise when v(phi2d)=$&half rise=1 td=$&t0
if phi2d_rise < t0 | phi2d_rise > t1
  let missing = missing + 1
end
let phi2d_rise_ns = (phi2d_rise - t0) * 1e9
let phi2d_fall = -1
meas tran phi2d_fall when v(phi2d)=$&half fall=1 td=$&t0
if phi2d_fall < t0 | phi2d_fall > t1
  let missing = missing + 1
end
let phi2d_fall_ns = (phi2d_fall - t0) * 1e9
let phi2db_rise = -1
meas tran phi2db_rise when v(phi2db)=$&half rise=1 td=$&t0
if phi2db_rise < t0 | phi2db_rise > t1
  let missing = missing + 1
end
let phi2db_rise_ns = (phi2db_rise - t0) * 1e9
let phi2db_fall = -1
meas tran phi2db_fall when v(phi2db)=$&half fall=1 td=$&t0
if phi2db_fall < t0 | phi2db_fall > t1
  let missing = missing + 1
end
let phi2db_fall_ns = (phi2db_fall - t0) * 1e9
let amp_en_rise = -1
meas tran amp_en_rise when v(amp_en)=$&half rise=1 td=$&t0
if amp_en_rise < t0 | amp_en_rise > t1
  let missing = missing + 1
end
let amp_en_rise_ns = (amp_en_rise - t0) * 1e9
let amp_en_fall = -1
meas tran amp_en_fall when v(amp_en)=$&half fall=1 td=$&t0
if amp_en_fall < t0 | amp_en_fall > t1
  let missing = missing + 1
end
let amp_en_fall_ns = (amp_en_fall - t0) * 1e9
let amp_enb_rise = -1
meas tran amp_enb_rise when v(amp_enb)=$&half rise=1 td=$&t0
if amp_enb_rise < t0 | amp_enb_rise > t1
  let missing = missing + 1
end
let amp_enb_rise_ns = (amp_enb_rise - t0) * 1e9
let amp_enb_fall = -1
meas tran amp_enb_fall when v(amp_enb)=$&half fall=1 td=$&t0
if amp_enb_fall < t0 | amp_enb_fall > t1
  let missing = missing + 1
end
let amp_enb_fall_ns = (amp_enb_fall - t0) * 1e9

* orders and margins, in ns
let amp_en_after_phi2 = amp_en_fall - phi2_fall
if amp_en_after_phi2 < 0
  let failures = failures + 1
  echo "order failed: amp_en_fall - phi2_fall below 0"
end
let amp_en_after_phi2_ns = amp_en_after_phi2 * 1e9
let phi2d_after_amp_en = phi2d_fall - amp_en_fall
if phi2d_after_amp_en < 0
  let failures = failures + 1
  echo "order failed: phi2d_fall - amp_en_fall below 0"
end
let phi2d_after_amp_en_ns = phi2d_after_amp_en * 1e9
let phi1_after_phi2d = phi1_rise - phi2d_fall
if phi1_after_phi2d < 2e-10
  let failures = failures + 1
  echo "order failed: phi1_rise - phi2d_fall below 2e-10"
end
let phi1_after_phi2d_ns = phi1_after_phi2d * 1e9
let phi1e_after_phi2d = phi1e_rise - phi2d_fall
if phi1e_after_phi2d < 2e-10
  let failures = failures + 1
  echo "order failed: phi1e_rise - phi2d_fall below 2e-10"
end
let phi1e_after_phi2d_ns = phi1e_after_phi2d * 1e9
let phi1_after_phi1e = phi1_fall - phi1e_fall
if phi1_after_phi1e < 0
  let failures = failures + 1
  echo "order failed: phi1_fall - phi1e_fall below 0"
end
let phi1_after_phi1e_ns = phi1_after_phi1e * 1e9
let clk_cmp_after_phi1e = clk_cmp_rise - phi1e_fall
if clk_cmp_after_phi1e < 1.5e-10
  let failures = failures + 1
  echo "order failed: clk_cmp_rise - phi1e_fall below 1.5e-10"
end
let clk_cmp_after_phi1e_ns = clk_cmp_after_phi1e * 1e9
let phi2_after_clk_cmp = phi2_rise - clk_cmp_fall
if phi2_after_clk_cmp < 0
  let failures = failures + 1
  echo "order failed: phi2_rise - clk_cmp_fall below 0"
end
let phi2_after_clk_cmp_ns = phi2_after_clk_cmp * 1e9
let phi2d_after_clk_cmp = phi2d_rise - clk_cmp_fall
if phi2d_after_clk_cmp < 0
  let failures = failures + 1
  echo "order failed: phi2d_rise - clk_cmp_fall below 0"
end
let phi2d_after_clk_cmp_ns = phi2d_after_clk_cmp * 1e9
let amp_en_after_phi2d = amp_en_rise - phi2d_rise
if amp_en_after_phi2d < 0
  let failures = failures + 1
  echo "order failed: amp_en_rise - phi2d_rise below 0"
end
let amp_en_after_phi2d_ns = amp_en_after_phi2d * 1e9
let phi2_after_phi1 = phi2_rise - phi1_fall
if phi2_after_phi1 < 2e-10
  let failures = failures + 1
  echo "order failed: phi2_rise - phi1_fall below 2e-10"
end
let phi2_after_phi1_ns = phi2_after_phi1 * 1e9
let phi2d_after_phi1 = phi2d_rise - phi1_fall
if phi2d_after_phi1 < 2e-10
  let failures = failures + 1
  echo "order failed: phi2d_rise - phi1_fall below 2e-10"
end
let phi2d_after_phi1_ns = phi2d_after_phi1 * 1e9
let amp_en_after_phi1 = amp_en_rise - phi1_fall
if amp_en_after_phi1 < 2e-10
  let failures = failures + 1
  echo "order failed: amp_en_rise - phi1_fall below 2e-10"
end
let amp_en_after_phi1_ns = amp_en_after_phi1 * 1e9

* skew of each complement against its phase
let phi1_skew_ps = 1e12 * max(abs(phi1_rise - phi1b_fall), abs(phi1_fall - phi1b_rise))
let phi1e_skew_ps = 1e12 * max(abs(phi1e_rise - phi1eb_fall), abs(phi1e_fall - phi1eb_rise))
let phi2_skew_ps = 1e12 * max(abs(phi2_rise - phi2b_fall), abs(phi2_fall - phi2b_rise))
let phi2d_skew_ps = 1e12 * max(abs(phi2d_rise - phi2db_fall), abs(phi2d_fall - phi2db_rise))
let amp_en_skew_ps = 1e12 * max(abs(amp_en_rise - amp_enb_fall), abs(amp_en_fall - amp_enb_rise))

* amplify window, sampling edge and comparator pulse
let phi2_next = -1
meas tran phi2_next when v(phi2)=$&half fall=1 td=$&t1
let level_high = 1.8 * half
let level_low = 0.2 * half
let phi1e_edge = -1
meas tran phi1e_edge trig v(phi1e) val=$&level_high fall=1 td=$&t0 targ v(phi1e) val=$&level_low fall=1 td=$&t0
if phi2_next < t1 | phi1e_edge < 0
  let missing = missing + 1
end
let amplify_ns = (phi2_next - amp_en_rise) * 1e9
let phi1e_fall_time_ps = phi1e_edge * 1e12
let clk_cmp_width_ns = (clk_cmp_fall - clk_cmp_rise) * 1e9

* supply power over one period
let supply = -1
meas tran supply avg i(vdd) from=$&t0 to=$&t1
let power_mw = -supply * mean(v(vdd)) * 1e3

if missing > 0
  let failures = failures + missing
  echo "edges not found: $&missing"
else
  echo "phi2_fall_ns = $&phi2_fall_ns"
  echo "amp_en_fall_ns = $&amp_en_fall_ns"
  echo "phi2d_fall_ns = $&phi2d_fall_ns"
  echo "phi1e_rise_ns = $&phi1e_rise_ns"
  echo "phi1_rise_ns = $&phi1_rise_ns"
  echo "phi1e_fall_ns = $&phi1e_fall_ns"
  echo "clk_cmp_rise_ns = $&clk_cmp_rise_ns"
  echo "phi1_fall_ns = $&phi1_fall_ns"
  echo "clk_cmp_fall_ns = $&clk_cmp_fall_ns"
  echo "phi2_rise_ns = $&phi2_rise_ns"
  echo "phi2d_rise_ns = $&phi2d_rise_ns"
  echo "amp_en_rise_ns = $&amp_en_rise_ns"
  echo "amp_en_after_phi2_ns = $&amp_en_after_phi2_ns"
  echo "phi2d_after_amp_en_ns = $&phi2d_after_amp_en_ns"
  echo "phi1_after_phi2d_ns = $&phi1_after_phi2d_ns"
  echo "phi1e_after_phi2d_ns = $&phi1e_after_phi2d_ns"
  echo "phi1_after_phi1e_ns = $&phi1_after_phi1e_ns"
  echo "clk_cmp_after_phi1e_ns = $&clk_cmp_after_phi1e_ns"
  echo "phi2_after_clk_cmp_ns = $&phi2_after_clk_cmp_ns"
  echo "phi2d_after_clk_cmp_ns = $&phi2d_after_clk_cmp_ns"
  echo "amp_en_after_phi2d_ns = $&amp_en_after_phi2d_ns"
  echo "phi2_after_phi1_ns = $&phi2_after_phi1_ns"
  echo "phi2d_after_phi1_ns = $&phi2d_after_phi1_ns"
  echo "amp_en_after_phi1_ns = $&amp_en_after_phi1_ns"
  echo "phi1_skew_ps = $&phi1_skew_ps"
  echo "phi1e_skew_ps = $&phi1e_skew_ps"
  echo "phi2_skew_ps = $&phi2_skew_ps"
  echo "phi2d_skew_ps = $&phi2d_skew_ps"
  echo "amp_en_skew_ps = $&amp_en_skew_ps"
  echo "amplify_ns = $&amplify_ns"
  echo "clk_cmp_width_ns = $&clk_cmp_width_ns"
  echo "phi1e_fall_time_ps = $&phi1e_fall_time_ps"
end
echo "power_mw = $&power_mw"
echo "failures = $&failures"
.endc
.end
