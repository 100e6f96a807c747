# Core layout

## ringamp

`layout/ringamp.tcl` draws the ring amplifier as one row of PMOS under the vdd rail and one row of NMOS over the vss rail, with a routing channel between them. To draw it, source `layout/lib.tcl` and `layout/ringamp.tcl` in a Magic session of the kit and call `draw_ringamp`, which leaves the cell `ringamp` loaded. The cell is 35.62 um x 16.6 um.

Both rows have the same 26 columns. From west to east they hold a dummy, stage 1 (MD, MT, M1, M1, MT, MD), the stage-1 gates MS1P and MS1N, the stage-2 pair (M2), the `_p` dead-zone resistor (MR), the output pair, the `_n` resistor and a second dummy. Each kind of stage-1 device, the stage-1 gates and the output pair are split into two instances of half width and placed `_p _n _n _p`, so the halves of each kind share one centroid. M1P and M1N use two fingers an instance, every other device one. The dummies have gate, drain and source on their rail, and LVS drops them.

Every device is wired in its own column. Rail strips run up or down to the rail in Metal1. A net strip and each gate reach the channel through a via1 and a Metal2 stub of their own, and the stubs end on horizontal Metal3 tracks (six for each row). The tracks of a net in the two rows are joined by a Metal4 link. Three middle tracks carry the inputs to the west edge and the outputs and cmc to the east edge. A net of one half takes the track in one row that its twin takes in the other row, so that each input runs beside cmc in both rows and beside a stage-1 output of its own half in one row. The output links and the middle output tracks are 0.4 um wide. Inside the output pair the outputs run on 0.21 um Metal2 and Metal3.

### Ports

Every port is a labelled Metal3 rectangle (GDS 30/0 with the pin shape on 30/2). The coordinates are the rectangle's corners in um.

| Port | Edge | Rectangle |
|---|---|---|
| `inp` | west | (0, 6.47) to (0.6, 7.07) |
| `inn` | west | (0, 8.23) to (0.6, 8.83) |
| `outp` | east | (35.02, 6.47) to (35.62, 7.07) |
| `cmc` | east | (35.02, 7.35) to (35.62, 7.95) |
| `outn` | east | (35.02, 8.23) to (35.62, 8.83) |
| `vss` | south | (9.06, 0) to (11.06, 0.6) |
| `amp_en` | south | (20.22, 0) to (20.82, 0.6) |
| `amp_enb` | south | (21.12, 0) to (21.72, 0.6) |
| `dzp` | south | (27.57, 0) to (28.17, 0.6) |
| `dzn` | south | (31.97, 0) to (32.57, 0.6) |
| `vdd` | north | (9.06, 16.0) to (11.06, 16.6) |

The rails are 1.2 um of Metal1 over a substrate tap (south) and an n-well tap (north), each with a 0.7 um Metal2 strap. Every device is within 5 um of its tap. The south pins lie over the vss rail on Metal3 only, so a Metal3 or Metal4 wire can reach them from below.

### Checks

The cell passes the kit's KLayout DRC (density and antenna rules not run) and LVS against `build/xschem/ringamp.spice` (28 devices and 11 ports) with `signoff run --only drc,lvs` on a configuration that names only this cell. Drawing takes about 1.3 s and the two checks about 10 s.

The wiring capacitances below come from a Magic extraction of the drawn cell (flattened, `ext2spice cthresh 0`). They are wiring only, because the junctions go into the device parameters. No simulation was run on the extracted cell.

| Net | `_p` (fF) | `_n` (fF) |
|---|---|---|
| input (`inp`, `inn`) | 7.85 | 7.59 |
| stage-1 output a | 15.15 | 14.97 |
| stage-1 output b | 15.44 | 15.27 |
| stage-2 output e | 8.06 | 7.50 |
| stage-2 output f | 7.59 | 7.95 |
| output | 6.84 | 6.70 |

Each input couples about 1.8 fF to cmc and about 2.3 fF to the a and b nodes of its own half, and 0.69 fF to the other input. The clocks do not couple to the inputs. `amp_enb` couples 1.43 fF to `b_p` and 1.84 fF to `b_n`, and `amp_en` 1.41 fF to `a_p` and 1.30 fF to `a_n`.

### Failures met

The first DRC run found two Metal3 tracks under the minimum area (M3.d, 0.144 um²), each 0.43 um long and carrying one resistor strip and its link. Every track is now at least 0.8 um long.

The first floorplan put stage 2 mirrored about the output pair (`M2_p MR_p`, output pair, `MR_n M2_n`), with each net on whichever track was free. The same extraction gave `e_p` 8.44 fF against `e_n` 5.33 fF, `f_p` 8.39 fF against `f_n` 5.54 fF, `a_p` 17.85 fF against `a_n` 20.83 fF and `outp` 8.81 fF against `outn` 6.30 fF, because the `_n` stage 2 sat farther from stage 1 and the `_p` nets reached the outer output device. `inp` ran beside cmc and coupled 1.80 fF to it, against 0.24 fF for `inn`, and the inputs coupled 2.28 fF to each other. The stage-2 pair was moved next to the stage-1 gates with one resistor on each side of the output pair, the tracks were assigned in twins as above, and the input, output, a and b tracks were stretched to equal lengths where one of a pair was shorter. The strip order of the stage-1 gates, stage 2 and the output pair was set so that a net strip faces a rail strip, its own net or its twin, and never a net of another stage.
