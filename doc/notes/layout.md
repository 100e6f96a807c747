# Core layout

The drawn core is `ringamp_core`, written by `layout/ringamp_core.tcl` (`make layout`, about 6 s) into `build/layout/ringamp_core.gds`. The script sources `layout/lib.tcl` and one file for each block (`ringamp.tcl`, `cmfb.tcl`, `bias_dac.tcl`), draws the three blocks, reads their outlines and pin positions from their labels, and places and joins them. The block instances carry the schematic's names (`xamp`, `xcmfb`, `xdac`), so the extracted nets keep the schematic's names (`xcmfb_csf`, `xdac_tb_n`). A picture of the layout is made by `make png` (`scripts/layout_png.py`, KLayout's Python module) as `doc/ringamp_core_layout.png`.

## Floorplan of the core

The bias DAC lies at the bottom. An 8.3 um routing channel runs over it, and the ringamp and, 5 um east of it, the cmfb sit above the channel with their cmc pins level. The ringamp is placed so that its amp_en pin lies straight over the DAC's. Metal3 runs east to west and Metal4 north to south between the blocks.

| Net | Route |
|---|---|
| cmc | one Metal3 run across the 5 um gap |
| outp, outn | Metal3 from the ringamp, a Metal4 jog each in the gap (the two cross there, because the pins come in opposite order on the two blocks), Metal3 into the cmfb |
| amp_en | one Metal4 run from the ringamp down to the DAC |
| dzn, dzp, amp_enb | Metal4 down into the channel, a Metal3 track, Metal4 down to the DAC |
| vss | the DAC's pin to the south edge, a Metal3 and Metal4 strap west to a Metal4 riser, channel track 1 to the ringamp's and cmfb's pins |
| vdd | the DAC's pin, a Metal4 strap west to a riser west of the DAC, a Metal3 strap over the ringamp and cmfb to their pins |

### Ports of the core

Every port is a labelled 0.6 um Metal3 square. The core is 156.9 um x 110.1 um (from -53.56, -3 to 103.36, 107.1 in the script's coordinates).

| Port | Edge |
|---|---|
| inp, inn | west, on the ringamp's input wires |
| amp_en, amp_enb | west, on channel tracks |
| outp, outn | inside, on the jogs between the ringamp and the cmfb |
| vcm, phi1e, phi1eb, phi2, phi2b | south, on Metal4 drops from the cmfb |
| bias_code[3:0], vss | south, under the DAC's pins |
| vdd | north, on the strap over the blocks |

### Checks

`signoff run signoff/ringamp_core.toml` runs the kit's KLayout DRC and Magic and netgen LVS on the whole core: no violation, and 184 devices and 17 ports match (the dummies drop out; CI run of 7a16094). The planted layout fault (`tests/faults/shorted_output_jog.patch`, the outn jog drawn in the outp jog's column) is caught by LVS as outp and outn shorted.

## ringamp

`layout/ringamp.tcl` draws the ring amplifier as two blocks mirrored about a horizontal axis. The north block is the home of the `_n` half and the south block that of the `_p` half. To draw it, source `layout/lib.tcl` and `layout/ringamp.tcl` in a Magic session of the kit and call `draw_ringamp`, which leaves the cell `ringamp` loaded. The cell is 33.76 um x 35.48 um.

### Floorplan

From the axis outward each block holds three rows of Metal3 runs, a vss rail with its substrate tap, an NMOS row, the routing channel, a PMOS row and a vdd rail with its well tap. Both blocks have the same columns. From west to east they hold a dummy, the stage-1 unit of the other half (M1, MT, MD, MS1), a dummy, the stage-1 unit of the home half in mirrored order, a dummy, stage 2 (M2 and MR) of the home half, the output device of the home half, the output device of the other half and a dummy.

Each stage-1 device and each output device is split into two instances of half width, one in each block. The `_p` half has its stage-1 units in the north-west and south-centre and the `_n` half in the south-west and north-centre, so the two halves of every device type share one centroid in both directions. The output pair is placed the same way: the home output column holds `_n` in the north and `_p` in the south, and the column east of it the other way round. M1P and M1N use two fingers an instance, every other device one. The dummies have gate, drain and source on their rail, and LVS drops them.

Every device is wired in its own column. Rail strips run to the rail in Metal1, and a net strip or gate reaches its Metal3 track in the channel through a via1 and a Metal2 stub. Each side of the channel has four tracks at a 0.88 um pitch. A home net of a block is linked on Metal4 from its tracks straight down to its own run. A net of the other half's units crosses the axis on Metal4 to that half's run, so nets of the two halves meet only where a link crosses a run at right angles. The runs of each half lie on their own side of the axis in three rows (inputs and outputs, a and f, b and e), with vss lines between the axis rows and between the output and f rows.

The shared nets run on Metal4 in the gap columns: amp_en, cmc and amp_enb in the gap between the stage-1 units, dzp and dzn east of the output pair. cmc reaches the east pin along the axis.

### Ports

Every port is a labelled Metal3 rectangle on the cell's edge. The coordinates are the rectangle's corners in um.

| Port | Edge | Rectangle |
|---|---|---|
| `inp` | west | (0, 16.56) to (0.6, 17.16) |
| `inn` | west | (0, 18.32) to (0.6, 18.92) |
| `outp` | east | (33.16, 16.56) to (33.76, 17.16) |
| `cmc` | east | (33.16, 17.44) to (33.76, 18.04) |
| `outn` | east | (33.16, 18.32) to (33.76, 18.92) |
| `vss` | south | (1.1, 0) to (1.7, 0.6) |
| `amp_en` | south | (9.14, 0) to (9.74, 0.6) |
| `amp_enb` | south | (10.94, 0) to (11.54, 0.6) |
| `dzp` | south | (30.76, 0) to (31.36, 0.6) |
| `dzn` | south | (31.66, 0) to (32.26, 0.6) |
| `vdd` | north | (3.0, 34.88) to (5.0, 35.48) |

The vdd rails are joined by a Metal4 line at x = 0.7 um and the vss rails by Metal4 lines at x = 1.4 um (down to the vss pin) and x = 32.56 um. Every device is within 5 um of its tap. amp_en and amp_enb are 1.8 um apart, the spacing of the DAC's pins, because the core's Metal4 drops then line up. Note that Metal5 and TopMetal1 are not used.

### Checks

`make all` followed by `signoff run signoff/ringamp_core.toml --only drc,lvs` passes on the whole core: no DRC violation (density and antenna rules not run) and 184 devices and 17 ports matched. Drawing the core takes about 8 s and the two checks about 11 s.

The figures below come from the core bench on a core netlist in which only the ringamp is extracted (the ringamp extracted by `signoff extract` from the core's GDS with a scratch configuration that lists the three blocks, put into the core's schematic netlist in place of its schematic, and the core bench run by hand; the scripts and runs are scratch and not committed). cmfb and the bias DAC are the schematic's. The schematic row is the same bench with no block extracted. Each run takes 2.5 to 4 minutes.

| Netlist | Corner | Code | error_mv | drift_mv |
|---|---|---|---|---|
| schematic | tt | 13 | 0.036 | 0.003 |
| schematic | ff_hot | 13 | 0.395 | 1.456 |
| one-row drawing (before) | tt | 13 | 19.87 | 33.27 |
| this drawing | tt | 13 | 0.448 | 0.585 |
| this drawing | tt | 10 | 2.39 | 0.75 |
| this drawing | tt | 8 | 2.93 | 0.47 |
| this drawing | ff_hot | 13 | 6.45 | 5.05 |

The extracted ringamp therefore still does not settle as the schematic does. The limit cycle is about 0.6 mV instead of 33 mV, but the target at tt (0.1 mV error, 0.05 mV drift) is not met, ff_hot is more than twice the schematic's figures, and a lower bias code does not stop the limit cycle. ss_cold was not run.

Two runs on this extraction show where the limit cycle now comes from. With every signal-to-signal coupling removed, the bench gives 0.062 mV error and 0.032 mV drift at tt, so the wiring to the rails is small enough. With only the couplings of the shared nets (amp_en, amp_enb, cmc, dzn, dzp) removed, 29 fF in all, it gives 0.13 / 0.25 mV. The couplings that remain, first those of the shared nets, set the limit cycle.

The wiring couplings below are from the same extraction (Magic, `C` lines of `build/extracted/ringamp.spice`), before and after the redraw.

| Nets | Before (fF) | After (fF) |
|---|---|---|
| b_n, b_p | 4.34 | 0.19 |
| outn, outp | 3.06 | 0.32 |
| a_n, a_p | 2.65 | 0.03 |
| e_n, e_p | 2.25 | 0.51 |
| f_n, f_p | 2.24 | 0.39 |
| dzn, f_n | 1.87 | 0.34 |
| dzp, e_p | 1.74 | 0.33 |
| cmc, inn | 1.87 | 0.18 |
| cmc, inp | 1.78 | 0.33 |
| a_n, inn | 1.78 | 1.09 |
| b_p, inp | 1.76 | 0.74 |
| amp_enb, b_n | 1.84 | 1.76 |
| amp_enb, b_p | 1.43 | 1.77 |
| a_n, b_n | 2.08 | 3.26 |
| a_p, b_p | 2.73 | 3.15 |
| e_n, f_n | 0.94 | 1.68 |
| e_p, f_p | 1.14 | 1.74 |
| dzn, dzp | 0.08 | 3.05 |
| amp_en, cmc | 0.01 | 2.26 |
| amp_enb, cmc | 0.03 | 2.26 |
| all signal pairs | 61.5 | 51.4 |

Between the halves the coupling fell from 18.5 fF to 4.2 fF, and between e or f and dzn or dzp from 7.4 fF to 3.8 fF. The pairs that grew are a to b and e to f of one half, which are joined by MS1 and MR during amplification, and the shared nets among themselves. The totals per net (wiring to the rails and to other nets) are a 14 fF, b 12 fF, e 6.7 fF, f 7.4 fF, the outputs 8.7 fF, the inputs 12 fF, cmc 22 fF, dzn 10 fF and dzp 7.8 fF.

### Failures met

- The one-row drawing (p n n p in both rows, shared tracks across 35.6 um) oscillated when extracted: 19.87 mV error and 33.27 mV drift at tt. Removing all its signal-to-signal couplings gave 0.037 / 0.009 mV, and keeping a tenth of them gave 0.60 / 0.010 mV, an offset that came almost only from the couplings of the inputs (0.053 mV with those removed). The inputs couple unequally to a and b of their own half (`a_n`-`inn` 1.78 fF against `a_p`-`inp` 0.57 fF), so the halves were redrawn as mirror images.
- The first mirrored cut put the outputs on the outer run rows, 2.64 um from the axis. In the core, the outn wire then touched the outp jog to the cmfb, and LVS found outp and outn shorted. The inputs and outputs now take the run rows next to the axis (0.88 um), as the old pins did.
- The same cut failed DRC on four counts: Metal3 via pads of the rail ties under the minimum area (M3.d), dzp and dzn pins 0.1 um apart (M3.b), a vdd tie pad 0.1 um from the vss pin (M3.b), and amp_enb 1.2 um from amp_en, which put its core drop 0.2 um from the DAC's amp_enb drop (M4.b). Each tie now has a 0.3 x 0.5 um Metal3 pad, and the pins were spaced as in the port table.
- That cut had vss shield lines between all channel tracks. It passed DRC and LVS but gave 7.92 mV error and 14.98 mV drift (tt). Its ground wiring alone, with every signal coupling removed, gave 0.44 / 0.36 mV, so the shields' own capacitance was already too much.
- Adding vss lines on Metal4 between every two links and verticals brought the signal couplings from 48 fF to 26 fF but raised e and f to 10 to 14 fF of wiring to the rails. That cut gave 64.1 / 73.0 mV (tt), and 15.7 / 41.2 mV with its couplings removed. The Metal4 screens and channel shields were dropped, which gave this drawing.
- Widening the gap columns and the output columns by 0.5 to 0.9 um to part the links further made it worse (0.92 / 0.76 mV at tt). A denser channel (0.66 um track pitch, 32.4 um tall) gave 0.48 / 0.66 mV, and dropping the vss line between the output and f runs gave 0.66 / 0.54 mV, so neither was kept.
- Metal4 vss lines on both sides of the clock and cmc verticals and between dzp and dzn removed the cmc-to-clock couplings (2.26 fF each) and cut dzn to dzp from 3.05 to 1.25 fF, but raised the b nets from 3.5 to 5 to 6.5 fF of wiring to the rails. It gave 0.87 / 0.54 mV at tt and 8.82 / 6.03 mV at ff_hot, so it was not kept either.

## cmfb

`layout/cmfb.tcl` draws the common-mode feedback as one cell of 64.6 x 36.7 um. The capacitors sit on the west side, facing the ringamp, and the transistors form one strip to the east of them.

### Floorplan

The feedback pair (CFB_P, CFB_N) is placed at the west edge on one cmc Metal5 sheet, mirrored about a horizontal axis at y = 18.5 um. Their TopMetal1 plates continue east onto CSN_P and CSN_N, so the outputs reach both capacitors on the top plate. The sensing column east of them holds, from north to south, a dummy, CRF_P, CSN_P, CSN_N, CRF_N and a dummy, all 4 um units at a 5.64 um pitch. The ocm and ref halves therefore both have their centroid on the axis, and the P and N capacitors of each pair are mirror images. Both dummies have their plates on vss, so LVS drops them as shorted devices.

CBIG, CSF and CSC are placed below the strip with their TopMetal1 plates on vss, so each has a Metal5 bottom plate of its own net. The cmc sheet under CBIG is tied by Metal4 to the feedback sheet (west) and to the share switches (east) with no TopVia1 in the path. CBIG's top plate reaches vss through a TopMetal1 tab at its west side. CSC and CSF sit west of the clock jumpers, one above the other, and share one TopMetal1 plate that runs north to the strip's lower vss rail. The strip's vss rails are fed from the vss column by a Metal4 line at y = 5.95 um that rises at x = 19.3 um onto the lower rail.

The strip has three device rows between two vss rails and a vdd rail:

| Row | Devices | Drains and sources | Gates |
|---|---|---|---|
| A (NMOS) | comparator inputs MCI/MCR | channel 2a, above | channel 1, below |
| B (NMOS) | latches, tails, inverters, MSZ1/3, pump NMOS, pump-gate buffers | channel 2b, below | channel 3, above |
| C (PMOS) | latch and reset PMOS, inverters, MSZ2/4, pump PMOS, pump-gate buffers | channel 4, above | channel 3, below |

From west to east the strip holds the zeroing switches, the fine, coarse-up and coarse-down comparators, and the two pumps. In each pump the device driven by a comparator output sits at the rail and the clocked device next to the capacitor (see `ringamp_core.md`). The input devices are interleaved (fine I R R I, coarse up R I R I R I R, coarse down I R I R I R I), so that the ocm and ref devices of each comparator share a centroid, and each latch is drawn symmetrically about its tail. Terminals reach Metal2 tracks on Metal1 stubs, and Metal3 jumpers join the channels.

No latch node leaves its comparator. The pump NMOS gates (dqF, dqD) and the inputs of the pump-gate buffers (upF, upU) run east on Metal4 over row B. The two buffers (MIPU3, MINU3, MIPF3, MINF3) sit beyond the pumps, under the clock jumpers. Their inputs drop from Metal4 onto channel 3 between the jumpers, opbU joins its pump on a Metal3 jumper at x = 60.3 um, and opbF returns west to MPUSF2 on a Metal4 line above channel 3.

Each comparator is drawn so that its two latch halves and its two input drains see the same wiring. The dp and dn tracks in channel 2a have ct between them, and a vss Metal2 line lies below dp as the vss rail lies above dn. A phi1e line is placed above the on track in channel 3, as the phi1e track lies below op. Both dp and dn tracks span all input devices of the comparator, and the fine and coarse-up dp tracks run further into the gaps beside their cells to make up for the unequal device counts and stubs.

Channel 1 carries ocm and ref along the whole strip, each between vss (the bottom rail, two Metal2 shield tracks) and the other sensed node. The clocks run in channel 3, at least one device row and a vss rail away from ocm and ref, and enter at the east end. Where a switch gate needs them, the clocks are crossed by Metal3 jumpers of ocm, ref (zeroing switches, both crossed equally) and cmc (share switches).

### Ports

Every port is a Metal3 rectangle on the cell's edge. Coordinates are in um from the cell's lower-left corner.

| Port | Edge | Rectangle (x1, y1, x2, y2) |
|---|---|---|
| outp | west | 0, 21.1, 0.8, 21.9 |
| cmc | west | 0, 18.1, 0.8, 18.9 |
| outn | west | 0, 15.1, 0.8, 15.9 |
| vss | south | 8.7, 0, 9.3, 0.6 |
| vcm | south | 16.9, 0, 17.5, 0.6 |
| phi2b | south | 60.7, 0, 61.3, 0.6 |
| phi2 | south | 61.7, 0, 62.3, 0.6 |
| phi1eb | south | 62.7, 0, 63.3, 0.6 |
| phi1e | south | 63.7, 0, 64.3, 0.6 |
| vdd | north | 41.7, 36.1, 42.3, 36.7 |

Note that CBIG's cmc sheet reaches the south edge between x = 19.5 and 36.7 um (Metal5, y 0 to 17.2 um). No Metal5 lies over the south pins, so you can reach them on Metal3 or Metal4 from below.

### Checks

DRC (KLayout's kit deck, without density and antenna rules) and LVS against `build/xschem/cmfb.spice` both pass with `signoff run ... --only drc,lvs` on a scratch configuration of this cell. LVS then matched 82 devices and 10 ports. The pump-gate buffers bring the cell to 86 devices, and since then the checks have been run on the whole core only (`signoff run signoff/ringamp_core.toml --only drc,lvs`, 184 devices and 17 ports). The drawing takes about 2 s and the two checks about 10 s.

The wiring capacitance below comes from a Magic extraction of the drawn cell (`ext2spice`, cthresh 0), without the MIM devices themselves. It was not simulated.

| Net | Total (fF) | To vss | To the other sensed node | To vcm | To cmc | To phi1e, phi1eb |
|---|---|---|---|---|---|---|
| ocm | 20.5 | 14.4 | 2.8 | 1.3 | 0.37 | 0.05, 0.07 |
| ref | 23.8 | 17.2 | 2.8 | 2.8 | 0.31 | 0.06, 0.08 |

cmc has 0.26 fF to the four clocks together. With CBIG turned over, the cmc sheet now lies under the south edge of channel 1, where the vss sheet was before, so ocm and ref see more of cmc (0.29 and 0.17 fF before) but a smaller difference between them.

| Net | Total (fF) | To phi1e | To phi1eb | To phi2 | To phi2b |
|---|---|---|---|---|---|
| csf | 4.8 | 0.07 | 0.08 | 0.02 | 0.06 |
| csc | 6.1 | 0.07 | 0.09 | 0.05 | 0.33 |

Most of csc's coupling to phi2b is in the strip, around the share switch MSHSC2.

The comparator nodes below were read from `build/extracted/cmfb.spice`, written by `signoff extract` for the cmfb alone. The figures are wiring and coupling only, without the devices' own capacitance:

| Comparator | op (fF) | on (fF) | dp (fF) | dn (fF) |
|---|---|---|---|---|
| fine (F) | 8.46 | 8.57 | 6.92 | 7.02 |
| coarse up (U) | 8.55 | 8.62 | 9.28 | 9.23 |
| coarse down (D) | 8.55 | 8.61 | 8.78 | 8.80 |

The buffered nets carry the long runs: upF 12.9 fF, upU 10.0 fF, opbF 3.8 fF and opbU 3.3 fF.

### Failures met

- First DRC run: 110 M2.b errors in the channels, where the 0.3 um tall Metal2 pads of the kit's via1 and via2 procedures faced each other on tracks 0.5 um apart. Vias on the tracks now use pads that run along the wire (`cmfb_via`).
- A stack from Metal3 to Metal5 with `vstack` left a Metal4 pad below the minimum area (M4.d). Stacks now add a 0.4 um square pad on each inner metal (`cmfb_stack`).
- The first passing cut had the sensing column 0.44 um from the cmc sheet, which gave ocm 1.3 fF to cmc against 0.38 fF for ref, and ocm and ref side by side in channel 1 (8.1 fF between them). The column was moved 2 um east (0.29 and 0.17 fF), and vss shield tracks were put between and beside the two tracks (2.8 fF). The ref line was moved 1.1 um from the vcm line, which brought ref to vcm from 3.4 to 2.8 fF.
- After CBIG, CSF and CSC were turned over in the schematic, LVS of the old drawing found cmc on a top plate and vss on three bottom plates. The three capacitors were redrawn with their own bottom-plate sheets, and the vss Metal5 strip along the south edge, which had joined the old vss sheets, was removed.
- The first redrawn cut had CBIG's vss tab 0.75 um from the vcm plate's tab (TM1.b, 1.64 um). The tab was moved 1 um south.
- The first CSC sheet ended 1.85 um from the phi2b jumper, and csc had 0.35 fF to phi2b. The capacitor was moved 1 um west (0.33 fF).
- With only the cmfb extracted, the core bench at tt and code 13 ended with the output common mode 100.6 mV high (schematic 15.2 mV). opF and opU ran on Metal4 to the pump PMOS gates and carried 14.99 and 15.50 fF of wiring against 7.93 and 7.97 fF on onF and onU, so the fine latch was offset and decided down in every conversion. The pump PMOS now takes its gate from a second inverter on upF or upU (schematic change, see `ringamp_core.md`), and the long runs carry the buffered nets. That left op 0.52 to 0.56 fF above on, from the phi1e track beside op, and dn 0.27 to 1.78 fF above dp, from ct and the vss rail beside dn. The phi1e line above on, ct between dp and dn, the vss line below dp and the longer dp tracks bring every pair within 0.11 fF (table above). The core bench at code 13 on a core netlist in which only the cmfb is extracted (`CORE_NETLIST=... scripts/core_run.sh`) then gave a `cm_end_mv` of 16.4 mV at tt and 13.0 mV at ff_hot (see `ringamp_core.md` for all figures).

## bias_dac

`layout/bias_dac.tcl` draws the bias DAC as one cell of 119.4 um by 60.2 um. The two capacitor banks mirror about the block's centre line, the n bank (dzn) on the west and the p bank (dzp) on the east, and the switch column runs between them. You draw it by sourcing `layout/lib.tcl` and `layout/bias_dac.tcl` in Magic and calling `draw_bias_dac`, which takes about 2 s.

### Capacitor banks

Each bank holds its 114 units of 1.15 um on a grid of 3.28 um across and 4.8 um up, 12 by 10 slots inside a ring of dummy units, with the six spare slots (above and below the binary block) drawn as dummies too. Every dummy has both plates on vss. The 4.8 um row pitch lets any unit drop its top plate into the gap above or below it: TopMetal1 runs into the gap, TopVia1 lands on a Metal5 island cut out of the vss sheet, and Via4 takes the node down to Metal4. The 3.28 um column pitch keeps strips of different nets 1.64 um apart, so every active unit has the same neighbours at the same distances, whatever their nets.

The binary capacitors and CL fill the two columns of each bank next to the switch column, rows 2 to 9. C3, C2 and C1 are point-symmetric about the centre of that block, and C0 and CL form the pair about it. The block is at the bank's inner edge rather than at its centre because the wiring of a 1-unit node is then shortest: Metal4 under the vss sheet adds about 0.1 fF per micrometre (Magic's extraction rules) to a node whose unit is about 2.2 fF. CB fills the rest of the bank and is collected on a Metal3 line under its tenth column.

### Switch column

Each half of the column is a stack of rows at 3.2 um. In a row an nmos and a pmos face each other, and when their facing terminals are the same capacitor node (tn, tb, tl, or an inverter output) they are joined by a short Metal1 link. The two rows of one bit (share switches MS/MSP, then precharge MDN/MDP) sit next to each other, so a capacitor node is only its two links, a Metal1 vertical between them and its Metal4 arrival from the bank. The gate buses sit right beside the devices, and the shared nets sit behind a shield:

| Position (from the bank) | n half | p half |
|---|---|---|
| substrate tap, vss Metal3 | vss | vss |
| code buses | bitb3, bitb2, bitb0, bitb1 | bias_code[3], [2], [0], [1] |
| shared nets | vl_n, dzn | vl_p, dzp |
| shield | vss | vss |
| nmos gate buses | amp_enb, amp_en | amp_enb, amp_en |
| nmos, link, pmos | | |
| pmos gate buses | amp_enb, amp_en | amp_enb, amp_en |
| shield | vdd | vdd |
| shared net | vh_n | vh_p |
| well tap, vdd Metal3 | centre line | centre line |

The four code inverters sit at the bottom of the n half. Below the column, four Metal2 lines carry each bias_code bit across to the p half. Above the column, the four amp_en buses are joined on Metal4, and so are the four amp_enb buses. The nmos and pmos terminals on dzn in one row are joined under the row, so each half has one dzn bus, which runs straight up to its pin.

### Ports

Every pin is a Metal3 rectangle that touches the block's edge.

| Port | Edge | x (um) | y (um) |
|---|---|---|---|
| dzn | north | 50.1 to 50.7 | 59.6 to 60.2 |
| amp_en | north | 58.5 to 59.1 | 59.6 to 60.2 |
| amp_enb | north | 60.3 to 60.9 | 59.6 to 60.2 |
| dzp | north | 68.7 to 69.3 | 59.6 to 60.2 |
| vss | south | 46.0 to 46.8 | 0 to 0.6 |
| bias_code[0] | south | 48.3 to 48.9 | 0 to 0.6 |
| bias_code[1] | south | 49.5 to 50.1 | 0 to 0.6 |
| bias_code[2] | south | 50.7 to 51.3 | 0 to 0.6 |
| bias_code[3] | south | 51.9 to 52.5 | 0 to 0.6 |
| vdd | south | 59.2 to 60.2 | 0 to 0.6 |

Inside, vss is the Metal4 rail along the south edge (0.8 um wide), the Metal5 sheets under both banks and a 0.8 um Metal3 line over each substrate tap. vdd is a 1 um Metal3 line over the well tap on the centre line.

### Checks

`signoff run` on a scratch configuration of this cell alone, with `--only drc,lvs`, passes both: no DRC violation, and 70 devices and 10 ports match `build/xschem/bias_dac.spice`. It takes about 10 s.

### Extracted wiring and the DAC's transfer

The figures below are extracted: Magic's `extract all` and `ext2spice` of this layout, read in a scratch folder that is not committed. Wiring means the capacitance of a node's metal, without the MIM units and the transistors.

| Node | Units | Wiring (fF) |
|---|---|---|
| tb_n, tb_p | 98 | 73.5 |
| tn3, tp3 | 8 | 18.6 |
| tn2, tp2 | 4 | 11.7 |
| tn1, tp1 | 2 | 7.1 |
| tn0, tp0 | 1 | 5.3 |
| tl_n, tl_p | 1 | 5.0 |
| dzn, dzp | | 14.8, 14.9 |
| vh_n, vl_n | | 6.7, 6.6 |

About 0.75 fF a unit of this comes from the TopMetal1 strips over the vss sheet, which scales with the unit count. The rest is fixed for each node. The coupling of amp_en to all shared nodes of one half (dzn, the capacitor nodes, vh and vl) is 2.1 fF (n) and 2.3 fF (p), and of amp_enb 2.1 fF and 1.7 fF. dzn couples 1.1 fF to each of amp_en and amp_enb.

A scratch bench of bias_dac alone, not committed (amp_en and amp_enb through 50 ohm with 50 ps edges, 10 ns of precharge and 8 ns of amplify, each code through 50 ohm, dzn and dzp loaded by the two dead-zone resistor gates and read at the end of amplify) gives, at tt:

| Code | dzn schematic (V) | dzn extracted (V) | dzp schematic (V) | dzp extracted (V) |
|---|---|---|---|---|
| 0 | 0.984 | 0.878 | 0.228 | 0.336 |
| 3 | 1.025 | 0.949 | 0.187 | 0.268 |
| 4 | 1.030 | 0.943 | 0.182 | 0.270 |
| 7 | 1.070 | 1.007 | 0.142 | 0.209 |
| 8 | 1.070 | 0.984 | 0.142 | 0.224 |
| 11 | 1.109 | 1.048 | 0.103 | 0.164 |
| 12 | 1.114 | 1.042 | 0.098 | 0.166 |
| 13 | 1.129 | 1.067 | 0.083 | 0.144 |
| 15 | 1.157 | 1.111 | 0.053 | 0.089 |

Note that the extracted DAC is not monotonic. At codes 4, 8 and 12 dzn falls by 6, 22 and 6 mV at tt, by 7, 26 and 7 mV at ff_hot, and by 5, 19 and 5 mV at ss_cold. On the schematic the step from 7 to 8 is already only 0.3 mV at tt, and at ff_hot it is 0.9 mV the wrong way. Each binary node carries a fixed part of its capacitance (its four drain junctions and its wiring) that does not scale with its weight, and for C0 it is larger than the unit itself. At code 13 the extracted dzn is 61 mV lower and dzp 61 mV higher than on the schematic, mostly because of dzn's own wiring, which is discharged to vss in every precharge. The layout cannot remove these parts, so the code and the DAC's units should be chosen again on the extracted netlist.

### Failures met

| Attempt | What went wrong | Cause | Fix |
|---|---|---|---|
| 1 | DRC: 58 M1.d, 58 M1.a, 24 M1.b, 40 M2.a, 16 M4.d | unused gate contacts left as small Metal1, wires ending flush at corners, a notch between the contacts of the 0.6 um devices and their via pads, and Metal4 of a via stack with no wire | metal on the unused contact, square-ended wires, full-height contact extensions, a Metal4 pad on each stack |
| 2 | amp_en coupled 9.2 fF to the shared nodes of the n half, each tn node about 1.1 fF (extracted) | each gate track ran parallel to the capacitor track across the channel | amp_en next to the nmos devices, amp_enb next to the pmos devices, a vss shield before dzn (4.2 fF) |
| 3 | tn0 had 8.2 fF of wiring, vh_n 11.5 fF (extracted) | every capacitor node crossed the channel twice on Metal2, and vh and vl spanned 30 um | nmos and pmos joined by a Metal1 link, amp_en and amp_enb buses beside the devices on both sides, bit rows next to each other, vh and vl rows grouped (tn0 5.2 fF, vh_n 7.0 fF, amp_en 2.9 fF) |
| 4 | dzn coupled 2.0 fF to amp_en (extracted) | the Metal4 join of the two dzn buses ran 0.3 um from the amp_en join for 8 um | dzn join moved down into the rows (0.9 fF) |
| 5 | dzn had 21.5 fF of wiring (extracted) | two dzn buses in each half | the pmos dzn terminal joined to the nmos one under its row, one bus (14.8 fF) |
