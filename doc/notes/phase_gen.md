# Phase generator

`phase_gen` turns the 50 % duty clock into the stage's phases and their complements. Every edge after the clock's own two is started by the driven output of the phase that must come before it, so the order of the edges holds at any corner and any load within reason. The delays come from the drivers, from inverter chains of sg13_lv MOS with long gates and NMOS gate-capacitor loads, and, for the comparator guard, from an rppd and cap_cmim RC.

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
| `clk_cmp` | the driven `phi1e`, through a 2.6 kOhm and 30 fF RC and a detector inverter, has fallen | the driven `phi1eb` has been high for the long chain (about 1.3 ns at tt) |
| `phi2` | the clock is low, the long chain has ended, the driven `phi1` is low and the driven `clk_cmp` is low | the clock rises |
| `phi2d` | `phi2` does (the same internal node) | the driven `amp_enb` has risen, that is `amp_en` has fallen |
| `amp_en` | the driven `phi2` and `phi2d` are both high | the driven `phi2` falls |

Each output pair has a final pair of inverters fed from one internal node, one through an inverter and the other through an always-on transmission gate of the same size, so a phase and its complement cross within 20 ps of each other at tt. The final inverters are 6/12 um for the 0.1 pF outputs, 10/20 um for `phi1`, and 3/6 um for `clk_cmp`. In a NAND stack the input that arrives last is placed nearest the output.

Note that `phi2d` takes its falling edge from `amp_enb`, not from `amp_en`. The two cross within 20 ps and two gate delays follow, so `amp_en` still falls first at every corner.

The schematic carries an estimated wire load of 5 fF on every output (`cw_*`) and 2 fF on each internal net that fans out to two predrivers. Remove them once the cell is drawn.

## Testbench

`make block BENCH=phase_gen CORNER=tt` (also `ss_cold` and `ff_hot`) drives the clock through 50 ohm with 50 ps edges, loads every output as in the port table, and measures the third period. It prints each edge time from the clock's rising edge, every order as a margin, the skew of each complement, the amplify window (`amp_en` rising to the next `phi2` falling), the `clk_cmp` width, the `phi1e` fall time and the supply power. An order that is missed, or an edge that is not found, counts in `failures`.

The deck starts from a `.nodeset` of the amplify state. Without it the operating point stalled on the loops through the driven phases when the drivers were larger (see below). A bench of the whole stage can need the same.

## Comparator guard and width

The guard from `phi1e` falling to `clk_cmp` rising must be at least 150 ps at every corner, and it is shortest at ff_cold. It is made of an rppd of 2.6 kOhm into a cap_cmim of about 30 fF, read by an inverter sized to switch near mid-supply, then the NAND and the `clk_cmp` driver. The RC sets a share of the guard that moves with the passives only (0.8 to 1.2 of tt), and two gates carry the rest, against five gates before. The guard is 0.18 ns at ff_cold and 0.39 ns at ss_cold, against 0.19 and 0.47 ns with the inverter chain.

The width of `clk_cmp` must cover the slowest comparator decision plus the register's setup at the same corner, 0.92 ns at ss_cold at 2 mV overdrive. That need follows the transistors, while an RC on this kit follows the passives, which are at their slowest (wcs) at ss_cold and at their fastest at ss_cold_bcs. An RC width that still covers the comparator at ss_cold_bcs would be about 1.5 ns at ss_cold, longer than the inverter chain gives. The width therefore stays on the long-gate chain, whose threshold falls at long gate lengths at -40 C, and which is started from `phi1eb` without the three inverters that used to precede it. The last gate load is trimmed so that the width is 1.12 ns at ss_cold.

## Results (schematic)

Edge times in ns from the clock's rising edge, from one `phase_gen` run of this version at each corner.

| Edge | tt | ss_cold | ff_hot |
|---|---|---|---|
| `phi2` falls | 0.28 | 0.43 | 0.20 |
| `amp_en` falls | 0.54 | 0.84 | 0.38 |
| `phi2d` falls | 0.78 | 1.21 | 0.56 |
| `phi1e` rises | 1.13 | 1.79 | 0.82 |
| `phi1` rises | 1.34 | 2.08 | 0.97 |
| `phi1e` falls | 10.26 | 10.41 | 10.18 |
| `clk_cmp` rises | 10.52 | 10.80 | 10.37 |
| `phi1` falls | 10.77 | 11.19 | 10.57 |
| `clk_cmp` falls | 11.54 | 11.92 | 11.35 |
| `phi2` rises | 11.84 | 12.40 | 11.57 |
| `phi2d` rises | 11.95 | 12.56 | 11.65 |
| `amp_en` rises | 12.16 | 12.90 | 11.80 |

