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

The figures below come from one `.ci/run` in a fresh clone of commit e294e18 (the CI run; the commits after it change only documents and the reasons in the pending list). Every figure is from the schematic at bias code 13, which every bench uses. A dash marks a corner that the row does not name. Nothing is drawn yet, so no figure is extracted, and the model, the logic's bench and its flow are not built.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| main_function_typical | settle.error_mv | ≤ 0.6 mV | 0.022 | – | – | met |
| settled_residue | settle.error_mv | ≤ 0.6 mV | 0.022 | 112.7 | 0.218 | missed at ss_cold |
| settled_drift | settle.drift_mv | ≤ 0.3 mV | 0.002 | 218 | 0.231 | missed at ss_cold |
| stage_sdr | sdr.sdr_db | ≥ 64 dB | 95.2 | 20.3 | 67.0 | missed at ss_cold |
| sdr_estimate_vs_fft | sdr.fft_gap_db | ≤ 1 dB | 0.232 | – | – | met |
| input_noise (estimate) | noise.input_uv | ≤ 250 uV | 192 | 127 | 237 | met |
| startup_cm | startup.cm_error_mv | ≤ 20 mV | 12.6 | 71.2 | 22.0 | missed at ss_cold, ff_hot |
| startup_residue (project row) | startup.residue_error_mv | ≤ 0.6 mV | 0.022 | 59.9 | 0.337 | missed at ss_cold |
| stage_power | sdr.power_mw | ≤ 1.3 mW | 0.440 | – | – | met |
| ringamp_stability | hold.ring_mv | ≤ 0.3 mV | 0.053 | 118 | 0.046 | missed at ss_cold |
| bootstrap_terminal_voltage (project row and goal) | sdr.boot_vmax_v | ≤ 1.32 V | 1.51 | 1.30 | 1.64 | missed at tt, ff_hot |
| warmup_settle (project row) | settle.cmc_move_mv | ≤ 2 mV | 8.17 | 56.8 | 8.48 | missed at tt, ss_cold, ff_hot |
| warmup_sdr (project row) | sdr.cmc_move_mv | ≤ 2 mV | 9.52 | 100 | 13.4 | missed at tt, ss_cold, ff_hot |
| warmup_hold (project row) | hold.cmc_move_mv | ≤ 2 mV | 2.39 | 31.0 | 7.07 | missed at tt, ss_cold, ff_hot |
| core_settled_residue (ringamp_core) | core.error_mv | ≤ 0.6 mV | 0.036 | 176 | 1.18 | missed at ss_cold, ff_hot |
| settled_residue_80msps (stretch) | settle80.error_mv | ≤ 0.6 mV | 0.236 | 92.7 | 2.06 | missed at ss_cold, ff_hot |
| settled_drift_80msps (stretch) | settle80.drift_mv | ≤ 0.3 mV | 1.87 | 193 | 6.69 | missed at tt, ss_cold, ff_hot |
| subadc_offset_upper, 3 sigma of 50 samples | offset.upper_mv | ±50 mV | -19.9 to 25.7 | – | – | met |
| subadc_offset_lower, 3 sigma of 50 samples | offset.lower_mv | ±50 mV | -22.3 to 16.5 | – | – | met |
| core_mismatch_residue (ringamp_core), 5 samples | core.error_fit_mv | ≤ 0.6 mV | 0.132 to 0.464 | – | – | met on the schematic |
| core_mismatch_offset (ringamp_core), 5 samples | core.offset_mv | ±100 mV | -8.63 to 13.23 | – | – | met on the schematic |

The core bench keeps the ss_cold amplify window of 7.5 ns at every corner and now uses the array's own mid-rail switches, so its ff_hot figure (1.18 mV) is stricter than the stage's, which meets at ff_hot in its 8.4 ns window.

At ss_cold (ss, 1.08 V, −40 °C) the stage does not settle. Near balance each half of the ringamp runs a limit cycle: with the summing node at vcm the stage-1 PMOS sits below threshold, the stage-1 pole falls to 200 to 250 MHz against 1 GHz at tt, and the output pair idles at about 1 nA, so the loop acts as a relay with about 0.6 ns of delay. Four attempts are recorded with their figures in `doc/notes/ringamp_core.md`. The best of them, a stage-1 NMOS three times wider with the steering scaled to it, removes the limit cycle but still misses by 11 mV in `settle` and loses margin at tt and ff_hot, so it was not kept. A sweep of every bias code with the core bench found no code that passes there (`doc/notes/bias_code.md`). Every row that misses is listed with its reason in `signoff/pending`, which CI prints.

Until this version a decision that resolved just before `clk_cmp` fell could reach the flip-flop of `d` and miss the flip-flop of the select decoded ahead of it, so at ss_cold the sub-DAC applied D = 0 while `d` read +1 (565 mV in `settle`). The selects are now decoded after the two decision flip-flops and drive the switches through size-8 buffers (`doc/notes/ctrl.md`).

The CMFB walks cmc in coarse steps outside a window and in fine steps inside it. Its fine steps charge a capacitor to a rail, so they are equal only with cmc at mid-supply, and at tt and ff_hot the dither takes period three. The warm-up rows, which average cmc over pairs of conversions, therefore read several millivolts of movement there. A dead band in the fine path removed the dither but cost drift at ff_hot and was not kept (`doc/notes/ringamp_core.md`).

## Run times

Minutes of each run in the CI run above, from the times of its files, with up to eight runs sharing eight cores (one thread each), so each is close to its CPU time.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| hold | 5.9 | 6.4 | 5.0 |
| noise | 0.2 | 0.6 | 0.2 |
| offset (one of 50 samples at tt; 4.9 minutes for all, run in parallel) | 0.2 | – | – |
| sdr | 29.7 | 19.6 | 19.4 |
| settle | 6.3 | 6.7 | 6.3 |
| settle80 | 4.6 | 5.0 | 4.9 |
| startup | 9.0 | 9.1 | 8.4 |
| core (ringamp_core) | 1.3 | 1.4 | 1.4 |

The core bench's five mismatch samples at tt took about 1.4 minutes each, and the planted fault's rerun of `settle` at tt took 4.9 minutes.

The whole CI run took 36.5 minutes on 8 cores and 172 CPU minutes (user time of `.ci/run`), against an aim of 200 CPU minutes and about 30 minutes on 8 cores. `sdr` at tt is the longest single run, at about half an hour, so a 2-core machine needs about 90 minutes. The stage benches use the KLU solver, and `settle` a 100 ps maximum step (`doc/notes/benches.md`). An earlier CI run of the same benches took 353 CPU minutes on a machine that was running other simulations at the same time, so the figures depend on what else shares the cores.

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
