# Stage benches and measurements

The stage benches (`settle`, `settle80`, `sdr`, `hold`, `startup`, `noise`) run the whole stage on transistors and hand their waveforms to the measurements in `ramres/`. Every bench drives the stage through `benches/stage_tb.inc` and presets the trapped-charge nodes from `benches/trapped_ic.inc`, except `startup`, which starts them at a rail. The presets are held by the holding and pump capacitors' own plates: their top plates sit on vss, so the kit's inner node behind 55 mohm starts at the right voltage under `uic`. ngspice drops an `.ic` on a node that it cannot find without a word, so every bench also writes the preset nodes (`cmc`, `csf`, `csc`) with `wrdata`, which writes no file when a node is missing, and the bench then fails. Note that the preset is not the voltage that cmc has a few picoseconds later: the outputs and the supplies start from 0 V under `uic` and kick cmc through C_FB and the steering gates, to about 0.71 V at tt in the core bench. Stage transients use gear integration at `reltol=1e-5` with a 50 ps maximum step (100 ps in `settle`) and ngspice's KLU solver. `settle`, `settle80` and `startup` widen the truncation-error test to `trtol=50`. `sdr` keeps ngspice's default of 7 at tt, because its FFT reference resolves microvolts of sampling error there, and takes `trtol=50` at the other corners, where only the estimator is judged (it moved by 0.06 dB at tt). `hold` keeps the default, so that the integration cannot damp the ringing it judges.

You can run one stage bench by hand with `scripts/stage_run.py`, which writes the corner header and inlines the bench includes as signoff does:

```
python3 scripts/stage_run.py bench hold --corner ss_cold --out runs/mine
python3 scripts/stage_run.py sdr --corner tt --out runs/mine
```

`--source DIR` simulates a frozen copy of `build/`, `spice/` and the bench includes instead of the working tree, so that two runs made hours apart see the same netlists.

## Figures

`settle`, `settle80` and `startup` read each residue and its code, and end the 1 ns drift window, at the end of amplify: 50 ps before `phi2`'s last fall through 90 % of vdd ahead of its fall through half (`ramres/settle.py`, so a dip of `phi2` during amplify does not end it, and a `phi2` that is high at the sampling instant fails the bench), after the clock's rising edge and the step that it sets off (`phi2` rises 14 to 28 mV above vdd before it falls), and before `phi2`'s own edge reaches the outputs. `hold` ends its window, and `sdr` reads its residues, at the clock's rising edge.

| Figure | Bench | Definition |
|---|---|---|
| `error_mv` | settle, settle80 | largest residue error after one gain through the origin against 2·Vin − D·Vref |
| `drift_mv` | settle, settle80 | largest output movement over the last 1 ns of amplify |
| `error_fit_mv`, `offset_mv` | settle, settle80 | largest residue error after fitting a gain and an offset, and that offset; the mismatch row judges the first |
| `coarse_window_mv` | settle, settle80 | the least `ocm − ref` at which the coarse-up pump fired less the greatest at which the coarse-down pump fired, over the whole run; the CMFB's coarse window is at most this wide |
| `quiet_span_mv` | settle, settle80 | the span of `ocm − ref` over the decisions at which neither coarse pump fired; the window is at least this wide |
| `coarse_step_mv` | settle, settle80 | median change of `ocm − ref` over the conversion after a coarse firing |
| `coarse_fires`, `coarse_reversals` | settle, settle80 | coarse firings in the recorded conversions, and firings opposite to the one in the conversion before, over the whole run |
| `cmc_move_mv` | settle, settle80, sdr, hold | largest minus smallest mean of cmc over two consecutive conversions, cmc read at each recorded sampling instant (phi1e falling) |
| `sdr_db` | sdr | estimator SDR, 10·log10(β²·var(Vo)/var(V_nd)) |
| `fft_sdr_db`, `fft_gap_db` | sdr | FFT reference and its distance from `sdr_db` |
| `dc_gain` | sdr | stage gain from the static conversions |
| `model_sdr_db`, `model_gap_db` | sdr | the behavioural model's SDR from the block runs that `sdr` makes beside the stage's transient, and its distance from `sdr_db` (`model.md`) |
| `ring_mv` | hold | peak-to-peak of either output over the last 5 ns of a 40 ns amplify phase |
| `cm_ripple_mv` | hold | peak-to-peak of the output common mode over the same 5 ns |
| `cm_error_mv` | startup | largest distance of the output common mode from 0.6 V over the last 1 ns of amplify, from cycle 20 on |
| `input_uv` | noise | sampled kT/C and the amplify phase's `.noise`, input-referred |