| Figure | tt | ss_cold | ff_hot | ss_hot | ff_cold | ff_hot_lowv | ss_cold_bcs | ff_hot_wcs | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| `phi1e` after `phi2d` falls (ns) | 0.36 | 0.57 | 0.26 | 0.57 | 0.24 | 0.37 | 0.58 | 0.26 | 0.46 | 0.46 |
| `phi1` after `phi2d` falls (ns) | 0.56 | 0.87 | 0.41 | 0.88 | 0.38 | 0.57 | 0.87 | 0.41 | 0.69 | 0.72 |
| `clk_cmp` after `phi1e` falls (ns) | 0.26 | 0.39 | 0.19 | 0.38 | 0.18 | 0.24 | 0.35 | 0.21 | 0.30 | 0.32 |
| `phi2` after `phi1` falls (ns) | 1.06 | 1.20 | 1.00 | 1.59 | 0.73 | 1.25 | 1.20 | 1.00 | 1.07 | 1.04 |
| `phi2d` after `clk_cmp` falls (ns) | 0.41 | 0.64 | 0.30 | 0.64 | 0.28 | 0.42 | 0.64 | 0.30 | 0.51 | 0.53 |
| `clk_cmp` width (ns) | 1.02 | 1.12 | 0.98 | 1.54 | 0.69 | 1.22 | 1.16 | 0.95 | 1.03 | 0.96 |
| amplify window (ns) | 8.12 | 7.54 | 8.40 | 7.13 | 8.73 | 7.92 | 7.54 | 8.40 | 7.92 | 7.94 |
| `phi1e` fall time, 90 to 10 % (ps) | 132 | 187 | 106 | 202 | 90 | 141 | 186 | 105 | 155 | 156 |
| largest complement skew (ps) | 18 | 33 | 15 | 26 | 12 | 16 | 33 | 15 | 18 | 26 |
| supply power at 50 MS/s (mW) | 0.183 | 0.145 | 0.234 | 0.145 | 0.226 | 0.152 | 0.145 | 0.235 | 0.147 | 0.146 |
| `failures` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Every order holds at every corner. The amplify window is 8.12 ns at tt and 7.54 ns at ss_cold, against 7.88 and 7.18 ns with the inverter guard and the longer chain. Each step through a sensing gate, a predriver and a 0.1 pF driver still takes about 0.25 ns at tt, so the window stays short of the 8.05 ns first budgeted at ss_cold.

At ss_hot the window is 7.13 ns, the shortest of all corners, because the long-gate chain slows with temperature (width 1.54 ns, against 1.12 ns at ss_cold). The comparator needs less there than at ss_cold. A width taken from a replica of the comparator, or one that mixes the chain with an RC, would return most of that 0.4 ns. It has not been tried.

The gap from `clk_cmp` falling to `phi2d` rising must exceed the control register's clock-to-output delay and its select gate (see the control logic note). It does so by at least 0.1 ns at every corner.

The detector inverter and the RC load `phi1e` by about 10 fF more than before, so its fall time is 132 ps at tt and 187 ps at ss_cold, against 121 and 167 ps.

## Design failures met

| Run | What failed | Cause | Fix |
|---|---|---|---|
| `phase_gen`, tt, schematic, first cut | `amp_en` rose 3.83 ns after the clock fell, a 6.5 ns amplify window, and each ordered step took about 0.28 ns | 3/6 um finals on 0.1 pF, 2 um MOS-capacitor loads in the non-overlap and register delays, a three-inverter delay after `clk_cmp`, and `phi2d` made through an extra inverter and a NOR | 6/12 um finals with 1.5/3 um predrivers, delay loads kept only where a margin needs them, the conditions of `phi2` merged into one NAND3 with `clk_cmp` on top, `phi2d` taken from the same internal node as `phi2`, and `phi1e` set and cleared by one NAND on the clock. `amp_en` now rises 2.40 ns after the clock falls. |
| `phase_gen`, ss_cold, schematic, 8/16 um finals | no operating point ("timestep too small"), so no edges | gmin and source stepping cannot settle the loops through the driven phases | Finals kept at 6/12 um, which also gave the longer amplify window, and the bench now sets the amplify state by `.nodeset` |
| `phase_gen`, tt, ss_cold and ff_cold, schematic, guard RC of 5.3 kOhm and 30 fF from `phi1eb` straight into the NAND | the guard was 0.36 ns at tt and 0.53 ns at ss_cold, longer than the inverter chain's 0.29 and 0.47 ns, and 0.27 ns at ff_cold | the NAND reads the slow RC edge at its NMOS threshold, 46 % of the supply at ss_cold and 20 % at ff, so the RC's share of the guard followed the transistors | a detector inverter that switches near mid-supply between the RC and the NAND |
| `phase_gen`, ss_cold and ff_cold, schematic, detector of 1.2/0.4 um | guard 0.55 ns at ss_cold and 0.26 ns at ff_cold | the small detector took 171 ps at ss_cold to drive the NAND's 3.5 um of gate | detector 3/1 um and the RC halved to 2.6 kOhm: 0.39 ns at ss_cold and 0.18 ns at ff_cold |

## Open work

- The window at ss_hot (7.13 ns) is set by the long-gate chain, which slows with temperature. See the results above.
- The clock input is taken straight into one NAND and one inverter. Its source impedance sets the sampling edge and has only been run at 50 ohm.
