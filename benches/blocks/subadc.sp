Sub-ADC block bench
.include header.inc
.include cells.inc

xdut inp inn refp refn clk phi1 phi1e hi lo vdd 0 subadc

* supply, references and clock
vdd vdd 0 {vdd}
vrefp refp_src 0 {vrefp}
rrefp refp_src refp 10
crefp refp 0 20p
vrefn refn_src 0 {vrefn}
rrefn refn_src refn 10
crefn refn 0 20p
vclk clk_src 0 pulse(0 {vdd} 10.225n 50p 50p 1.15n 20n)
rclk clk_src clk 50

* track phases at the timing table's edges, high from the start so that the operating point charges the taps
vphi1 phi1_src 0 pulse({vdd} 0 10.425n 50p 50p 10.5n 20n)
rphi1 phi1_src phi1 50
vphi1e phi1e_src 0 pulse({vdd} 0 9.915n 50p 50p 10.8n 20n)
rphi1e phi1e_src phi1e 50

* one differential level per clock, stepped during reset
vlevel1 level1 0 0.15
vlevel2 level2 0 -0.15
vlevel3 level3 0 0.15
vlevel4 level4 0 -0.15
vlevel5 level5 0 -0.15
vlevel6 level6 0 -0.15
vstep2 step2 0 pwl(0 0 20n 0 20.1n 1)
vstep3 step3 0 pwl(0 0 40n 0 40.1n 1)
vstep4 step4 0 pwl(0 0 60n 0 60.1n 1)
vstep5 step5 0 pwl(0 0 80n 0 80.1n 1)
vstep6 step6 0 pwl(0 0 100n 0 100.1n 1)
bdiff diff 0 v = v(level1) + (v(level2) - v(level1))*v(step2) + (v(level3) - v(level2))*v(step3)
+ + (v(level4) - v(level3))*v(step4) + (v(level5) - v(level4))*v(step5) + (v(level6) - v(level5))*v(step6)
binp inp_src 0 v = {vcm} + 0.5*v(diff)
binn inn_src 0 v = {vcm} - 0.5*v(diff)
rinp inp_src inp 50
rinn inn_src inn 50

* control logic inputs
chi hi 0 10f
clo lo 0 10f

.options method=gear reltol=1e-4
.control
set num_threads=1
save hi lo clk clk_src vdd refp refn xdut.tapp xdut.tapn i(vdd) i(vrefp) i(vrefn) i(vclk) i(vphi1) i(vphi1e)

* find both thresholds by bisection, upper on clock 1, lower on clock 2
let upper_min = 0.05
let upper_max = 0.25
let lower_min = -0.25
let lower_max = -0.05
repeat 10
  let upper_try = (upper_min + upper_max)/2
  let lower_try = (lower_min + lower_max)/2
  alter vlevel1 dc = upper_try
  alter vlevel2 dc = lower_try
  alter vlevel3 dc = lower_try
  tran 0.5n 32n
  let half = v(vdd)[0]/2
  meas tran hi_level find v(hi) at=19n
  meas tran lo_level find v(lo) at=31.5n
  if hi_level > half
    let upper_max = upper_try
  else
    let upper_min = upper_try
  end
  if lo_level > half
    let lower_max = lower_try
  else
    let lower_min = lower_try
  end
  destroy all
end
let upper = (upper_min + upper_max)/2
let lower = (lower_min + lower_max)/2
let upper_mv = 1000*(upper - 0.15)
let lower_mv = 1000*(lower + 0.15)
echo upper_mv = $&upper_mv
echo lower_mv = $&lower_mv

* step 2 mV either side of each threshold, one clock each
let overdrive = 2e-3
alter vlevel1 dc = upper - overdrive
alter vlevel2 dc = upper + overdrive
alter vlevel3 dc = upper - overdrive
alter vlevel4 dc = lower - overdrive
alter vlevel5 dc = lower + overdrive
alter vlevel6 dc = lower - overdrive
tran 0.5n 120n
let half = v(vdd)[0]/2
let supply = v(vdd)[0]

