# ramres

ramres is the first residue stage of a 10-bit, 50 MS/s pipeline ADC on IHP SG13G2. It samples a 1.2 Vpp differential input with bootstrapped bottom-plate switches onto a flip-around array of 0.5 pF a side, resolves 1.5 bits with two StrongARM comparators at ±Vref/4, and amplifies the residue 2·Vin − D·Vref into the next stage's 0.25 pF with a power-gated ring amplifier. The ringamp draws current only while it amplifies. Its dead zone is set by a CMOS resistor between the drains of the second inverter stage, biased by a 4-bit trapped-charge capacitor DAC whose code is a pin.

```
 vinp/vinn ──► bootstrap_switch (x2) ──► mdac_array ◄──── vrefp vcm vrefn
      │                                   │ x_p/x_n  ▲ vout_p/vout_n ──► next stage (0.25 pF on phi2)
      │                                   ▼          │
      └──────► subadc (2 x StrongARM) ──► ramres_ctrl ┘ sel_p sel_m sel_n, d[1:0]
                        ▲                    ▲
 clk ──► phase_gen ─────┴─ phi1 phi1e clk_cmp phi2 phi2d amp_en
                                 ringamp_core (ringamp, cmfb, bias_dac) ◄── bias_code[3:0]
```

## Results

The figures below come from one `.ci/run` in a fresh clone of commit ed2f0de, which passed with both configurations at SIGNOFF OPEN. No circuit has changed since the CI run of 617568c. Every `ramres` figure equals the CI run of 6772711; the `ringamp_core` rows moved because the core bench now samples its inputs through the stage's bootstrap switch (²). Every bench uses bias code 13. The stage's rows are from the schematic: the core is drawn, but the stage still simulates the core's schematic, because the extracted core does not settle yet. The `ringamp_core` rows are extracted (Magic's C-only extraction of the drawn core). The model's figures come from block runs on the same schematic. `settle`, `settle80` and `startup` read each residue and its code, and end the 1 ns drift window, at the end of amplify, 50 ps before `phi2` falls through 90 % of vdd (`doc/notes/benches.md`). `hold` and `sdr` read at the clock's rising edge, 100 to 290 ps earlier. A dash marks a corner that the row does not name. A project row is one that `signoff/ramres.toml` adds to the specification's locked rows; a goal is a bound that signoff reports beside the rows; a stretch row is printed and gates nothing. The datasheet, `doc/datasheet.md`, gives the same figures with their curves.