## FFT reference

The FFT reference puts the sub-DAC staircase back into the residue as G·D·Vref with the nominal Vref (0.6 V differential), removes the DC and the sine's bin from the spectrum, and compares what is left with var(Vo), the estimator's signal power. G is the stage's DC gain. It is fitted, through the origin, on static conversions that `sdr` runs after four warm-up conversions at zero: +0.45, 0 and −0.45 V differential, each held for two conversions, of which the second is used. One lead-in conversion of the sine follows before the 64 recorded ones, so the record starts 11 conversions in. The runs below were made with eight warm-up conversions, before the CMFB's coarse steps cut its walk from vcm to two or three conversions.

A gain fitted on the sine itself is printed as `sine_gain` but not used. The input read at phi1e's 50 % point lies about 157 ps before the effective sampling instant, and that timing error leaks into such a gain and puts a false staircase into the spectrum. The static levels are taken as the source's own values for the same reason (see the failures below).

Note that a fit through the origin splits a step error between G and the residue. A step that only one sub-DAC code carries goes half into G. For an input gain Gin and a sub-DAC gain Gdac, the levels at ±0.45 V give G = 3·Gin − 2·Gdac, so the reference shows three times the step (Gin − Gdac)·Vref. The unit tests in `tests/test_sdr.py` check both cases against an independent least-squares calculation. To trace a gap, the bench also prints `dac_gain`, the staircase gain that leaves the least power outside the DC and the sine's bin, the SDR it gives (`fft_free_sdr_db`), and `step_error_uv`, which is (dac_gain − dc_gain)·Vref.

The `sdr` runs at tt on the frozen schematic at bias code 15 (`runs/benches/sdr_tt_trtol7` and `sdr_tt_trtol50`), measured with the static levels as above:

| Figure | trtol 7 | trtol 50 |
|---|---|---|
| `sdr_db` | 97.01 dB | 96.95 dB |
| `fft_sdr_db` | 97.01 dB | 95.42 dB |
| `fft_gap_db` | 0.004 dB | 1.53 dB |
| `dc_gain`, `dac_gain` | 0.998848, 0.998842 | 0.998850, 0.998840 |
| `step_error_uv` | −3.5 µV | −5.8 µV |
| `sampler_thd_dbc` | −110.1 dBc | −108.7 dBc |
| `cmc_move_mv` | 23.9 mV | 23.9 mV |
| CPU | 35.8 min | 22.9 min |

A third run at trtol 20 (33.1 CPU minutes) gave `sdr_db` 96.99 dB, `fft_sdr_db` 96.85 dB and a gap of 0.14 dB, so it saves only 8 % of the run.

The gap was 19.6 dB in the first cut's CI, with the gain fitted on the sine. At the default trtol the reference and the estimator now agree. The wider truncation test leaves the estimator within 0.06 dB but moves the FFT reference by 1.6 dB, because the sampled input changes by up to 62 µV (38 µV rms) between the two runs while the static residues change by less than 1 µV. The error comes from the sampling edges, which the estimator does not see, so `sdr` keeps ngspice's default trtol.

## Common-mode figures

cmc is read at each recorded sampling instant, where the outputs are held at vcm and the CMFB's charge pump is idle. A mean over two consecutive conversions reads a limit cycle of period two as a constant, so `cmc_move_mv` shows only a walk. A steady walk of s per conversion over N recorded conversions reads as s·(N − 2).

The coarse figures read `ocm − ref` 200 ps before `phi2` falls through half of vdd, where the CMFB's comparators fire. Within the last 100 ps the edge itself kicks `ocm − ref` by about 10 mV, and the kick is gone 50 ps after the crossing (`settle` at tt, seed 3). They take the coarse pump's action from C_SC at the next fall of `phi1e`: charged to within a tenth of vdd of vdd by the up pump, of vss by the down pump, or left at cmc, which also covers a cmc that sits near a rail. A window figure is printed only where the run shows it, so `coarse_window_mv` is missing when one of the pumps never fired. A negative `coarse_window_mv` means that the decisions do not follow one pair of thresholds, as at ss_cold, where the ringamp does not settle.

