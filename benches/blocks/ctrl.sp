ramres_ctrl on transistors, every code and reset
.include header.inc
.include cells.inc

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* phases at the timing table's edges, 50 ohm and 50 ps edges
vclk_cmp clk_cmp_s 0 pulse(0 {vdd} 10.225n 50p 50p 1.15n 20n)
rclk_cmp clk_cmp_s clk_cmp 50
* phi2d rises after clk_cmp falls by the phase generator's gap at the corner's supply
* (0.41, 0.64 and 0.30 ns at tt, ss_cold and ff_hot)
.param phi2d_on={vdd < 1.1 ? 12.065n : (vdd > 1.3 ? 11.725n : 11.835n)}
vphi2d phi2d_s 0 pulse(0 {vdd} {phi2d_on} 50p 50p {20.225n-phi2d_on} 20n)
rphi2d phi2d_s phi2d 50

* decisions settle 0.55 ns after clk_cmp rises, codes p p n m p n n, then hi without lo, p, hi without lo
* In cycles 10 and 11 hi rises and then lo falls 100 ps before clk_cmp falls, as a slow comparator resolves.
.param late=11.35n
vhi hi_s 0 pwl(0 {vdd} 50.8n {vdd} 50.85n 0 90.8n 0 90.85n {vdd} 110.8n {vdd} 110.85n 0
+ 150.8n 0 150.85n {vdd} 195n {vdd} 195.05n 0 {late+200n} 0 {late+200.05n} {vdd})
rhi hi_s hi 50
vlo lo_s 0 pwl(0 {vdd} 50.8n {vdd} 50.85n 0 70.8n 0 70.85n {vdd} 110.8n {vdd} 110.85n 0
+ 170.8n 0 170.85n {vdd} 190.8n {vdd} 190.85n 0 205n 0 205.05n {vdd} {late+220n} {vdd} {late+220.05n} 0)
rlo lo_s lo 50

* reset over the first capture and again over the capture of cycle 5
vrst rst_s 0 pwl(0 0 15n 0 15.05n {vdd} 103n {vdd} 103.05n 0 113n 0 113.05n {vdd})
rrst rst_s rst_n 50

x1 hi lo clk_cmp phi2d rst_n sel_p sel_m sel_n d1 d0 vdd vss ramres_ctrl

* sub-DAC switch drivers and the backend input
xdrive_p drive_p sel_p vdd vss sg13g2_buf_8
xdrive_m drive_m sel_m vdd vss sg13g2_buf_8
xdrive_n drive_n sel_n vdd vss sg13g2_buf_8
cdrive_p drive_p 0 110f
cdrive_m drive_m 0 110f
cdrive_n drive_n 0 110f
cd1 d1 0 10f
cd0 d0 0 10f

.options method=gear reltol=1e-4
.control
set num_threads=1
save clk_cmp phi2d rst_n hi lo sel_p sel_m sel_n d1 d0 vdd
tran 5p 240n
let half = mean(v(vdd)) / 2
let phi2d_on = 11.835n
if mean(v(vdd)) < 1.1
  let phi2d_on = 12.065n
end
if mean(v(vdd)) > 1.3
  let phi2d_on = 11.725n
end
let failures = 0
let missing = 0

