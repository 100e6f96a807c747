# Crossed corners

Besides the three locked corners, each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges that `scripts/corner_header.py` defines:

| Crossing | MOS | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 85 °C | wcs |
| ff_cold | ff | 1.32 V | −40 °C | bcs |
| ff_hot_lowv | ff | 1.08 V | 85 °C | bcs |
| ss_cold_bcs | ss | 1.08 V | −40 °C | bcs |
| ff_hot_wcs | ff | 1.32 V | 85 °C | wcs |
| sf_cold | sf | 1.08 V | −40 °C | typical |
| fs_cold | fs | 1.08 V | −40 °C | typical |

Every figure below is from the schematic. The blocks' own notes hold the full tables.

## Results

| Block (bench) | Misses | Figure |
|---|---|---|
| sampling network (`sampler`, `mdac_switches`) | terminal voltage at ff_cold and ff_hot_wcs, as at ff_hot | 1.334 V against 1.32 V |
| sub-ADC (`subadc`) | none | nominal threshold error at most 3.03 mV (fs_cold) |
| phase generator (`phase_gen`) | none of its checks; the amplify window is shortest at ss_hot | 7.13 ns (7.54 ns at ss_cold) |
| control logic (`ctrl`) | none | 0 failures at every crossing, also after the selects moved behind the decision register |
| ringamp core (`core`, code 13) | ss_hot, ff_hot_lowv, sf_cold, fs_cold, ss_cold_bcs | see below |

Core bench at code 13, on the schematic. The first columns are from the bench with its own narrower switches, the last from the bench with the array's mid-rail switches, which it uses now (`ringamp_core.md`), in the ss_cold window of 7.5 ns:

| Crossing | error_mv | drift_mv | cm_end_mv | error_mv, array's switches | drift_mv, array's switches |
|---|---|---|---|---|---|
| ss_hot | 2.20 | 0.91 | 8.5 | 1.56 | 0.50 |
| ff_cold | 0.046 | 0.000 | 16.4 | 0.39 | 0.52 |
| ff_hot_lowv | 0.273 | 0.497 | 9.6 | 0.081 | 0.135 |
| ss_cold_bcs | 180.8 | 258.0 | 123.4 | 169.2 | 267.6 |
| ff_hot_wcs | 0.134 | 0.052 | 17.7 | 0.62 | 1.98 |
| sf_cold | 96.6 | 174.4 | 69.6 | 36.5 | 118.5 |
| fs_cold | 3.70 | 0.54 | 8.6 | 3.17 | 0.35 |

With the array's switches the two 1.32 V crossings miss on drift in the 7.5 ns window, as ff_hot does (1.18 mV). The core misses at every crossing with a 1.08 V supply, and badly at the two cold ones with slow NMOS (ss_cold_bcs, sf_cold), which run the same limit cycle as ss_cold (`ringamp_core.md`). With the bench's earlier switches it met at both 1.32 V crossings. These misses are listed in `signoff/pending` under `crossed_corners`, together with the terminal voltage of the bootstrap. The locked corners are unchanged.

## Stage rows at two more crossings

Two crossings with typical and slow transistors are rows of `signoff/ramres.toml`, so CI runs `settle` there. Schematic, code 13, `settle` read at the end of amplify in the CI run of 6772711:

| Crossing | MOS | Supply | Temperature | Passives | error_mv | drift_mv | cm_end_mv |
|---|---|---|---|---|---|---|---|
| tt_cold_lowv | tt | 1.08 V | −40 °C | typical | 3.09 | 3.67 | 11.2 |
| ss_cold_highv | ss | 1.32 V | −40 °C | wcs | 1.57 | 0.413 | 6.9 |

Both miss the residue and drift rows. At tt_cold_lowv the output still moves by 3.4 to 25 mV between 3 and 1 ns before the end of amplify in six of the recorded conversions, and by 3.67 mV within the last nanosecond of one of them. At ss_cold_highv the residue of equal inputs scatters by about 2 mV from one conversion to the next, with up to 1.2 mV of movement between 3 and 1 ns before the end; its drift met (0.286 mV) while `settle` read at the clock's rising edge, and misses at the end of amplify, where the step after the clock's edge adds to it. The ringamp settles late at both, as at ss_cold.
