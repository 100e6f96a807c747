ramres_ctrl on transistors, every code and reset
.include header.inc
.include cells.inc

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* phases at the timing table's edges, 50 ohm and 50 ps edges
vclk_cmp clk_cmp_s 0 pulse(0 {vdd} 10.225n 50p 50p 1.15n 20n)
rclk_cmp clk_cmp_s clk_cmp 50
vphi2d phi2d_s 0 pulse(0 {vdd} 11.625n 50p 50p 8.6n 20n)
rphi2d phi2d_s phi2d 50

* decisions settle 0.55 ns after clk_cmp rises, codes p p n m p n n, then hi without lo, p, hi without lo
vhi hi_s 0 pwl(0 {vdd} 50.8n {vdd} 50.85n 0 90.8n 0 90.85n {vdd} 110.8n {vdd} 110.85n 0
+ 150.8n 0 150.85n {vdd})
rhi hi_s hi 50
vlo lo_s 0 pwl(0 {vdd} 50.8n {vdd} 50.85n 0 70.8n 0 70.85n {vdd} 110.8n {vdd} 110.85n 0
+ 170.8n 0 170.85n {vdd} 190.8n {vdd} 190.85n 0)
rlo lo_s lo 50

* reset over the first capture and again over the capture of cycle 5
vrst rst_s 0 pwl(0 0 15n 0 15.05n {vdd} 103n {vdd} 103.05n 0 113n 0 113.05n {vdd})
rrst rst_s rst_n 50

x1 hi lo clk_cmp phi2d rst_n sel_p sel_m sel_n d1 d0 vdd vss ramres_ctrl

* sub-DAC switch drivers and the backend input
csel_p sel_p 0 20f
csel_m sel_m 0 20f
csel_n sel_n 0 20f
cd1 d1 0 10f
cd0 d0 0 10f

.options method=gear reltol=1e-4
.control
set num_threads=1
save clk_cmp phi2d rst_n hi lo sel_p sel_m sel_n d1 d0 vdd
tran 5p 200n
let half = mean(v(vdd)) / 2
let failures = 0
let missing = 0

* expected register per cycle, reset forcing the middle code in cycles 0 and 5
compose want_hi values 0 1 0 0 1 0 0 1 1 1
compose want_lo values 1 1 0 1 1 1 0 0 1 0
let k = 0
while k < 10
  let t_start = 20n * k + 11.65n
  let t_settle = 20n * k + 12.2n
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

* never two selects at once
let both = (v(sel_p) gt half) + (v(sel_m) gt half) + (v(sel_n) gt half)
if max(both) > 1.5
  let failures = failures + 1
  echo "two selects high at once"
end

* capture delay against phi2d rising 0.2 ns after clk_cmp falls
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
