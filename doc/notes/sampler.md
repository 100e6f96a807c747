# Sampling network

The sampling network is two cells. `bootstrap_switch` tracks one side of the input onto the bottom plates of Cs and Cf through two NMOS switches whose gates are lifted by one boost capacitor; the boosted devices sit in an isolated p-well. `mdac_array` holds the flip-around capacitors of both sides with their top-plate, flip, sub-DAC and output reset switches. The stage uses two bootstrap instances and one array.

Sampling is bottom-plate. The top plates (`x_p`, `x_n`) are released from vcm when `phi1e` falls, and that edge sets the sampling instant. The bootstrap switches open 0.3 ns later when `phi1` falls, so their charge injection lands on the bottom plates and leaves the charge held on the top plates unchanged.

## Ports

The ports of both cells are unchanged, so `spice/ramres_stage.spice` needs no change for them.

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

`Cboost` (45 x 45 um, 3 pF) is charged to vdd in hold between `boost_bot` (grounded by `Mbot`) and `boost_top` (held at vdd by `Mchg`). When `phi1` rises, `Mgp1` pulls `gate_p` to `boost_bot`, `Mtop` connects `boost_top` to `gate`, and `Min` lifts `boost_bot` to the input, so `gate` settles near vin + 0.9 vdd. Through track, `Mgp1` and `Mgp3` (a transmission gate on `phi1` and `phi1b`) and the weak keeper `Mgp2` hold `gate_p` on `boost_bot`.

When `phi1` falls, `Mbot` pulls `boost_bot` down against `Min`, which is why `Mbot` is twice as wide. `Mgpu` lifts `gate_p`, and `Mgd` discharges `gate` into `boost_bot`. The gate pull-down is therefore `Mgd` cascoded on `Mbot`, and `Mgd` never sees more than the voltage on `Cboost` across drain and source.

### Isolated p-well (DR-15)

`Ms`, `Mf`, `Min`, `Mgp1`, `Mgp2` and `Mgd` sit in one isolated p-well, the kit's `isolbox` (`Diso`, 18 x 15 um, model in `diodes.lib`). The well is the net `boost_bot` itself, which is every one of these devices' body in the netlist:

- in track, `Min` holds `boost_bot` at vin, so the well follows the switches' source side and the boosted gate stands about 0.9 vdd above its own body, not 2 V above ground;
- in hold, `Mbot` holds `boost_bot`, and so the well, at vss.

The n-isolation of `Diso` is on vdd and its substrate terminal on vss, so the well to n-isolation junction is reverse biased by vdd - vin in track and vdd in hold. `Mbot` (its drain is `boost_bot`) stays in the substrate: in the well its vss source would be forward biased by vin in track. The PMOS devices keep their n-wells: `Mchg` and `Mtop` on `boost_top`, `Mgpu` and `Mgp3` on vdd.

With the body following the input, Ron no longer rises with vin: 12.0 to 12.5 ohm over 0.3 to 0.9 V at tt and 14.8 to 15.7 ohm at ss_cold (it was 16.7 to 22.7 ohm there with the body on vss).

Tying the n-isolation to `boost_top` instead of vdd (so that the well junction sees a constant Vboost in track) gained 1 dB of sampler distortion at ss_cold and put 2.1 V on the n-isolation, so it stays on vdd.

### Devices

| Device | W / L (um) | Body | Role |
|---|---|---|---|
| `Ms`, `Mf` | 60 / 0.13, 15 fingers | well | switches to the Cs and Cf bottom plates |
| `Min` | 6 / 0.13 | well | lifts `boost_bot` (and the well) to vin |
| `Mgd` | 24 / 0.13 | well | discharges `gate` into `boost_bot` at the end of track |
| `Mgp1` | 2 / 0.3 | well | pulls `gate_p` to `boost_bot` (NMOS side of the gate_p transmission gate) |
| `Mgp2` | 0.3 / 1 | well | weak keeper on the boosted gate |
| `Mgp3` | 2 / 0.13 PMOS | vdd | PMOS side of the gate_p transmission gate, on `phi1b` |
| `Mgpu` | 2 / 0.13 PMOS | vdd | lifts `gate_p` at the end of track |
| `Mchg` | 24 / 0.13 PMOS | `boost_top` | recharges `Cboost` in hold |
| `Mtop` | 16 / 0.13 PMOS | `boost_top` | connects `boost_top` to `gate` in track |
| `Mbot` | 12 / 0.13 | vss | grounds `boost_bot` and the well in hold |
| `Cboost`, `Cbot`, `Cgp` | 3 pF, 0.94 pF, 0.1 pF | | as before; `Cgp` from `gate_p` to vss |
| `Diso` | isolbox 18 x 15 um | | the well; n-isolation on vdd |

