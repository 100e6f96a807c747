Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases at the worst corner. A second reading of the plan later added three cases (R2-1 to R2-3). Each finding below is listed with its failing case, its severity, the fix taken and the run that covers it. A run marked pending has not been made yet, or has been made and misses, as ``signoff/pending`` states.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With one ringamp enable, either the outputs reset as the next stage samples (0.77 mV per ps of overlap) or the chain runs open loop while Cf floats.
     - blocks
     - ``amp_en`` rises after the flip switches close and falls before they open. The output reset follows ``phi1``. See also R2-1.
     - ``settle`` prints ``hold_mv`` (the load 0.3 ns after ``phi2`` falls, against the output at the clock edge) and ``reset_mv`` (outputs against vcm between ``phi1`` falling and ``phi2`` rising). Neither bound holds: ``hold_mv`` is 33 mV at tt and 45 mV at ff_hot against 0.05 mV, most of it the channel charge of the bench's next-stage gate, which was widened so that the next stage tracks at ss_cold, and ``reset_mv`` is 29 mV at tt against 5 mV (CI run). Both are diagnostics, not rows, and are open.
   * - DR-2
     - At ff_hot, kT/C on both sides plus the amplify phase gives 254 uV against the 250 uV limit.
     - misses a row
     - Budget at ff_hot: 156 uV sampled plus at most 175 uV from the amplify phase.
     - ``noise`` prints ``ktc_uv`` and ``amplify_uv`` at every corner, row ``input_noise``. CI run: 236 uV at ff_hot (160 uV sampled, 173 uV amplify), so the amplify term is just under its 175 uV budget.
   * - DR-3
     - Comparators fired on the ``phi1e`` edge, so their kickback reached the capacitors before the top plates opened.
     - misses rows
     - ``clk_cmp`` is derived from the falling edge of ``phi1e`` itself and rises at least 150 ps later at every corner.
     - ``settle`` prints ``skew_ps``: 242 ps (tt), 373 ps (ss_cold) and 176 ps (ff_hot) in the CI run.
   * - DR-4
     - A 10 uA ladder drops 0.2 mV across the 10 ohm references, and 14 kOhm taps let kickback move a threshold by 25 mV.
     - misses rows
     - The ladder reaches vrefp and vrefn only while the stage tracks, and each tap is held on 4 pF of cap_cmim in amplify (see DR-14).
     - ``settle`` prints the mean error per sub-DAC code, which spread by 0.010 mV at tt and 0.105 mV at ff_hot in the CI run. ``offset`` gives a 3 sigma range of -19.8 to 25.8 mV (upper) and -22.3 to 16.3 mV (lower) over 50 samples.
   * - DR-5
     - At ff_hot the boosted gate reaches about 2.1 V, so an uncascoded pull-down sees 2.1 V across drain and source.
     - blocks (reliability)
     - The gate discharges into the bottom plate of the boost capacitor, whose NMOS to ground is the lower device of the pull-down.
     - ``sdr`` prints ``boot_vmax_v`` over all four terminals of every device of one bootstrap, with one conversion past full scale, bounded by a ``[[goal]]`` at 1.32 V. The boosted gate against the grounded body of the switches reaches about 1.95 V at tt, and the sampler bench measured 1.336 V between drain, gate and source at ff_hot, so the goal is pending.
   * - DR-6
     - Trapped nodes had no DC path, so every bench started in a start-up state and recorded during the transient.
     - degrades margin
     - Every bench but ``startup`` sets C_BIG and C_SMALL by ``.ic`` (both plates of the kit capacitor) and records after 8 warm-up conversions. The dead-zone bias is reset every cycle and is not trapped.
     - ``sdr`` prints the SDR of each half of its record (98.6 and 97.9 dB at tt, within 1 dB) and the common mode and cmc at its first and last conversions. The output common mode moves by 14 mV between them at tt, because the CMFB's charge pump dithers by one step, so the 1 mV agreement of the plan is not met.
   * - DR-7
     - The FFT reference holds the sampler's distortion, which the estimator cannot see.
     - misses a row
     - Sampler at or below -95 dBc at 5.47 MHz, Ron at most 30 ohm.
     - ``sdr`` prints ``sampler_thd_dbc`` from the held bottom-plate voltages, and the sampler bench gives -127.5 dBc at tt. Row ``sdr_estimate_vs_fft`` meets at tt with 0.48 dB (CI run).
   * - DR-8
     - ngspice's default tolerance is larger than the errors that the rows bound.
     - blocks
     - Stage transients use gear integration at ``reltol=1e-5``.
     - ``make converge`` reruns ``settle`` and ``sdr`` at tt at ``reltol=1e-6``. It has not been run yet.
   * - DR-9
     - A 64-conversion transient at ``reltol=1e-5`` in two benches at three corners breaks the 30-minute aim.
     - blocks CI
     - The model is folded into ``sdr``, so the stage transient runs once per corner.
     - The README lists the wall time of each bench at each corner and of the whole CI run, which is longer than the 30-minute aim.
   * - DR-10
     - No configuration judged the extracted core.
     - misses rows
     - The drawn core gets its layout key in ``signoff/ramres.toml`` and a configuration of kind analog.
     - The core is drawn and ``signoff/ringamp_core.toml`` judges it extracted (DRC clean, LVS matched). The stage keeps the core's schematic until the extracted core settles, which is pending.
   * - R2-1
     - ``phi2`` opened the flip, sub-DAC and load switches together while ``amp_en`` stayed high until ``phi1``, so the ringamp ran open loop, and the CMFB sampled on an edge where the outputs were being reset.
     - misses rows
     - ``phi2`` falls first and opens only the load, and the CMFB comparator fires on that edge. Then ``amp_en`` falls, then ``phi2d`` opens the flip and sub-DAC switches, then ``phi1`` rises.
     - The phase generator's bench checks the order at every corner. ``settle`` prints ``hold_mv``.
   * - R2-2
     - Sharing C_SMALL with C_BIG only averages, so a common-mode error of 25 to 42 mV stays at the supply extremes.
     - misses a row
     - A clocked comparator decides the sign of the common-mode error each cycle, and C_SMALL, charged to a rail by that decision, steps C_BIG. The loop integrates and settles into a one-step limit cycle.
     - ``startup`` and ``settle`` print the common mode at every corner. In the CI run the loop settles into a one-step limit cycle at tt and ff_hot, but from a rail it needs more than 20 cycles (``startup_cm`` pending).
   * - R2-3
     - The start-up bench never entered the states where the dead-zone resistor is fully off or fully on, and its row passes with a ringamp that never starts.
     - misses a row
     - The dead-zone gates are reset to the rails every cycle. ``startup`` starts once with every trapped node at vdd and dzp at vss, and once at vss with dzp at vdd, drives full-scale residues, and holds them to 0.6 mV from cycle 20 in the project's row ``startup_residue``.
     - ``startup`` at every corner.
   * - DR-11
     - At ss_cold the output common mode swung between 376 and 483 mV with an 8 ns period through a 40 ns amplify phase while the difference held.
     - blocks (ss_cold)
     - A local common-mode path on the first stages was tried and dropped: on a full-scale residue it clamped the falling stage-1 node and slowed the output to 25 mV/ns at ff_hot. With cmc held by a source the swing was still there, because each half runs its own limit cycle near balance at ss_cold. Device lengths, CMFB paths and stage-1 diode loads were tried (``doc/notes/ringamp_core.md``). ``hold`` starts its long phases with a CM step and ``startup`` takes the largest CM deviation over the last 1 ns of amplify.
     - ``ringamp_stability`` and ``startup_cm`` at every corner. Both stay pending at ss_cold after three recorded attempts.
   * - DR-12
     - No bench recorded a settled common mode, and no fixed charge-pump step both walks cmc from a rail in 15 conversions and leaves a 5 mV ripple.
     - blocks (start-up)
     - One preset (vcm) for every corner. A fine comparator steps a 0.8 % capacitor every cycle, and two coarse comparators with unequal input pairs step a 10 % capacitor only outside a window, so cmc walks in coarse steps and then dithers by one fine step. Steering devices doubled, so cmc stays within 0.45 to 0.78 V.
     - Project rows ``warmup_settle``, ``warmup_sdr`` and ``warmup_hold`` hold ``cmc_move_mv`` (pair means of cmc) at 2 mV. ``startup_cm`` at every corner.
   * - DR-13
     - At ss_cold an L = 0.13 um device has 0.50 V (NMOS) and 0.51 V (PMOS) of threshold, and the mid-rail gates get 0.48 V of drive.
     - blocks (ss_cold)
     - Mid-rail switches of the array on 0.2 and 0.3 um gates: each settles within 0.1 mV in under 2.6 ns at ss_cold (``mdac_switches``). Longer ringamp devices were tried (attempt 1 in ``ringamp_core.md``) and not kept, because they made tt ring.
     - ``mdac_switches`` and ``sampler`` at every corner and crossing. ``settle``, ``sdr`` and ``hold`` at ss_cold stay pending.
   * - DR-14
     - The FFT gap at tt came from the reference: its staircase gain was fitted 157 ps before the sampling instant. The ladder's current through the references' 10 ohm moved the step by 30 uV.
     - misses a row
     - ``sdr`` fits the stage's DC gain on static conversions in its warm-up and uses the nominal Vref. The ladder reaches the references only while the stage tracks (0.4 to 1.2 nA in amplify). Sampler at -127.5 dBc at tt.
     - ``sdr_estimate_vs_fft`` at tt: 0.48 dB in the CI run (95.0 dB estimated). Unit tests of the reference in ``tests/test_sdr.py``. ``make converge`` on ``sdr`` at reltol 1e-6 was not run (several hours of one core).
   * - DR-15
     - The boosted gate reached 2.03 V against the grounded body of the bootstrap's switches.
     - misses a project row
     - The boosted devices sit in one ``isolbox`` whose well is the boost capacitor's bottom plate: at vin in track, at vss in hold. No junction is forward biased by more than 0.155 V.
     - ``bootstrap_terminal_voltage`` and its goal, pending. The block bench gives at most 1.211 V at the 1.08 V and 1.2 V corners and 1.335 V at the 1.32 V corners, where rail nodes overshoot the rail at the phase edges. In ``sdr`` the flip switch's charge lifts the floating output after the overrange residue, to 1.51 V at tt and 1.64 V at ff_hot (CI run).
   * - DR-16
     - A captured hi without lo selected vrefp and vrefn together.
     - degrades margin
     - hi without lo selects the middle code, so D = hi + lo - 1 everywhere.
     - ``ctrl`` block bench, two such periods, 0 failures at tt, ss_cold, ff_hot, ss_hot and ff_cold. The Icarus bench ``logic`` on the RTL and the netlist, 0 failures (``signoff sim`` at tt); with ``sel_p`` decoded from ``hi_q`` alone (``tests/faults/hi_selects_vrefp.patch``) it gives 3688 failures on each view.
   * - DR-17
     - The amplify window was 7.18 ns at ss_cold because the guard and clk_cmp widths were inverter delays.
     - degrades margin
     - The 150 ps guard comes from a 2.6 kohm and 30 fF RC. The clk_cmp width stays an inverter chain, because it must follow the comparator's speed.
     - ``phase_gen`` block bench: 8.12 ns at tt, 7.54 ns at ss_cold, 8.40 ns at ff_hot, 7.13 ns at the ss_hot crossing.
   * - DR-18
     - ``noise`` assumed dzn and dzp, and its 100 MHz probe read Cf through the output reset at ss_cold.
     - degrades margin
     - dzn and dzp come from a transient of a second core in the deck. Capacitances are read at 1 MHz from the imaginary part of the admittance.
     - ``input_noise`` at every corner: 192 uV (tt) and 237 uV (ff_hot) in the CI run, 127 uV at ss_cold from a hand run after the deck's convergence fix.
   * - DR-19
     - A core mismatch run judged by a fit through the origin fails on the halves' offset, which the next stage's redundancy absorbs.
     - misses a row under mismatch
     - The core bench fits gain and offset, and prints the offset on its own.
     - ``ringamp_core`` rows ``core_mismatch_residue`` (0.6 mV) and ``core_mismatch_offset`` (100 mV, from the next stage's 150 mV redundancy less its own comparators' 50 mV), five fixed-seed samples at tt.
   * - DR-27
     - Under mismatch the CMFB's coarse step (50 to 78 mV at ``ocm``) exceeds its offset-set window (42.6 ± 17.7 mV), so the coarse pumps alternate.
     - misses a row under mismatch
     - None yet. Eight attempts failed; with 8 mV offsets a robust window costs start-up.
     - ``settled_residue_mismatch``, pending.
   * - DR-28
     - ``settle`` judged use case 1 at the clock's edge; the outputs still step before ``phi2`` falls.
     - misses a project row
     - Read at the end of amplify, 50 ps before ``phi2`` falls through 90 %.
     - ``settled_drift_ss_cold_highv``, pending.
   * - DR-29
     - The core bench's input gates tracked 0.75 V 3.6 mV short at ss_cold: 1.3 mV of residue error with any core.
     - degrades margin
     - The bench samples through the stage's bootstrap switch.
     - ``core_settled_residue`` at ss_cold, pending.