* expected register per cycle, reset forcing the middle code in cycles 0 and 5
compose want_hi values 0 1 0 0 1 0 0 1 1 1
compose want_lo values 1 1 0 1 1 1 0 0 1 0
let k = 0
while k < 10
  let t_start = 20n * k + phi2d_on + 25p
  let t_settle = 20n * k + phi2d_on + 575p
  let t_stop = 20n * k + 20.2n
  let t_mid = 20n * k + 16n
  let t_track = 20n * k + 5n
  let h = want_hi[k]
  let l = want_lo[k]
  let want_p = h * l
  let want_n = (1 - h) * (1 - l)
  let want_m = h + l - 2 * h * l

  * selects over the whole phi2d window, glitches included
  let p_max = -1
  let p_min = -1
  let m_max = -1
  let m_min = -1
  let n_max = -1
  let n_min = -1
  meas tran p_max max v(sel_p) from=$&t_start to=$&t_stop
  meas tran p_min min v(sel_p) from=$&t_settle to=$&t_stop
  meas tran m_max max v(sel_m) from=$&t_start to=$&t_stop
  meas tran m_min min v(sel_m) from=$&t_settle to=$&t_stop
  meas tran n_max max v(sel_n) from=$&t_start to=$&t_stop
  meas tran n_min min v(sel_n) from=$&t_settle to=$&t_stop
  let dh = -1
  let dl = -1
  meas tran dh find v(d1) at=$&t_mid
  meas tran dl find v(d0) at=$&t_mid
  if p_max < 0 | p_min < -0.5 | m_max < 0 | m_min < -0.5 | n_max < 0 | n_min < -0.5 | dh < -0.5 | dl < -0.5
    let missing = missing + 1
  end
  if want_p > 0.5
    if p_min < half
      let failures = failures + 1
      echo "cycle $&k: sel_p low during phi2d"
    end
  else
    if p_max > half
      let failures = failures + 1
      echo "cycle $&k: sel_p high, not expected"
    end
  end
  if want_m > 0.5
    if m_min < half
      let failures = failures + 1
      echo "cycle $&k: sel_m low during phi2d"
    end
  else
    if m_max > half
      let failures = failures + 1
      echo "cycle $&k: sel_m high, not expected"
    end
  end
  if want_n > 0.5
    if n_min < half
      let failures = failures + 1
      echo "cycle $&k: sel_n low during phi2d"
    end
  else
    if n_max > half
      let failures = failures + 1
      echo "cycle $&k: sel_n high, not expected"
    end
  end
  if (dh > half) ne (h > 0.5) | (dl > half) ne (l > 0.5)
    let failures = failures + 1
    echo "cycle $&k: d does not match the register"
  end

  * every select low in track
  let p_track = -1
  let m_track = -1
  let n_track = -1
  meas tran p_track find v(sel_p) at=$&t_track
  meas tran m_track find v(sel_m) at=$&t_track
  meas tran n_track find v(sel_n) at=$&t_track
  if p_track < -0.5 | m_track < -0.5 | n_track < -0.5
    let missing = missing + 1
  end
  if p_track > half | m_track > half | n_track > half
    let failures = failures + 1
    echo "cycle $&k: a select is high in track"
  end
  let k = k + 1
end

* selects agree with d in the cycles of late decisions, whichever way the flip-flops resolved
let k = 10
while k < 12
  let t_start = 20n * k + phi2d_on + 25p
  let t_settle = 20n * k + phi2d_on + 575p
  let t_stop = 20n * k + 20.2n
  let t_mid = 20n * k + 16n
  let dh = -1
  let dl = -1
  meas tran dh find v(d1) at=$&t_mid
  meas tran dl find v(d0) at=$&t_mid
  let p_min = -1
  let m_min = -1
  let n_min = -1
  let p_max = -1
  let m_max = -1
  let n_max = -1
  meas tran p_min min v(sel_p) from=$&t_settle to=$&t_stop
  meas tran m_min min v(sel_m) from=$&t_settle to=$&t_stop
  meas tran n_min min v(sel_n) from=$&t_settle to=$&t_stop
  meas tran p_max max v(sel_p) from=$&t_settle to=$&t_stop
  meas tran m_max max v(sel_m) from=$&t_settle to=$&t_stop
  meas tran n_max max v(sel_n) from=$&t_settle to=$&t_stop
  if dh < -0.5 | dl < -0.5 | p_min < -0.5 | m_min < -0.5 | n_min < -0.5 | p_max < -0.5 | m_max < -0.5 | n_max < -0.5
    let missing = missing + 1
  end
  let h = dh > half
  let l = dl > half
  let want_p = h * l
  let want_n = (1 - h) * (1 - l)
  let want_m = h + l - 2 * h * l
  if (want_p > 0.5 & p_min < half) | (want_p < 0.5 & p_max > half)
    let failures = failures + 1
    echo "cycle $&k: sel_p does not agree with d"
  end
  if (want_m > 0.5 & m_min < half) | (want_m < 0.5 & m_max > half)
    let failures = failures + 1
    echo "cycle $&k: sel_m does not agree with d"
  end
  if (want_n > 0.5 & n_min < half) | (want_n < 0.5 & n_max > half)
    let failures = failures + 1
    echo "cycle $&k: sel_n does not agree with d"
  end
  let k = k + 1
end

* never two selects at once
let both = (v(sel_p) gt half) + (v(sel_m) gt half) + (v(sel_n) gt half)
if vecmax(both) > 1.5
  let failures = failures + 1
  echo "two selects high at once"
end

* capture delay against phi2d rising after clk_cmp falls
let clk_to_d = -1
meas tran clk_to_d trig v(clk_cmp) val=$&half fall=2 targ v(d1) val=$&half rise=1
let d_to_sel = -1
meas tran d_to_sel trig v(phi2d) val=$&half rise=2 targ v(sel_p) val=$&half rise=1
if clk_to_d < 0 | d_to_sel < 0
  let missing = missing + 1
else
  let clk_to_d_ps = clk_to_d * 1e12
  let phi2d_to_sel_ps = d_to_sel * 1e12
  echo "clk_to_d_ps = $&clk_to_d_ps"
  echo "phi2d_to_sel_ps = $&phi2d_to_sel_ps"
end
let failures = failures + missing
echo "failed_measurements = $&missing"
echo "failures = $&failures"
.endc
.end