The internal nets are named for probing: `gate`, `boost_top`, `boost_bot` (the well) and `gate_p`.

## Capacitor array and switches (DR-13)

Cs and Cf are each four cap_cmim units of 6.4 x 6.4 um (62.5 fF each at typical), drawn as separate instances; they are unchanged.

The switches that pass mid-rail (top plates to vcm, flip at vout near 0.6 V, sub-DAC to vcm) had 0.48 V of drive on an L = 0.13 um device at ss_cold, against thresholds of 0.50 V (NMOS) and 0.51 V (PMOS) that the body effect raises further at 0.6 V. A DC sweep at ss_cold of the conductance of a transmission-gate device at 0.6 V, per um of width, gave for NMOS 2.2, 16, 42, 58 and 50 uS at L = 0.13, 0.2, 0.3, 0.5 and 1 um, and for PMOS 15, 22, 21, 16 and 10 uS. The NMOS at L = 0.3 um gives the most conductance per gate area (140 uS/um2), so the mid-rail NMOS devices are at L = 0.3 um; the PMOS devices gain little from length and are at 0.13 or 0.2 um. Longer gates were preferred to boosted gates, which would need a second charge pump whose turn-off, on the top plates, would set the sampling instant.

| Switch | NMOS / PMOS W / L (um) | before | Resistance ss_cold / tt / ff_hot (ohm) | before |
|---|---|---|---|---|
| top plate to vcm (`phi1e`) | 40 / 0.3, 48 / 0.13 | 24 / 0.13, 48 / 0.13 | 470 / 83 / 51 | 1206 / 166 / 60 |
| flip, vout at 0.3 V | 12 / 0.3, 40 / 0.2 | 32 / 0.13, 64 / 0.13 | 164 / 133 / 130 | 73 / 36 / 28 |
| flip, vout at 0.6 V | | | 800 / 234 / 149 | 935 / 127 / 46 |
| flip, vout at 0.9 V | | | 138 / 139 / 117 | 63 / 55 / 44 |
| sub-DAC to vcm (`sel_m`) | 16 / 0.3, 48 / 0.2 | 32 / 0.13, 64 / 0.13 | 612 / 177 / 114 | 935 / 127 / 46 |
| sub-DAC to vrefp | PMOS 32 / 0.13 | same | 126 / 110 / 91 | |
| sub-DAC to vrefn | NMOS 24 / 0.13 | same | 95 / 47 / 37 | |
| output reset to vcm (`phi1`) | 4 / 0.3, 8 / 0.2 | 4 / 0.13, 8 / 0.13 | 3481 / 866 / 527 | 4917 / 1072 / 377 |

Resistances are from `benches/blocks/mdac_switches.sp` (schematic, 10 uA test current). The flip switch was made smaller, not larger: in amplify its whole channel hangs on vout, and the ringamp's output pair is small. It is weaker than before at the ends of the output range (164 and 138 ohm, R x Cf about 45 ps) and stronger at mid-rail at ss_cold, where it mattered. The output reset switch was not on the list, but at L = 0.13 um it left vout 2.4 mV from vcm at the end of track at ss_cold (from a 0.35 V residue into 0.1 pF), and at L = 0.3 / 0.2 um it leaves 0.1 uV.

The estimated wire loads are unchanged: 8 fF on `x_*`, 10 fF on `vout_*` and 15 fF on each bottom plate.

### Settling at ss_cold

`mdac_switches.sp` steps each switch through its own phase with the phase lengths of ss_cold (phase_gen: `phi1e` high 1.78 to 10.40 ns, `phi1` rising 0.3 ns after it; amplify 7.2 ns). Top plates start at 0.53 V (the ringamp's trip point at ss_cold) while the bottom plates jump between 0.25/0.3 and 0.9/0.95 V through 65 ohm; for the flip and vcm sub-DAC switches the top plates are held at vcm (the loop's virtual ground), the bottom plates start at the sampled extremes, and vout is held at 0.6 and 0.65 V.

