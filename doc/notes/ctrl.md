# Control logic

`ramres_ctrl` holds the sub-ADC decision for one amplify phase and turns it into the sub-DAC selects. Flip-flops capture `hi` and `lo` on the falling edge of `clk_cmp`, while the comparators' set-reset latches still hold them. Two of them drive `d[1:0]` for the backend directly (`d = {hi, lo}`). Three more capture the selects already decoded from `hi` and `lo`, so that each select is a single AND gate with `phi2d` after its flip-flop. All three selects are low while `phi2d` is low, which is when the register may change, so the sub-DAC switches break before they make.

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
| `plus_q` | `hi & lo` | 0 |
| `middle_q` | `hi ^ lo` | 1 |
| `minus_q` | `!hi & !lo` | 0 |

## Building

`make build/logic/ramres_ctrl.spice` runs `yosys -s rtl/synth.ys` from the repository root with `TMPDIR=/tmp` and then `scripts/verilog_to_spice.py`. A Yosys script cannot expand `PDK_ROOT`, so the script's first step links the typical Liberty (`sg13g2_stdcell_typ_1p20V_25C.lib`) to `build/logic/stdcell_typ.lib` through a shell command, which sees the `PDK_ROOT` that the Makefile exports. The rest of the script reads only that link. `read_slang` is built into Yosys.

The netlist contains 18 cells: five `sg13g2_dfrbpq_1`, each clocked through its own `sg13g2_inv_1` from `clk_cmp` (the `lo` and `middle` flops store their inverses, so their resets give 1), the decode gates ahead of them (`and2`, `nor2`, `xnor2`, an inverter), two `and2` and one `nor2b` for the gated selects, and the inverter of `d[0]`.

`scripts/verilog_to_spice.py NETLIST.v sg13g2_stdcell.spice` writes the subcircuit to standard output. It reads the port order of every cell from the kit's `.subckt` lines, ties `VDD` and `VSS` to `vdd` and `vss`, keeps the bits of a bus together with the most significant first, and folds `assign` aliases into one net. It stops with a message naming the file and the construct when it meets an unknown cell, a constant or a concatenation on a pin, an unconnected input pin, or any statement it does not read. The kit's cell subcircuits are never copied, so `sg13g2_stdcell.spice` must be included beside the netlist.

## Testbench

`make block BENCH=ctrl CORNER=tt` (also `ss_cold` and `ff_hot`) drives `clk_cmp` and `phi2d` at the edges of the timing table, through 50 ohm with 50 ps edges, and loads each select with 20 fF and each bit of `d` with 10 fF. Note that this puts `phi2d` only 0.2 ns after `clk_cmp` falls, closer than the phase generator does at any corner.

It runs ten periods:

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

In every period the bench checks the lowest level of the expected select and the highest level of the other two over the whole `phi2d` window, so a glitch at the edge of `phi2d` counts, and checks `d` in mid window and all three selects in track. It also checks that no two selects are ever high together. A measurement that is not found counts as a failure.

## Results (transistors)

Every figure is from one `ctrl` run of this version at each corner.

| Figure | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| `clk_cmp` falling to `d[1]` (ps) | 210 | 331 | 148 | 328 | 141 |
| `phi2d` rising to `sel_p` (ps) | 130 | 302 | 94 | 302 | 87 |
| `failures` | 0 | 0 | 0 | 0 | 0 |

The other crossings (ff_hot_lowv, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_cold) were run once on the final netlists with the same deck and gave 0 failures each, in about 5.6 minutes of wall time on a loaded machine.

The phase generator must raise `phi2d` later after `clk_cmp` falls than the first figure, or a select can glitch towards the previous code. Its own bench gives 0.41, 0.64 and 0.30 ns at tt, ss_cold and ff_hot.

## Design failures

| What failed | Cause | Fix | Run |
|---|---|---|---|
| In the first cut a captured `hi` without `lo` asserted `sel_p` and `sel_n` together, which connects `vrefp` to `vrefn` through the sub-DAC. Decoding `sel_n` as neither bit left that code on `sel_p`, a D of +1 against the backend's 0 for `d` = 10. | Each select was decoded from one register bit. | `hi` without `lo` selects the middle code, so the sub-DAC always takes hi + lo - 1. | ctrl, every corner, periods 7 and 9 |
| With the selects decoded after the register, `ctrl` at ss_cold failed nine checks (selects of the previous code high, or the new one late, in periods 1 to 9). | The decode put a `nor2b` between the flip-flops and the `and2` gates, so a select settled about 0.5 ns after `clk_cmp` fell, later than the bench's `phi2d` at 0.2 ns. | The selects are decoded ahead of three more flip-flops, so each is one gate after its register. ss_cold now passes. | ctrl, ss_cold |
