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

The figures below come from one `.ci/run` in a fresh clone of commit 62d28e9 (the CI run; the commits after it change the noise deck's convergence option, the sdr bench's time-out, the core bench's unit tests, the pending reasons and documents). `noise` at ss_cold gave no figure in that run, because the deck found no operating point there; its figure in the table is from `scripts/stage_run.py bench noise --corner ss_cold` after the fix (`doc/notes/benches.md`), on the schematic at bias code 13, which every bench uses. A dash marks a corner that the row does not name. Nothing is drawn yet, so no figure is extracted, and the model, the logic's bench and its flow are not built.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| main_function_typical | settle.error_mv | ≤ 0.6 mV | 0.021 | – | – | met |
| settled_residue | settle.error_mv | ≤ 0.6 mV | 0.021 | 565 | 0.231 | missed at ss_cold |
| settled_drift | settle.drift_mv | ≤ 0.3 mV | 0.004 | 166 | 0.241 | missed at ss_cold |
| stage_sdr | sdr.sdr_db | ≥ 64 dB | 95.0 | 20.7 | 66.7 | missed at ss_cold |
| sdr_estimate_vs_fft | sdr.fft_gap_db | ≤ 1 dB | 0.480 | – | – | met |
| input_noise (estimate) | noise.input_uv | ≤ 250 uV | 192 | 127 | 237 | met |
| startup_cm | startup.cm_error_mv | ≤ 20 mV | 12.1 | 80.1 | 22.1 | missed at ss_cold, ff_hot |
| startup_residue (project row) | startup.residue_error_mv | ≤ 0.6 mV | 0.019 | 29.3 | 0.338 | missed at ss_cold |
| stage_power | sdr.power_mw | ≤ 1.3 mW | 0.443 | – | – | met |
| ringamp_stability | hold.ring_mv | ≤ 0.3 mV | 0.053 | 127 | 0.046 | missed at ss_cold |
| bootstrap_terminal_voltage (project row and goal) | sdr.boot_vmax_v | ≤ 1.32 V | 1.51 | 1.30 | 1.64 | missed at tt, ff_hot |
| warmup_settle (project row) | settle.cmc_move_mv | ≤ 2 mV | 8.16 | 97.8 | 8.48 | missed at tt, ss_cold, ff_hot |
| warmup_sdr (project row) | sdr.cmc_move_mv | ≤ 2 mV | 9.50 | 102 | 13.4 | missed at tt, ss_cold, ff_hot |
| warmup_hold (project row) | hold.cmc_move_mv | ≤ 2 mV | 2.33 | 92.9 | 7.07 | missed at tt, ss_cold, ff_hot |
| core_settled_residue (ringamp_core) | core.error_mv | ≤ 0.6 mV | 0.013 | 160 | 0.242 | missed at ss_cold |
| settled_residue_80msps (stretch) | settle80.error_mv | ≤ 0.6 mV | 0.377 | 142 | 3.17 | missed at ss_cold, ff_hot |
| settled_drift_80msps (stretch) | settle80.drift_mv | ≤ 0.3 mV | 2.66 | 265 | 6.72 | missed at tt, ss_cold, ff_hot |
| subadc_offset_upper, 3 sigma of 50 samples | offset.upper_mv | ±50 mV | -19.9 to 25.7 | – | – | met |
| subadc_offset_lower, 3 sigma of 50 samples | offset.lower_mv | ±50 mV | -22.3 to 16.5 | – | – | met |
| core_mismatch_residue (ringamp_core), 5 samples | core.error_fit_mv | ≤ 0.6 mV | 0.047 to 0.381 | – | – | met on the schematic |
| core_mismatch_offset (ringamp_core), 5 samples | core.offset_mv | ±100 mV | -6.378 to 7.760 | – | – | met on the schematic |

At ss_cold (ss, 1.08 V, −40 °C) the stage does not settle. Near balance each half of the ringamp runs a limit cycle of about 2.5 ns: stages 1 and 2 switch rail to rail on a few millivolts at the summing node, and the output pair, slewing at about 75 mV/ns, overshoots the dead zone within the loop delay of the near-threshold stages. Three attempts (longer devices, the CMFB's paths, stage-1 diode loads) are recorded with their figures in `doc/notes/ringamp_core.md`, and a sweep of every bias code with the core bench found no code that passes there (`doc/notes/bias_code.md`). Every row that misses is listed with its reason in `signoff/pending`, which CI prints.

The CMFB now walks cmc in coarse steps outside a window and in fine steps inside it. Its fine steps charge a capacitor to a rail, so they are equal only with cmc at mid-supply, and at tt and ff_hot the dither takes period three. The warm-up rows, which average cmc over pairs of conversions, therefore read several millivolts of movement there.

## Run times

Minutes of each run in the CI run above, from the times of its files, with up to eight runs sharing eight cores (one thread each), so each is close to its CPU time.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| hold | 13.1 | 14.4 | 11.5 |
| noise | 0.4 | 1.7 | 0.4 |
| offset (50 samples at tt, together) | 16.5 | – | – |
| sdr | 61.6 | 41.2 | 40.8 |
| settle | 14.0 | 14.2 | 14.1 |
| settle80 | 10.4 | 10.1 | 10.1 |
| startup | 19.6 | 19.7 | 19.7 |
| core (ringamp_core) | 2.1 | 2.2 | 2.1 |

The core bench's five mismatch samples at tt took about 2 minutes each, and the planted fault's rerun of `settle` at tt took 10.7 minutes.

The whole CI run took 75 minutes on 8 cores and 353 CPU minutes (user time of `.ci/run`), against an aim of 200 CPU minutes and about 30 minutes on 8 cores (listed in `signoff/pending` as `ci_cpu_time`). `sdr` at tt is the longest single run, at about an hour, so on a 2-core machine the run would exceed CI's 120 minutes.

## Getting started

You need the machine's tools: ngspice, xschem, Yosys, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the stage at tt and print its settled-residue figures:

```
make stage
```

Run the tests (the unit tests, then `signoff run` on each configuration in `signoff/`):

```
make check
```

`make block BENCH=sampler CORNER=ss_cold` runs one block bench from `benches/blocks/` at one corner. `make core CORNER=ss_cold CODE=13` runs the ringamp core alone in its loop (about 2 CPU minutes), and `make corecodes CORNER=tt` runs it at every bias code. `make codes` runs the stage's `settle` at every bias code, and `make converge` reruns `settle` and `sdr` at tt at a tenth of the tolerance. `scripts/corner_header.py` also knows the crossed corners that `doc/notes/crossings.md` lists, for hand runs.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vinp`, `vinn` | in | differential input, 1.2 Vpp at 0.6 V common mode |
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
| `spice/` | `ramres_stage.spice`, the stage above the leaf cells |
| `rtl/` | the control logic and its Yosys script |
| `benches/` | stage benches run by `signoff`, and block benches in `blocks/` |
| `ramres/` | measurements: residue fit, SDR estimator, noise, start-up and hold figures |
| `signoff/` | the locked limits, the two configurations (`ramres`, `ringamp_core`) and the pending list |
| `doc/` | the design review and the design notes, one for each block and for the bias code, the benches and the crossed corners |
| `tests/` | unit tests, and the planted faults in `faults/` |
| `scripts/` | the corner header for hand runs, the stage and core run scripts, and the logic's netlist writer |
