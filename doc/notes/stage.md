# Stage integration notes

Failures met while the leaf cells were first run together in the stage benches, each with its cause and fix.

## Floating resistor body

The ladder resistors of `subadc` had their body on the net `sub!`, which nothing drove in the stage netlist, so every operating point of the stage was singular. The body is now on `vss`.

## Threshold taps started at 0 V

Stage transients start from `uic`, because the stage's latches and loops keep ngspice's operating point from converging. The 4 pF tap capacitors of the ladder then charge with a time constant of about 0.6 us, so for the first conversions both thresholds sat near 0 V and a 5 mV input read as D = +1. `benches/stage_tb.inc` sets the taps and the references to their values by `.ic`. The ladder's inner nodes are not preset, because they join kit resistors only, which leaves KLU no matrix diagonal for an `.ic` there, and their preset never changed a waveform.

## Initial conditions hidden by the kit capacitor

cap_cmim is a subcircuit with 55 mohm in series with its plate, so an `.ic` on C_BIG's net was lost in the first picoseconds. Both the net and the capacitor's inner node are set now, in `benches/trapped_ic.inc`.

## End of amplify

The load switch's charge, and the clock's coupling into `phi2` just before it falls, moved the outputs by up to 3 mV at the `phi2` edge, so the residue and the drift were first read at the clock's rising edge, which starts the end-of-amplify sequence. That instant misjudged use case 1. The next stage holds what is on the outputs when `phi2` falls, and between the clock's edge and that fall the outputs still move: `phi2` rises 14 to 28 mV above vdd, and the full-scale residues shrink by 3 to 4 parts in 10,000 at tt and by 5 to 6 at ss_cold at 1.32 V. Read at the clock's edge, the drift at that crossing met (0.286 mV); at the end of amplify it misses (0.413 mV, CI run of 6772711).

`settle`, `settle80` and `startup` now read at the end of amplify, 50 ps before `phi2` falls through 90 % of vdd, before `phi2` has left vdd by more than a few millivolts (164 ps after the clock's edge at tt, 290 ps at ss_cold, 100 ps at ff_hot). The held load voltage is read 0.3 ns after `phi2` falls through half of vdd (printed as `hold_mv`). `hold` and `sdr` still read at the clock's rising edge.

## Output pair too weak for the array's switches

With the mdac_array's flip switches (32/64 um) on the outputs, a 0.3/0.15 um output pair slewed a full-scale residue at about 30 mV/ns and the stage missed at tt (settle, tt: error 0.71 mV, drift 0.77 mV with a 1.1 um dead-zone resistor). The output pair was doubled to 0.6/0.3 um (settle, tt: error 0.16 mV, drift 0.21 mV at bias code 12).
