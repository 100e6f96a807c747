# Control logic

`ramres_ctrl` holds the sub-ADC decision for one amplify phase and turns it into the sub-DAC selects. Two flip-flops capture `hi` and `lo` on the falling edge of `clk_cmp`, while the comparators' set-reset latches still hold them. The register drives `d[1:0]` for the backend directly (`d = {hi, lo}`), and the selects are decoded from it and gated by `phi2d`. All three selects are low while `phi2d` is low, which is when the register may change, so the sub-DAC switches break before they make.

The source is `rtl/ramres_ctrl.sv`. It is synthesised to the kit's sg13g2 standard cells and simulated as their transistors.

## Ports

| Port | Direction | Function |
|---|---|---|
| `hi` | in | upper comparator, 1 when vinp - vinn > +0.15 V |
| `lo` | in | lower comparator, 1 when vinp - vinn > -0.15 V |
| `clk_cmp` | in | decision captured on its falling edge |
| `phi2d` | in | gates the selects |
| `rst_n` | in | asynchronous, active low, sets the middle code |
| `sel_p` | out | D = +1, `hi_q & phi2d` |
| `sel_m` | out | D = 0, `lo_q & !hi_q & phi2d` |
| `sel_n` | out | D = -1, `!lo_q & phi2d` |
| `d[1:0]` | out | `{hi_q, lo_q}` |

The SPICE subcircuit has the ports in the order `hi lo clk_cmp phi2d rst_n sel_p sel_m sel_n d[1] d[0] vdd vss`.

## Register

| Bit | Captures | Reset value |
|---|---|---|
| `hi_q` (`d[1]`) | `hi` | 0 |
| `lo_q` (`d[0]`) | `lo` | 1 |

A code with `hi = 1` and `lo = 0` is not a thermometer code, and the comparators produce it only if their offsets exceed the 0.3 V between the thresholds or one of them is still unresolved. If it is captured, `sel_p` and `sel_n` are both asserted, because each is decoded from one bit, and the sub-DAC switches then connect vrefp to vrefn. Decoding `sel_n` as `!lo_q & !hi_q & phi2d` would prevent that at the cost of one input.

## Building

`make build/logic/ramres_ctrl.spice` runs `yosys -s rtl/synth.ys` from the repository root with `TMPDIR=/tmp` and then `scripts/verilog_to_spice.py`. A Yosys script cannot expand `PDK_ROOT`, so the script's first step links the typical Liberty (`sg13g2_stdcell_typ_1p20V_25C.lib`) to `build/logic/stdcell_typ.lib` through a shell command, which sees the `PDK_ROOT` that the Makefile exports. The rest of the script reads only that link. `read_slang` is built into Yosys.

The netlist contains 10 cells: two `sg13g2_dfrbpq_1` clocked through their own `sg13g2_inv_1` from `clk_cmp` (the `lo` flop stores its inverse, so its reset gives `lo_q = 1`), three more inverters, an `and2`, a `nor2` and a `nor3`.

`scripts/verilog_to_spice.py NETLIST.v sg13g2_stdcell.spice` writes the subcircuit to standard output. It reads the port order of every cell from the kit's `.subckt` lines, ties `VDD` and `VSS` to `vdd` and `vss`, keeps the bits of a bus together with the most significant first, and folds `assign` aliases into one net. It stops with a message naming the file and the construct when it meets an unknown cell, a constant or a concatenation on a pin, an unconnected input pin, or any statement it does not read. The kit's cell subcircuits are never copied, so `sg13g2_stdcell.spice` must be included beside the netlist.

## Testbench

`make block BENCH=ctrl CORNER=tt` (also `ss_cold` and `ff_hot`) drives `clk_cmp` and `phi2d` at the edges of the timing table, through 50 ohm with 50 ps edges, and loads each select with 20 fF and each bit of `d` with 10 fF. Note that this puts `phi2d` only 0.2 ns after `clk_cmp` falls, closer than the phase generator does at any corner.

It runs seven periods:

| Period | `hi`, `lo` driven | Expected register |
|---|---|---|
| 0 | 1, 1 | middle, `rst_n` low over the capture |
| 1 | 1, 1 | +1 |
| 2 | 0, 0 | -1 |
| 3 | 0, 1 | 0 |
| 4 | 1, 1 | +1 |
| 5 | 0, 0 | middle, `rst_n` low again over the capture |
| 6 | 0, 0 | -1 |

In every period the bench checks the lowest level of the expected select and the highest level of the other two over the whole `phi2d` window, so a glitch at the edge of `phi2d` counts, and checks `d` in mid window and all three selects in track. It also checks that no two selects are ever high together. A measurement that is not found counts as a failure.

## Results (transistors)

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `clk_cmp` falling to `d[1]` (ps) | 223 | 352 | 157 |
| `phi2d` rising to `sel_p` (ps) | 176 | 393 | 99 |
| `failures` | 0 | 0 | 0 |

The phase generator must raise `phi2d` later after `clk_cmp` falls than the first figure, or a select can glitch towards the previous code. Its own bench gives 0.41, 0.64 and 0.30 ns at tt, ss_cold and ff_hot.
