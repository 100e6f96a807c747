# Sampling network

The sampling network is two cells. `bootstrap_switch` tracks one side of the input onto the bottom plates of Cs and Cf through two NMOS switches whose gates are lifted by one boost capacitor. `mdac_array` holds the flip-around capacitors of both sides with their top-plate, flip, sub-DAC and output reset switches. The stage uses two bootstrap instances and one array.

Sampling is bottom-plate. The top plates (`x_p`, `x_n`) are released from vcm when `phi1e` falls, and that edge sets the sampling instant. The bootstrap switches open 0.3 ns later when `phi1` falls, so their charge injection lands on the bottom plates and leaves the charge held on the top plates unchanged.

## Ports

`bootstrap_switch`: `vin out_s out_f phi1 phi1b vdd vss`.

| Port | Direction | Function |
|---|---|---|
| `vin` | in | one side of the input, 50 ohm source in the bench |
| `out_s` | out | Cs bottom plate (`in_s_*` of the array) |
| `out_f` | out | Cf bottom plate (`in_f_*` of the array) |
| `phi1`, `phi1b` | in | switches on while `phi1` is high |
| `vdd`, `vss` | supply | |

`mdac_array`: `in_s_p in_f_p in_s_n in_f_n x_p x_n vout_p vout_n vrefp vcm vrefn sel_p sel_m sel_n phi1 phi1b phi1e phi1eb phi2d phi2db vdd vss`.

| Port | Direction | Function |
|---|---|---|
| `in_s_p`, `in_s_n` | in | Cs bottom plates, from the bootstrap switches in track and the sub-DAC in amplify |
| `in_f_p`, `in_f_n` | in | Cf bottom plates, from the bootstrap switches in track and `vout_*` in amplify |
| `x_p`, `x_n` | inout | top plates, to the ringamp inputs |
| `vout_p`, `vout_n` | inout | ringamp outputs, reset to vcm while `phi1` is high |
| `vrefp`, `vcm`, `vrefn` | in | 0.9, 0.6 and 0.3 V |
| `sel_p`, `sel_m`, `sel_n` | in | sub-DAC selects, already gated by `phi2d` |
| `phi1e`, `phi1eb` | in | top plates to vcm |
| `phi2d`, `phi2db` | in | flip switches |
| `phi1`, `phi1b` | in | output reset |
| `vdd`, `vss` | supply | |

The sub-DAC connects `in_s_p` to vrefp on `sel_p`, to vcm on `sel_m` and to vrefn on `sel_n`, and `in_s_n` to the opposite reference. The complements of the selects come from inverters inside the cell.

## Bootstrap switch

`Cboost` (45 x 45 um, 3 pF) is charged to vdd in hold between `boost_bot` (grounded by `Mbot`) and `boost_top` (held at vdd by `Mchg`). When `phi1` rises, `Mgp1` pulls `gate_p` to `boost_bot`, `Mtop` connects `boost_top` to `gate`, and `Min` lifts `boost_bot` to the input, so `gate` settles near vin + 0.9 vdd. `Mgp2`, a weak long device, then keeps `gate_p` at `boost_bot` for the rest of track.

When `phi1` falls, `Mbot` pulls `boost_bot` down against `Min`, which is why `Mbot` is twice as wide. `Mgpu` lifts `gate_p`, and `Mgd` discharges `gate` into `boost_bot`. The gate pull-down is therefore `Mgd` cascoded on `Mbot`. `Mgd` never sees more than the voltage on `Cboost` across drain and source, and `Mbot` never more than vin. A pull-down from `gate` to vss through an NMOS with its gate at vdd was tried first and failed (see below).

`Cbot` (0.94 pF) holds `boost_bot` within 35 mV of ground while `gate` starts to rise and `Min` is still off. `Cgp` (0.1 pF) absorbs the kick of the `phi1` edges on `gate_p`.

The internal nets are named for probing: `gate`, `boost_top`, `boost_bot` and `gate_p`. The highest node is `gate` (or `boost_top`, equal to it in track).

## Capacitor array and switches

Cs and Cf are each four cap_cmim units of 6.4 x 6.4 um (62.5 fF each at typical), drawn as separate instances. All switches are at L = 0.13 um.

