# Bias code

Every bench uses bias code 13, set once in `benches/stage_tb.inc`, in `benches/noise.sp` (which does not include it) and in `benches/core.sp`.

The code was chosen from a sweep of all 16 codes at tt, ff_hot and ss_cold with the core bench (`make corecodes CORNER=...`), on the schematic. A code passes at a corner when `error_mv` is at most 0.6 mV and `drift_mv` at most 0.3 mV.

| Corner | Codes that pass | Notes |
|---|---|---|
| tt | 5 to 15 | code 4 misses on error (1.23 mV), code 3 on both |
| ff_hot | 10 to 15 | code 10 passes by 1 µV of drift (0.299 mV); codes 7 to 9 miss on drift |
| ss_cold | none | 137 to 187 mV at every code (see `ringamp_core.md`) |

The window of codes that pass at all three corners is empty, because nothing passes at ss_cold. The window of tt and ff_hot is codes 10 to 15, six codes wide. Code 13 is the centre of the codes 11 to 15 that pass with margin at both. It gives 0.016 mV at tt and 0.20 mV at ff_hot with the fine CMFB step of the sweep (below).

## Sweep

Every sweep was run with stage 1 at 8/4 um, before it was widened to 10/5 um for noise (`ringamp_core.md`); the code was not swept again after that. Every sweep also predates the core bench's change to the array's own mid-rail switches and to the stage's bootstrap switch at its inputs. With those switches code 13 gives 1.18 mV at ff_hot in the bench's 7.5 ns window (0.39 mV error and 0.99 mV drift at code 15, 2.7 mV at code 11), so the ff_hot column below no longer holds for the bench as it stands; the stage itself meets at ff_hot at code 13 in its 8.4 ns window. The tt and ff_hot sweeps were run with the CMFB's first fine step (a 2.4 um capacitor, 1.5 % of the cmc node) and 2 : 3 coarse comparators. The ss_cold sweep and the checks at code 13 below were run with the final CMFB (1.7 um, 3 : 4). Each run is one core bench of about 2 CPU minutes.

| Code | tt error_mv | tt drift_mv | ff_hot error_mv | ff_hot drift_mv | ss_cold error_mv | ss_cold drift_mv |
|---|---|---|---|---|---|---|
| 0 | 5.210 | 0.537 | 10.318 | 4.427 | 187.2 | 159.0 |
| 1 | 3.939 | 0.470 | 6.200 | 3.687 | 165.0 | 136.0 |
| 2 | 3.008 | 0.427 | 4.453 | 2.870 | 176.2 | 210.8 |
| 3 | 1.672 | 0.318 | 2.480 | 2.173 | 146.2 | 178.0 |
| 4 | 1.228 | 0.261 | 2.058 | 1.993 | 145.7 | 185.6 |
| 5 | 0.357 | 0.198 | 1.017 | 1.377 | 141.8 | 232.4 |
| 6 | 0.336 | 0.253 | 0.612 | 1.042 | 152.9 | 170.1 |
| 7 | 0.205 | 0.258 | 0.263 | 0.624 | 171.8 | 157.5 |
| 8 | 0.239 | 0.251 | 0.271 | 0.661 | 159.6 | 171.1 |
| 9 | 0.109 | 0.128 | 0.228 | 0.361 | 136.8 | 194.3 |
| 10 | 0.050 | 0.075 | 0.238 | 0.299 | 143.3 | 200.8 |
| 11 | 0.014 | 0.148 | 0.219 | 0.143 | 162.2 | 128.5 |
| 12 | 0.013 | 0.157 | 0.214 | 0.114 | 163.1 | 223.5 |
| 13 | 0.016 | 0.033 | 0.202 | 0.046 | 164.0 | 232.5 |
| 14 | 0.017 | 0.163 | 0.196 | 0.024 | 167.5 | 132.5 |
| 15 | 0.025 | 0.210 | 0.186 | 0.005 | 169.5 | 160.8 |

With the final CMFB at code 13 and the 8/4 um stage 1, the core gives 0.015 mV error and 0.031 mV drift at tt, and 0.146 mV and 0.035 mV at ff_hot. With the 10/5 um stage 1 it gives 0.013 and 0.012 mV at tt, and 0.24 and 0.34 mV at ff_hot.

`make codes` runs the stage's `settle` at all 16 codes of one corner. It takes about 16 times 8 CPU minutes a corner and was not run for this choice. The core bench drives full-scale and 10 mV residues of both signs with the sub-DAC at vcm, through a loop of its own switches, so it leaves out the sub-ADC and the reference steps that `settle` covers.
