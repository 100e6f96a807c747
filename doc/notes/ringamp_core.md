# ringamp_core design notes

The core is the ringamp (`ringamp`), its common-mode feedback (`cmfb`) and the dead-zone bias DAC (`bias_dac`). It is judged alone by `benches/core.sp`: the core in a flip-around loop of cap_cmim capacitors (Cs = Cf = 0.25 pF a side, four units each), its inputs sampled through the stage's bootstrap switch and its other switches kit-MOS transmission gates, the next stage's 0.25 pF behind a gate on phi2, and the phases of the phase generator's ss_cold timing (a 7.5 ns amplify window) at every corner. It drives eight conversions at zero, then residues of ±0.6 V and ±10 mV twice, and prints `error_mv` (one gain through the origin), `drift_mv` (last 1 ns), `error_fit_mv` and `offset_mv` (gain and offset fitted), and the output common mode at the end of amplify (`cm_end_mv`). A run takes about 2 CPU minutes.

You can run it by hand at any corner of `scripts/corner_header.py`, including the crossings:

```
make core CORNER=ss_cold CODE=13
make corecodes CORNER=tt
```

`MISMATCH=1 SEED=2 scripts/core_run.sh tt 13` runs one mismatch sample with a fixed seed (1 unless `SEED` is given).

Every figure below is from the schematic at bias code 15 unless a code is given, and from `benches/core.sp` unless another bench is named.

## Sizes

| Device | W/L (um) | Reason |
|---|---|---|
| stage 1 (M1P, M1N) | 10/0.13, 5/0.13 | 2x PMOS puts the trip point near vcm; wide enough that the steering and diode loads keep the input noise at ff_hot under 240 uV |
| stage-1 gate (MS1P, MS1N) | 2/0.13, 1/0.13 | its drop at balance is part of the dead zone; a stronger gate (6/3 at 0.3 um) made every corner ring |
| steering (MT1, MT2) | 4/0.13, 2/0.13 | 40 % of stage 1, so cmc stays between 0.45 and 0.83 V over the corners |
| stage-1 diode loads (MD1, MD2) | 2/0.13, 1/0.13 | bound stage-1 gain, so that a and b move linearly near balance |
| stage 2 (M2P, M2N) | 1/0.13, 0.5/0.13 | a tenth of stage 1, so e and f stay fast |
| dead-zone resistor (MRN, MRP) | 1.1/0.13 | gates from bias_dac |
| output pair (M3P, M3N) | 1.2/0.13, 0.6/0.13 | slews a full-scale residue within 3 ns at tt; small enough that the overshoot stays inside the linear range |

## Common-mode feedback

The CMFB has a fast path (C_FB, about 47 fF from each output to cmc) and a slow path of three clocked comparators, which compare the outputs' capacitive average (`ocm`, zeroed to vcm on phi1e) with a replica node (`ref`) on equal capacitors. All three fire as phi2 falls and share `ocm` and `ref`, whose loads are equal (nine input devices each), so kickback is common to both.

| Comparator | Input devices (sensed : replica) | Drives |
|---|---|---|
| fine | 2 : 2 | C_SF (1.7 um square, about 0.8 % of the cmc node) to a rail, every cycle |
| coarse up | 3 : 4 | C_SC (6.4 um square, about 10 %) to vdd, only with the CM a window above vcm |
| coarse down | 4 : 3 | C_SC to vss, only with the CM a window below vcm |

The up pumps of the fine and coarse-up comparators take their data gate from a second inverter on upF or upU (opbF, opbU, sized as the output inverters), so that every latch node carries one inverter gate and no long wire. Each pump capacitor is precharged while phi1e is high and shared with cmc while phi2 is high. A coarse capacitor that neither coarse comparator charged still holds cmc from the last sharing, so it moves nothing. The window comes from the unequal input widths and is wider where the input devices have more overdrive. The coarse steps walk cmc from a rail in four to five conversions, and the fine steps then leave a ripple of about 8 mV peak-to-peak on the output common mode (`cm_end_mv` at tt, every code).

## Failures met

The figures of `settle`, `settle80` and `startup` in these records were read at the clock's rising edge. Since the CI run of 6772711 those benches read at the end of amplify, 50 ps before `phi2` falls through 90 % of vdd, where the kept design's drift at tt is 0.239 mV rather than 0.001 mV (`stage.md`).

### Common-mode walk too slow and too narrow

With the first cut's single comparator and 15 fF step, cmc walked about 10 mV a conversion. At ss_cold it had to reach 0.35 V and at ff_hot 0.9 V, with 2 um/1 um steering devices. Runs with cmc preset at 0.35 and 0.45 V at ss_cold still ended with the output common mode 87 and 150 mV off. The steering devices were doubled and the fine and coarse pumps added (above).

### First coarse window too wide at ff_hot

With 1 : 2 input devices in the coarse comparators, the coarse steps stopped at ff_hot with the output common mode still 142 mV high (start from cmc at 0 V), and the fine steps needed eleven more conversions. With 2 : 3 they stopped 62 mV off (start from vcm), and the fine steps took seven more. The coarse comparators now use 3 : 4.

### Dead band in the fine path, not kept

A dead band was built in a copy of the CMFB and run on the schematic at code 13: two fine comparators with unequal input pairs (4.4 : 4.6 um and 2.0 : 1.8 um at 0.26 um, so `ocm` and `ref` stay equally loaded), a fine pump that charges C_SF (2.6 um square, about 2 % of cmc) only when exactly one of them fires, sense capacitors of 5.6 um and coarse units of 0.54 um on the narrow side. Inside the band cmc stops, so the dither is gone at tt and ff_hot. `startup` at ff_hot gave 8.3 mV (22.1 mV kept) and `settle` at tt 0.11 mV of `cmc_move_mv` (8.2 mV kept).

It was not kept, for three reasons. `settle` at ff_hot gave 0.368 mV of drift against 0.241 mV for the kept CMFB, which would lose `settled_drift` at ff_hot. Its coarse steps still stop with the output common mode 65 mV high there, so the last fine step falls in the first recorded conversion and `cmc_move_mv` reads 7.3 mV. And the band is 13 to 31 mV wide at `ocm` at ff_hot with about 6.6 mV of sigma on its width, so it closes at 2 to 4.7 sigma; in one of two fixed-seed mismatch samples at tt it was turned over, and then the fine pump's up path recharged an inner node from vdd in every reset and cmc crept by 0.3 mV a conversion (8.1 mV of `cmc_move_mv`). Gating the up path with a buffered latch node of fine down, so that reset turns every data device off, was not simulated.

The same runs found a fault in the pumps that the dither had hidden. With the clocked PMOS of the coarse pump next to vdd, its channel charge lifted the floating node behind it to 1.40 V as it turned off at the end of phi1e. The data device, off, then leaked about 5 nA into the held C_SC, and cmc crept by 0.1 to 0.3 mV a conversion at ff_hot once nothing else moved it. In the dead-band copy, putting the data device at the rail and the clocked device next to the capacitor brought the creep under 0.02 mV at tt and 0.07 mV at ff_hot.

