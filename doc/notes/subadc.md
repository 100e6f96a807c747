# Sub-ADC

The sub-ADC resolves the stage input into the thermometer pair `hi` and `lo` with two four-input StrongARM comparators. Each comparator weighs the input difference against a reference difference taken from a resistor ladder, so one comparator trips at +Vref/4 (+0.15 V) and the other at -Vref/4 (-0.15 V). A NOR set-reset latch behind each comparator holds the decision while the comparator resets, until the next rising edge of `clk_cmp`.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vinp`, `vinn` | in | stage input, continuous |
| `vrefp`, `vrefn` | in | references, 0.9 V and 0.3 V |
| `clk_cmp` | in | evaluate while high, reset while low |
| `hi` | out | 1 when vinp - vinn > +0.15 V |
| `lo` | out | 1 when vinp - vinn > -0.15 V |
| `vdd`, `vss` | supply | |

## Design

The ladder is eight equal rppd units of about 49 kOhm (w = 0.5 um, l = 96 um) between `vrefp` and `vrefn`. Two taps at 5/8 and 3/8 of the span give `tapp` = 0.675 V and `tapn` = 0.525 V, a difference of 0.15 V centred on the 0.6 V common mode. Because both taps sit at the input common mode, each reference transistor sees exactly the gate voltage of its signal partner at the threshold, and the threshold has no first-order gain error. The upper comparator takes the taps in one order and the lower comparator takes them crossed, so the two taps serve both. Each tap is decoupled by a 52 um square cap_cmim of about 4 pF.

The comparator (`strongarm`) has two NMOS input pairs in parallel on one clocked tail. The left branch holds the `inp` and `refn` transistors and the right branch the `inn` and `refp` transistors, so `outn` falls when inp - inn exceeds refp - refn. Every input transistor is 4 um by 0.5 um in two fingers. The cross-coupled pairs are 3 um by 0.2 um, which sets their share of the offset near that of the input pairs while keeping regeneration fast at ss_cold. Each comparator output drives one minimum inverter, and the inverters drive the NOR latch. The inverters give both comparator outputs the same load in every latch state (see the failures below).

Note that `make` does not rebuild `build/xschem/subadc.spice` when only `strongarm.sch` changes. Delete the netlist, or touch `subadc.sch`, after you edit the comparator.

## Benches

`benches/offset.sp` is the sign-off deck. It finds each threshold by bisection over 200 mV in ten steps (0.2 mV resolution). Each step is a 32 ns transient in which the first clock evaluates the upper trial level and the second clock the lower one, with the input through 50 Ohm a side and the references through 10 Ohm with 20 pF. It prints `upper_mv` and `lower_mv` (measured threshold minus +150 mV and -150 mV) and takes about 7 s of CPU a sample. Run it with

    make build/xschem/subadc.spice
    signoff sim signoff/ramres.toml offset --corner tt --samples 0
    signoff sim signoff/ramres.toml offset --corner tt --samples 5

`benches/blocks/subadc.sp` repeats the bisection, then steps the input 2 mV either side of each measured threshold for six clocks. It checks that each decision is held until the next edge and prints the slowest decision time (clock edge to `hi` or `lo` at mid-supply, 10 fF load), the change of tapp - tapn up to that decision, the largest dip of `tapp`, the ladder current and the supply power. Run it with `make block BENCH=subadc CORNER=ss_cold`.

## Results

Every figure is from the schematic with estimated wire loads.

| Figure | Bench | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| nominal threshold error, upper (mV) | offset | 2.05 | 1.66 | 3.03 | 5 |
| nominal threshold error, lower (mV) | offset | -1.86 | -1.27 | -1.66 | 5 |
| decision time at 2 mV overdrive (ns) | subadc | 0.54 | 0.94 | 0.41 | 1.1 at ss_cold |
| threshold kick up to the decision (mV) | subadc | 1.51 | 1.24 | 1.81 | 2 |
| largest dip of tapp (mV) | subadc | 4.4 | 3.3 | 5.8 | |
| ladder current (uA) | subadc | 1.54 | 1.41 | 1.69 | 2 |
| supply power at 50 MS/s (mW) | subadc | 0.0128 | 0.0090 | 0.0179 | 0.05 |
| clock input power (mW) | subadc | 0.00025 | 0.00019 | 0.00034 | |

The mismatch spread at tt, from twelve seeds (1 to 12) of the offset deck run by hand with the kit's mismatch models, is 7.5 mV sigma for the upper threshold and 7.4 mV for the lower, so 3 sigma is about 22 mV against the 30 mV design target. The sign-off run with five samples put the mean plus or minus 3 sigma between -24.4 and 20.9 mV (upper) and between -17.5 and 11.7 mV (lower). The 50-sample run has not been made.

The thresholds found by the block bench and by the sign-off deck at the same corner can differ by up to 0.8 mV (ss_cold upper: 0.88 mV and 1.66 mV). The two decks step the input through different sources, so the solver takes different time steps, and a comparator at threshold amplifies that difference. Treat the last 1 mV of the systematic figures as numerical.

## Design failures

| What failed | Cause | Fix | Run |
|---|---|---|---|
| `hi` and `lo` were inverted (`hi` = 0 at +0.2 V). | The comparator outputs were wired to the wrong latch inputs. | `outn` now sets the latch. | hand-run transient, tt, schematic |
| A +0.16 V input read as below +0.15 V after three negative decisions, while from reset it read correctly. | A NAND latch on the comparator outputs loaded them by a gate capacitance that depends on the latch state, which gave a hysteresis above 10 mV. | Equal inverters buffer both outputs into a NOR latch. | hand-run transient, tt, schematic |
| The tap kick was 8.7 mV with 2.2 pF a tap and the upper threshold error reached 5.0 mV at ff_hot. | About 19 fC of channel charge leaves the tap transistors of both comparators at each evaluation, and kickback through the 50 Ohm source adds about +6 mV. | Taps decoupled by 4 pF and the latch resized, giving 3.0 mV at ff_hot. An ideal input source gives -1.7 mV there, so the rest is input kickback. | offset, ff_hot, schematic |
| Offset was 11.4 mV sigma (3 sigma 34 mV) over twelve seeds. | The 1 um by 0.13 um latch pairs dominated the mismatch. | Latch pairs of 0.6 um2, now 7.4 mV sigma. | offset by hand, tt, mismatch, schematic |
| Decision time at ss_cold was 1.03 ns with 2 um by 0.3 um latch pairs, and 1.10 ns with a 4 um tail. | Both outputs stall near 0.49 V, where the long latch devices are barely on at -40 C and 1.08 V. | Latch pairs 3 um by 0.2 um and the tail back at 2 um, giving 0.94 ns. | subadc, ss_cold, schematic |
| The first offset deck took 206 s of CPU a sample. | It ramped the input over 600 clocks with the time step held at 0.1 ns. | Bisection in ten short transients, 7 s a sample. | offset, tt, schematic |

## Resistor body in the stage

The ladder's rppd bodies were first on `sub!`, a net that no cell drives, which made the stage's operating point singular. They are on `vss` now.