| Switch | NMOS / PMOS width (um) | Resistance ss_cold / tt / ff_hot (ohm) |
|---|---|---|
| top plate to vcm (`phi1e`) | 24 / 48 | 1206 / 166 / 60 |
| flip, vout at 0.3 V | 32 / 64 | 73 / 36 / 28 |
| flip, vout at 0.6 V | 32 / 64 | 935 / 127 / 46 |
| flip, vout at 0.9 V | 32 / 64 | 63 / 55 / 44 |
| sub-DAC to vrefp | PMOS 32 | 126 / 110 / 91 |
| sub-DAC to vrefn | NMOS 24 | 95 / 47 / 37 |
| sub-DAC to vcm | 32 / 64 | 935 / 127 / 46 |
| output reset to vcm | 4 / 8 | 4917 / 1072 / 377 |

Resistances are from `benches/blocks/mdac_switches.sp` (schematic, 10 uA test current). The estimated wire loads are 8 fF on `x_*`, 10 fF on `vout_*` and 15 fF on each bottom plate.

Note that a transmission gate at vcm has only 0.48 V of gate drive on each device at 1.08 V, so at ss_cold both devices sit close to threshold. The vcm gates are sized so that the top plates settle within track at ss_cold while the feedback factor stays above 0.42. The sub-DAC RC (R x Cs) is 32 ps at tt and 234 ps at ss_cold, where the vcm gate sets it.

## Bench

`benches/blocks/sampler.sp` drives two bootstrap switches and one array with a 7-cycle sine in 64 conversions (5.47 MHz, -0.5 dBFS, 50 ohm a side), clock phases with 50 ps edges through 50 ohm, and references through 10 ohm with 20 pF. The sub-DAC selects cycle through D = +1, 0 and -1. Each `x_*` carries 30 fF for the ringamp input (an estimate), and each `vout_*` a 0.25 pF cap_cmim through a gate closed on `phi2`. Run it with `make block BENCH=sampler CORNER=tt` (also `ss_cold` and `ff_hot`). One corner takes about 3 minutes of CPU. The DC operating point does not converge with the top plates and bottom plates floating, so ngspice falls back to its transient operating point. Every figure is taken after two warm-up conversions, and the circuit has no latch that could be left undecided.

| Figure | How it is measured |
|---|---|
| `ron_min_ohm`, `ron_max_ohm` | three extra switch instances at 0.3, 0.6 and 0.9 V, 0.1 mA through each switch, 9.3 ns into the second track phase; each switch is also printed |
| `vmax_terminal_v` | largest voltage between any two of drain, gate and source of any bootstrap device, over the whole run of all five instances |
| `gate_peak_v` | highest `gate` voltage |
| `cs_ff`, `cf_ff` | charge delivered by vcm to a separate array instance with its top plates held, for a 0.6 V step on one bottom plate |
| `beta` | step on `in_f_p` of a third instance with the top plates open, Cf/(Cs+Cf+Cp) including the 30 fF ringamp estimate |
| `sampler_thd_dbc` | differential charge Cs(in_s - x) + Cf(in_f - x) on both sides, 0.25 ns after `phi1e` falls, 64 samples after two warm-up conversions, harmonics 2 to 9 from a DFT |
| `bootstrap_uw` | mean power of the two bootstrap instances' vdd over 64 conversions |

The charge figure includes the parasitic term Cp x, which is linear in the input and adds no distortion.

## Results

Schematic, `benches/blocks/sampler.sp`.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| `ron_min_ohm` | 13.0 | 16.7 | 12.6 | |
| `ron_max_ohm` | 15.9 | 22.7 | 14.3 | 30 at ss_cold |
| `vmax_terminal_v` | 1.299 | 1.237 | 1.336 | 1.32 |
| `gate_peak_v` | 1.959 | 1.862 | 2.038 | |
| `cs_ff` | 249.1 | 273.3 | 223.9 | |
| `cf_ff` | 248.8 | 273.1 | 224.2 | |
| `beta` | 0.433 | 0.438 | 0.427 | 0.42 to 0.45 |
| `sampler_thd_dbc` | -110.3 | -77.2 | -110.8 | -95 at tt |
| `bootstrap_uw` | 55.2 | 42.2 | 78.1 | 150 at tt |

## Open issues

