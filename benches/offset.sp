Sub-ADC threshold offset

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

* track phases, high from the start so that the operating point charges the taps
vphi1 phi1_src 0 pulse({vdd} 0 10.425n 50p 50p 10.5n 20n)
rphi1 phi1_src phi1 50
vphi1e phi1e_src 0 pulse({vdd} 0 9.915n 50p 50p 10.8n 20n)
rphi1e phi1e_src phi1e 50

* trial inputs, upper at the first edge and lower at the second
vupper upper 0 0.15
vlower lower 0 -0.15
vselect select 0 pwl(0 0 20n 0 20.1n 1)
binp inp_src 0 v = {vcm} + 0.5*(v(upper)*(1 - v(select)) + v(lower)*v(select))
binn inn_src 0 v = {vcm} - 0.5*(v(upper)*(1 - v(select)) + v(lower)*v(select))
rinp inp_src inp 50
rinn inn_src inn 50
chi hi 0 10f
clo lo 0 10f

.options method=gear reltol=1e-4
.control
set num_threads=1
save hi lo vdd

* bisect both thresholds over 200 mV in ten steps
let upper_min = 0.05
let upper_max = 0.25
let lower_min = -0.25
let lower_max = -0.05
let count = 0
repeat 10
  let upper_try = (upper_min + upper_max)/2
  let lower_try = (lower_min + lower_max)/2
  alter vupper dc = upper_try
  alter vlower dc = lower_try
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
  let count = count + 1
  echo step $&count upper $&upper_try hi $&hi_level lower $&lower_try lo $&lo_level
  destroy all
end

* report the error against the ideal thresholds
let upper_mv = 1000*((upper_min + upper_max)/2 - 0.15)
let lower_mv = 1000*((lower_min + lower_max)/2 + 0.15)
let resolution_mv = 1000*(upper_max - upper_min)
echo upper_mv = $&upper_mv
echo lower_mv = $&lower_mv
echo resolution_mv = $&resolution_mv
.endc
.end