Both pumps of the kept CMFB now use that order in both directions, with the sizes unchanged. The devices driven by a comparator output (MPUSF2, MPDSF2, MPUSC2, MPDSC2) sit at the rail, and the clocked ones (MPUSF1, MPDSF1, MPUSC1, MPDSC1) next to C_SF or C_SC. The core bench on the schematic netlists at code 13 (`scripts/core_run.sh tt 13` and `scripts/core_run.sh ff_hot 13`) gave:

| Figure | tt, old order | tt, new order | ff_hot, old order | ff_hot, new order |
|---|---|---|---|---|
| `error_mv` | 0.036 | 0.036 | 0.921 | 0.395 |
| `drift_mv` | 0.002 | 0.003 | 1.596 | 1.456 |
| `cm_end_mv` | 13.5 | 15.2 | 24.8 | 23.0 |
| `cmc_first_v` | 0.656 | 0.654 | 0.894 | 0.890 |
| `cmc_last_v` | 0.650 | 0.647 | 0.899 | 0.892 |

At ff_hot cmc now moves by 2.4 mV over the record against 5.3 mV before, and the error falls from 0.92 to 0.40 mV. At tt the error and the drift move by less than 0.002 mV. The fine dither still moves cmc every conversion, so these runs do not isolate the creep, and part of the change at ff_hot may come from where the dither falls in each conversion.

### Fine step at the smallest MIM, not kept

The fine pump's steps are unequal because C_SF is charged to a rail and then shared with cmc, so an up step is proportional to vdd - cmc and a down step to cmc. A smaller step makes the period-three dither smaller without making it equal. C_SF was cut from 1.7 to 1.14 um square (the smallest cap_cmim, about 45 % of the step) on a copy of the netlists (`scripts/stage_run.py bench --source`, schematic, code 13, before the core was drawn):

| Figure | tt | ff_hot | kept, tt | kept, ff_hot |
|---|---|---|---|---|
| `settle.error_mv` | 0.016 | 0.231 | 0.022 | 0.218 |
| `settle.drift_mv` | 0.001 | 0.103 | 0.002 | 0.231 |
| `settle.cmc_move_mv` (2) | 4.81 | 6.26 | 8.17 | 8.48 |
| `startup.cm_error_mv` (20) | | 31.2 | 12.6 | 22.0 |

The dither halved, but the record now starts while cmc is still walking (0.73 to 0.84 V over the record at ff_hot), because after the coarse steps stop the smaller fine steps take longer to close the rest of the window, and `startup` at ff_hot misses by more. It was not kept. The drift at ff_hot fell to 0.103 mV, which suggests the fine dither itself moves the output in the last nanosecond there.

### Fine latch offset from the pump gate

The fine and coarse-up pumps took their PMOS data gate straight from opF and opU, so op carried one gate more than on, and in the drawn block also a Metal4 run to the pump (op 15 fF of wiring against 8 fF on on). With only the cmfb extracted, the fine latch decided down in every conversion and `cm_end_mv` at tt was 100.6 mV. The pump gates now come from the buffers opbF and opbU, and the drawing balances op against on and dp against dn to within 0.11 fF (see `layout.md`). The gates stay in the same phase as op, so the data device is off during reset as before.

The core bench at code 13 (`scripts/core_run.sh` with `CORE_NETLIST` set to each core netlist, one thread, about 2 CPU minutes a run) gave:

| Netlist | Corner | `error_mv` | `drift_mv` | `cm_end_mv` | `cmc_last_v` |
|---|---|---|---|---|---|
| schematic, pump gate on op | tt | 0.036 | 0.003 | 15.2 | 0.647 |
| schematic, pump gate on op | ff_hot | 0.395 | 1.456 | 23.0 | 0.892 |
| schematic, buffered pump gate | tt | 0.037 | 0.011 | 12.5 | 0.674 |
| schematic, buffered pump gate | ff_hot | 0.881 | 2.374 | 9.3 | 0.916 |
| cmfb extracted, pump gate on op | tt | 0.035 | 0.003 | 100.6 | 0.571 |
| cmfb extracted, pump gate on op | ff_hot | 0.168 | 0.045 | 149.9 | 0.776 |
| cmfb extracted, buffered pump gate | tt | 0.036 | 0.011 | 16.4 | 0.669 |
| cmfb extracted, buffered pump gate | ff_hot | 1.390 | 2.297 | 13.0 | 0.909 |

In the extracted rows the ringamp and the bias DAC are the schematic ones. The balanced fine latch now dithers the output common mode about 6 mV below vcm at tt, where the old schematic sat about 8 mV above it.

Note that at ff_hot the error and the drift follow cmc rather than the CMFB itself. They are smallest with the output common mode high and cmc low (0.168 mV at 150 mV and cmc 0.776 V) and grow as the common mode is brought to vcm (0.88 mV in the schematic, 1.39 mV extracted). The extracted run is worse than the schematic because its coarse steps stop with the common mode 42 mV high against 12 mV, so the fine steps are still walking cmc (0.909 to 0.926 V) during the recorded conversions. The two runs part in the first conversion, which ends with cmc at 0.667 V against 0.735 V, one coarse step lower, and the coarse steps then fall at other points of the window. A diagnostic run at ff_hot with the wiring capacitance of `ocm` and `ref` taken out of the extracted netlist gave the same walk (42.7 mV after the coarse steps, 1.25 mV of error, 2.28 mV of drift), so the lower gain of `ocm` in the drawing is not the cause. The figure at ff_hot therefore depends on where the start-up leaves cmc, and a longer warm-up or a start from cmc near its final value would compare the two netlists more fairly.

### Local common-mode path clamps large residues

A diode and a cross-coupled PMOS on each `a` node (and NMOS on each `b` node), 0.6/0.2 and 0.3/0.2 um, cancel for small differences but not for large ones. On a full-scale residue each node had one device fully on, which held the falling `a` node up, kept stage 2's NMOS on and starved the output NMOS. At ff_hot the falling output slewed at 25 mV/ns and the error was 31 mV (35 mV with the path removed and the other sizes of that variant kept). The path is not used. The common-mode oscillation that it was meant to damp turned out to be each half's own limit cycle (see ss_cold below), which a common-mode path cannot reach.

### Input noise with the stronger steering