| Switch, ss_cold | error at the end of its phase | time to within 0.1 mV | phase | before (time, error) |
|---|---|---|---|---|
| top plate (from `phi1` rising) | < 0.1 uV | 2.51 ns | 8.3 ns | 7.46 ns, 38.6 uV |
| flip (from `phi2d` rising) | < 0.1 uV | 2.27 ns | 7.2 ns | 3.27 ns |
| sub-DAC to vcm | < 0.1 uV | 1.95 ns | 7.2 ns | 3.61 ns |
| output reset (vout, 0.1 pF) | 0.1 uV | | 8.3 ns | 2.44 mV |

These are the switches' own RC settling. In the stage the top plates must also follow the input's slope through the top switch during track; that is what set the sampler's -77 dBc at ss_cold (below), and it needs the top switch's resistance to be low and nearly linear, not only its settling.

### Parasitic capacitance added, and loads on other cells

The array's capacitance at `x_*` (amplify: top switch open, Cs to vcm, Cf to vout) and at `vout_*` (flip closed, x held) from 10 mV steps, each side, total including Cs and Cf, against the array before this change:

| Node, each side | tt | ss_cold | ff_hot | change |
|---|---|---|---|---|
| `x_p`, `x_n` (fF) | 554.9 (544.4) | 606.8 (595.5) | 505.5 (493.6) | +10.5 / +11.3 / +11.9 fF |
| `vout_p`, `vout_n` (fF) | 436.6 (448.7) | 440.2 (447.7) | 419.8 (434.7) | -12.1 / -7.6 / -14.8 fF |

The 12 fF at each summing node is the top switch's longer, wider NMOS. It raises the kT(Cs+Cf+Cp)/(Cs+Cf)^2 term at ff_hot by about 1.1 % (156 to about 158 uV), out of the 6 % margin of the noise row, and lowers the feedback factor from 0.427 to 0.419 at ff_hot (0.418 at ff_hot_lowv and ss_cold_bcs). The flip switch takes about 8 to 15 fF off each output.

Charge drawn from each phase line by one array (both sides) over an edge, as a capacitance at the line's swing:

| Net | tt (fF) | before | ss_cold | ff_hot |
|---|---|---|---|---|
| `phi1e` | 122 | 48 | 97 | 151 |
| `phi1eb` | 90 | 89 | 86 | 93 |
| `phi2d` | 38 | 61 | 32 | 47 |
| `phi2db` | 96 | 119 | 90 | 101 |
| `sel_m` (with its internal inverter) | 76 | 85 | 64 | 88 |

`phi1e` carries 74 fF more from the array at tt; the phase generator's `phi1e` driver was sized for 0.1 pF. Gate widths hung on each control net: `phi1` 2 x (4 / 0.3 NMOS reset, 2 / 0.13 PMOS `Mgpu`, 2 / 0.3 NMOS `Mgp1`); `phi1b` 2 x (8 / 0.2 PMOS reset, 12 / 0.13 NMOS `Mbot`, 2 / 0.13 PMOS `Mgp3`); `phi1e` 2 x 40 / 0.3 NMOS; `phi1eb` 2 x 48 / 0.13 PMOS; `phi2d` 2 x 12 / 0.3 NMOS; `phi2db` 2 x 40 / 0.2 PMOS; `sel_p`, `sel_n` 24 / 0.13 NMOS and a 2 / 4 inverter; `sel_m` 2 x 16 / 0.3 NMOS and a 4 / 8 inverter driving 2 x 48 / 0.2 PMOS.

## Benches

### `benches/blocks/sampler.sp`

Two bootstrap switches and one array with a 7-cycle sine in 64 conversions (5.47 MHz, -0.5 dBFS, 50 ohm a side), clock phases with 50 ps edges through 50 ohm, and references through 10 ohm with 20 pF. The sub-DAC selects cycle through D = +1, 0 and -1. Each `x_*` carries 30 fF for the ringamp input (an estimate), and each `vout_*` a 0.25 pF cap_cmim through a gate closed on `phi2`. After the last recorded sample the input steps to 0.95 / 0.25 V for one conversion past full scale. Run it with `make block BENCH=sampler CORNER=tt`. It runs at reltol 1e-5 (at 1e-4 the even harmonics were numerical, about -135 dBc against -155 dBc at 1e-5), about 6 minutes of CPU a corner. The deck includes `diodes.lib` for the isolated well and starts from a `.nodeset` of the hold state, without which the operating point failed at ss_cold.