* check every decision and that the latch holds it to the next edge
let failures = 0
meas tran hold1 find v(hi) at=29.9n
meas tran hold2 find v(hi) at=49.9n
meas tran hold3 find v(hi) at=69.9n
meas tran hold4 find v(lo) at=69.9n
meas tran hold5 find v(lo) at=89.9n
meas tran hold6 find v(lo) at=109.9n
meas tran hold7 find v(lo) at=119.9n
if hold1 > half
  let failures = failures + 1
end
if hold2 < half
  let failures = failures + 1
end
if hold3 > half
  let failures = failures + 1
end
if hold4 < half
  let failures = failures + 1
end
if hold5 > half
  let failures = failures + 1
end
if hold6 < half
  let failures = failures + 1
end
if hold7 > half
  let failures = failures + 1
end
echo decision_failures = $&failures

* decision time from the clock edge, worst of the four output edges
let decision_ns = 99
if failures = 0
  meas tran hi_rise trig v(clk) val=$&half rise=2 targ v(hi) val=$&half rise=1 td=20n
  meas tran hi_fall trig v(clk) val=$&half rise=3 targ v(hi) val=$&half fall=1 td=40n
  meas tran lo_fall trig v(clk) val=$&half rise=4 targ v(lo) val=$&half fall=1 td=60n
  meas tran lo_rise trig v(clk) val=$&half rise=5 targ v(lo) val=$&half rise=1 td=80n
    let hi_worst = (hi_rise + hi_fall + abs(hi_rise - hi_fall))/2
  let lo_worst = (lo_rise + lo_fall + abs(lo_rise - lo_fall))/2
  let decision_ns = 1e9*(hi_worst + lo_worst + abs(hi_worst - lo_worst))/2
end
echo decision_ns = $&decision_ns

* threshold kick on the taps up to the slowest decision
let kick_start = 30.25e-9
let kick_stop = kick_start + decision_ns*1e-9
let threshold = v(xdut.tapp) - v(xdut.tapn)
meas tran threshold_before find threshold at=30n
meas tran threshold_low min threshold from=$&kick_start to=$&kick_stop
meas tran threshold_high max threshold from=$&kick_start to=$&kick_stop
let kick_down = threshold_before - threshold_low
let kick_up = threshold_high - threshold_before
let kick_mv = 1000*(kick_down + kick_up + abs(kick_down - kick_up))/2
meas tran tapp_before find v(xdut.tapp) at=30n
meas tran tapp_low min v(xdut.tapp) from=$&kick_start to=$&kick_stop
let tap_dip_mv = 1000*(tapp_before - tapp_low)
echo kick_mv = $&kick_mv
echo tap_dip_mv = $&tap_dip_mv

* reference current in amplify, and the reference error it leaves when amplify ends
let ref_amp_na = 0
let ref_error_uv = 0
let k = 1
while k < 6
  let amp_start = 20n * k + 12.1n
  let amp_end = 20n * k + 19.95n
  meas tran refp_amp avg i(vrefp) from=$&amp_start to=$&amp_end
  meas tran refn_amp avg i(vrefn) from=$&amp_start to=$&amp_end
  meas tran refp_end find i(vrefp) at=$&amp_end
  meas tran refn_end find i(vrefn) at=$&amp_end
  let amp_na = 1e9 * max(abs(refp_amp), abs(refn_amp))
  let end_uv = 1e6 * 10 * max(abs(refp_end), abs(refn_end))
  let ref_amp_na = max(ref_amp_na, amp_na)
  let ref_error_uv = max(ref_error_uv, end_uv)
  let k = k + 1
end
echo ref_amp_na = $&ref_amp_na
echo ref_error_uv = $&ref_error_uv

* ladder current in track, supply power and clock input power over five whole periods
meas tran ladder_track avg i(vrefp) from=22n to=30n
meas tran ladder_avg avg i(vrefp) from=20n to=120n
meas tran supply_avg avg i(vdd) from=20n to=120n
let clock_drive = -v(clk_src)*i(vclk)
meas tran clock_avg avg clock_drive from=20n to=120n
let ladder_ua = -1e6*ladder_track
let ladder_avg_ua = -1e6*ladder_avg
let power_mw = -1e3*supply*supply_avg
let clock_power_mw = 1e3*clock_avg
echo ladder_ua = $&ladder_ua
echo ladder_avg_ua = $&ladder_avg_ua
echo power_mw = $&power_mw
echo clock_power_mw = $&clock_power_mw
.endc
.end
