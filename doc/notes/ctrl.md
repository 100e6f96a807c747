# Control logic

`ramres_ctrl` holds the sub-ADC decision for one amplify phase and turns it into the sub-DAC selects. Two flip-flops capture `hi` and `lo` on the falling edge of `clk_cmp`, while the comparators' set-reset latches still hold them. They drive `d[1:0]` for the backend directly (`d = {hi, lo}`), and the selects are decoded from the same two flip-flops and gated by `phi2d`, so the sub-DAC always applies the code that `d` reports. All three selects are low while `phi2d` is low, which is when the register may change, so the sub-DAC switches break before they make.

The sub-DAC takes D = hi + lo - 1, the value that the backend takes from `d`. A captured `hi` without `lo` is not a thermometer code. It arises only if the comparators' offsets exceed the 0.3 V between the thresholds or a comparator has not resolved, and it selects the middle code, so `vrefp` and `vrefn` are never connected together.

The source is `rtl/ramres_ctrl.sv`. It is synthesised to the kit's sg13g2 standard cells and simulated as their transistors.

## Ports

| Port | Direction | Function |
|---|---|---|
| `hi` | in | upper comparator, 1 when vinp - vinn > +0.15 V |
| `lo` | in | lower comparator, 1 when vinp - vinn > -0.15 V |
| `clk_cmp` | in | decision captured on its falling edge |
| `phi2d` | in | gates the selects |
| `rst_n` | in | asynchronous, active low, sets the middle code |
| `sel_p` | out | D = +1, `hi_q & lo_q`, gated by `phi2d` |
| `sel_m` | out | D = 0, `hi_q ^ lo_q`, gated by `phi2d` |
| `sel_n` | out | D = -1, `!hi_q & !lo_q`, gated by `phi2d` |
| `d[1:0]` | out | `{hi_q, lo_q}` |

The SPICE subcircuit has the ports in the order `hi lo clk_cmp phi2d rst_n sel_p sel_m sel_n d[1] d[0] vdd vss`.

## Register

| Bit | Captures | Reset value |
|---|---|---|
| `hi_q` (`d[1]`) | `hi` | 0 |
| `lo_q` (`d[0]`) | `lo` | 1 |

## Building

`make build/logic/ramres_ctrl.spice` runs `yosys -s rtl/synth.ys` from the repository root with `TMPDIR=/tmp` and then `scripts/verilog_to_spice.py`. A Yosys script cannot expand `PDK_ROOT`, so the script's first step links the typical Liberty (`sg13g2_stdcell_typ_1p20V_25C.lib`) to `build/logic/stdcell_typ.lib` through a shell command, which sees the `PDK_ROOT` that the Makefile exports. The rest of the script reads only that link. `read_slang` is built into Yosys.

The netlist contains 12 cells: two `sg13g2_dfrbpq_1`, each clocked through its own `sg13g2_inv_1` from `clk_cmp` (the `lo` flop stores its inverse, so its reset gives 1), an inverter on `lo`, the decode and gating gates (two `nor2b`, two `and2`, a `nor3` and the inverter of `phi2d`), and the inverter of `d[0]`. In the stage each select drives its switches through an `sg13g2_buf_8` (`spice/ramres_stage.spice`), because the switch gates of both halves load it with about 110 fF.

`scripts/verilog_to_spice.py NETLIST.v sg13g2_stdcell.spice` writes the subcircuit to standard output. It reads the port order of every cell from the kit's `.subckt` lines, ties `VDD` and `VSS` to `vdd` and `vss`, keeps the bits of a bus together with the most significant first, and folds `assign` aliases into one net. It stops with a message naming the file and the construct when it meets an unknown cell, a constant or a concatenation on a pin, an unconnected input pin, or any statement it does not read. The kit's cell subcircuits are never copied, so `sg13g2_stdcell.spice` must be included beside the netlist.

## Testbench