| Figure | How it is measured |
|---|---|
| `ron_min_ohm`, `ron_max_ohm` | three extra switch instances at 0.3, 0.6 and 0.9 V, 0.1 mA through each switch, 9.3 ns into the second track phase; each switch is also printed |
| `vmax_terminal_v` | largest voltage between any two of the four terminals (drain, gate, source, body) of any bootstrap MOS, over the whole run of all five instances, the conversion past full scale included; the deck also prints the instance and the pair |
| `well_fwd_v` | largest forward bias of the isolated well's junctions: well to the n+ nodes in it (vin, out_s, out_f, gate, gate_p), well to n-isolation, n-isolation to substrate |
| `junction_fwd_v` | the same over every junction of the cell, also `Mbot`'s drain to substrate and the p+ nodes to the n-wells of the PMOS devices and `boost_top` to substrate; the deck prints which |
| `gate_peak_v` | highest `gate` voltage |
| `cs_ff`, `cf_ff` | charge delivered by vcm to a separate array instance with its top plates held, for a 0.6 V step on one bottom plate |
| `beta` | step on `in_f_p` of a third instance with the top plates open, Cf/(Cs+Cf+Cp) including the 30 fF ringamp estimate |
| `sampler_thd_dbc` | differential charge Cs(in_s - x) + Cf(in_f - x) on both sides, 0.25 ns after `phi1e` falls, 64 samples after two warm-up conversions, harmonics 2 to 9 from a DFT |
| `bootstrap_uw` | mean power of the two bootstrap instances' vdd over 64 conversions |

### `benches/blocks/mdac_switches.sp`

The switch resistances at 10 uA by an operating point as before, then one transient at the corner with the phase lengths of ss_cold: the settling of the top-plate, flip, sub-DAC vcm and output reset switches (`*_settle_uv` at the end of each phase, `*_settle_ns` to within 0.1 mV), the charge each array draws from `phi1e`, `phi1eb`, `phi2d`, `phi2db` and `sel_m` (`*_load_ff`), Cs and Cf, and the capacitance at `x_p` and `vout_p` (`cx_total_ff`, `cvout_total_ff`, and `cp_x_ff`, `cp_vout_ff` less Cs and Cf). About 40 s of CPU.

## Results

Schematic, `benches/blocks/sampler.sp`, at every corner of `scripts/corner_header.py`:

| Figure | tt | ss_cold | ff_hot | ss_hot | ff_cold | ff_hot_lowv | ss_cold_bcs | ff_hot_wcs | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| `ron_min_ohm` | 12.0 | 14.8 | 11.9 | 16.9 | 9.5 | 15.2 | 15.4 | 11.8 | 14.4 | 13.2 |
| `ron_max_ohm` (30 at ss_cold) | 12.5 | 15.7 | 12.3 | 17.7 | 9.8 | 15.9 | 16.6 | 12.0 | 15.3 | 13.9 |
| `vmax_terminal_v` (1.32) | 1.211 | 1.127 | **1.335** | 1.120 | **1.334** | 1.122 | 1.135 | **1.334** | 1.143 | 1.141 |
| `well_fwd_v` (0.3) | 0.110 | 0.151 | 0.100 | 0.140 | 0.109 | 0.107 | 0.141 | 0.106 | 0.122 | 0.124 |
| `junction_fwd_v` (0.3) | 0.110 | 0.151 | 0.100 | 0.140 | 0.109 | 0.107 | 0.155 | 0.106 | 0.122 | 0.130 |
| `gate_peak_v` | 2.016 | 1.918 | 2.100 | 1.920 | 2.106 | 1.890 | 1.899 | 2.122 | 1.909 | 1.905 |
| `cs_ff` | 249.5 | 274.1 | 226.6 | 274.5 | 225.4 | 225.1 | 224.9 | 275.7 | 249.3 | 249.6 |
| `cf_ff` | 249.5 | 274.0 | 226.6 | 274.4 | 225.5 | 225.2 | 224.9 | 275.8 | 249.3 | 249.5 |
| `beta` | 0.426 | 0.431 | 0.419 | 0.430 | 0.420 | 0.418 | 0.418 | 0.432 | 0.426 | 0.426 |
| `sampler_thd_dbc` (-112 at tt) | -127.5 | -110.3 | -122.2 | -116.9 | -126.9 | -120.9 | -112.7 | -123.6 | -119.4 | -123.4 |
| `bootstrap_uw` (150 at tt) | 55.2 | 42.8 | 76.8 | 42.2 | 70.9 | 46.7 | 41.5 | 81.3 | 42.9 | 44.1 |