| Row | Figure | Limit | View | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| main_function_typical | settle.error_mv | ≤ 0.6 mV | schematic | 0.020 | – | – | met |
| settled_residue | settle.error_mv | ≤ 0.6 mV | schematic | 0.020 | 120 | 0.130 | missed at ss_cold |
| settled_drift | settle.drift_mv | ≤ 0.3 mV | schematic | 0.239 | 242 | 0.160 | missed at ss_cold |
| stage_sdr | sdr.sdr_db | ≥ 64 dB | schematic | 96.8 | 19.5 | 67.9 | missed at ss_cold |
| settled_residue_tt_cold_lowv (project row), tt at 1.08 V, −40 °C | settle.error_mv | ≤ 0.6 mV | schematic | 3.09 | – | – | missed |
| settled_drift_tt_cold_lowv (project row), tt at 1.08 V, −40 °C | settle.drift_mv | ≤ 0.3 mV | schematic | 3.67 | – | – | missed |
| settled_residue_ss_cold_highv (project row), ss_cold at 1.32 V | settle.error_mv | ≤ 0.6 mV | schematic | – | 1.57 | – | missed |
| settled_drift_ss_cold_highv (project row), ss_cold at 1.32 V | settle.drift_mv | ≤ 0.3 mV | schematic | – | 0.413 | – | missed |
| settled_residue_mismatch (project row), 3 samples | settle.error_fit_mv | ≤ 0.6 mV | schematic | 0.127 to 1.41 | – | – | missed |
| sdr_estimate_vs_fft | sdr.fft_gap_db | ≤ 1 dB | schematic | 1.84 | – | – | missed |
| input_noise (estimate)¹ | noise.input_uv | ≤ 250 uV | schematic | 206 | 138 | 263 | missed at ff_hot |
| startup_cm | startup.cm_error_mv | ≤ 20 mV | schematic | 10.3 | 45.2 | 16.7 | missed at ss_cold |
| startup_residue (project row) | startup.residue_error_mv | ≤ 0.6 mV | schematic | 0.013 | 47.8 | 0.291 | missed at ss_cold |
| stage_power | sdr.power_mw | ≤ 1.3 mW | schematic | 0.439 | – | – | met |
| model_sdr_agreement | sdr.model_gap_db | ≤ 2 dB | model against schematic | 1.22 | no figure | 0.26 | missed at ss_cold |
| pipeline_sndr (stretch) | sdr.pipeline_sndr_db | ≥ 58 dB | model | 59.5 | no figure | 49.2 | missed at ss_cold, ff_hot |
| logic_bench | logic.failures | 0 | RTL and netlist | 0 | – | – | met |
| logic_reset | logic.unknowns | 0 | RTL and netlist | 0 | – | – | met |
| flow_violations | flow.violations | 0 | routed | 0 | – | – | met |
| slack_slow | flow.slack_slow_ns | ≥ 0 ns | routed, slow Liberty | 0.0326 | – | – | met |
| slack_fast | flow.slack_fast_ns | ≥ 0 ns | routed, fast Liberty | 0.0556 | – | – | met |
| ringamp_stability | hold.ring_mv | ≤ 0.3 mV | schematic | 0.057 | 117 | 0.043 | missed at ss_cold |
| bootstrap_terminal_voltage (project row and goal) | sdr.boot_vmax_v | ≤ 1.32 V | schematic | 1.51 | 1.30 | 1.64 | missed at tt, ff_hot |
| warmup_settle (project row) | settle.cmc_move_mv | ≤ 2 mV | schematic | 6.30 | 78.2 | 9.25 | missed at tt, ss_cold, ff_hot |
| warmup_sdr (project row) | sdr.cmc_move_mv | ≤ 2 mV | schematic | 7.54 | 102 | 11.9 | missed at tt, ss_cold, ff_hot |
| warmup_hold (project row) | hold.cmc_move_mv | ≤ 2 mV | schematic | 3.01 | 81.4 | 9.21 | missed at tt, ss_cold, ff_hot |
| settled_residue_80msps (stretch) | settle80.error_mv | ≤ 0.6 mV | schematic | 0.099 | 80.5 | 1.65 | missed at ss_cold, ff_hot |
| settled_drift_80msps (stretch) | settle80.drift_mv | ≤ 0.3 mV | schematic | 0.570 | 160 | 5.77 | missed at tt, ss_cold, ff_hot |
| subadc_offset_upper, 3 sigma of 50 samples | offset.upper_mv | ±50 mV | schematic | -19.9 to 25.7 | – | – | met |
| subadc_offset_lower, 3 sigma of 50 samples | offset.lower_mv | ±50 mV | schematic | -22.3 to 16.5 | – | – | met |
| core_settled_residue (ringamp_core)² | core.error_mv | ≤ 0.6 mV | extracted | 2.79 | 91.0 | 20.0 | missed at tt, ss_cold, ff_hot |
| core_mismatch_residue (ringamp_core), 5 samples² | core.error_fit_mv | ≤ 0.6 mV | extracted | 0.81 to 2.92 | – | – | missed |
| core_mismatch_offset (ringamp_core), 5 samples² | core.offset_mv | ±100 mV | extracted | -16.6 to 14.2 | – | – | met |
| DRC and LVS of the drawn core (ringamp_core) | | no violation, match | drawn | pass | | | met |

¹ Sampled kT/C plus the amplify phase's `.noise`, integrated from 12.2 kHz (the first bin of a 4096-conversion record at 50 MS/s) to 10 GHz, read differentially at the outputs, with dzn and dzp from the bias DAC's transient and cmc held at vcm (`benches/noise.sp`). Integrated from 1 MHz, as the bench did before, it read 197, 128 and 239 uV.

² The core bench samples its inputs through the stage's bootstrap switch since ed2f0de: its kit-MOS gates had tracked 0.75 V 3.6 mV short at ss_cold (`doc/notes/ringamp_core.md`). The CI run of 7e79275, with those gates, read 2.32, 164 and 30.6 mV and 1.41 to 3.12 mV.

![Layout of ringamp_core](doc/ringamp_core_layout.png)