- At ff_hot `vmax_terminal_v` is 1.336 V, above 1.32 V. The excess comes from edge coupling on nodes that sit at a rail: `gate` undershoots vss by about 16 mV next to `Mchg`, whose source is at vdd, and `gate_p` overshoots vdd by a few mV at the `phi1` edges. Every steady and boosted pair stays below 1.32 V. The clock nodes driven through 50 ohm also overshoot their rails by 1 to 3 mV.
- `vmax_terminal_v` covers drain, gate and source. The body pairs are not in it: the gates of `Ms`, `Mf`, `Min` and `Mgp2` reach `gate_peak_v` against the grounded substrate, and the n-well of `Mchg` and `Mtop` sits at `boost_top`. The switch channels are inverted whenever the gate is boosted, so the oxide sees gate to channel, which is in the figure. An isolated p-well would be needed to bring the body pairs under 1.32 V.
- At ss_cold the sampler distortion is -77.2 dBc. The top plates do not fully settle to vcm in track through the 1.2 kohm top-plate gate, so part of the previous conversion remains (input-referred about 0.1 mV). The limit applies at tt only, but this error also enters the settled residue at ss_cold.
- The flip and vcm sub-DAC gates reach 935 ohm at ss_cold near mid-rail, against an aim of well under 100 ps for R x Cs. Larger gates would add load on `vout_*`, `phi2d` and `sel_m`. A boosted drive for these gates is the alternative.
- When `phi1` falls, `Mbot` fights `Min` for up to 0.5 ns at ss_cold, and the input node dips by up to about 0.1 V through the 50 ohm source. This is after the sampling instant, but the comparators fire at 10.25 ns and may still be regenerating.
- After `phi1` falls, the switch charge lands on the bottom plates, which can move by 0.25 V while `x_*` floats. The held charge is unchanged.

## Loads presented to other cells

Gate widths (um) hung on each control net, for the phase generator and the control logic. At about 2 fF/um, `phi1eb` carries about 0.2 pF and `phi2db` about 0.26 pF, more than the phase generator's 0.1 pF for those outputs.

| Net | Load |
|---|---|
| `phi1` | 2 x (4 NMOS reset + 2 PMOS `Mgpu` + 1 NMOS `Mgp1`) |
| `phi1b` | 2 x (8 PMOS reset + 12 NMOS `Mbot`) |
| `phi1e`, `phi1eb` | 2 x 24 NMOS, 2 x 48 PMOS |
| `phi2d`, `phi2db` | 2 x 32 NMOS, 2 x 64 PMOS |
| `sel_p`, `sel_n` | 24 NMOS and a 2 / 4 inverter |
| `sel_m` | 2 x 32 NMOS and a 4 / 8 inverter |

## Design failures

Each run below is on the schematic. The single-instance runs used one bootstrap switch with vin held at 0.3 or 0.9 V and a 1 kohm load.

| What failed | Cause | Fix | Run |
|---|---|---|---|
| Ron 41 ohm at vin 0.9 V | 40 um switches and a 1.2 pF boost capacitor gave Vgs of 0.84 vdd, and the body effect at 0.9 V left 0.27 V of overdrive | 60 um switches, 3 pF boost capacitor | single instance, ss_cold |
| 1.39 V (tt) and 1.41 V (ss_cold) across the cascode of a pull-down from `gate` to vss | the pull-down's middle node fell before `gate`; at ss_cold a cascode gated at vdd cannot hold it above vdd - Vt even at zero current | `gate` discharges into `boost_bot` through `Mgd`, and `Mbot` is its lower device | single instance, tt and ss_cold |
| 1.57 V between `phi1` and `gate_p` at the start of track | the floating `Cboost` pair was pulled 0.26 V below ground while `gate` charged and `Min` was still off | `Cbot` 0.94 pF, `Mchg` 24 um, `Cgp` 0.1 pF; worst pair then 1.34 V | single instance, ff_hot |
| switch never opened at vin 0.9 V | `Min` outdrove `Mbot` and `Mgp2` held `gate_p` low, so `Mtop` stayed on | `Mbot` 2x `Min`, `Mgp2` 0.3 / 1 um, `Mgpu` stronger | single instance, ss_cold |
| `sampler_thd_dbc` = -36.6 | a 4 / 8 um top-plate gate (4.9 kohm) left the top plates tens of mV from vcm at the sampling instant | 24 / 48 um, -77 dBc at ss_cold, `beta` 0.433 at tt | `sampler`, ss_cold |