Before this change (body on vss, L = 0.13 um switches): `ron_max_ohm` 15.9 / 22.7 / 14.3, `sampler_thd_dbc` -110.3 / -77.2 / -110.8 at tt / ss_cold / ff_hot, and the largest voltage including the body 1.96 / 1.86 / 2.04 V (gate to grounded body).

Every Ron, forward bias and distortion figure meets at every corner. The terminal voltage misses 1.32 V at the three corners whose supply is 1.32 V, by 14 to 15 mV (see below); at every 1.08 V and 1.2 V corner it is at most 1.21 V.

`mdac_switches.sp`, every corner: every mid-rail switch is within 0.1 uV of its target at the end of its phase. Time to within 0.1 mV, in ns:

| Switch | tt | ss_cold | ff_hot | ss_hot | ff_cold | ff_hot_lowv | ss_cold_bcs | ff_hot_wcs | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| top plate | 0.61 | 2.51 | 0.39 | 1.29 | 0.35 | 0.54 | 2.12 | 0.46 | 1.06 | 1.04 |
| flip | 0.68 | 2.27 | 0.44 | 1.38 | 0.38 | 0.61 | 1.96 | 0.50 | 1.11 | 1.11 |
| sub-DAC vcm | 0.66 | 1.95 | 0.44 | 1.26 | 0.36 | 0.62 | 1.72 | 0.47 | 1.03 | 1.04 |

### Sampler distortion (DR-7, DR-14)

The figure is taken from the held charge. A diagnostic copy of the bench that writes the bottom plates, the top plates and the input nodes split the distortion into the input node (`vin_*`, behind the 50 ohm source), the bottom plates, and the top plates:

- at ss_cold the first cut's -77 dBc was the top plates: through 1.2 kohm of a transmission gate in weak inversion, `x_*` trailed vcm by up to 8 mV in proportion to the input's slope (R x (Cs + Cf) x dvin/dt), and that deviation was itself distorted by -48 dBc. The L = 0.3 um top switch (470 ohm, strong inversion) brought it to -110 dBc;
- at tt the first cut's -110 dBc was the input node: with a 5 ohm source the sampler gave -130 dBc. The input current was nonlinear because `gate_p` lagged `boost_bot` through track: `Cgp` had to be charged from 0 to vin through `Mgp1`, whose gate drive vdd - vin vanishes at the top of the range, and the weak `Mgp2`, so a signal-dependent tail current still flowed from the input at the sampling instant (`gate_p` was 0.14 V below `boost_bot` 1 ns into track at vin 0.95 V, ff_hot). `Mgp3` completes a transmission gate with `Mgp1` and `Mgp1` moved to L = 0.3 um for mid-rail at ss_cold: -127.5 dBc at tt, -110.3 dBc at ss_cold.

The isolated well itself cost about 1.5 dB at tt (the well follows the input through `Min`), which the fixes above cover.

### Terminal voltage (DR-5, DR-15)

With the body on the well, no steady pair of any device exceeds about 1.2 V (the boosted gate over its own well and source). What remains at the 1.32 V corners is a few millivolts beyond the rails on nodes that sit at a rail in hold, against a device whose other terminal is at the other rail, so the pair is vdd = 1.32 V plus the excursion:

- `gate` dips about 15 mV below vss at the start of track (the channel charge of `Mgd` as `gate_p` falls and that of `Mbot` as `phi1b` falls), against `boost_top` and vdd (`Mchg`, `Mtop`);
- `boost_bot` dips up to 14 mV below vss (ff_cold) at the same edge, against `gate_p` and vdd;
- `gate_p` overshoots vdd by up to 6 mV when `phi1` rises;
- the bench's 50 ohm phase sources themselves overshoot their rails by 1 to 3 mV, which puts `Mgpu`'s gate to source (phi1 against vdd) and `Mbot`'s (phi1b against vss) above 1.32 V by that much.