On the frozen schematic at tt, `cmc_move_mv` reads 53.1 mV in `settle`, 23.9 mV in `sdr` and 40.3 mV in `hold`, far above the 2 mV that the row allows. cmc still walks from the 0.66 V preset towards about 0.53 V through the first dozen conversions, and then settles into a limit cycle of period two with 20 to 25 mV between its levels.

`hold` kicks the output common mode 10 ns into each long amplify phase, after the differential residue has settled. A bench step (0 to vdd in 50 ps through 50 ohm) reaches both outputs through two 4 x 4 um cap_cmim (about 27 fF each). The step goes up in the first and third long phases and down in the second, so the kick is seen in both directions and no other edge disturbs the record. The kick is printed per phase as `cm_step_N_mv`, measured 100 ps either side of its edge. The measurement fails if a long phase has no kick before its last 5 ns.

## Noise bench

The dead-zone bias (dzn, dzp) comes from a transient of a second `ringamp_core` in the same deck, alone, at the same corner. Its bias DAC precharges for 10 ns and shares for 8 ns, with amp_en driven through 50 ohm with 50 ps edges, and dzn and dzp are read at the end of the 8 ns. The operating point of the amplify network is then forced to those values.

The summing-node capacitance and the array's share of it are measured at 1 MHz, in the sampling state with the top plates open. The capacitance is Im(1/Z)/ω at the summing node, so a resistance in series with a capacitor, or a leak across it, moves the result by less than (ωRC)². The earlier probe at 100 MHz read Cf through the output reset switch, whose 4.9 kohm at ss_cold is comparable with Cf's reactance there.

The amplify phase's `.noise` is integrated from 12.2 kHz, the first bin of a 4096-conversion record at 50 MS/s, to 10 GHz, and read differentially at the outputs. The top plates are reset to vcm every cycle, so the stage has no correlated double sampling, and the ringamp's low-frequency noise reaches the residue with the noise gain 1/β; in a Nyquist converter everything above a record's first bin is in band. The DC paths that set the operating point (output to summing node, cmc, dzn, dzp) are 1 GH inductors, 77 Tohm at 12.2 kHz. The feedback inductor meets the reactance of Cf (0.25 pF) near 10 Hz, where the 1 kH of the earlier bench met it near 10 kHz, inside the band.

The bench at each corner (`scripts/stage_run.py bench noise`, runs `runs/noise12k/bench/CORNER/noise`, 0.3 to 1.0 CPU minutes each, schematic, code 13):

| Corner | dzn (V) | dzp (V) | Cx (fF) | array (fF) | parasitic (fF) | kT/C (µV) | amplify (µV) | input_uv |
|---|---|---|---|---|---|---|---|---|
| tt | 1.123 | 0.088 | 581 | 500 | 82 | 139 | 152 | 206 |
| ss_cold | 1.020 | 0.079 | 627 | 549 | 79 | 116 | 74 | 138 |
| ff_hot | 1.219 | 0.099 | 533 | 451 | 82 | 161 | 208 | 263 |

Integrated from 1 MHz, as the bench did before, the CI run of 1e06518 gave 197, 128 and 239 µV. At ff_hot the estimate now misses the 250 µV limit by 5 %: the band between the record's first bin and 1 MHz adds the devices' low-frequency noise at the balance point. These runs do not break it down by device. At ss_cold the amplify term is small because the output pair sits deep in the dead zone there, which `noise` reports but does not judge.