The core is drawn in Magic by `layout/ringamp_core.tcl` (156.9 um x 110.1 um): the bias DAC at the bottom, the ringamp above it with its two halves mirrored and its first stage and output pair in common centroid, and the CMFB east of the ringamp. It is DRC clean in the kit's KLayout deck and matches its schematic in LVS (`doc/notes/layout.md`). Extracted, it does not settle yet. The CMFB's first drawing held the output common mode 100 mV high, because one latch node of each comparator carried the long wire to its pump; the pumps now take their gates through a buffer and the comparators' nodes are balanced. With this version's CMFB changes `startup_cm` at ff_hot is within its limit on the schematic (16.7 mV, 22.0 mV before); which change moved it was not run apart. The whole extracted core gives 2.8 mV of error at tt. With only the ringamp extracted it gives 0.45 mV, a small limit cycle that its own wiring coupling starts: with every signal-to-signal coupling of the extracted ringamp removed it settles to 0.06 mV. Eight drawings of the ringamp are recorded with their figures. The bias DAC's extracted dead zone is not monotonic over the codes. Until the extracted core settles, `signoff/ramres.toml` simulates the core's schematic (`doc/notes/ringamp_core.md`).

At ss_cold (ss, 1.08 V, −40 °C) the stage does not settle. Near balance each half of the ringamp runs a limit cycle: with the summing node at vcm the stage-1 PMOS sits below threshold, the stage-1 pole falls to 200 to 250 MHz against 1 GHz at tt, and the output pair idles at about 1 nA, so the loop acts as a relay with about 0.6 ns of delay. Five attempts are recorded with their figures in `doc/notes/ringamp_core.md`. The fifth, stages with longer NMOS devices and resistive loads and the dead-zone gates set per corner from scratch sources, settles ss_cold and tt at 1.08 V and −40 °C in the core bench, but not ss at 1.32 V and −40 °C, and it needs 0.9 to at least 4 uA of idle current over the corners; it is not in the schematic. A sweep of every bias code with the core bench found no code that passes there (`doc/notes/bias_code.md`). Every row that misses is listed with its reason in `signoff/pending`, which CI prints.

Nor does the stage settle at two crossings of the supply and temperature ranges that the three corners leave out: with typical transistors at 1.08 V and −40 °C (3.09 mV of error, 3.67 mV of drift) and with slow transistors at 1.32 V and −40 °C (1.57 mV of error, 0.413 mV of drift). Both are rows of `signoff/ramres.toml`. The other crossings were run outside CI (`doc/notes/crossings.md`).

With mismatch on every device of the stage (three fixed-seed samples of `settle` at tt, the residue judged after fitting gain and offset), the third sample misses at 1.41 mV. Its CMFB's coarse pumps fire in opposite directions in consecutive conversions, because one coarse step (50 mV at the CMFB's sense node there) is wider than the coarse window that its comparators' offsets leave (at most 27 mV), and cmc swings by 70 to 80 mV for as long as the stage runs. `settle` prints the window and the step of each sample. Since the core bench samples through the bootstrap switch, it shows the same alternation in two of its five schematic samples at tt (2.06 and 1.04 mV after fitting, a hand run). Eight changes of the CMFB were run and none is kept (`doc/notes/ringamp_core.md`). The comparators' offsets, about 8 mV at the outputs even with larger devices and a sense network for each comparator, either let the pumps alternate, or leave the fine threshold outside the window, or ask for a coarse step so small that `startup_cm` misses at tt and ff_hot, so the mend is a CMFB whose coarse decisions do not rest on them.

`sdr_estimate_vs_fft` met while the stage's own error, at 95.2 dB, was larger than the sub-DAC's step error. With the CMFB's buffered pumps the stage reaches 96.8 dB at tt, and the FFT against the ideal staircase (94.95 dB) now sees the sub-DAC's step, 12.3 uV off its nominal value, which the estimator cannot see (with the step fitted freely the FFT gives 96.9 dB).

The behavioural model (`ramres/model.py`, `doc/notes/model.md`) takes the ringamp's curve of summing node against output, and the scatter of where it stops inside its dead zone, from a loop run of the core in the stage's own sampling network and array, the noise from `noise` and the comparator offsets from `offset`, all at the same corner inside `sdr`. Its SDR lies 1.22 dB below the stage's at tt (95.58 against 96.79 dB) and 0.26 dB below it at ff_hot (67.60 against 67.86 dB). At ss_cold the loop does not settle, so no curve can be fitted and the model gives no figure. The model also shows what the settling rows, judged against a best-fit gain, do not: at ff_hot the ringamp stops with a loop gain of about 145 at balance, so the stage gain is 1.6 % short of 2, and a 10-bit pipeline whose backend takes the gain as 2 misses 12 codes (49.2 dB against 59.5 dB at tt). A pipeline on this stage must calibrate its interstage gain.

