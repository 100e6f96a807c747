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

The figures below come from one `signoff run signoff/ramres.toml` in a fresh clone (the CI run of this version), on the schematic at bias code 15. A dash marks a row that the specification sets at tt only.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| main_function_typical | settle.error_mv | ≤ 0.6 mV | 0.022 | – | – | met |
| settled_residue | settle.error_mv | ≤ 0.6 mV | 0.022 | 79.1 | 0.101 | pending, ss_cold |
| settled_drift | settle.drift_mv | ≤ 0.3 mV | 0.037 | 155 | 0.001 | pending, ss_cold |
| stage_sdr | sdr.sdr_db | ≥ 64 dB | 98.3 | 18.9 | 75.3 | pending, ss_cold |
| sdr_estimate_vs_fft | sdr.fft_gap_db | ≤ 1 dB | 19.6 | – | – | pending |
| input_noise (estimate) | noise.input_uv | ≤ 250 uV | 210 | 203 | 236 | met |
| subadc_offset_upper, 3 sigma of 50 samples | offset.upper_mv | ±50 mV | -19.8 to 25.8 | – | – | met |
| subadc_offset_lower, 3 sigma of 50 samples | offset.lower_mv | ±50 mV | -22.3 to 16.3 | – | – | met |
| startup_cm | startup.cm_error_mv | ≤ 20 mV | 61.3 | 255 | 60.0 | pending |
| startup_residue (project row) | startup.residue_error_mv | ≤ 0.6 mV | 0.014 | 77.8 | 0.093 | pending, ss_cold |
| stage_power | sdr.power_mw | ≤ 1.3 mW | 0.353 | – | – | met |
| ringamp_stability | hold.ring_mv | ≤ 0.3 mV | 0.051 | 109 | 0.056 | pending, ss_cold |
| bootstrap_terminal_voltage (project row and goal) | sdr.boot_vmax_v | ≤ 1.32 V | 1.95 | 1.86 | 2.03 | pending |
| model_sdr_agreement | sdr.model_gap_db | ≤ 2 dB | | | | model not built |
| logic_bench, logic_reset | logic.failures, logic.unknowns | 0 | | | | not built |
| flow_violations, slack_slow, slack_fast | flow.* | 0, ≥ 0 ns | | | | not built |
| settled_residue_80msps (stretch) | settle80.error_mv | ≤ 0.6 mV | 3.89 | 184 | 0.123 | stretch, missed |
| settled_drift_80msps (stretch) | settle80.drift_mv | ≤ 0.3 mV | 39.5 | 217 | 1.18 | stretch, missed |
| pipeline_sndr (stretch) | sdr.pipeline_sndr_db | ≥ 58 dB | | | | model not built |

The estimator's SDR at tt is far above the FFT reference. The FFT sees every error in the residue, and the estimator only what shows at the summing node, so some error outside the ringamp's loop sets the 78.7 dB; which one is not traced yet. The sampler's own distortion, printed by `sdr` from the held bottom-plate voltages, is -111 dBc at tt, so it is not the sampler. At ss_cold the stage does not settle within the amplify phase, and its output common mode ends up to 181 mV from 0.6 V. Development runs of the core at ss_cold showed its output pair deep in the dead zone even at the top bias code (`doc/notes/ringamp_core.md`).

Every figure is from the schematic (xschem netlists with estimated wire loads, the control logic as the kit's standard-cell transistors), at bias code 15, which every bench uses. No block is drawn yet, so nothing here is extracted. Rows that are not met, and parts that are not built, are listed with their reasons in `signoff/pending`, which CI prints.

## Run times

Wall-clock minutes of each bench run in the CI run above, with up to eight runs sharing eight cores, so each is close to its CPU time on one thread. The 50 offset samples take about 6 s each.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle | 12.4 | 12.7 | 11.5 |
| settle80 | 11.3 | 11.2 | 10.3 |
| sdr | 37.8 | 39.3 | 35.3 |
| noise | 0.1 | 0.1 | 0.0 |
| startup | 16.3 | 17.1 | 15.1 |
| hold | 6.9 | 8.3 | 7.2 |

The whole CI run took 54 minutes on 8 cores (3,248 s), against an aim of 30. `sdr` at one corner is the longest run, and the planted fault reruns `settle` at tt after the rows.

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

`make block BENCH=sampler CORNER=ss_cold` runs one block bench from `benches/blocks/` at one corner. `make codes` runs `settle` at every bias code, and `make converge` reruns it at a tenth of the tolerance.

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

Times are from the clock's rising edge, as measured at tt by the phase generator's bench.

| Edge | Event |
|---|---|
| `phi2` falls | the next stage's load opens; the CMFB comparator decides the common mode |
| `amp_en` falls | the ringamp resets itself, with the output pair off |
| `phi2d` falls | flip and sub-DAC switches open |
| `phi1`, `phi1e` rise | track; the outputs and the CMFB sense capacitors reset to vcm |
| `phi1e` falls | top plates open, the sampling instant |
| `clk_cmp` rises | comparators fire, at least 150 ps after `phi1e` falls |
| `phi1` falls | bottom plates open |
| `clk_cmp` falls | the logic captures the decision |
| `phi2`, `phi2d` rise | load, flip and sub-DAC switches close |
| `amp_en` rises | the ringamp turns on with Cf connected |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and the core's sub-schematics |
| `spice/` | `ramres_stage.spice`, the stage above the leaf cells |
| `rtl/` | the control logic and its Yosys script |
| `benches/` | stage benches run by `signoff`, and block benches in `blocks/` |
| `ramres/` | measurements: residue fit, SDR estimator, noise, start-up and hold figures |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | the design review and the design notes |
| `tests/` | unit tests, and the planted faults in `faults/` |
