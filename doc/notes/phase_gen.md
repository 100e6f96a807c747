# Phase generator

`phase_gen` turns the 50 % duty clock into the stage's phases and their complements. Every edge after the clock's own two is started by the driven output of the phase that must come before it, so the order of the edges holds at any corner and any load within reason. The delays come from inverter chains of sg13_lv MOS, some with long gates and NMOS gate-capacitor loads, and from the drivers themselves.

## Ports

| Port | Direction | Load it is sized for | Drives |
|---|---|---|---|
| `clk` | in | | 50 % duty clock |
| `phi1`, `phi1b` | out | 0.3 pF each | bootstrap switch controls, output reset switches |
| `phi1e`, `phi1eb` | out | 0.1 pF each | top-plate switches |
| `clk_cmp` | out | 0.05 pF | two StrongARM clocks and the control logic |
| `phi2`, `phi2b` | out | 0.1 pF each | next-stage load switches, comparator clock |
| `phi2d`, `phi2db` | out | 0.1 pF each | flip switches, control logic |
| `amp_en`, `amp_enb` | out | 0.1 pF each | ringamp gating devices, bias DAC switches |
| `vdd`, `vss` | supply | | |

## How each phase is made

| Phase | Rises when | Falls when |
|---|---|---|
| `phi1e` | the clock is high and the driven `phi2d` has been low for three inverter delays | the clock falls |
| `phi1` | `phi1e` rises (one gate later) | `phi1e` has been low for four inverter delays |
| `clk_cmp` | the driven `phi1e` has been low for three inverter delays | `phi1e` has been low for the long chain (about 1.5 ns at tt) |
| `phi2` | the clock is low, the long chain has ended, the driven `phi1` is low and the driven `clk_cmp` is low | the clock rises |
| `phi2d` | `phi2` does (the same internal node) | the driven `amp_enb` has risen, that is `amp_en` has fallen |
| `amp_en` | the driven `phi2` and `phi2d` are both high | the driven `phi2` falls |

Each output pair has a final pair of inverters fed from one internal node, one through an inverter and the other through an always-on transmission gate of the same size, so a phase and its complement cross within 20 ps of each other at tt. The final inverters are 6/12 um for the 0.1 pF outputs, 10/20 um for `phi1`, and 3/6 um for `clk_cmp`. In a NAND stack the input that arrives last is placed nearest the output.

Note that `phi2d` takes its falling edge from `amp_enb`, not from `amp_en`. The two cross within 20 ps and two gate delays follow, so `amp_en` still falls first at every corner.

The schematic carries an estimated wire load of 5 fF on every output (`cw_*`) and 2 fF on each internal net that fans out to two predrivers. Remove them once the cell is drawn.

## Testbench

`make block BENCH=phase_gen CORNER=tt` (also `ss_cold` and `ff_hot`) drives the clock through 50 ohm with 50 ps edges, loads every output as in the port table, and measures the third period. It prints each edge time from the clock's rising edge, every order as a margin, the skew of each complement, the amplify window (`amp_en` rising to the next `phi2` falling), the `clk_cmp` width, the `phi1e` fall time and the supply power. An order that is missed, or an edge that is not found, counts in `failures`.

The deck starts from a `.nodeset` of the amplify state. Without it the operating point stalled on the loops through the driven phases when the drivers were larger (see below). A bench of the whole stage can need the same.

## Results (schematic)

Edge times in ns from the clock's rising edge.