The control logic meets its Icarus bench and reset test on the RTL and on the netlist, and goes through the stock OpenROAD flow with no violation and with 33 ps and 56 ps of slack at the slow and fast Liberty corners with a 5 % derate (`doc/notes/ctrl.md`). Its timing takes the comparators' decision at 20 mV of overdrive, since a later decision comes only from an input within 20 mV of a threshold, where either code lies within the redundancy.

The CMFB walks cmc in coarse steps outside a window and in fine steps inside it. Its fine steps charge a capacitor to a rail, so they are equal only with cmc at mid-supply, and the warm-up rows, which average cmc over pairs of conversions, read several millivolts of movement at tt and ff_hot. A dead band in the fine path and the smallest fine capacitor were both tried and not kept (`doc/notes/ringamp_core.md`).

## Run times

Minutes of each run in the CI run above, from the times of its files, with up to eight runs sharing eight cores (one thread each). Each stage run took about half as long as in the CI run of 617568c (`sdr` at tt 24.2 minutes against 53.2, `settle` at tt 6.3 against 12.1). The decks, their steps and their records are the same, so the difference lies in the machine and its load; it was not run apart.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| hold | 4.8 | 5.2 | 4.6 |
| noise | 0.2 | 0.5 | 0.2 |
| offset (one of 50 samples at tt) | 0.1 to 0.3 | – | – |
| sdr, the stage's transient | 24.2 | 16.6 | 16.4 |
| sdr, the model's block runs on a second core (loop, noise, offset) | 5.6, 0.2, 0.2 | 6.1, 0.5, 0.1 | 5.3, 0.2, 0.2 |
| settle | 6.3 | 6.3 | 6.0 |
| settle, three mismatch samples | 3.3 to 4.0 | – | – |
| settle at the crossings (tt at 1.08 V, −40 °C; ss_cold at 1.32 V) | 3.5 | 3.6 | – |
| settle80 | 4.0 | 4.1 | 3.9 |
| startup | 7.2 | 7.9 | 7.1 |
| logic (Icarus, no corner) | under 0.1 | – | – |
| flow (ORFS, both Liberty corners) | 1.0 | – | – |
| core (ringamp_core, extracted) | 1.3 | 1.4 | 1.5 |

The core bench's five mismatch samples at tt took 1.3 to 1.5 minutes each, 0.2 to 0.4 minutes more than in the CI run of 6772711, whose bench had no bootstrap switch. Of the planted faults, the stage fault's rerun of `settle` took 3.5 minutes, the model fault's `make model-check` 3.4 minutes with the fault and 3.6 minutes on a clean copy, and the logic fault under 0.1 minutes; signoff gave the faults of `ramres` 422 s in all. Signoff printed 6 s for the drawn core's DRC, 1 s for its LVS and 1 s for its extraction.

The whole CI run took 33.5 minutes on 8 cores and 175 CPU minutes (user time of `.ci/run`), within the aim of 200 CPU minutes and near the aim of 30 minutes on 8 cores. On a 2-core machine 175 CPU minutes would take at least 88 minutes of the 120 that CI allows, if its cores are as fast as these; the CI run of 617568c took 386 CPU minutes. `sdr` at tt is the longest single run. The stage benches use the KLU solver, and `settle` a 100 ps maximum step (`doc/notes/benches.md`).

## Getting started

You need the machine's tools: ngspice, xschem, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen, KLayout, Python 3 with NumPy and pytest (Matplotlib for the datasheet's plots), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the stage at tt and print its settled-residue figures:

```
make stage
```

Run the tests (the unit tests, then `signoff run` on each configuration in `signoff/`):

```
make check
```