`make block BENCH=ctrl CORNER=tt` (also `ss_cold` and `ff_hot`) drives `clk_cmp` and `phi2d` through 50 ohm with 50 ps edges, with `phi2d` rising after `clk_cmp` falls by the phase generator's gap at the corner's supply (0.41, 0.64 and 0.30 ns at tt, ss_cold and ff_hot). It loads each select with an `sg13g2_buf_8` driving 110 fF, as in the stage, and each bit of `d` with 10 fF.

It runs twelve periods:

| Period | `hi`, `lo` driven | Expected register | Expected select |
|---|---|---|---|
| 0 | 1, 1 | middle, `rst_n` low over the capture | `sel_m` |
| 1 | 1, 1 | +1 | `sel_p` |
| 2 | 0, 0 | -1 | `sel_n` |
| 3 | 0, 1 | 0 | `sel_m` |
| 4 | 1, 1 | +1 | `sel_p` |
| 5 | 0, 0 | middle, `rst_n` low again over the capture | `sel_m` |
| 6 | 0, 0 | -1 | `sel_n` |
| 7 | 1, 0 | hi without lo | `sel_m` |
| 8 | 1, 1 | +1 | `sel_p` |
| 9 | 1, 0 | hi without lo | `sel_m` |
| 10 | `lo` 1, `hi` rising 100 ps before `clk_cmp` falls | either | the one that `d` gives |
| 11 | `hi` 1, `lo` falling 100 ps before `clk_cmp` falls | either | the one that `d` gives |

In every period the bench checks the lowest level of the expected select and the highest level of the other two over the whole `phi2d` window, so a glitch at the edge of `phi2d` counts, and checks `d` in mid window and all three selects in track. In periods 10 and 11 the decision arrives as a slow comparator resolves, and the bench checks that the selects agree with `d`, whichever way the flip-flops resolved. It also checks that no two selects are ever high together. A measurement that is not found counts as a failure.

## Results (transistors)

Every figure is from one `ctrl` run of this version at each corner and crossing of `scripts/corner_header.py`. At the crossings the testbench takes the gap of the locked corner with the same supply (0.64 ns at 1.08 V, 0.30 ns at 1.32 V); the phase generator's own gap at the crossings was not measured.

| Figure | tt | ss_cold | ff_hot | ss_hot | ff_cold | ff_hot_lowv | ss_cold_bcs | ff_hot_wcs | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| `clk_cmp` falling to `d[1]` (ps) | 221 | 347 | 156 | 345 | 148 | 215 | 347 | 156 | 265 | 288 |
| `phi2d` rising to `sel_p` (ps) | 91 | 140 | 69 | 139 | 64 | 92 | 140 | 69 | 114 | 112 |
| `failures` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The phase generator must raise `phi2d` later after `clk_cmp` falls than the first figure and one decode gate, or a select can glitch towards the previous code. Its own bench gives 0.41, 0.64 and 0.30 ns at tt, ss_cold and ff_hot, which the testbench uses.

## Design failures

| What failed | Cause | Fix | Run |
|---|---|---|---|
| In the first cut a captured `hi` without `lo` asserted `sel_p` and `sel_n` together, which connects `vrefp` to `vrefn` through the sub-DAC. Decoding `sel_n` as neither bit left that code on `sel_p`, a D of +1 against the backend's 0 for `d` = 10. | Each select was decoded from one register bit. | `hi` without `lo` selects the middle code, so the sub-DAC always takes hi + lo - 1. | ctrl, every corner, periods 7 and 9 |
| With the selects decoded after the register, `ctrl` at ss_cold failed nine checks (selects of the previous code high, or the new one late, in periods 1 to 9). | The decode put a `nor2b` between the flip-flops and the `and2` gates, so a select settled about 0.5 ns after `clk_cmp` fell, later than the bench's `phi2d` at 0.2 ns. | The selects are decoded ahead of three more flip-flops, so each is one gate after its register. ss_cold now passes. | ctrl, ss_cold |
| In `settle` at ss_cold a 155 mV input read as D = +1 in `d` while the sub-DAC applied the middle code, an error of 565 mV, and `sel_m` took 1.6 ns to rise. | The comparator resolved about 0.15 ns before `clk_cmp` fell. `hi` reached its own flip-flop in time but not the flip-flop of `plus`, which sat behind the decode gate. The select gates were size 1 against about 110 fF of switch gates. | Only `hi` and `lo` are registered, and the selects are decoded after the register, so they cannot disagree with `d`. The timing that this costs fits within the phase generator's gap at every corner. The failure in the row above came from the testbench's own 0.2 ns gap, tighter than the 0.64 ns of the phase generator at ss_cold, and the testbench now uses the phase generator's gap. Each select drives the switches through an `sg13g2_buf_8` in the stage. Periods 10 and 11 of the testbench catch the race on the previous netlist at tt and ff_hot. | settle, ss_cold; ctrl, tt, ss_cold, ff_hot |
| The check that no two selects are high together never ran: ngspice has no `max` function, so the line stopped with an error that the bench did not count. | Wrong function name. | The check uses `vecmax`. | ctrl, every corner |

