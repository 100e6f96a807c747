# ramres datasheet

ramres is a 1.5-bit residue stage (MDAC) for the first stage of a 10-bit, 50 MS/s pipeline ADC on IHP SG13G2. It samples a 1.2 Vpp differential input on bootstrapped bottom-plate switches into a flip-around array of 0.5 pF a side, decides with two StrongARM comparators at ±Vref/4, and amplifies the residue 2·Vin − D·Vref into the next stage's 0.25 pF with a power-gated ring amplifier that draws current only while it amplifies. A CMOS resistor between the drains of the ringamp's second inverter stage sets its dead zone, biased by a 4-bit trapped-charge capacitor DAC whose code is a pin.

Every figure below names its view: **model** (the behavioural model of `ramres/model.py`), **schematic** (the transistor netlist with estimated wire loads) or **extracted** (Magic's capacitance extraction of the drawn core). Figures marked "CI" come from one `.ci/run` in a fresh clone of commit ed2f0de, whose stage figures equal those of the CI run of 6772711. The model's figures come from block runs that the `sdr` bench makes at the same corner, on the schematic.

## Features

- Residue settled within 0.6 mV of the best-fit gain at the end of an 8.1 ns amplify window at typical conditions
- Ring amplifier of three inverter stages a side, off outside amplify, with a switched-capacitor common-mode loop
- One static bias code (13) for every corner
- 0.44 mW at 50 MS/s for the stage and its phase drivers at typical conditions
- sg13_lv MOS and cap_cmim only

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vinp`, `vinn` | in | differential input, 1.2 Vpp at 0.6 V common mode |
| `vout_p`, `vout_n` | out | residue, 2·Vin − D·Vref, valid at the end of amplify, as `phi2` falls |
| `phi2` | out | the next stage's sampling phase |
| `clk` | in | 50 % duty clock; the stage tracks while it is high |
| `rst_n` | in | asynchronous reset of the decision register, active low |
| `bias_code[3:0]` | in | dead-zone bias code, static, 13 for every corner |
| `d[1:0]` | out | thermometer decision, `d[1]` for Vin > +Vref/4, `d[0]` for Vin > −Vref/4 |
| `vrefp`, `vcm`, `vrefn` | in | 0.9 V, 0.6 V and 0.3 V, each through at most 10 Ω with 20 pF at the pin |
| `vdd`, `vss` | supply | 1.2 V |

## Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| Supply `vdd` (V) | 1.08 | 1.2 | 1.32 |
| Temperature (°C) | −40 | 27 | 85 |
| Conversion rate (MS/s) | | 50 | |
| Input, differential (Vpp) | | | 1.2 |
| Next stage's load, a side (pF) | | 0.25 | |

The corners are tt (typical, 1.2 V, 27 °C), ss_cold (slow, 1.08 V, −40 °C, worst-case passives) and ff_hot (fast, 1.32 V, 85 °C, best-case passives).

## Characteristics

| Parameter | Condition | tt | ss_cold | ff_hot | Limit | View |
|---|---|---|---|---|---|---|
| Residue error against best-fit gain (mV) | full-scale and 10 mV steps, every sub-DAC code, read at the end of amplify | 0.020 | 120 | 0.130 | ≤ 0.6 | schematic, CI |
| Output movement over the last 1 ns (mV) | same | 0.239 | 242 | 0.160 | ≤ 0.3 | schematic, CI |
| Stage SDR, estimator (dB) | sine at −0.5 dBFS, 7 cycles in 64 conversions | 96.8 | 19.5 | 67.9 | ≥ 64 | schematic, CI |
| Estimator against FFT of the residue (dB) | same | 1.84 | | | ≤ 1 | schematic, CI |
| Input-referred noise (µV rms) | kT/C and the amplify phase's `.noise` from 12.2 kHz, an estimate | 206 | 138 | 263 | ≤ 250 | schematic, CI |
| Comparator threshold error, 3σ (mV) | 50 mismatch samples, untrimmed | −22.3 to 25.7 | | | ±50 | schematic, CI |
| Output common mode from 0.6 V, from cycle 20 (mV) | every trapped node started at a rail | 10.3 | 45.2 | 16.7 | ≤ 20 | schematic, CI |
| Ringing over the last 5 ns of a 40 ns amplify (mV) | residues 0 and ±0.6 V | 0.057 | 117 | 0.043 | ≤ 0.3 | schematic, CI |
| Power, stage and phase drivers (mW) | 50 MS/s, full-scale sine | 0.439 | | | ≤ 1.3 | schematic, CI |
| Largest voltage across a bootstrap device (V) | one conversion past full scale | 1.51 | 1.30 | 1.64 | ≤ 1.32 | schematic, CI |
| Core alone, residue error (mV) | core in a flip-around loop, inputs through the stage's bootstrap switch | 2.79 | 91.0 | 20.0 | ≤ 0.6 | extracted, CI |
| Model stage SDR (dB) | the same sine | 95.6 | no figure | 67.6 | within 2 dB of the stage | model, CI |
| Model stage gain | residue amplifier alone | 1.9966 | no figure | 1.9679 | | model, CI |
| Model third harmonic (dBc) | 0.55 V sine at the output, middle code | −97.6 | no figure | −79.1 | | model, CI |
| Model 10-bit pipeline SNDR (dB) | ideal 9-bit backend taking the gain as 2, −0.5 dBFS | 59.5 | no figure | 49.2 | ≥ 58 (stretch) | model, CI |
| Model missing codes of that pipeline | full-scale ramp | 0 | no figure | 12 | | model, CI |

The stage does not settle at ss_cold, where each half of the ringamp runs a small limit cycle near balance, and it misses at two crossings of the ranges that the three corners leave out: typical transistors at 1.08 V and −40 °C (3.09 mV) and slow transistors at 1.32 V and −40 °C (1.57 mV of error, 0.413 mV of drift). With mismatch, one sample of three misses at tt (1.41 mV after fitting gain and offset). The drawn core does not settle extracted. The README lists every miss and its cause, and `signoff/pending` gives each one's reason.

At ff_hot the loop gain at balance is about 145, so the stage gain is 1.6 % short of 2. The settling rows judge the residue against the corner's best-fit gain, so a backend that takes the gain as 2 misses codes there, and the pipeline must calibrate its interstage gain.

## Timing

Times in nanoseconds from the clock's rising edge, from the phase generator's bench (schematic). The next stage's load opens when `phi2` falls. The settling figures are read at the end of amplify, 50 ps before `phi2` falls through 90 % of vdd: 0.164 ns after the clock's rising edge at tt, 0.290 ns at ss_cold and 0.100 ns at ff_hot (`settle`, schematic, CI). Between the clock's edge and that instant `phi2` rises 14 to 28 mV above vdd, and at tt the full-scale residues shrink by 3 to 4 parts in 10,000, most of the 0.239 mV of drift there. The stage SDR and the ringing are read at the clock's rising edge.

| Edge | tt | ss_cold | ff_hot |
|---|---|---|---|
| `phi2` falls, the next stage holds | 0.28 | 0.43 | 0.20 |
| `phi1e` falls, the sampling instant | 10.26 | 10.41 | 10.18 |
| `clk_cmp` rises, the comparators fire | 10.52 | 10.80 | 10.37 |
| `clk_cmp` falls, `d` is captured | 11.54 | 11.92 | 11.35 |
| `amp_en` rises, the ringamp turns on | 12.16 | 12.90 | 11.80 |

## Curves

![Settled residue and its error](datasheet_residue.png)

The settled residue of the `settle` bench's step record at tt and its error against the best-fit gain at tt and ff_hot (schematic, CI).

![Spectrum of the residue](datasheet_spectrum.png)

The residue of the `sdr` bench's 64 sine conversions at tt with the sub-DAC staircase put back (schematic, CI).

![Settling of a full-scale residue](datasheet_settling.png)

The output of the first full-scale conversion of `settle` against its value at the end of amplify, at the three corners (schematic, CI). At ss_cold the limit cycle keeps it moving.

![Layout of ringamp_core](ringamp_core_layout.png)

The drawn core, 156.9 µm × 110.1 µm: the bias DAC at the bottom, the ringamp above with its halves mirrored, the CMFB to the east.

The plots were written by `scripts/datasheet_plots.py` from the run folders of the CI run of 6772711, and the layout picture by `make png`.
