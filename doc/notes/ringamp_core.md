# ringamp_core design notes

The figures below come from development runs of the core at tt on its schematic netlist, in a loop of ideal switches and kit capacitors (Cs = Cf = 0.25 pF, 30 fF at the summing node, 0.25 pF load) with 16 conversions of the settle inputs. These runs were scratch work and are not kept as benches. The stage figures that count are those of `signoff sim` and `signoff run`, which are listed in the README.

## Output stage sized like the first stage (ringing)

The first cut had stage 1 at 4/2 um, stage 2 at 2/1 um and an 8/4 um output pair. It rang as a large-signal limit cycle of about 0.5 V at 1 GHz, for every dead-zone bias tried. With a 4/2 um output pair the ringing decayed but left 10 to 50 mV of error.

The overshoot after slewing is the output current times the delay of stages 1 and 2. It must stay inside the few millivolts at the summing node over which stages 1 and 2 are linear. The output pair was cut to 0.3/0.15 um in these runs. Stage 2 was cut to 1/0.5 um with a 0.8 um dead-zone resistor, so its nodes are loaded lightly. Stage 1 was raised to 8/4 um. With the resistor gates near vdd, the error then fell to 0.01 to 0.05 mV and the drift to under 0.1 mV.

## Large dead zone (frozen output)

With the resistor gate at 0.6 to 0.85 V, the output pair was fully off near balance. The output froze wherever it entered the dead zone, 3 to 15 mV from its target. A dead zone that leaves the output pair in weak inversion at balance lets the output keep converging. The loop gain there is about 60 dB, with a unity-gain frequency of 100 to 250 MHz and 60 to 110 degrees of phase margin (small-signal runs at tt).

## Miller capacitors across the output pair (attempt, rejected)

Capacitors of 2 to 8 fF from each output to its stage-2 nodes made the loop ring harder, with errors of 20 to 90 mV. They were removed.

## Four-input common-mode comparator

The CMFB comparator first took outp and outn on two input devices against two devices at vcm. Square-law devices sum to more current for a differential swing than at rest, so a full-scale residue read as a high common mode. The charge pump then walked cmc away from its target on every large residue. The comparator now compares a capacitive average of the outputs (two 10 fF capacitors, zeroed to vcm on phi1e) with a replica node on two capacitors from vcm. The replica takes the same kickback, which had moved the sensed common mode by about 60 mV when only the sense side floated.

## Comparator fired on the ringamp's reset

Clocked by amp_en falling, the comparator sampled the outputs while the ringamp was resetting, and its decisions followed the reset transient. It now fires on phi2 falling, after the next stage has sampled and before the ringamp turns off. Its kickback on the two outputs is common mode.

## Corners not yet closed

At ss_cold (1.08 V, -40 C) the stage-1 trip point sits near 0.53 V and the output pair stays deep in the dead zone, with about 24 dB of loop gain at balance, even with the resistor gates at vdd. At ff_hot the phase margin falls to about 80 degrees with the gates at vdd. The trip point moves from 0.53 V (ss_cold) to 0.67 V (ff_hot), which the CMFB steering must cover.

## Final sizes in the stage

With the array's switches on the outputs, the 0.3/0.15 um pair slewed too slowly (see `stage.md`). The stage uses an 8/4 um stage 1, a 1/0.5 um stage 2, a 1.1 um dead-zone resistor and a 0.6/0.3 um output pair at bias code 15.