In a 6-conversion run of the whole stage at ff_hot (two conversions past full scale, from `uic`; the other cells as netlisted during this work, with the stage's `xsubadc` line given the new `phi1 phi1e` ports), two larger terms appear that are outside these cells:

- the phase generator's `phi1` undershoots to -10.5 mV before it rises and overshoots to 1.336 V before it falls (`phi1b` -7.4 mV and 1.328 V), the Miller kick of its final inverters. This alone puts `Mgpu` at 1.3305 V, and no bootstrap can do better while a device gated by `phi1` has its source on a rail;
- after a conversion past full scale, the ringamp's reset (when `amp_en` falls, while the flip switch is still closed until `phi2d` falls) throws vout to 1.42 V, 0.1 V above vdd, and `in_f` follows to 1.39 V, which `Mf` sees between its drain and its gate and well (1.39 V). With the original flip switch (32 / 64 um at 0.13 um) in the same run vout reached 1.336 V, and with the whole original array 1.22 V: the larger capacitance on vout damped the kick. `sdr` runs one conversion past full scale at the end of its record and keeps running 2 ns into the next cycle, so it will see this.

In the same 6-conversion stage deck the largest pair over the bootstrap's devices (the `sdr` figure's definition) was 1.214 V at tt (`phi1` against vdd on `Mgpu`, the phase undershooting by 14 mV) and 1.140 V at ss_cold, and 1.390 V at ff_hot (`in_f` above); every junction stayed below 0.16 V forward after the first conversion.

Attempts to take the in-cell millivolts out all cost more elsewhere (see the failures below).

### Cf precharge, tried and not kept

In `sdr` the largest pair is `Mf`'s source (`in_f_p`, the Cf bottom plate) against its gate and well, both at vss in hold, at the start of track after the conversion past full scale. At tt `vout_p` and `in_f_p` sit at 1.198 V at the end of that amplify. As `phi2d` falls, the 40 um flip PMOS, still conducting, couples its gate edge into both, which float because the ringamp has already reset, and `in_f_p` goes to 1.41 V. The top-plate reset at `phi1e` rising and the gate boost at `phi1` rising then lift the floating `in_f_p` to 1.47 and 1.52 V, 1.518 V from source to well at 181.55 ns (1.635 V at ff_hot). The sine of `sdr` goes on under its 0.7 V step, so the p-side input stands at about 1.22 V through that conversion.

A copy of the array returned each Cf bottom plate to vcm through a transmission gate (5/0.13 um PMOS, 2/0.13 um NMOS) that conducts while `phi2d` and `phi1` are both low, made from a NAND of `phi2db` and `phi1b`, with the flip PMOS driven from `phi2d` through three inverters so that it opens after the precharge conducts. Full `sdr` runs on the schematic gave these figures against the same deck on the kept array:

| Figure | tt | ff_hot | ff_hot, kept array |
|---|---|---|---|
| `boot_vmax_v` (1.32) | 1.235 | 1.350 | 1.636 |
| `sdr_db` (64) | 95.56 | 65.88 | 66.70 |
| `fft_gap_db` | 0.364 | 1.79 | 2.34 |
| `sampler_thd_dbc` | -118.3 | -117.0 | -122.8 |

A short stage run gave 1.234 V at ss_cold. At ff_hot 1.35 V remains, because between `phi2` falling and `amp_en` falling the next-stage load switch lifts the saturated `vout_p` from 1.3195 to 1.353 V while the flip switch is still closed, and the phase generator's `phi1b` overshoots to 1.328 V. `settle` at ff_hot gave 0.262 mV of error and 0.289 mV of drift with the precharge, against 0.218 and 0.231 mV on the kept array from the same netlists otherwise (`scripts/stage_run.py bench settle --source`), and `cmc_move_mv` 13.1 against 8.5 mV. The precharge also conducts in the window from `phi1` falling to `phi2d` rising, where it moves `in_f` and, through Cf, the floating top plates by up to 0.13 V before amplify, and that window is the likely cause of the losses at ff_hot. The row still missed at ff_hot, and the drift was left with 4 % of margin, so the precharge was not kept. Only the window after amplify is needed, and telling the two windows apart needs a phase that the array does not receive yet (the clock is high in the first and low in the second).

## Open points