With stage 1 at 8/4 um, the doubled steering devices and the diode loads add their channel noise at the stage-1 outputs. `noise` gave 254.5 uV at ff_hot (amplify phase 197.7 uV, sampled 160.2 uV) against the specification's 250 uV, where the first cut had 236 uV. Stage 1 at 10/5 um brings it back to 236.6 uV (amplify phase 173.4 uV), in a `noise` run at ff_hot on a copy of the netlists (`scripts/stage_run.py bench noise --source`). In the core bench at code 13 the wider stage gives 0.013 mV of error and 0.012 mV of drift at tt, and 0.24 mV and 0.34 mV at ff_hot with the bench's 7.5 ns window (the stage's window at ff_hot is 8.4 ns).

### In-band flicker noise at ff_hot

With the amplify phase's `.noise` integrated from 12.2 kHz, the first bin of a 4096-conversion record, `noise` gives 263 uV at ff_hot (amplify term 208 uV), so `input_noise` misses there. The band below 1 MHz adds the ringamp's low-frequency noise at the balance point. Five changes of stage 2 were run on copies of the netlists at code 13 (`scripts/stage_run.py`, schematic), none drawn:

| Attempt | Change | `input_uv` ff_hot | `settle` tt: error, drift | `settle` ss_cold: error, drift | `settle` ff_hot: error, drift | Result |
|---|---|---|---|---|---|---|
| as kept | | 263.2 | 0.019, 0.001 | 70.0, 191 | 0.140, 0.196 | |
| 1 | stage 2 (M2P, M2N) and the CMOS resistor at twice the width | 244.3 | 0.014, 0.003 | 62.1, 169 | 0.221, 0.372 | drift misses at ff_hot; `hold` at ff_hot 0.047 mV |
| 2 | the same at four times the width | 231.0 | 0.020, 0.028 | 108, 216 | 0.726, 1.10 | misses at ff_hot, ss_cold worse by half |
| 3 | M2P and M2N at twice the width and twice the length | 254.9 | | | | still misses |
| 4 | M2P and M2N at twice the width, resistor as kept | 223.0 | 1.17, 0.222 | 71.1, 161 | 16.5, 7.31 | misses at tt and ff_hot |
| 5 | M2P alone at twice the width | 254.6 | 0.106, 0.118 | 113, 223 | 0.503, 0.800 | still misses, and misses at ff_hot |

A wider stage 2 lowers its flicker noise, but it also moves the dead zone at one code. More stage-2 current through the same resistor widens the dead zone, and wider resistor gates take more of the bias DAC's shared charge (dzn falls from 1.219 V to 1.151 V at ff_hot in attempt 2). Attempt 4 keeps dzn and dzp as kept, so its doubled stage-2 current drops twice the voltage across the resistor, which most likely leaves the output pair nearer cut-off at balance, with less noise and less loop gain there (its idle current was not read). The noise mend therefore comes with the dead-zone bias. Once the regulator holds the output pair's idle current at balance, a wider stage 2 (attempt 1 is the closest) is the first change to try again.

### Next stage's gate too weak at ss_cold

The bench's next-stage gate (2/4 um at 0.13 um) is about 10 kohm at mid-rail at ss_cold, so the 0.25 pF load settled with a 2.5 ns time constant and was half decoupled from the output during amplify. A real next stage must track to 14 bits within amplify, so the gate is now 8/16 um at 0.2 um (about 2 kohm) in both `core.sp` and `stage_tb.inc`.

### Core bench's input switches short at ss_cold

The core bench sampled its inputs through kit-MOS transmission gates (16/32 um at 0.13 um). At ss_cold the 0.75 V input leaves the NMOS off and the PMOS only 0.15 V above its threshold, so the bottom plates ended the track phase 3.6 mV (Cs) and 4.9 mV (Cf) short of the input, while the 0.45 V input tracked fully. Full-scale residues of both signs then carried the same 1.3 mV of error with any core: with resized stages and scratch gate levels (below) the summing node settled to 0.02 mV of its fitted line while `error_mv` read 1.37 mV. A PMOS two or four times wider kicked the summing node's common mode up as the phase ended (158 mV with four times) and left the output common mode 66 to 88 mV off. The bench now samples through the stage's own bootstrap switch, one a side (`build/xschem/bootstrap_switch.spice`), as the model's loop run already does; the same scratch core then gives 0.048 mV at ss_cold. Between the phases the summing node's common mode now falls to about 0.34 V at ss_cold, as it does in the stage (0.33 to 0.35 V in `settle`), where it stayed within 30 mV of vcm with the gates. On the extracted core the change moved the figures within the limit cycle that misses anyway (table under "Drawn core, extracted"). Core-bench figures in this file from before the change were read with the transmission gates.

### Coarse steps cross the coarse window under mismatch

With mismatch on every device of the stage, the coarse pumps of some samples fire in opposite directions in consecutive conversions, and cmc alternates by 70 to 80 mV for as long as the run lasts. The ringamp's own mismatch turns the common-mode swing into a differential error, and the stage misses `settled_residue_mismatch` (error after fitting gain and offset). `settle` at tt on the schematic, code 13: no mismatch and seeds 1 to 3 from the CI run of 7a16094, seeds 4 to 7 from the same deck run by hand with only the seed changed. The coarse figures were read again from those waveforms after `ramres/coarse.py` moved its reading 200 ps ahead of the `phi2` edge (`doc/notes/benches.md`).

| Seed | `error_fit_mv` | `offset_mv` | `coarse_window_mv` | `coarse_step_mv` | `coarse_fires` | `coarse_reversals` |
|---|---|---|---|---|---|---|
| none | 0.019 | 0.0 | 93.3 | 76.5 | 0 | 1 |
| 1 | 0.126 | −29.4 | 94.7 | 76.1 | 0 | 1 |
| 2 | 0.231 | 16.2 | 94.8 | 78.1 | 0 | 1 |
| 3 | 1.398 | 14.0 | 27.4 | 50.1 | 15 | 19 |
| 4 | 0.142 | 1.5 | | | 0 | 0 |
| 5 | 0.506 | 2.9 | 33.2 | 53.0 | 15 | 17 |
| 6 | 0.785 | −15.1 | 44.0 | 55.3 | 5 | 5 |
| 7 | 0.524 | 22.5 | 89.8 | 73.9 | 0 | 1 |

The cause is the ratio of the coarse step to the coarse window. One coarse share moves `ocm − ref` by 50 to 78 mV at tt, and the window is set only by the comparators' unequal input widths and their random offsets. A scratch bench of the CMFB alone (its outputs driven with a common-mode ramp of ±80 mV in 2 mV steps, one decision a conversion, fixed seeds at tt) measured the thresholds in `ocm − ref`:

| Comparators | seeds | coarse up | coarse down | fine | window, mean and sigma | narrowest window | fine outside the window |
|---|---|---|---|---|---|---|---|
| as drawn | 16 | 21.5 ± 11.7 | −21.1 ± 8.6 | 1.3 ± 16.4 | 42.6 ± 17.7 | 17.5 | 3 |
| inputs 1.0/0.5 um (fine 2.0/0.5 um), latch 1.2/0.26 um, tail 2 um | 14 | 35.7 ± 9.6 | −34.8 ± 7.5 | 0.7 ± 11.9 | 70.5 ± 14.5 | 43.1 | 0 |
| attempt 4 below | 15 | 40.7 ± 11.2 | −39.6 ± 7.6 | 1.2 ± 13.6 | 80.4 ± 15.7 | 52.7 | 0 |

Without mismatch the window is 40 mV at tt, 46 mV at ss_cold and 55 mV at ff_hot, so even the nominal window is narrower than one coarse step, and the loop settles only because its walk happens to end inside the window. Inputs and latches share the offset: larger input devices alone (1.0/0.5 um, latch as drawn) left the sigmas at 13.6, 12.2 and 18.1 mV, and four times the latch area alone (attempt 4) at 11.2, 7.6 and 13.6 mV. Larger input gates also load `ocm` and `ref`, so a window that is wider in `ocm − ref` is wider still at the outputs.

A window comparator with its own offset fails in two ways. Where the window is narrower than the step, the coarse pumps alternate (seeds 3 and 5). Where the fine comparator's threshold lies outside the window, the fine steps walk `ocm` to the window's edge, a coarse step throws it back by a whole step, and the walk repeats (a saw tooth of about 13 conversions, seen in attempt 2 below). Two lockouts were worked through on seed 3's figures (a window of at most 27.4 mV, a 50.1 mV step and fine steps of about 5 mV at `ocm`) and not simulated. One that stops the coarse pumps from firing in opposite directions in consecutive conversions only stretches the first mode to a cycle of four conversions, because one fine step does not bring `ocm` back into the window. One held until a conversion without a coarse request cures the first mode but not the second, and it strands the walk on fine steps if a wrong coarse step falls in the start-up's first, ringing conversions. Five attempts on the schematic (copies of the hand run's netlists with the CMFB changed, the same seeds, `settle` at tt) gave:

| Attempt | Change | `error_fit_mv`, seeds 1 to 6 | nominal `cmc_move_mv` | Result |
|---|---|---|---|---|
| 1 | C_SC at 4.5 um square (half the coarse step) | 0.203, 0.229, 0.677, 0.158, 0.809, 0.281 | 8.6 (6.3 kept) | seed 3 still alternates (window at most 13.1 mV against a 24.7 mV step), seed 5 misses |
| 2 | larger comparators, as in the second row above | 0.071, 0.115, 1.042, 0.169, 0.340, 0.041 | 6.5 | seed 3 runs the saw tooth: its fine threshold lies below the coarse-down threshold |
| 3 | attempts 1 and 2 together | 0.500, 0.464, 0.700, 0.502, 0.331, 0.076 | 6.9 | seed 3 misses with two coarse firings in the record; the slower walk leaves cmc moving through the record in four seeds (19 to 53 mV of `cmc_move_mv`), which lifts seeds 1, 2 and 4 to 0.46 to 0.50 mV |
| 4 | C_SC at 4.5 um square, latch NMOS and PMOS at 1.2/0.26 um, coarse windows widened to a 2 : 3 input ratio (0.445 um devices on the narrow side) | 0.136, 0.272, 0.290, 0.170, 0.430, 0.076 | 7.0 | every seed meets, but in the scratch bench the window falls to the 25 to 35 mV step at 3 sigma and the fine threshold leaves it at about 2.2 sigma; the latch PMOS at 0.26 um was not drawn |
| 5 | as 4 with the latch PMOS at 1.2/0.13 um, so that it fits the drawn rows (drawn with 0.45 um devices: DRC clean, LVS matched) | 0.122, 0.307, 0.916, 0.183, 0.355, 0.059 | 6.5 | seed 3 runs the saw tooth (43 mV of `cmc_move_mv`); at ff_hot `settle` gives 0.299 mV and 0.235 mV of drift (0.140 and 0.196 kept) with cmc still walking (24.1 mV); `startup` gives 4.2 mV at tt and 18.4 mV at ff_hot (9.8 and 16.4 kept) |

None was kept.

Two more attempts (6 and 7) were run on a threshold bench of the CMFB alone only, rebuilt for them: the CMFB's outputs ramped in 2 mV steps from −100 to +100 mV of output common mode through 50 ohm with 0.25 pF a side, one decision a conversion, each comparator's decision read from its latch 600 ps after `phi2` falls, fixed seeds at tt. Where the three comparators share `ocm` and `ref` the thresholds are in `ocm − ref` (sense gain 0.876 as drawn, 0.665 with attempt 6's inputs); with a sense network for each comparator they are in output common mode, where the coarse step is about 87 mV as drawn (76.5 mV at `ocm`). The fine step is about 6 mV at the outputs.

| Attempt | Change | seeds | fine | coarse up | coarse down | window, mean and sigma | narrowest | fine outside |
|---|---|---|---|---|---|---|---|---|
| as drawn | rebuilt bench, `ocm − ref` | 16 | 2.1 ± 17.0 | 24.3 ± 12.7 | −15.3 ± 12.4 | 39.6 ± 17.8 | 15.8 | 5 |
| as drawn | the fine comparator alone (coarse comparators removed) | 10 | 1.7 ± 17.5 | | | | | |
| 6a | inputs 1.0/0.5 um (4 a side in the fine comparator, 4 : 6 in the coarse ones), latch NMOS 1.2/0.5 um, latch PMOS 1.2/0.26 um, tail 2 um, `ocm − ref` | 16 | 6.1 ± 11.6 | 46.9 ± 10.3 | −40.5 ± 11.2 | 87.4 ± 17.3 | 49.4 | 0 |
| 6a | the fine comparator alone | 10 | 3.3 ± 6.1 | | | | | |
| 6b | inputs 1.0/0.5 um at 4 : 5, latch NMOS and PMOS 1.0/0.26 um, tail 2 um, `ocm − ref` | 16 | 8.3 ± 9.8 | 24.9 ± 10.5 | −20.1 ± 11.0 | 45.0 ± 16.3 | 13.7 | 1 |
| 7a | a sense network (two 4 x 4 um capacitors from the outputs, two from vcm, four reset switches) for each comparator, devices as drawn, output mV | 12 | 5.3 ± 12.3 | 23.2 ± 10.4 | −21.0 ± 9.2 | 44.2 ± 13.1 | 30.0 | 2 |
| 7b | 7a with 6a's devices, output mV | 12 | 0.7 ± 7.7 | 81.0 ± 7.9 | −73.2 ± 8.3 | 154.4 ± 10.7 | 134.0 | 0 |
| 7c | 7b with the coarse inputs at 4 : 5, output mV | 12 | 0.5 ± 7.7 | 39.7 ± 9.4 | −36.0 ± 12.0 | 75.7 ± 10.6 | 62.0 | 0 |

As drawn, each comparator's own devices set its offset: the fine comparator scatters as much alone as beside the coarse ones, and with the kit's 3.9 mV·um for the NMOS threshold its 0.26 um² of input a side alone gives 10.8 mV, to which the 0.6/0.13 um latch NMOS (14 mV each) add. Larger devices alone (6a, 6b) leave 10 to 12 mV, because the comparators share the floating sense nodes. With 6a's devices the fine comparator alone scatters by 6.1 mV, and by 11.6 mV with the coarse comparators beside it: larger gates kick `ocm` and `ref` harder when the tails switch on, the coarse comparators load them unequally by design, and their own mismatch sets when each kick comes. A sense network for each comparator (7b) brings each back to its own offset, 7.7 to 8.3 mV at the outputs. The window then stays above the coarse step at three sigma (154.4 − 3 x 10.7 = 122 mV against 87 mV) and the fine threshold lies 6.8 sigma inside it, but a window of ±77 mV leaves the fine path about 13 conversions of walk from its edge, which the 20-cycle start-up cannot spare after the coarse walk. A 4 : 5 ratio (7c) narrows the window to 75.7 ± 10.6 mV, which holds at three sigma only against a coarse step halved to about 44 mV, and leaves the fine threshold 2.6 sigma from the coarse-down threshold; without mismatch its window is 52 mV at ss_cold and 114 mV at ff_hot, so it is narrowest where the stage is slowest.

Attempt 8 took attempt 7's sense networks into the stage with balanced comparators (4 + 4 inputs of 1.0/0.5 um, latch NMOS 1.2/0.5 um, latch PMOS 1.2/0.26 um, tail 2 um) and set the window with capacitors instead of unequal inputs. A chain of four inverters delays phi1e's fall, and two 1.14 um square cap_cmim couple its edges onto refU (up) and refD (down) once the reset switches are open, so the window scales with vdd alone (±49, ±43 and ±55 mV at the outputs at tt, ss_cold and ff_hot, and ±38, ±35 and ±43 mV with the coarse networks' capacitors at 4.5 um, 8b). The threshold bench gave a window of 92.0 ± 10.4 mV (8 seeds) and 74.5 ± 9.1 mV (8b, 12 seeds, fine threshold 0.2 ± 7.4 mV), and C_SC went to 4.5 um so that the step, about half of the 87 mV as drawn, stays inside the window at three sigma. Stage runs on the schematic (`signoff sim` and `scripts/stage_run.py` on copies of the netlists with the CMFB changed):

| Run | 8 | 8b | as kept |
|---|---|---|---|
| `settle` tt, `error_fit_mv` of seeds 1 to 6 | 0.075 to 0.321 | | 0.126, 0.231, 1.398 (seeds 1 to 3) |
| `settle` tt, `error_mv`, `cmc_move_mv` | 0.022, 14.2 | | 0.019, 6.30 |
| `settle` ff_hot, `error_mv`, `drift_mv`, `cmc_move_mv` | 0.372, 0.203, 30.8 | 0.262, 0.253, 10.0 | 0.140, 0.196, 9.25 |
| `startup` `cm_error_mv`, tt and ff_hot | 22.7, 25.7 | ff_hot 25.9 | 9.8, 16.4 |

Attempt 8 removes the alternating coarse steps: every seed meets `settled_residue_mismatch`, and no coarse pump fires in the record. It was not kept, because it loses `startup_cm` at tt and ff_hot. Two things add up there. The halved coarse step takes 13 conversions to bring the output common mode from vss into the window at ff_hot, and the fine path then walks about 4 mV a conversion. And in the stage the output common mode settles 15 to 20 mV above vcm, with 10 mV of dither, because the `phi2` edge, which also opens the next stage's load switches, kicks the outputs' common mode down by about 12 mV as the comparators fire, so the loop holds the kicked value at vcm. The same kick is there as drawn (about 10 mV). With the larger inputs it pulls `ocmF − refF` by 13 mV at tt (15 mV at 200 ps before the edge, 2 mV at the edge), and the wider dither of the unequal fine steps carries the peak past 20 mV. The core was drawn with attempt 8's CMFB (DRC clean, LVS matched with 216 devices, 170.8 um x 129.5 um, the window capacitors at 1.15 x 1.14 um because a 1.14 um square is below the rules' 1.30 um² least area) and not kept either.

So, with offsets of about 8 mV at the outputs, a window that holds at three sigma is at least the coarse step plus 34 mV wide, and either the smaller step or the walk from the window's edge costs start-up time that the 20 cycles do not leave. The mend needs coarse decisions that do not rest on comparators' offsets of this size. One comparator whose step halves at each reversal and grows again after equal decisions keeps the large first steps that start-up needs and has no window to miss. A preamplifier ahead of each latch would divide the latch's offset by its gain, which sizes alone cannot do without loading the sense nodes. Attempt 8's sense network for each comparator and its capacitor-set window would carry over, and its fine threshold must allow for the kick of the `phi2` edge. Either is a new CMFB, to be drawn with the dead-zone regulator's changes to the core. Until then `settled_residue_mismatch` stays on the pending list.

Since the core bench samples through the bootstrap switch, it shows the fault too. Five fixed-seed samples at tt on the schematic (the core bench run by hand, code 13) give 0.030, 0.22, 0.40, 2.06 and 1.04 mV after fitting gain and offset, and in sample 4 cmc swings between 0.62 and 0.72 V from one conversion to the next. With the bench's earlier transmission gates the same seeds gave 0.13 to 0.46 mV.

## ss_cold

At ss_cold (ss, 1.08 V, −40 °C) the core does not settle. Both halves run a large-signal limit cycle of about 2.5 ns around balance: stages 1 and 2 switch rail to rail for a few millivolts at x, the output pair slews at about 75 mV/ns, and the loop delay of the near-threshold stages lets the output overshoot past the dead zone each time. In the common mode this shows as an output swing of ±100 mV. A small-signal loop gain at the balance point (scratch AC runs of one half, cmc held) showed the reason for the corner spread: with the first cut's sizes and the dead-zone gates at 0.95 vdd, the loop had 57 dB and 55° of phase margin at 275 MHz at tt, 45 dB and 76° at ff_hot, and only 18 dB at 0.8 MHz at ss_cold, where the output pair sits 0.13 V below threshold.

Four attempts are recorded. None closes ss_cold, so its rows stay pending.

| Attempt | Change | ss_cold error_mv | tt error_mv | ff_hot error_mv |
|---|---|---|---|---|
| first cut | first core runs (7.2 ns window, 2/4 um next-stage gate) | 91 (cm 196 mV) | 0.067 | |
| 1a | longer devices: stage 1 at 0.2 um, stage 2, output pair, resistor and steering at 0.3 um, widths scaled | 120 to 136 | | |
| 1b | output pair at 0.3 um (1.4/0.7) | 65 to 107 | 4.2 (code 8) | |
| 1c | resistor at 0.2 to 0.24 um, output pair at 0.3 um, wider stages 1 and 2: the best of an AC search of about 115 sizings (83 MHz and 47° at ss_cold, 436 MHz and 47° at tt), run at code 9 | 122 | 1.15 | 43 |
| 2 (diagnosis) | cmc held by a scratch source at its balance value (0.2 to 0.37 V), first-cut and attempt-1 sizes | 44 to 170 | | |
| 2a | CMFB with fine and coarse pumps and doubled steering, attempt-1c sizes, local CM path | 119 | 1.27 | 31 |
| 2b | as 2a without the local path | 122 | 0.73 | 35 |
| 2c | first-cut ringamp with the new CMFB | 196 | 0.40 | 0.18 |
| 3 | stage-1 diode loads (2/1 um), doubled output pair (kept, with stage 1 later widened to 10/5 um for noise) | 160 | 0.025 | 0.19 |
| 4a | stage-1 NMOS at 15/0.13 um (3x), otherwise as 3 | 141 (drift 3.2) | 61 | 36 |
| 4b | stage-1 NMOS at 10/0.13, PMOS at 5/0.13, steering PMOS at 8/0.13, resistor at 3/0.13 um, codes 13 and 15 | 136 to 142 (drift 19 to 28) | 0.10 to 0.12 | 0.20 to 0.22 |
| 4c | stage-1 NMOS at 15/0.13 and steering PMOS at 12/0.13 um, the CMOS resistor replaced by a fixed scratch resistor of 2 or 3 kohm | 118 to 129 (drift 11) | 5.7 to 9.7 | 12 to 48 |
| 4d | as 4c with the CMOS resistor (1.1 to 4 um) and the output pair at 2.8/1.4 um, 0.3 um (AC runs only) | idle 4 to 165 nA | idle 1.7 to 12.7 uA | idle 14 to 44 uA |
| 4e | corrected bench: stage-1 NMOS at 15/0.13, steering PMOS at 12/0.13, resistor at 3 to 5/0.13 um, code 15 | 4.3 to 6.2 (drift 0.04 to 0.18) | 0.14 to 0.16 | 0.14 (drift 0.06 to 0.36) |
| 4f | as 4e with 4 um resistor and each of: stage-1 diode loads halved, stage-1 PMOS at 5/0.13, output pair doubled, stage 2 doubled, stage-1 NMOS at 20 um, stage-1 gate halved or doubled | 4.1 to 49 | | |

Attempt 1 lowers the thresholds at ss_cold by the reverse short-channel effect, but the same change raises the output pair's quiescent current at tt, where the loop then rings (phase margin 8 to 30° at tt in the AC search). Moving the resistor to a longer gate balances the corners better in the AC search, but the best sizing still runs a limit cycle at ss_cold in the transient and is slower at tt and ff_hot. Attempt 2 makes the common-mode loop converge at ss_cold (cmc settles near 0.45 V within five conversions) but leaves the per-half limit cycle, which is there with cmc held constant too. Attempt 3 removes the ringing on zero residues in some runs and keeps tt and ff_hot, but full-scale residues still ring out. What remains untried is a dead-zone bias that tracks the corner, for example a DAC precharged from a replica of the output pair, and a shorter loop delay at ss_cold. The bias code sweep below gives the figures at every code.

Attempt 4 started from a pole analysis of one half at its balance point (scratch runs: the half in unity DC feedback for the operating point, then an AC loop gain through the real Cf, Cs and a 300 fF load, and a DC sweep of the output current against x). The static transfer is much the same at both corners: the output current swings from +43 to -23 uA over 4 mV of x at ss_cold and from +54 to -13 uA over 6 mV at tt. The dynamics differ. At tt stage 1 carries 110 uA in each device, its pole (nodes a and b) is at 1.0 GHz and stage 2's at 0.95 GHz, and the loop crosses at 300 MHz with 52 degrees of margin, the output pair idling at 0.69 uA. At ss_cold the stage-1 PMOS sits below threshold with x at vcm and carries 1 to 4 uA, the NMOS about 35 uA (the steering PMOS supplies the rest), and the stage-1 pole drops to 200 to 250 MHz and stage 2's to 430 to 500 MHz. With code 13 the output pair idles at 1 nA there, so near balance the loop is a relay with a 0.6 ns delay, which is the limit cycle seen in the transient. Replacing the CMOS resistor by a fixed scratch resistor showed that no single resistance helps: 12 kohm gives 49 degrees at 107 MHz, 16 kohm 67 degrees at 47 MHz, and in the transient 5 and 8 kohm ring at ss_cold while ff_hot misses (7 and 78 mV).

Stage 1's speed at ss_cold is set by the NMOS current, because x is held at vcm and the PMOS is off. A 10 um NMOS lifts the stage-1 pole to 650 MHz and a 15 um one to 1.2 GHz, and the core then stops ringing at ss_cold (drift 3 mV, attempt 4a). Two things then fail. The steering must source the extra NMOS current, so cmc runs into vss at every corner and the output common mode ends 40 to 106 mV off; scaling the steering PMOS with the NMOS (4b) brings cmc back to 0.40 to 0.54 V. And the dead zone does not track the corner: with one set of resistor gates the output pair idles at 0.1 to 0.2 nA at ss_cold and 0.3 uA at tt, and a resistor wide enough for ss_cold (8 um, 17 nA) leaves 12 degrees of margin at tt with 6 uA of idle current. In the transient, 4b meets at tt and ff_hot at codes 13 and 15 and still rings at ss_cold with a smaller amplitude (drift 19 to 28 mV). The stage-2 drop e - f is 0.38 V at both corners, while the output pair's thresholds leave 0.35 V at tt and 0.07 V at ss_cold, so the dead zone needed at ss_cold is about a fifth of that at tt. A bias that tracks vdd minus the two thresholds, for example DAC capacitors precharged from a replica of the output pair, is the next step. A fixed resistor with the fast stage 1 (4c) gives 63 to 73 degrees of margin at 126 to 219 MHz at ss_cold in the AC runs, yet the transient still misses at every corner, because one resistance leaves too little dead zone at tt and ff_hot (2 to 12 uA of idle current, loop gain down to 26 to 44 dB). An output pair at 0.3 um (4d), whose thresholds at ss_cold are lower by the reverse short-channel effect, narrows the spread of idle current only to about 1 : 100 between ss_cold and tt. With the corrected bench (below) the fast stage 1 of 4a removes the limit cycle at ss_cold once the steering and the resistor are scaled with it (4e). The core then stops within 1 to 2 mV of balance at x, at a different point on every conversion, and the residue misses by about 4 mV with 0.04 to 0.2 mV of drift, while tt and ff_hot meet at code 15. What remains at ss_cold is the static accuracy near balance, where the output pair idles at a few nanoamperes, so the final approach creeps. In the stage (`settle`, code 15, 4e with a 4 um resistor, halved stage-1 diode loads and the stage-1 PMOS at 5/0.13 um, on a frozen copy of the netlists) this gives 11.2 mV and 0.56 mV of drift at ss_cold against 97.9 mV for the kept sizes, but 0.221 mV at tt and 0.470 mV at ff_hot against 0.021 and 0.218 mV. None of the attempt-4 sizes were kept, because none meets at ss_cold, each loses margin at tt and ff_hot, and each costs stage-1 current at tt.

The first core runs of attempt 4 also showed a fault of the bench: its top-plate gates (24/48 um at 0.2 um) left x_p - x_n 6.5 mV from zero at the end of the track phase at ss_cold, a time constant of about 4 ns. The bench's mid-rail switches now copy mdac_array's (top plate 40 um at 0.3 um and 48 um at 0.13 um, flip 12/40 um, sub-DAC 16/48 um, output reset 4/8 um), which leaves 0.3 mV. With them the core gives 0.036 mV at tt, 176 mV at ss_cold and 1.18 mV at ff_hot at code 13 (0.39 mV error and 0.99 mV drift at code 15, 2.7 mV at code 11). The stage itself meets at ff_hot with the same array (0.231 mV in `settle`), because its amplify window there is 8.4 ns, while the core bench keeps the ss_cold window of 7.5 ns at every corner.

## Idle current and loop speed across the corners

The planned mend for the cold corners is a dead-zone regulator that holds the output pair's idle current at balance. Scratch runs (not committed) checked what holding that current can do. One half runs at its balance point in unity DC feedback with a 1 pF load, the resistor gates at the bias DAC's code-13 levels (from `noise`, taken at the two crossings from the corner with the same supply) and cmc at the value that `settle` ends with in the CI run of 6772711. The AC loop gain is then read from x to the output.

| Corner | Idle (uA) | x to e (dB) | Crossover (MHz) | Phase margin (deg) | x to e pole (MHz) |
|---|---|---|---|---|---|
| tt | 0.79 | 37.5 | 320 | 54 | 680 |
| ss_cold | 0.002 | 45.2 | 3.9 | 80 | 136 |
| ff_hot | 8.4 | 19.7 | 240 | 83 | 2690 |
| tt, 1.08 V, −40 °C | 0.026 | 40.4 | 24 | 80 | 370 |
| ss, 1.32 V, −40 °C | 0.035 | 39.2 | 30 | 82 | 600 |

The two crossings that miss use case 1 idle at 26 and 35 nA, so their linear loop crosses at a tenth of tt's, and they settle late rather than ring. At ss_cold it is 400 times below tt's and the loop is a relay. At ff_hot the idle current is ten times tt's, but stages 1 and 2 give only 20 dB from x to e against 37.5 dB at tt, because the CMFB holds cmc at 0.86 to 0.92 V and stage 1's gain falls to 2.3 to 2.8. With the gates held at those levels its full-scale residue creeps in the core bench with a time constant of about 3.8 ns (x still −6 mV at the end of the 7.5 ns window).

Holding the idle current by moving the resistor gates has three limits, each from these runs:

- With the resistor at 1.1 um and its gates at the rails, ss_cold idles at 4 nA. Reaching 0.3 uA within the rails takes an 8.8 um resistor, and no width gave more than 0.9 uA there (17.6 um with dzn at 1.32 V). A wider resistor loads e and f and lowers the x to e pole at tt from 680 MHz to 380 MHz (4.4 um) and 250 MHz (8.8 um), so the margin at tt falls from 54 to 42 degrees at equal idle current.
- With the gates driven from scratch sources in the core bench (schematic, 7.5 ns window), a 4.4 or 8.8 um resistor with the gates set per corner for 0.1 or 0.3 uA misses at every corner and at both crossings (tt 0.83 to 8.0 mV, ff_hot 111 to 123 mV, ss_cold 193 to 217 mV, the crossings 19 to 134 mV). At ff_hot, gates set for about 0.3, 1 and 3 uA with the 1.1 um resistor slow the creep further (gain 0.62 to 0.90 at the end of amplify).
- With the 1.1 um resistor and its gates beyond the rails (dzn up to 1.27 V, dzp down to −0.17 V, within 1.32 V across every terminal pair), ss_cold idles at 0.29 to 0.50 uA and crosses at 235 to 300 MHz, but the x to e pole there is only 122 to 125 MHz, so the phase margin is negative. Gates at dzn 1.13 and 1.16 V give 27 and 58 nA there, crossing at 45 and 88 MHz with 58 and 39 degrees, so 45 degrees allows about 60 MHz, twice the crossover of the two crossings that miss. At tt, 1.08 V, −40 °C the same idle current leaves 23 degrees, and at ss, 1.32 V, −40 °C 50 degrees.

The best sizing of attempt 4 does not close them with per-corner gates either. With attempt 4e's sizes (stage-1 NMOS 15 um, steering PMOS 12 um, resistor 4 um) and both gates driven from scratch sources at each corner, from 0.80 to 1.05 times vdd for dzn and vdd less that for dzp (core bench, schematic), tt and ff_hot meet from 0.90 times vdd up, tt at 1.08 V and −40 °C meets only at 1.05 times vdd (0.200 mV, drift 0.227 mV), ss_cold misses at every level (8.9 to 17.5 mV) and ss at 1.32 V and −40 °C misses at every level (24 to 49 mV, against 3.39 mV with the kept sizes and the gates at the code-13 levels in the same bench).

Stage 1 is the slower of the two stages at ss_cold. Its own pole (x to a) is 160 to 175 MHz with cmc between 0.46 and 0.60 V, against 1.07 GHz at tt, and it rises only where the steering takes stage 1 far from its trip point (640 MHz at cmc 0.30 V, with 4.6 dB less gain), so biasing stage 1 at its own trip point would not make it faster.

So holding the idle current within 4 : 1 does not close the corners alone. At 1.08 V and −40 °C stages 1 and 2 must reach at least 300 MHz from x to e (2.5 times ss_cold's 122 to 136 MHz) before an idle current of 0.1 to 0.3 uA can be used there, and at ff_hot the regulator must not lower the idle current unless stage 1 keeps its gain. A regulator would have to hold the loop's crossover (the gain of stages 1 and 2 times the output pair's transconductance) rather than the idle current alone.

## Resized stages with the idle current held per corner (attempt 5)

These are scratch runs, not committed, and nothing of them is in the schematic: the sizes below would have to be drawn. They ask whether stages sized for the cold corners close use case 1 at the three corners and the two crossings once the dead-zone gates are set for each corner.

Thresholds depend strongly on length in this kit. Gate voltage at 0.5 uA per square with 0.6 V across the device (scratch DC runs):

| Corner | NMOS 0.13 um | 0.2 | 0.3 | 0.5 | 1.0 | PMOS 0.13 um | 0.2 | 0.3 | 0.5 | 1.0 |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 0.575 | 0.485 | 0.424 | 0.371 | 0.318 | 0.602 | 0.563 | 0.541 | 0.525 | 0.514 |
| tt | 0.475 | 0.383 | 0.325 | 0.276 | 0.230 | 0.494 | 0.482 | 0.468 | 0.454 | 0.443 |
| ff_hot | 0.376 | 0.284 | 0.230 | 0.186 | 0.145 | 0.383 | 0.392 | 0.383 | 0.372 | 0.363 |

With every device at 0.13 um the two thresholds add up to 1.18 V at ss_cold, above its 1.08 V supply, so each inverter of the ringamp sits below threshold at its trip point there. A resistor device at 0.13 um also conducts 26 times less per square than one at 0.6 um at ss_cold with 0.55 V on its gate (390 against 14.7 kohm).

Method: one half at its balance point (unity DC feedback, cmc solved so that the output sits at vcm, the resistor gates solved for a set idle current with dzp = vdd - dzn), then the core bench with the bias DAC's capacitors tied to scratch sources at those levels through 1 kohm, so that the DAC's charge sharing is left out, at code 13, on the schematic, with the bench's bootstrapped inputs. The sizes were found by a random and then a local search, about 130 candidates at the cold corners first and then at all five (scratch). The candidate kept for the table:

| Device | Size (um) |
|---|---|
| stage 1 PMOS, NMOS | 9.68/0.13, 5.56/0.2 |
| stage-1 gate | 7.52/3.76 at 0.13 |
| steering | 3.01/1.51 at 0.13 |
| stage-1 load | rppd 8.1 kohm from a to vcm, switched on amp_en (no diode loads) |
| stage 2 PMOS, NMOS | 2.43/0.13, 0.96/0.13 |
| stage-2 loads | rppd 12.3 kohm from e to vdd and from f to vss, switched on amp_en |
| dead-zone resistor | NMOS 4.11/0.2, PMOS 4.11/0.13 |
| output pair PMOS, NMOS | 2.52/0.13, 1.1/0.3 |

Core bench, `error_mv` / `drift_mv` in mV at each held idle current:

| Corner | idle currents tried (uA) and figures | met at |
|---|---|---|
| tt | 1.0: 0.055 / 0.177; 1.3: 0.024 / 0.125; 2.0: 0.018 / 0.011 | 1.0 to 2.0 |
| ss_cold | 0.4: 1.44 / 0.42; 0.6: 0.83 / 0.52; 0.9: 0.080 / 0.210; 1.29: 0.048 / 0.371 | 0.9 only |
| tt, 1.08 V, -40 C | 0.5: 0.78 / 1.21; 0.8: 0.11 / 0.81; 1.29: 0.019 / 0.020 | 1.29 |
| ff_hot | 2: 1.16 / 1.34; 3: 0.131 / 0.370; 4: 0.049 / 0.051; 8: 0.029 / 0.000 | 4 and up |
| ss, 1.32 V, -40 C | 0.3: 1.69 / 0.33; 0.45: 0.63 / 1.12; 0.7: 0.17 / 1.68; 1.0: 0.041 / 1.10; 1.3: 0.057 / 1.41; 1.6: 0.148 / 0.91 | none |

So the resized stages settle at ss_cold, which no earlier sizing did, and at tt at 1.08 V, but four things stand in the way:

- ss at 1.32 V and -40 C misses at every level. After its ringing has died, the half whose output sits at 0.9 V still creeps (its output-PMOS gate moves 60 mV in the last nanosecond while the summing node moves 0.5 mV). A 1.8 um output PMOS meets there (0.024 / 0.287 at 1.0 uA) but loses ss_cold (0.69 / 1.22 at 0.9 uA, 0.174 / 0.818 at 1.25 uA) and tt at 1.08 V (0.067 / 0.869 at 1.2 uA), so the output PMOS trades the corners against each other.
- The window at ss_cold is narrow (0.6 and 1.29 uA miss, 0.9 uA meets), and the currents that meet run from 0.9 uA at ss_cold to at least 4 uA at ff_hot, more than the 4 : 1 the plan allows over the three corners. Held at 3 uA or less, ff_hot creeps and misses.
- The bias DAC loses 9 to 10 % of its precharge to the gates of this wider resistor: with the N side precharged to 1.0 V, dzn reached 0.896 to 0.912 V at the five corners (the plan assumed about 5 % for the kept 1.1 um resistor), and the unchanged P side gave dzp 0.080 to 0.115 V at code 13, against 0.028 to 0.035 V from its capacitor ratio alone. So dzn cannot exceed about 0.91 of vdd, 0.98 V at ss_cold, where the held 0.9 uA needs 1.06 V. The sharing loss must fall to about 2 %, or the precharge must rise above the supply.
- The bias itself. An NMOS and a PMOS diode of 1/0.13 um in series at 1 uA give 0.848, 1.066 and 0.939 V at tt, ss_cold and tt at 1.08 V, where the dzn levels that met are 0.86 to 0.91, 1.06 and 0.96 V, so a threshold-tracking precharge follows the cold corners, but it gives 0.631 V at ff_hot, where 0.79 V or more is needed. Three regulator loops were run on the scratch core and none works yet: with a replica half in unity feedback the regulator draws 81 uA at tt with the replica at a quarter size and 44 uA at an eighth, its reference included, takes 150 to 240 ns to start, and is thrown off by each conversion's step of the core's cmc unless that is held; regulating the NMOS gate alone, with the PMOS gate at its code-13 level, turns the NMOS off at ff_hot, and the stage then cannot slew, because e cannot follow f down without it; sensing the core's own f at the end of amplify lowers the gates whenever the core is still slewing there, which makes it slew slower still.

## Bias code

`make corecodes` runs the core bench at all 16 codes of one corner. See `bias_code.md`.

## Drawn core, extracted

The core is drawn (`doc/notes/layout.md`) and judged extracted by `signoff run signoff/ringamp_core.toml`, which runs the core bench on Magic's C-only extraction at code 13. CI run of ed2f0de, with the bench's bootstrapped inputs (hand runs of `signoff sim signoff/ringamp_core.toml core --corner X` just before it gave the same figures; the CI run of 7e79275, with the bench's transmission gates, read 2.32, 164 and 30.6 mV, 1.41 to 3.12 mV under mismatch and offsets of -12.6 to 22.7 mV):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `error_mv` | 2.79 | 91.0 | 20.0 |
| `drift_mv` | 0.55 | 293 | 10.2 |
| `cm_end_mv` | 17.3 | 162 | 22.9 |
| `error_fit_mv`, five mismatch samples | 0.81 to 2.92 | | |
| `offset_mv`, five mismatch samples | -16.6 to 14.2 | | |

The first drawing left the output common mode 100 mV high and the ringamp in a limit cycle of 20 to 35 mV at tt. Core netlists with one block extracted and the others from the schematic (`signoff extract` of each block, the core bench at tt, code 13) separated the two causes: the cmfb alone gave 0.035 mV of error with the common mode 100 mV high, the bias DAC alone 0.060 mV, and the ringamp alone 19.9 mV with 33 mV of drift. The cmfb's comparators had one latch node loaded twice as heavily as the other, because the pump PMOS took its gate straight from it across the block. The pumps now take their gates through a buffer, and the latch and input-pair nodes are balanced within 0.11 fF (`doc/notes/layout.md`, cmfb). The ringamp's limit cycle comes from its wiring coupling, not its capacitance to the rails: its devices alone, or with only its capacitors to vss and vdd, settle (0.037 and 0.054 mV), and lumped capacitors of the extracted size on a, b, e and f do not disturb the schematic. Drawing the halves as mirror images brought the coupling between them from 18.5 to 4.2 fF and the error with only the ringamp extracted from 19.9 to 0.45 mV at tt, with 0.59 mV of drift, which still misses. The bias DAC's extracted dead zone is 61 mV narrower at code 13 and not monotonic (`doc/notes/layout.md`, bias_dac). No bias code was chosen again on the extracted core.

Until the extracted core settles, `signoff/ramres.toml` simulates the core's schematic, and the stage's figures in the README are schematic.

