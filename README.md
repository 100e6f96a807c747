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

RESULTS_TABLE

Every figure is from the schematic (xschem netlists with estimated wire loads, the control logic as the kit's standard-cell transistors), at bias code 15, which every bench uses. No block is drawn yet, so nothing here is extracted. Rows that are not met, and parts that are not built, are listed with their reasons in `signoff/pending`, which CI prints.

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
