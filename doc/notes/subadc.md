# Sub-ADC

The sub-ADC resolves the stage input into the thermometer pair `hi` and `lo` with two four-input StrongARM comparators. Each comparator weighs the input difference against a reference difference held on two tap capacitors, so one comparator trips at +Vref/4 (+0.15 V) and the other at -Vref/4 (-0.15 V). A NOR set-reset latch behind each comparator holds the decision while the comparator resets, until the next rising edge of `clk_cmp`.

The taps draw nothing from `vrefp` and `vrefn` while the stage amplifies. The ladder that sets them is connected to the references only while `phi1` is high, when the sub-DAC does not use them, and the taps are held on their capacitors for the rest of the period.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vinp`, `vinn` | in | stage input, continuous |
| `vrefp`, `vrefn` | in | references, 0.9 V and 0.3 V |
| `clk_cmp` | in | evaluate while high, reset while low |
| `phi1` | in | ladder on the references while high |
| `phi1e` | in | tap gates open as it falls |
| `hi` | out | 1 when vinp - vinn > +0.15 V |
| `lo` | out | 1 when vinp - vinn > -0.15 V |
| `vdd`, `vss` | supply | |

The SPICE subcircuit has the ports in the order `vinp vinn vrefp vrefn clk_cmp phi1 phi1e hi lo vdd vss`, so the stage instantiates it as

    xsubadc vinp vinn vrefp vrefn clk_cmp phi1 phi1e hi lo vdd vss subadc

## Design

### Thresholds

The ladder is eight rppd units of about 12 kOhm (w = 1 um, l = 47 um) between two switches, a 16 um PMOS to `vrefp` and an 8 um NMOS to `vrefn`. Two taps at 5/8 and 3/8 of the span give 0.675 V and 0.525 V, a difference of 0.15 V centred on the 0.6 V common mode. Because both taps sit at the input common mode, each reference transistor sees exactly the gate voltage of its signal partner at the threshold, and the threshold has no first-order gain error at an input common mode of 0.6 V; the thresholds move as the input common mode departs from it, because the taps stay at 0.6 V. The end units are shortened by the switches' on-resistance at tt (about 200 Ohm each), so the span is exact at tt and moves by less than 0.3 % at the other corners. The upper comparator takes the taps in one order and the lower comparator takes them crossed, so the two taps serve both. Each tap is held by a 52 um square cap_cmim of about 4 pF.

The ladder draws 6.1 uA at tt, only while `phi1` is high. That current drops `vrefp` by 61 uV through the bench's 10 Ohm, which has recovered through the 10 Ohm and 20 pF (0.2 ns) long before the sub-DAC switches close on `phi2d`, 1.4 ns after `phi1` falls. During amplify the ladder only leaks through its open switches, about 1 nA.

Each tap reaches its capacitor through a transmission gate of 0.5 um by 0.3 um devices. The gates open when `phi1e` falls, before the ladder is disconnected and before the comparators fire, and close only 3.3 ns (tt) after `phi1` rises. The delay is a local rppd of 49 kOhm into a 100 fF cap_cmim, detected by a long-gate inverter. It is needed because an open ladder discharges its own wiring capacitance to one mid-point, and a tap gate that closes on that collapsed ladder takes charge from the tap (see the failures below). About five of the ladder's time constants pass before the tap gates close.

### Comparator

The comparator (`strongarm`) has two NMOS input pairs in parallel on one clocked tail. The left branch holds the `inp` and `refn` transistors and the right branch the `inn` and `refp` transistors, so `outn` falls when inp - inn exceeds refp - refn. Every input transistor is 4 um by 0.5 um in two fingers. The cross-coupled pairs are 3 um by 0.2 um, which sets their share of the offset near that of the input pairs while keeping regeneration fast at ss_cold. Each comparator output drives one minimum inverter, and the inverters drive the NOR latch. The inverters give both comparator outputs the same load in every latch state.

Note that `make` does not rebuild `build/xschem/subadc.spice` when only `strongarm.sch` changes. Delete the netlist, or touch `subadc.sch`, after you edit the comparator.

## Benches

`benches/offset.sp` is the sign-off deck. It finds each threshold by bisection over 200 mV in ten steps (0.2 mV resolution). Each step is a 32 ns transient in which the first clock evaluates the upper trial level and the second clock the lower one, with the input through 50 Ohm a side and the references through 10 Ohm with 20 pF. `phi1` and `phi1e` start high, so the operating point charges the taps from the ladder, and follow the timing table after that. It prints `upper_mv` and `lower_mv` (measured threshold minus +150 mV and -150 mV) and takes about 7 s of CPU a sample.

`benches/blocks/subadc.sp` repeats the bisection, then steps the input 2 mV either side of each measured threshold for six clocks. It checks that each decision is held until the next edge and prints:

| Figure | Meaning |
|---|---|
| `decision_ns` | slowest decision, clock edge to `hi` or `lo` at mid-supply, 10 fF load |
| `kick_mv` | change of tapp - tapn up to that decision |
| `tap_dip_mv` | largest dip of `tapp` |
| `ref_amp_na` | largest mean current from `vrefp` or `vrefn` over an amplify window (12.1 to 19.95 ns of each period) |
| `ref_error_uv` | largest drop of `vrefp` or `vrefn` across their 10 Ohm at the end of amplify |
| `ladder_ua`, `ladder_avg_ua` | ladder current in track, and its mean over whole periods |
| `power_mw` | supply power at 50 MS/s |

Run it with `make block BENCH=subadc CORNER=ss_cold`.

## Results

Every figure is from the schematic with estimated wire loads, from `subadc` and `offset` runs of this version.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| nominal threshold error, upper (mV) | 2.25 | 1.27 | 1.86 | 5 |
| nominal threshold error, lower (mV) | -1.66 | -1.27 | -1.86 | 5 |
| decision time at 2 mV overdrive (ns) | 0.55 | 0.92 | 0.43 | 1.1 at ss_cold |
| threshold kick up to the decision (mV) | 1.50 | 1.23 | 1.83 | 2 |
| largest dip of tapp (mV) | 4.5 | 3.3 | 5.9 | |
| reference current in amplify (nA) | 0.63 | 1.14 | 0.57 | |
| reference error at the end of amplify (uV) | 0.0014 | 0.0012 | 0.0015 | 7 |
| ladder current in track (uA) | 6.10 | 5.58 | 6.69 | |
| supply power at 50 MS/s (mW) | 0.018 | 0.012 | 0.029 | 0.05 |

The crossed corners were each run once with `subadc`:

| Figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_bcs | ff_hot_wcs | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| nominal threshold error, upper (mV) | 0.88 | 2.83 | 2.83 | 0.49 | 2.25 | 1.86 | 3.03 |
| nominal threshold error, lower (mV) | -0.88 | -2.83 | -2.25 | -0.68 | -2.25 | -1.86 | -2.83 |
| decision failures | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| decision time at 2 mV overdrive (ns) | 0.88 | 0.38 | 0.56 | 0.93 | 0.43 | 0.69 | 0.69 |
| threshold kick up to the decision (mV) | 1.23 | 1.86 | 1.70 | 1.50 | 1.50 | 1.43 | 1.47 |
| reference current in amplify (nA) | 1.15 | 0.44 | 0.50 | 1.03 | 0.62 | 0.83 | 0.85 |
| reference error at the end of amplify (uV) | 0.0011 | 0.0015 | 0.0019 | 0.0012 | 0.0015 | 0.0012 | 0.0013 |
| ladder current in track (uA) | 5.47 | 6.82 | 6.69 | 6.82 | 5.46 | 6.15 | 6.14 |
| supply power at 50 MS/s (mW) | 0.014 | 0.025 | 0.018 | 0.012 | 0.032 | 0.013 | 0.013 |

The mismatch spread at tt comes from ten samples (seeds 1 to 10) of `benches/offset.sp` with the header of `scripts/corner_header.py tt mismatch` and `.option seed=N`. The upper threshold has a mean of 4.2 mV and a sigma of 6.9 mV (mean plus or minus 3 sigma from -16.3 to 24.8 mV), the lower one a mean of -3.8 mV and a sigma of 7.8 mV (-27.2 to 19.7 mV). The 50-sample run has not been made on this version.

The offset deck starts every bisection step from the operating point, where the taps equal the ladder's own division. Over many conversions the tap gates' channel charge moves the threshold a little further. A 1.2 us run at tt with the input alternating at plus and minus 0.2 V settled at a tapp - tapn of 149.68 mV, 0.32 mV below the operating point, and the taps' common mode 0.8 mV above it.

The thresholds found by the block bench and by the sign-off deck at the same corner can differ by up to 0.8 mV. The two decks step the input through different sources, so the solver takes different time steps, and a comparator at threshold amplifies that difference. Treat the last 1 mV of the systematic figures as numerical.

## Design failures

| What failed | Cause | Fix | Run |
|---|---|---|---|
| `hi` and `lo` were inverted (`hi` = 0 at +0.2 V). | The comparator outputs were wired to the wrong latch inputs. | `outn` now sets the latch. | hand-run transient, tt, schematic |
| A +0.16 V input read as below +0.15 V after three negative decisions, while from reset it read correctly. | A NAND latch on the comparator outputs loaded them by a gate capacitance that depends on the latch state, which gave a hysteresis above 10 mV. | Equal inverters buffer both outputs into a NOR latch. | hand-run transient, tt, schematic |
| The tap kick was 8.7 mV with 2.2 pF a tap and the upper threshold error reached 5.0 mV at ff_hot. | About 19 fC of channel charge leaves the tap transistors of both comparators at each evaluation, and kickback through the 50 Ohm source adds about +6 mV. | Taps decoupled by 4 pF and the latch resized, giving 3.0 mV at ff_hot. | offset, ff_hot, schematic |
| Offset was 11.4 mV sigma (3 sigma 34 mV) over twelve seeds. | The 1 um by 0.13 um latch pairs dominated the mismatch. | Latch pairs of 0.6 um2, now 7.4 mV sigma. | offset by hand, tt, mismatch, schematic |
| Decision time at ss_cold was 1.03 ns with 2 um by 0.3 um latch pairs, and 1.10 ns with a 4 um tail. | Both outputs stall near 0.49 V, where the long latch devices are barely on at -40 C and 1.08 V. | Latch pairs 3 um by 0.2 um and the tail back at 2 um, giving 0.94 ns. | subadc, ss_cold, schematic |
| The first offset deck took 206 s of CPU a sample. | It ramped the input over 600 clocks with the time step held at 0.1 ns. | Bisection in ten short transients, 7 s a sample. | offset, tt, schematic |
| The always-connected ladder moved the sub-DAC step by 30 uV (1.5 uA through the references' 10 Ohm), against about 7 uV that the FFT agreement allows at 98 dB. | The ladder drew its current from `vrefp` and `vrefn` while the sub-DAC used them. | Ladder switched onto the references by `phi1` only, taps held on their capacitors in amplify. | subadc, tt, schematic |
| With the ladder and its tap gates both switched by `phi1`, tapp - tapn fell by about 1 mV each conversion (150.0 to 145.2 mV over six). | The open ladder collapsed to its mid-point, and each closing tap gate shared the tap with the ladder's 70 fF of wiring capacitance. The 49 kOhm ladder restored the taps over 370 ns, far slower than the loss. | Tap gates close 3.3 ns after `phi1` rises and open on `phi1e`, and the ladder units are 12 kOhm, so the ladder has settled before the taps see it. | subadc, tt, schematic, and a 1.2 us drift run at tt |
| With 2 um tap gates the threshold settled 1.0 mV low and the taps' common mode 5 mV high over 60 conversions. | The channel charge of the tapp and tapn gates differs, because their overdrives differ by 0.15 V. | Tap gates of 0.5 um, which carry no DC. The threshold now settles 0.32 mV low. | 1.2 us drift run, tt, schematic |

## Resistor body in the stage

The ladder's rppd bodies were first on `sub!`, a net that no cell drives, which made the stage's operating point singular. They are on `vss` now.