`make logic-bench` runs the control logic's Icarus bench and reset test on the RTL and the netlist, and `make flow` takes the logic through the stock OpenROAD flow and times it at both Liberty corners (1.0 minute in the CI run above). `make model CORNER=tt` runs the model's block runs at one corner and prints its figures (3.1 to 3.3 minutes in the CI run above), and `make model-check` does the same and fails when the model's pipeline misses a code. `python3 scripts/datasheet_plots.py build/signoff/ramres/spec` redraws the datasheet's plots from a whole `signoff run`. `make block BENCH=sampler CORNER=ss_cold` runs one block bench from `benches/blocks/` at one corner. `make layout` draws the core into `build/layout/ringamp_core.gds`, `make extract` extracts it with `signoff extract`, and `make png` redraws `doc/ringamp_core_layout.png`. `make core CORNER=ss_cold CODE=13` runs the extracted core alone in its loop (1.1 minutes in the CI run above; `CORE_NETLIST` names another netlist), and `make corecodes CORNER=tt` runs it at every bias code. `make codes` runs the stage's `settle` at every bias code, and `make converge` reruns `settle` and `sdr` at tt at a tenth of the tolerance. `scripts/corner_header.py` also knows the crossed corners that `doc/notes/crossings.md` lists, for hand runs.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vinp`, `vinn` | in | differential input, 1.2 Vpp at 0.6 V common mode, which the sub-ADC's thresholds assume |
| `vout_p`, `vout_n` | out | residue, 2·Vin − D·Vref |
| `phi2` | out | the next stage's sampling phase |
| `clk` | in | 50 % duty clock; the stage tracks while it is high |
| `rst_n` | in | asynchronous reset of the decision register, active low |
| `bias_code[3:0]` | in | dead-zone bias code, static |
| `d[1:0]` | out | thermometer decision, `d[1]` for Vin > +Vref/4 and `d[0]` for Vin > −Vref/4 |
| `vrefp`, `vcm`, `vrefn` | in | 0.9 V, 0.6 V and 0.3 V |
| `vdd`, `vss` | supply | 1.2 V (1.08 to 1.32 V) |

## Timing

Times in nanoseconds from the clock's rising edge, from the phase generator's bench on the schematic.

| Edge | tt | ss_cold | ff_hot | Event |
|---|---|---|---|---|
| `phi2` falls | 0.28 | 0.43 | 0.20 | the next stage's load opens; the CMFB comparators decide the common mode |
| `amp_en` falls | 0.54 | 0.84 | 0.38 | the ringamp resets itself, with the output pair off |
| `phi2d` falls | 0.78 | 1.21 | 0.56 | flip and sub-DAC switches open |
| `phi1e`, `phi1` rise | 1.13, 1.34 | 1.79, 2.08 | 0.82, 0.97 | track; the outputs and the CMFB sense capacitors reset to vcm |
| `phi1e` falls | 10.26 | 10.41 | 10.18 | top plates open, the sampling instant |
| `clk_cmp` rises | 10.52 | 10.80 | 10.37 | comparators fire, at least 150 ps after `phi1e` falls |
| `phi1` falls | 10.77 | 11.19 | 10.57 | bottom plates open |
| `clk_cmp` falls | 11.54 | 11.92 | 11.35 | the logic captures the decision |
| `phi2`, `phi2d` rise | 11.84, 11.95 | 12.40, 12.56 | 11.57, 11.65 | load, flip and sub-DAC switches close |
| `amp_en` rises | 12.16 | 12.90 | 11.80 | the ringamp turns on with Cf connected |

The amplify window (`amp_en` rising to `phi2` falling) is 8.12 ns at tt, 7.54 ns at ss_cold and 8.40 ns at ff_hot.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and the core's sub-schematics |
| `layout/` | the Magic Tcl scripts of the drawn core, one for each block and one for the top cell |
| `spice/` | `ramres_stage.spice`, the stage above the leaf cells |
| `rtl/` | the control logic and its Yosys script |
| `flow/` | the control logic's ORFS configuration, constraints and timing script |
| `benches/` | stage benches run by `signoff`, the model's loop run `loop.sp`, the logic bench `logic.py`, the flow bench `flow.py`, and block benches in `blocks/` |
| `ramres/` | measurements (residue fit, SDR estimator, noise, start-up and hold figures), the behavioural model and the flow's report reader |
| `signoff/` | the locked limits, the two configurations (`ramres`, `ringamp_core`) and the pending list |
| `doc/` | the datasheet with its plots, the design review, and the design notes, one for each block and for the bias code, the benches, the model and the crossed corners |
| `tests/` | unit tests, the logic's reference model and Icarus benches in `logic/`, the unit tests' inputs in `cases/`, and the planted faults in `faults/` |
| `scripts/` | the corner header for hand runs, the stage, core and model run scripts, the logic's netlist writer, the datasheet's plots and the layout picture |
