# Behavioural model

The model in `ramres/model.py` describes the stage by what its blocks do at one corner and one bias code, and runs records that are too long for a transient: the estimator's SDR without the stage's own simulation, the third harmonic of the residue amplifier, the settled residue error, and a 10-bit pipeline with this stage first and an ideal backend. It takes every parameter from block runs that `sdr` makes at the same corner, beside the stage's own transient, so the model and the transistors are compared on one figure of the same run (`model_gap_db`).

## Equations

At the end of amplify the summing node x and the output vo of the residue amplifier obey charge balance on the array,

    vo = (Cs + Cf)/Cf · vin − Cs/Cf · D · Vref + x/β,

with β = Cf/(Cs + Cf + Cp), and the ringamp leaves x on a curve of vo with a scatter about it:

    x = x0 + vo/A + a2·vo² + a3·vo³ + s,    s ~ N(0, σs).

A is the loop's gain at balance (negative, the loop inverts), a3 gives the third harmonic, and σs is the spread of where the ringamp stops inside its dead zone from one conversion to the next, which is what the bias code sets. The decision is D = hi + lo − 1 with hi = vin > Vref/4 + e_hi and lo = vin > −Vref/4 + e_lo, and the held input carries the stage's input-referred noise σn. The model solves the two equations for vo by bisection, on the root nearest the ideal residue.

From these:

| Figure | How the model makes it |
|---|---|
| `model_sdr_db` | the estimator's A_ol, V_nd and SDR on the curve over the `sdr` bench's own sine (64 conversions, 7 cycles), with σs² added to var(V_nd), so the figure does not hang on one draw of 64 stops. No noise, as in a transient |
| `model_hd3_dbc` | third harmonic of vo for a sine of 0.55 V at the output with D held at 0 |
| `model_settle_mv` | largest error against best-fit gain over residues of ±0.3 V at the middle code, plus 3σs/β |
| `model_gain` | closed-loop gain of the residue amplifier, (Cs + Cf)/Cf divided by 1 + 1/(Aβ) |
| `pipeline_sndr_db` | SNDR of a 10-bit pipeline, this stage and an ideal 9-bit backend that takes the stage gain as 2, over 4096 conversions of a coherent sine at −0.5 dBFS, with σn and σs drawn from a fixed seed |
| `pipeline_missing_codes`, `pipeline_dnl_lsb` | codes never hit and the worst DNL on a full-scale ramp of 2^17 points, without noise or scatter, the two end codes left out |

## Parameters

| Parameter | Block run | Read |
|---|---|---|
| Cs, Cf | the `mdac_array` subcircuit of the netlist that is simulated | areas of its `cap_cmim` units on `in_s_*` and `in_f_*`, both sides |
| x0, A, a2, a3, σs | `benches/loop.sp`: the ringamp core in the stage's own sampling network and array, phases from the phase generator, sub-DAC at its middle code, the next stage's 0.25 pF. Six conversions at zero, then nine residues from −0.55 to +0.55 V, twice in different orders | cubic fit of x against vo at the clock's rising edge, and the rms of x about it (four degrees of freedom taken) |
| β | the same run | slope of x against vo inside each amplify phase, as `sdr` measures it on the stage |
| σn | `benches/noise.sp` | `input_uv` |
| e_hi, e_lo | `benches/offset.sp`, one run without mismatch | `upper_mv`, `lower_mv` |

`sdr` runs the three blocks one after another on a second core while the stage's transient runs. `make model CORNER=tt` runs them alone and prints the model's figures (`scripts/model_run.sh`, which also takes `--code N` for another bias code). At a corner where the loop does not settle, no inverting curve can be fitted, or the curve has no root near the ideal residue, and the model gives no figure, so its rows fail there. At ss_cold x lies anywhere within 40 mV of balance at the end of amplify, 14.5 mV rms about a cubic whose slope is positive (`scripts/model_run.sh ss_cold`, schematic).

The comparator offsets are those of the nominal devices. Offsets from mismatch, up to 26 mV at 3σ, stay inside the ±150 mV that the backend corrects and change no figure above.

## Results

From `sdr` in the CI run of 617568c, on the schematic, with the stage's own figures of the same runs in parentheses. `model_gap_db` is 1.22 dB at tt and 0.26 dB at ff_hot. The model runs made before it with `scripts/model_run.sh`, and the CI run of 55bc3ea, had 30 fF on `clk_cmp` in the loop run against 23 fF now, and gave the same figures to within 0.005 dB of SDR.