- `vmax_terminal_v` misses 1.32 V by 14 to 15 mV at ff_hot, ff_cold and ff_hot_wcs (rail excursions at the edges of track, above). In the stage, the phase generator's own overshoot (10 to 16 mV) and the ringamp's reset overshoot of vout (to 1.42 V after an overrange conversion) dominate; `sdr.boot_vmax_v` at ff_hot will therefore read about 1.39 V until the ringamp's outputs stay within the rails at reset, and about 1.33 V until the phases do.
- At ss_cold the sampler is at -110.3 dBc and the input node (through the 50 ohm source) is at about -112 dBc of it; the rest is the top plates.
- In a stage run from `uic`, `boost_bot` stands 0.36 V above vin for the first 2 ns (the boost network starting from 0 V); after the first conversion every junction stays below 0.11 V forward.
- `beta` falls to 0.418 to 0.420 at the bcs corners with the top switch's added 12 fF.
- When `phi1` falls, `Mbot` fights `Min` for up to 0.5 ns at ss_cold, and the input node dips through the 50 ohm source. This is after the sampling instant.
- After `phi1` falls, the switch charge lands on the bottom plates, which can move by 0.25 V while `x_*` floats. The held charge is unchanged.

## Design failures

Runs are on the schematic. "quick" is a scratch bench of two bootstrap instances at 0.95 / 0.25 V into 0.25 pF loads for four conversions; "dist" is the sampler bench reduced to the two signal instances, writing waves.

| What failed | Cause | Fix | Run |
|---|---|---|---|
| Ron 41 ohm at vin 0.9 V | 40 um switches and a 1.2 pF boost capacitor gave Vgs of 0.84 vdd, and the body effect at 0.9 V left 0.27 V of overdrive | 60 um switches, 3 pF boost capacitor | single instance, ss_cold |
| 1.39 V (tt) and 1.41 V (ss_cold) across the cascode of a pull-down from `gate` to vss | the pull-down's middle node fell before `gate` | `gate` discharges into `boost_bot` through `Mgd`, and `Mbot` is its lower device | single instance, tt and ss_cold |
| 1.57 V between `phi1` and `gate_p` at the start of track | the floating `Cboost` pair was pulled 0.26 V below ground | `Cbot` 0.94 pF, `Mchg` 24 um, `Cgp` 0.1 pF | single instance, ff_hot |
| switch never opened at vin 0.9 V | `Min` outdrove `Mbot` and `Mgp2` held `gate_p` low | `Mbot` 2x `Min`, `Mgp2` 0.3 / 1 um, `Mgpu` stronger | single instance, ss_cold |
| `sampler_thd_dbc` = -36.6 | a 4 / 8 um top-plate gate (4.9 kohm) | 24 / 48 um | `sampler`, ss_cold |
| 1.96 to 2.04 V between the boosted gate and the grounded body (DR-15) | body on vss | the isolated well on `boost_bot` | `sampler`, all corners |
| `sampler_thd_dbc` -108.6 at tt with the well (-110.3 before) | `gate_p` lagging `boost_bot` in track; the input node alone was -106.7 dBc, and -129.6 dBc with a 5 ohm source | `Mgp3`, `Mgp1` 2 / 0.3 um: -127.5 dBc | `dist`, tt |
| `Mgp2` at 1 / 0.5 um to hold `gate_p`: gate still at 1.04 V 1 ns into hold at vin 0.95 V | the keeper outdrove `Mgpu` | rejected | quick, ss_cold |
| `Cgp` to `boost_bot` instead of vss: -119 dBc at tt, but 1.35 V from `phi1` to `boost_bot` | `boost_bot` dipped 28 mV at the start of track once `Mgp1` no longer dumped `Cgp`'s charge into it | rejected | quick, ff_hot |
| 10 kohm rppd delaying `Mbot`'s gate, to hold the well through the start of track | the switch did not open in hold at ss_cold (gate 1.5 V) | rejected | quick, ss_cold |
| 13 to 37 fF from `phi1` to `gate` against the dip of `gate` | the boosted gate coupled back into `phi1`, which fell 17 to 42 mV below vss | rejected | quick, ff_hot |
| `Mgd` at 8 or 12 um against the dip of `gate` | the dip grew (smaller device, weaker hold on `gate`) | rejected | quick, ff_hot |
| operating point of `sampler.sp` failed at ss_cold ("transient op failed, timestep too small") | floating top plates with the new `gate_p` gate | `.nodeset` of the hold state | `dist`, ss_cold |
| sampler -77.2 dBc at ss_cold, top switch settling 38.6 uV | 1.2 kohm top gate in weak inversion (above) | NMOS at L = 0.3 um: 40 / 0.3 and 48 / 0.13 um, -110.3 dBc | `dist`, `mdac_switches`, ss_cold |
| vout 2.4 mV from vcm at the end of track at ss_cold | 4.9 kohm output reset | 4 / 0.3, 8 / 0.2 um | `mdac_switches`, ss_cold |