| Edge | Planned at tt | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `phi2` falls | 0.1 | 0.28 | 0.43 | 0.20 |
| `amp_en` falls | 0.2 | 0.54 | 0.84 | 0.38 |
| `phi2d` falls | 0.3 | 0.78 | 1.21 | 0.56 |
| `phi1e` rises | 0.6 | 1.13 | 1.78 | 0.82 |
| `phi1` rises | 0.6 | 1.34 | 2.08 | 0.97 |
| `phi1e` falls | 10.1 | 10.26 | 10.40 | 10.18 |
| `clk_cmp` rises | 10.25 | 10.55 | 10.87 | 10.39 |
| `phi1` falls | 10.4 | 10.77 | 11.20 | 10.57 |
| `clk_cmp` falls | 11.45 | 11.78 | 12.28 | 11.53 |
| `phi2` rises | 11.65 | 12.08 | 12.75 | 11.75 |
| `phi2d` rises | 11.65 | 12.19 | 12.92 | 11.83 |
| `amp_en` rises | 11.75 | 12.40 | 13.25 | 11.98 |

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `phi1e` after `phi2d` falls (ns) | 0.2 at ff_hot | 0.35 | 0.57 | 0.25 |
| `phi1` after `phi2d` falls (ns) | 0.2 at ff_hot | 0.56 | 0.87 | 0.41 |
| `clk_cmp` after `phi1e` falls (ns) | 0.15 | 0.29 | 0.47 | 0.21 |
| `phi2` after `phi1` falls (ns) | 0.2 at ff_hot | 1.31 | 1.56 | 1.18 |
| `phi2d` after `clk_cmp` falls (ns) | | 0.41 | 0.64 | 0.30 |
| `clk_cmp` width (ns) | | 1.23 | 1.41 | 1.14 |
| amplify window (ns) | | 7.88 | 7.18 | 8.22 |
| `phi1e` fall time, 90 to 10 % (ps) | | 121 | 167 | 98 |
| largest complement skew (ps) | | 18 | 33 | 15 |
| supply power at 50 MS/s (mW) | 0.20 at tt | 0.180 | 0.143 | 0.231 |
| `failures` | 0 | 0 | 0 | 0 |

Every order holds at every corner. The edges run later than planned, because each step through a sensing gate, a predriver and a 0.1 pF driver takes about 0.25 ns at tt, against the 0.1 ns the plan allows. The amplify window is therefore 7.88 ns at tt and 7.18 ns at ss_cold, short of the 8.05 ns that the plan budgets for settling at ss_cold. Larger drivers do not buy it back, because they also bring the `phi2` fall forward, which ends amplify sooner, and they spend the power that is left.

The gap from `clk_cmp` falling to `phi2d` rising must exceed the control register's clock-to-output delay (see the control logic note). It does so by at least 0.14 ns at every corner.

## Design failures met

| Run | What failed | Cause | Fix |
|---|---|---|---|
| `phase_gen`, tt, schematic, first cut | `amp_en` rose 3.83 ns after the clock fell, a 6.5 ns amplify window, and each ordered step took about 0.28 ns | 3/6 um finals on 0.1 pF, 2 um MOS-capacitor loads in the non-overlap and register delays, a three-inverter delay after `clk_cmp`, and `phi2d` made through an extra inverter and a NOR | 6/12 um finals with 1.5/3 um predrivers, delay loads kept only where a margin needs them, the conditions of `phi2` merged into one NAND3 with `clk_cmp` on top, `phi2d` taken from the same internal node as `phi2`, and `phi1e` set and cleared by one NAND on the clock. `amp_en` now rises 2.40 ns after the clock falls. |
| `phase_gen`, ss_cold, schematic, 8/16 um finals | no operating point ("timestep too small"), so no edges | gmin and source stepping cannot settle the loops through the driven phases | Finals kept at 6/12 um, which also gave the longer amplify window, and the bench now sets the amplify state by `.nodeset` |

## Open work

- The amplify window at ss_cold (7.18 ns) is below the plan's 8.05 ns. The `clk_cmp` width and the 150 ps guard are inverter delays, so they stretch at ss_cold (1.41 ns and 0.47 ns). A delay made of an rppd resistor and a cap_cmim capacitor should vary less over the corners and would return part of that time. It has not been tried.
- The clock input is taken straight into one NAND and one inverter. Its source impedance sets the sampling edge and has only been run at 50 ohm.