| Figure | tt | ff_hot |
|---|---|---|
| `model_sdr_db` (stage `sdr_db`) | 95.58 (96.79) | 67.60 (67.86) |
| loop gain at balance, A (stage `a_ol`) | 1355 (1335) | 145 (143) |
| a3 (1/V²) | −7.7e-5 | −6.6e-4 |
| σs (µV) | 1.19 | 52.6 |
| β | 0.4376 | 0.4269 |
| `model_hd3_dbc` | −97.6 | −79.1 |
| `model_settle_mv` | 0.011 | 0.44 |
| `model_gain` | 1.9966 | 1.9679 |
| σn (µV) | 205.6 | 263.2 |
| e_hi, e_lo (mV) | 2.25, −1.66 | 1.86, −1.86 |
| `pipeline_sndr_db` | 59.5 | 49.2 |
| `pipeline_missing_codes` | 0 | 12 |

At ff_hot the ringamp stops with x as far as 5 mV from balance at full-scale residues, a loop gain of about 145, so the stage gain falls 1.6 % short of 2. A backend that takes the gain as 2 then misses 12 codes and the pipeline reaches 49 dB. The settling rows do not see this, because they judge the residue against the corner's best-fit gain, so a pipeline built on this stage must calibrate its interstage gain at ff_hot.

### Against bias code

The model's settled residue error and SDR against the bias code, from `scripts/model_run.sh CORNER --code N` on the schematic, with the loop run's earlier 30 fF on `clk_cmp`. At code 15 and ff_hot the noise bench's bias-DAC transient stopped with `Timestep too small` in the bootstrap's isolation diode at its first time point, so that run gave no model figures.

| Code | tt `model_settle_mv` | tt `model_sdr_db` | ff_hot `model_settle_mv` | ff_hot `model_sdr_db` |
|---|---|---|---|---|
| 7 | 0.393 | 67.4 | – | – |
| 10 | 0.022 | 88.4 | 0.937 | 60.9 |
| 13 | 0.011 | 95.6 | 0.441 | 67.6 |
| 15 | 0.009 | 96.6 | no figure | no figure |

The error falls with the code as the dead zone narrows, as in the core bench's sweep (`bias_code.md`). The model's figure includes the stops' scatter at 3σ, so at ff_hot it lies above the largest of the 16 errors that `settle` reads (0.14 mV).

## Planted fault

`tests/faults/sampling_unit_on_flip_plate.patch` labels the bottom plate of one of the p side's four sampling units `in_f_p`, so that side samples on three units and flips on five. The stage gain changes, which the settling rows judge against a best-fit gain, and the model reads the array's units from the netlist, so its pipeline, whose backend takes the gain as 2, misses codes. The fault's own test is `make model-check CORNER=tt`, which runs the model's block runs at tt and fails when the pipeline misses a code. In the CI run of 617568c it passed on a clean copy and, with the fault, read a sampling ratio of 1.778 and 113 missing codes.

## Failures met

### A loop of its own devices

The first block run for the curve was the core bench's loop: the core with Cs and Cf of kit capacitors and transmission gates of the array's sizes, phases from the phase generator. At tt it gave a3 of −5.4e-5 and σs of 2.1 µV against the stage's −4.3e-5 and 1.6 µV, and a model SDR of 95.0 dB against 96.8 dB. At ff_hot it gave A of 113, a3 of +5.2e-4 and σs of 130 µV, so the model read 60.2 dB against the stage's 67.9 dB. In that loop cmc settled at 0.90 V against the stage's 0.87 V, with the output common mode 5 to 14 mV lower, and the ringamp stops at ff_hot depend on that point. With the stage's own bootstrap switches and array in the loop, σs at ff_hot is 52.6 µV (52.2 µV in the stage's sine record) and the model reads 67.6 dB. The loop run now takes 11 to 14 minutes at a corner (11.2 to 12.9 in the CI run of 617568c) against about 5 for the loop of its own devices.

### The loop equation by iteration

The model first solved the loop equation by fixed-point iteration. On the curve of a loop that does not settle (ss_cold, where x reaches 30 mV) the iteration diverged. It now searches outwards from the ideal residue for a sign change and bisects, and gives no figure when there is no root within 0.6 V.