At ss_cold the operating point of the sampling state, from which the probe reads Cx and the array's share, converges only through ngspice's transient operating point, after gmin and source stepping fail; signoff notes this on every run. The deck with the earlier 1 kH paths does the same and reads the same 627.3 fF and 0.8745 (`scripts/stage_run.py bench noise` at ss_cold on this version's netlists with the earlier deck), so the inductors do not cause it. Its kT/C term of 116 uV is the smallest of the three corners and far from the limit.

## Run times and accuracy of the stage transients

CPU times were measured with one thread per ngspice run (rusage of the run). The stage is the schematic of the working tree frozen on the day of these runs (`runs/benches/snapshot_a`), at bias code 15.

Of the 789 s of a `settle` run at tt, 710 s are spent loading the matrix (evaluating about 400 PSP transistors through OSDI), 42 s factoring and 11 s solving. The run takes 30,400 accepted and 9,760 rejected timepoints, at 3.3 Newton iterations each. The rejections come from the truncation-error test: raising `itl4` from 10 to 20 left every count unchanged, so no step is cut for lack of convergence.

| Change (settle, tt) | CPU | error_mv | drift_mv | largest change of one residue | Kept |
|---|---|---|---|---|---|
| none (tstep 10 ps, tmax 50 ps, trtol 7) | 738 s | 0.0223 | 0.0370 | | |
| tmax 200 ps | 706 s | 0.0297 | 0.0894 | 0.0086 mV | no |
| trtol 20 | 573 s | 0.0209 | 0.0385 | 0.0014 mV | |
| trtol 50 | 442 s | 0.0188 | 0.0389 | 0.0035 mV | yes |

Short runs (the first 100 ns of `settle`, 139 s at tt) showed that the print step (10 or 100 ps) changes neither the timepoints nor the CPU time, since `linearize` only interpolates afterwards, and that `newtrunc` changes nothing under gear. KLU stopped with "doAnalyses: out of memory" then (see the failures below). At trtol 7 a larger maximum step saves little and doubles `drift_mv`, because the last nanosecond of amplify is then covered by five points. At trtol 50 a 100 ps step is different (see the CPU time below).

`trtol=50` widens the truncation-error test only. Newton's convergence test stays at `reltol=1e-5`.

The other stage benches, run once each on the frozen schematic after these changes:

| Run | CPU | Figures |
|---|---|---|
| `sdr`, tt, trtol 7, 80 conversions | 35.8 min | see the FFT reference above |
| `sdr`, tt, trtol 50, 80 conversions | 22.9 min | see the FFT reference above |
| `settle80`, tt, trtol 50 | 6.4 min | error_mv 3.92, drift_mv 40.1, cmc_move_mv 53.1 |
| `startup`, tt, trtol 50 | 9.7 min | cm_error_mv 61.2, residue_error_mv 0.013 |
| `hold`, tt, trtol 7 | 7.3 min | ring_mv 0.047, cm_ripple_mv 0.008, CM steps +54, −48 and +49 mV, cmc_move_mv 40.3 |
| `hold`, ss_cold, trtol 7 | 8.2 min | ring_mv 105, cm_ripple_mv 105, cmc_move_mv 73.6 |

The first cut's CI took 12.4, 11.3, 38 and 16.3 minutes for `settle`, `settle80`, `sdr` and `startup` at tt. Scaled from the tt runs above, the three corners of every stage bench, the offset samples and the planted fault's `settle` now add up to about 214 CPU minutes, of which `sdr` takes 108. This still misses the 200 minutes. The slower corners take somewhat longer than tt.

## CPU time in CI

CI runs every stage bench at tt, ss_cold and ff_hot, one thread each, and the whole run should stay under 200 CPU minutes. Nearly all of a stage transient's CPU is spent evaluating the stage's transistors (about 600 PSP devices through OSDI) once per Newton iteration. In `settle` at tt (`runs/speed/settle_tt_base`) the matrix load takes 89 % of the analysis time, factoring 6 % and solving 2 %. The run takes 24,700 timepoints, of which 22 % are rejected by the truncation-error test, at 3.6 Newton iterations each. The CPU time of a run is therefore close to proportional to its Newton iterations, which ngspice prints with `rusage all` after the `tran` line (`option acct` printed nothing from a `.control` block).

CPU minutes are not a stable measure on a shared machine. Three runs of the first 100 ns of `settle` at tt, with identical timepoints and iterations, took 1.15 to 1.88 CPU minutes while 8 to 11 jobs ran on the 8 cores (`runs/speed/settle_tt_short`, `settle_tt_short_taps`, `settle_tt_short_noladder`). The savings below are therefore given in Newton iterations, and a change of solver by its share of the analysis time within the same run. The full runs below, made under the same load, took 37 to 61 % of the minutes that the README lists for the CI run of the same benches (for example 7.9 against 14.0 minutes for `settle` at tt and 37.8 against 61.6 for `sdr` at tt).

### Where the timepoints go

The first 100 ns of `settle` at tt (`runs/speed/settle_tt_short`, trtol 50, warm-up conversions at zero input), per 20 ns cycle:

| Part of the cycle | Time after the clock's rising edge | Accepted timepoints | Share |
|---|---|---|---|
| phase generator and logic, phi2 off, phi1e and phi1 on | 0 to 1.5 ns | 178 | 23 % |
| start of tracking | 1.5 to 2.5 ns | 42 | 5 % |
| tracking, at the maximum step | 2.5 to 9.9 ns | 156 | 20 % |
| sampling, sub-ADC comparators, phi1 off, phi2 on | 9.9 to 11.7 ns | 174 | 22 % |
| amplify, slewing | 11.7 to 13.5 ns | 99 | 13 % |
| amplify, at the maximum step | 13.5 to 20 ns | 130 | 17 % |

The busy parts are not one event but a chain of logic edges about 0.1 ns apart, each of which costs about ten timepoints. Their cost is set by the circuit and the truncation test, so the maximum step and the trtol are the only levers there. Every bench stops within 2 ns of the last instant that its measurement reads, so no simulated time can be dropped without dropping a conversion.

Screens of the same 100 ns on KLU (`runs/speed/scr_*`), in Newton iterations against 17,200:

| Change | Iterations | Change |
|---|---|---|
| maximum step 100 ps | 15,687 | −8.8 % |
| trtol 100 | 14,345 | −16.6 % |
| reltol 1e-4 with trtol 5 | 16,405 | −4.6 % |
| vntol 1e-5 | 17,167 | −0.2 % |

Newton's tolerances cost little, so only the maximum step and the trtol were taken to full runs. trtol 100 moved the output common mode by 0.47 mV at the end of the first amplify phase, so it was not pursued.

### Runs

Every run below simulates the netlists frozen in `runs/frozen` (built from this tree with `make all`) with `runs/speed/exp.py`, which writes the deck as `scripts/stage_run.py` does and applies the named changes to it. "Base" is the bench as it stood (Sparse solver, 50 ps maximum step, trtol 50, or 7 in `hold` and in `sdr` at tt). "KLU" also drops the ladder presets (see the failures below). Figures are schematic.

| Run | Bench | Corner | Settings | CPU (min) | Newton iterations | Figures |
|---|---|---|---|---|---|---|
| `runs/speed/sdr_tt_base` | sdr | tt | Sparse, 50 ps, trtol 7 | 37.8 | 455.1 k | sdr_db 95.0112, fft_gap_db 0.479545, power_mw 0.443036, boot_vmax_v 1.51261, cmc_move_mv 9.5047 |
| `runs/speed/sdr_tt_klu` | sdr | tt | KLU, 50 ps, trtol 7 | 32.0 | 455.2 k | sdr_db 95.0122, fft_gap_db 0.476287, power_mw 0.443036, boot_vmax_v 1.51261, cmc_move_mv 9.50433 |
| `runs/speed/sdr_ff_hot_base` | sdr | ff_hot | Sparse, 50 ps, trtol 50 | 22.4 | 278.8 k | sdr_db 66.6962, fft_gap_db 2.3383, power_mw 1.02338, boot_vmax_v 1.63587, cmc_move_mv 13.3868 |
| `runs/speed/sdr_ff_hot_klu` | sdr | ff_hot | KLU, 50 ps, trtol 50 | 23.4 | 278.9 k | sdr_db 66.696, fft_gap_db 2.33686, power_mw 1.02338, boot_vmax_v 1.63587, cmc_move_mv 13.3918 |
| `runs/speed/startup_tt_base` | startup | tt | Sparse, 50 ps, trtol 50 | 11.7 | 127.1 k | cm_error_mv 12.1403, residue_error_mv 0.0194369 |
| `runs/speed/startup_tt_klu_max100` | startup | tt | KLU, 100 ps, trtol 50 | 10.4 | 112.3 k | cm_error_mv 12.3241, residue_error_mv 0.0189761 |
| `runs/speed/startup_ff_hot_base` | startup | ff_hot | Sparse, 50 ps, trtol 50 | 12.9 | 128.8 k | cm_error_mv 22.0533, residue_error_mv 0.337756 |
| `runs/speed/startup_ff_hot_klu_max100` | startup | ff_hot | KLU, 100 ps, trtol 50 | 10.8 | 111.5 k | cm_error_mv 22.0591, residue_error_mv 0.337623 |
| `runs/speed/settle_tt_base` | settle | tt | Sparse, 50 ps, trtol 50 | 7.9 | 88.6 k | error_mv 0.0213344, drift_mv 0.00372812, hold_mv 33.098, cm_end_mv 13.8266, cmc_move_mv 8.16391 |
| `runs/speed/settle_tt_klu_max100` | settle | tt | KLU, 100 ps, trtol 50 | 6.3 | 80.9 k | error_mv 0.0215232, drift_mv 0.00289714, hold_mv 33.1023, cm_end_mv 13.8558, cmc_move_mv 8.16406 |
| `runs/speed/settle_ff_hot_base` | settle | ff_hot | Sparse, 50 ps, trtol 50 | 6.3 | 88.1 k | error_mv 0.230771, drift_mv 0.240671, hold_mv 44.9627, cm_end_mv 22.175, cmc_move_mv 8.48439 |
| `runs/speed/settle_ff_hot_klu_max100` | settle | ff_hot | KLU, 100 ps, trtol 50 | 7.0 | 79.5 k | error_mv 0.229186, drift_mv 0.236947, hold_mv 44.9631, cm_end_mv 22.179, cmc_move_mv 8.48433 |
| `runs/speed/settle_ss_cold_base` | settle | ss_cold | Sparse, 50 ps, trtol 50 | 7.1 | 88.8 k | error_mv 565.004, drift_mv 165.673, hold_mv 52.4312, cm_end_mv 118.192, cmc_move_mv 97.8279 |
| `runs/speed/settle_ss_cold_klu_max100` | settle | ss_cold | KLU, 100 ps, trtol 50 | 6.8 | 84.3 k | error_mv 572.199, drift_mv 250.84, hold_mv 65.5937, cm_end_mv 121.931, cmc_move_mv 94.9559 |
| `runs/speed/hold_tt_base` | hold | tt | Sparse, 50 ps, trtol 7 | 6.5 | 86.6 k | ring_mv 0.052831, cm_ripple_mv 0.0145255, cm_step_0_mv 40.0912, cm_step_1_mv -40.4771, cm_step_2_mv 40.5499, cmc_move_mv 2.32704 |
| `runs/speed/hold_tt_klu_trtol50` | hold | tt | KLU, 50 ps, trtol 50 | 3.5 | 54.8 k | ring_mv 0.054763, cm_ripple_mv 0.0144525, cm_step_0_mv 39.7875, cm_step_1_mv -40.2891, cm_step_2_mv 40.3664, cmc_move_mv 2.32228 |
| `runs/speed/hold_ff_hot_base` | hold | ff_hot | Sparse, 50 ps, trtol 7 | 5.4 | 83.5 k | ring_mv 0.045771, cm_ripple_mv 0.01347, cm_step_0_mv 37.3964, cm_step_1_mv -39.6977, cm_step_2_mv 40.1322, cmc_move_mv 7.06831 |
| `runs/speed/hold_ff_hot_klu_trtol50` | hold | ff_hot | KLU, 50 ps, trtol 50 | 5.2 | 54.5 k | ring_mv 0.04817, cm_ripple_mv 0.013178, cm_step_0_mv 37.3055, cm_step_1_mv -39.6397, cm_step_2_mv 40.0724, cmc_move_mv 7.0647 |
| `runs/speed/hold_ss_cold_base` | hold | ss_cold | Sparse, 50 ps, trtol 7 | 5.3 | 96.5 k | ring_mv 127.281, cm_ripple_mv 127.258, cm_step_0_mv 76.4713, cm_step_1_mv -22.8473, cm_step_2_mv 41.6132, cmc_move_mv 92.905 |
| `runs/speed/hold_ss_cold_klu` | hold | ss_cold | KLU, 50 ps, trtol 7 | 6.5 | 96.4 k | ring_mv 127.239, cm_ripple_mv 127.217, cm_step_0_mv 76.4693, cm_step_1_mv -22.8457, cm_step_2_mv 41.6311, cmc_move_mv 92.903 |
| `runs/speed/hold_ss_cold_klu_trtol50` | hold | ss_cold | KLU, 50 ps, trtol 50 | 4.2 | 58.3 k | ring_mv 126.997, cm_ripple_mv 126.968, cm_step_0_mv 75.0806, cm_step_1_mv -19.0564, cm_step_2_mv 42.8543, cmc_move_mv 73.7159 |

The tolerances were set before the changed runs were compared. `error_mv`, `drift_mv`, `hold_mv`, every residue, `ring_mv` and `cm_ripple_mv` must stay within 5 µV, the common-mode figures (`cm_end_mv`, `cmc_move_mv`, `reset_mv`, `cm_error_mv`) within 0.05 mV, the kick `cm_step_N_mv` within 0.1 mV, the SDR figures within 0.1 dB, `dc_gain` within 1e-5, `power_mw` within 0.1 % and `boot_vmax_v` within 1 mV. The limits are 0.6 mV for the residue error, 0.3 mV for the drift and the ringing, 2 mV for the common-mode walk and 1 dB for the FFT gap, so each tolerance is below 3 % of its limit, except the 0.1 dB on the FFT gap, which is a tenth. At ss_cold, where the stage oscillates, `ring_mv` and `cm_ripple_mv` were allowed 1 %.

At tt and ff_hot every figure of `settle` with KLU and a 100 ps maximum step stays within its tolerance. The largest changes are 1.6 µV in `error_mv`, 3.7 µV in `drift_mv` (ff_hot, 0.241 mV) and 4.3 µV in `hold_mv`. KLU alone leaves `sdr` within 0.003 dB at tt and ff_hot, with its timepoints within 0.05 %. `scripts/stage_run.py bench settle` on the edited benches (`runs/speed/final`) repeats the figures of `settle_tt_klu_max100` exactly.

At ss_cold the stage oscillates with about 100 mV of ringing, and its per-phase figures depend on round-off. KLU alone (`hold_ss_cold_klu`) moved `ring_mv` by 0.03 % but one residue by 86 µV and one phase's `cm_ripple` by 0.2 mV. These differences come from the oscillation, not from the solver's accuracy, and the 5 µV tolerances cannot be met there by any change of the numerics.

`hold` at trtol 50 keeps `ring_mv` within 2.4 µV and the residues within 5 µV at tt and ff_hot, but the common-mode kick read 100 ps after its edge moved by 0.30 mV at tt, three times its tolerance, because that window lies in the fast response that the truncation test then resolves more coarsely. `hold` therefore keeps ngspice's default trtol.

### Changes and savings

| Change | Benches | Saving | Checked |
|---|---|---|---|
| KLU, without the ladder presets | every stage transient | factoring and solving fall from 9 % to 5 % of the load time, so about 4 % of each run, iterations unchanged `sdr` tt, ff_hot, `hold` ss_cold alone, and with the other changes in every other pair above |
| 100 ps maximum step | `settle` | 8.8 % of the iterations at tt, 9.8 % at ff_hot | `settle` tt, ff_hot |

Scaled from the CI run's minutes, these two changes save about 18 CPU minutes of 353: 6 in `sdr`, 7 in `settle` and its planted-fault rerun, 2 in `startup` and 1 to 2 each in `hold` and `settle80`. Three more were measured but not applied:

| Change | Saving | Why it is not applied |
|---|---|---|
| trtol 50 in `hold` | 35 to 40 % of the iterations, about 13 CPU minutes | the kick's `cm_step` moved 0.30 mV at tt |
| 100 ps maximum step in `startup` | 11.6 % of the iterations at tt and 13.4 % at ff_hot, about 6 CPU minutes | the common mode after the start at vss moved 0.18 mV at tt and 0.15 mV at ff_hot |
| 100 ps maximum step in `settle80` | about 9 % if it behaves as `settle` | not run |

Taken as measured here, the stage benches at three corners and the planted fault's rerun of `settle` come to about 180 CPU minutes (with `sdr` at ss_cold and `settle80` estimated from the other runs), against 325 in the CI run, and `offset`, `noise` and the core bench add about 35 minutes there. The 200 minutes therefore depend more on how CI shares its machine than on the benches' numerics. The integration settings alone cannot reach them while every bench checks what it checks now.

## `make converge`

`scripts/stage_run.py converge` runs `settle` and `sdr` at tt, each as the bench stands and again at `reltol=1e-6` with ngspice's default `trtol` of 7, two runs at a time. It prints the change of `error_mv` (allowed 0.02 mV) and of `sdr_db` (allowed 0.2 dB), and fails beyond either. The fine `sdr` run also sets `vntol=1e-7`, because V_nd is about 2 µV rms at tt, and the FFT gap is printed at both tolerances. `--settle-only` leaves the `sdr` runs out. The fine `sdr` run is expected to take several times the 36 CPU minutes of the bench, so start it when the machine has cores to spare.

`scripts/stage_run.py converge --settle-only --corner tt` on the netlists of commit e294e18, the CI run's (schematic, code 13, KLU, 100 ps maximum step in both runs) gave `error_mv` 0.02154 mV at `reltol=1e-5` (4.9 CPU minutes) and 0.02202 mV at `reltol=1e-6` with `trtol=7` (17.6 CPU minutes), a change of 0.0005 mV against the 0.02 mV allowed. `drift_mv` moved from 0.0020 to 0.0017 mV and `cmc_move_mv` from 8.165 to 8.160 mV. The fine `sdr` run was not made, because it would take hours of one core.

## Failures met

### KLU out of memory

With `option klu` the stage transient stopped at its first step with "doAnalyses: out of memory", after the warning "KLU mode cannot create a new element. Please specify an existing element for .ic". An `.ic` needs a diagonal element of its node, and KLU cannot add one after the matrix is built. Of the bench's presets, only the five inner nodes of the sub-ADC's ladder (`ladder1` to `ladder5`) have none, because they join kit resistors (r3_cmc through OSDI) and nothing else. Under Sparse their preset left every saved waveform and every timepoint of the first 100 ns of `settle` bit for bit unchanged (`runs/speed/settle_tt_short_taps` and `settle_tt_short_noladder`), so `stage_tb.inc` no longer sets them and the stage benches run on KLU.

### Capacitance probe through a switch

At ss_cold the 100 MHz probe of the noise bench reported an array ratio of 0.57 and 220 fF of parasitic capacitance, because Cf was reached through the output reset switch. The probe now works at 1 MHz on the imaginary part of the admittance. At ss_cold it gives 612 fF, a ratio of 0.895 and 64 fF of parasitic capacitance, within 0.4 % of the result at 100 kHz, while 10 MHz still reads 596 fF and a ratio of 0.850.

### Static levels read on the input pin

The first run of the new `sdr` read the static levels on the input pin at the sampling instant. The pin dips by about 5 mV within a nanosecond of that instant, and the interpolated reading was 6 to 10 µV off the source and moved with the integration step. The DC gain then put 26 µV of false step into the reference (gap 5.8 dB at tt, trtol 50). The levels are now the source's own values, which gives a gap of 0.004 dB at the default trtol on the same waveforms.

### Sampling error at trtol 50

At `trtol=50` the FFT reference of `sdr` at tt read 1.6 dB lower than at the default trtol, while `settle` had moved by only 0.0035 mV. `sdr` keeps the default trtol.

### Common-mode loop at ss_cold

`hold` at ss_cold on the frozen schematic (8.2 CPU minutes) gives ring_mv 105 mV and cm_ripple_mv 105 mV after a CM step of about 100 mV, with the residues at ±0.52 V instead of ±0.6 V. This is the oscillation of the common-mode loop that the first cut showed, which the core's redesign addresses. The bench now reports it as CM ripple beside the ringing.

### Netlists changing under a run

The stage's netlists changed while these runs were made (a new port on `subadc`), and a `hold` run on the working tree stopped with "too few nodes". Runs that are compared with each other use `--source` on one frozen copy.

### No operating point for `noise` at ss_cold

With stage 1 at 10/5 um, the operating point of the noise deck (the amplify network closed by inductors, and a second core for the bias transient) failed at ss_cold after gmin and source stepping, so the DAC transient was aborted and `noise` printed no figures there. The deck now sets `rshunt=1e10`, a path to ground on every node, which adds far less noise than the network's own at the summing node. On the same netlists it gives 126.6 uV at ss_cold, and 192.1 and 236.6 uV at tt and ff_hot against 191.9 and 236.6 uV without the shunt (`scripts/stage_run.py bench noise`).