## Function bench in Icarus

`benches/logic.py` runs two Icarus benches on the RTL (`rtl/ramres_ctrl.sv`) and on the synthesised netlist (`build/logic/ramres_ctrl.v`, with the kit's `sg13g2_stdcell.v` and `sg13g2_udp.v`). signoff runs it as the command bench `logic` for the rows `logic_bench` (`logic.failures`) and `logic_reset` (`logic.unknowns`). By hand, `make logic-bench` builds the netlist if needed and runs the same script, and fails when it finds a failure or an unknown output.

The reference model (`tests/logic/ramres_ctrl_ref.sv`) is a package of functions written from the tables above: the register after one input change (reset to 01 while `rst_n` is low, capture of `{hi, lo}` when `clk_cmp` falls, otherwise held), and the outputs for a register and a level of `phi2d` (11 selects `sel_p`, 01 and 10 select `sel_m`, 00 selects `sel_n`, none while `phi2d` is low, `d` equal to the register). A wrapper for each view (`ramres_ctrl_dut_rtl.sv`, `ramres_ctrl_dut_netlist.sv`) gives both the same ports. In the netlist Yosys splits `d` into the ports `\d[1]` and `\d[0]`.

The bench (`tests/logic/ramres_ctrl_tb.sv`) changes one input at a time, steps the model, waits 0.5 ns and makes three checks: all five outputs equal the model's, no two selects are high together, and all selects are low while `phi2d` is low. An X or Z output fails the first check. The directed part starts at power-up with `rst_n` low and drives:

- periods of the stage (decision, `clk_cmp` falling, `phi2d` high while `hi` and `lo` change, `phi2d` falling, `clk_cmp` rising) over all 16 transitions between the four `hi`, `lo` combinations;
- `rst_n` falling and rising while `phi2d` is high, from each of the four codes;
- a reset over a falling edge of `clk_cmp`, which must not capture, released while `clk_cmp` is low;
- a reset over the rising edge of `phi2d`, released while `phi2d` is high, and a reset while `phi2d` and `clk_cmp` are low, released after `clk_cmp` rises;
- `phi2d` pulses without a clock edge, and a rising edge of `clk_cmp`, which must not capture.

A random part of 20000 input changes follows, from the fixed seed 1 (`$random`), with 0 to 3.5 ns added to the 0.5 ns wait after each. The bench counts sixteen coverage bins (captures of each code, each select expected high, `rst_n` falling and rising at each level of `phi2d`, `rst_n` rising at each level of `clk_cmp`, `clk_cmp` falling in reset, `clk_cmp` rising, and `hi` or `lo` changing while `phi2d` is high), and a bin that is never reached counts as a failure.

The reset test (`tests/logic/ramres_ctrl_reset_tb.sv`) starts from power-up with both registers unknown and `hi` and `lo` held at X. It runs four times on each view: with `phi2d` low or high at power-up, and with `rst_n` low from time 0 or high at first. In the second case it checks that `d` is X before `rst_n` falls, so that the test starts from unknown registers. With `rst_n` low, and again after each release (with `clk_cmp` high and with it low), it checks the outputs at the power-up level of `phi2d`, at the other level and back. It also lets `clk_cmp` fall and rise inside the reset. Each output bit that is X or Z counts as one unknown, and a check whose known bits differ from the middle code (`d` = 01, `sel_m` = `phi2d`) counts as a failure. `unknowns` is the sum of the unknowns, and `failures` is the sum of the bench's failures and the reset test's.

A check that cannot run stops the script with a non-zero exit and no totals: a missing tool or file (including the kit's models), a netlist older than the RTL, an iverilog exit other than 0 or any compiler message other than the kit's known `sorry: ifnone with an edge-sensitive path is not supported`, a vvp exit other than 0, a log without its end line, a line that the script does not read, a figure given twice or not a count, a bench whose checks are not three for each event, or FAIL lines that disagree with the figures. `tests/test_logic_bench.py` tests these refusals on the logs in `tests/cases/logic/`, and runs both benches on copies of the RTL with a wrong decode, a register without reset and a swapped reset value.

The cells' specify blocks are not simulated: the netlist runs with zero delays, and Icarus does not support timing checks, so the flip-flops' notifier never changes. The bench never changes two inputs at once, so `rst_n` rising at a falling edge of `clk_cmp`, or a decision changing at that edge, is not driven; those are questions of recovery and setup time for timing analysis, which the flow is to give.

### Results

From `signoff sim signoff/ramres.toml logic --corner tt` on this version (about 3 s). The CI run of 617568c gave the same `failures` and `unknowns`.

| Figure | RTL | netlist |
|---|---|---|
| input changes (`events`) | 20366 | 20366 |
| bench checks | 61098 | 61098 |
| bench failures | 0 | 0 |
| reset checks (four runs) | 68 | 68 |
| reset failures | 0 | 0 |
| unknown outputs after reset | 0 | 0 |

`failures = 0` and `unknowns = 0`, so `logic_bench` and `logic_reset` are met at tt.

### Planted fault

`tests/faults/hi_selects_vrefp.patch` decodes `sel_p` from `hi_q` alone, so a captured `hi` without `lo` raises `sel_p` with `sel_m`. The `[[fault]]` entry `hi_selects_vrefp` in `signoff/ramres.toml` rebuilds with `make logic` and must fail `spec:logic_bench`. Applied by hand to a copy of the project and rebuilt, the bench gave 3688 failures on each view (`failures = 7376`, `unknowns = 0`). In the CI run of 617568c signoff's fault check gave `caught by spec:logic_bench: 7376 (at most 0) at tt`.

## Flow

The logic is also taken through the stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform ihp-sg13g2): the RTL is read with `read_slang`, synthesised by the flow's own Yosys, placed and routed, and the routed block is timed at the kit's slow and fast Liberty corners with a 5 % derate. Note that this layout is not the netlist that the stage simulates, which is still the one of `rtl/synth.ys`.

Run it from the repository root:

```
make flow
```

The same bench runs under signoff as `signoff sim signoff/ramres.toml flow --corner tt`. It needs `FLOW_HOME` (the Makefile sets `/opt/orfs/flow` if it is unset), `PDK_ROOT`, `openroad`, `yosys` and `klayout`. It works in `$SIGNOFF_DIR` when that is set and in `build/flow` otherwise, and empties its `orfs` folder there before each run, so no earlier result is read.

| File | Contents |
|---|---|
| `flow/ramres_ctrl/config.mk` | the ORFS design configuration |
| `flow/ramres_ctrl/ramres_ctrl.sdc` | the constraints |
| `flow/ramres_ctrl/post_cts.tcl` | removes the clock tree's buffers and repairs timing |
| `flow/ramres_ctrl/timing.tcl` | times the routed block at one Liberty corner |
| `benches/flow.py` | runs the flow and both timings and prints the figures |
| `ramres/flow.py` | reads the router's reports and the timing logs (tests in `tests/test_flow.py`) |

### Constraints

The phase generator's edges and the comparators' decision time move with the corner, so the SDC takes the figures of the stage corner at the same supply as the Liberty corner being timed: ss_cold for the slow Liberty (1.08 V) and ff_hot for the fast one (1.32 V). `RAMRES_TIMING_CORNER` (`slow`, `typical` or `fast`) names it, and the SDC stops if it is unset. The flow times both Liberty corners in one session, so its own repairs see the slow figures at both. Times are in ns from the rising edge of the stage clock.

| Constraint | slow | fast | Reason |
|---|---|---|---|
| `clk_cmp` period, rise, fall | 20, 10.80, 11.92 | 20, 10.37, 11.35 | 50 MS/s and the phase generator's edges at ss_cold and ff_hot |
| `hi`, `lo` after `clk_cmp` rises, at most | 0.72 | 0.36 | decision at 20 mV overdrive (see below) |
| `hi`, `lo` after `clk_cmp` rises, at least | 0 | 0 | the latches hold their decision until `clk_cmp` rises again |
| `phi2d` after `clk_cmp` falls | 0.64 | 0.30 | phase generator |
| `phi2d` to each select | 0.30 | 0.30 | about twice the 140 ps of the ctrl bench at ss_cold, so the sub-DAC switches within the first 0.5 ns of the 7.54 ns amplify window at ss_cold |
| decoded bits at each gate that `phi2d` opens | before `phi2d` | before `phi2d` | the register may change only while `phi2d` holds the selects low |
| `d` before the next rising edge of `clk` | 1.0 | 1.0 | left to the backend's wire and setup |
| `rst_n` after `clk` rises | 0 to 2.0 | 0 to 2.0 | taken to be released on the stage clock's rising edge, far from `clk_cmp` falling |
| load on each select and each bit of `d` | 10 fF | 10 fF | an `sg13g2_buf_8` input (9.2 fF in the fast Liberty) and wire, and the ctrl bench's load on `d` |
| drivers | | | `sg13g2_inv_4` on `clk_cmp` and `sg13g2_inv_8` on `phi2d` (the phase generator's 3/6 um and 6/12 um finals), `sg13g2_nor2_1` on `hi` and `lo`, `sg13g2_buf_2` on `rst_n` |
| derate | 0.95, 1.05 | 0.95, 1.05 | early and late, on cells and nets |

The select deadline is a virtual clock at `clk_cmp` falling plus the `phi2d` gap plus 0.30 ns, and `d` and `rst_n` are timed against a virtual stage clock `clk`. The decoded bits are held to `phi2d` by a `set_data_check` with zero setup at each gate that `phi2d` opens. The SDC finds these gates by their fan-in (one input fed by `phi2d` alone beside inputs fed by the register alone) and stops if it finds none ahead of a select.

The budget for `hi` and `lo` is the decision at 20 mV overdrive, not at 2 mV. At 2 mV the decision takes 0.92 ns at ss_cold, which leaves 0.20 ns before `clk_cmp` falls, and the flip-flop's setup in the slow Liberty is about 0.2 ns. A decision later than the budget comes only from an input within 20 mV of a threshold. There the other comparator has long resolved, so a flip-flop that captures the late comparator's previous or half-resolved value still gives one of the two codes beside that threshold, and both lie well within the stage's redundancy of Vref/4. The 20 mV figures come from `benches/blocks/subadc.sp` run by hand with its `overdrive` set to 20 mV, at the schematic:

| Corner | 2 mV (ns) | 20 mV (ns) |
|---|---|---|
| tt | 0.55 | 0.46 |
| ss_cold | 0.92 | 0.72 |
| ff_hot | 0.43 | 0.36 |

The runs at 2 mV reproduce the figures of the sub-ADC note. At ss_cold the decision takes 0.64 ns at 50 mV and 0.59 ns at 100 mV.

Note that the fast Liberty is characterised at -40 °C, the conditions of the ff_cold crossing, where `phi2d` follows `clk_cmp` by 0.28 ns and `clk_cmp` is high for 0.69 ns. The SDC takes ff_hot's figures, as the locked corners do.

### Flow settings

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | `slang` | the RTL is SystemVerilog |
| `CORNERS`, `SLOW_LIB_FILES`, `FAST_LIB_FILES` | `slow fast`, the kit's Liberty under `$PDK_ROOT` | the platform ships an older revision of the same files |
| `DIE_AREA`, `CORE_AREA` | 95 um square, 60 um core | a 55 um core leaves no room for the platform's TopMetal2 straps (PDN-0185) |
| `DONT_BUFFER_PORTS` | 1 | with port buffers, `phi2d` took 0.42 ns to reach `sel_n` at the slow corner |
| `POST_CTS_TCL`, `SKIP_CTS_REPAIR_TIMING` | `post_cts.tcl`, 1 | see below |
| `SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN` | 0.05 ns | repair a little past zero |
| `FILL_CELLS` | `sg13g2_fill_1 sg13g2_fill_2` | no decap cells |

TritonCTS puts a root buffer and a buffer for each flip-flop on `clk_cmp`, 0.23 ns at the slow corner. With them the decoded bits reached the `sel_m` gate 0.08 ns after `phi2d` at the slow corner and 0.01 ns after it at the fast one. None of `-sink_clustering_size 2`, `-sink_clustering_levels 0`, `-distance_between_buffers 1000` or `sg13g2_buf_2` as the root and tree buffer built a smaller tree. `post_cts.tcl` therefore removes the tree's buffers, repairs timing and legalises the placement, and each flip-flop is clocked through its own inverter straight from the port. Everything else is the platform's.

### Figures

`benches/flow.py` runs `make -C $FLOW_HOME ... finish`, echoing each stage as it starts. It then reads the detailed router's report and log and times the block at each corner in its own `openroad` session, which reads that corner's Liberty alone, `6_final.odb`, the SDC and the flow's `6_final.spef` (OpenRCX with the platform's rules), with `clk_cmp` propagated. A missing report or log line, a driver without parasitics, anything that `check_setup` reports, a run without constrained paths or a failed step stops the bench with a non-zero status.

| Figure | Meaning |
|---|---|
| `drc_violations` | entries in `5_route_drc.rpt`, which must equal the router's last count in its log |
| `antenna_violations` | nets in the last `check_antennas` of the route step |
| `setup_slack_slow_ns`, `setup_slack_fast_ns` | worst setup slack, with recovery and the gate checks |
| `hold_slack_slow_ns`, `hold_slack_fast_ns` | worst hold slack, with removal |
| `violations` | `drc_violations` plus `antenna_violations` |
| `slack_slow_ns`, `slack_fast_ns` | worst of setup and hold at the corner |
| `cpu_s` | CPU seconds of the flow and both timings |

The rows `flow_violations`, `slack_slow` and `slack_fast` judge `violations`, `slack_slow_ns` and `slack_fast_ns`.

### Results

From `signoff sim signoff/ramres.toml flow --corner tt` on this version. `make flow` and the CI run of 617568c gave the same figures.

| Figure | slow | fast |
|---|---|---|
| setup slack (ns) | 0.0326 | 0.0556 |
| hold slack (ns) | 8.23 | 8.71 |
| worst slack (ns) | 0.0326 | 0.0556 |
| worst path | `phi2d` to `sel_n`, 0.27 ns of its 0.30 ns | decoded bits at the `sel_m` gate, 0.06 ns ahead of `phi2d` |

Routing and antennas give no violation (`violations = 0`). The worst hold check is the removal of `rst_n`. The `clk_cmp` pulse at the flip-flops has 0.89 ns (slow) and 0.90 ns (fast) more than the Liberty's minimum width, which the log reports and no figure gates.

The run took 122 s of CPU and 132 s of wall time. The flow's netlist has twelve cells. Its two `sg13g2_dfrbpq` flip-flops are each clocked through their own `sg13g2_inv_1`, and its decode maps to an `xor2`, a `nor2`, a `nor3` and an `and3` rather than to the gates of `rtl/synth.ys`.

The flow's layout is not simulated at transistor level, its GDS has not been checked with the kit's DRC deck, and no LVS was run (the flow's `make lvs` fails as installed).
