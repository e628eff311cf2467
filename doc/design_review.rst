Design review
=============

The plan was reviewed before any circuit was drawn, in three passes (ordinary operation; limits,
errors and mode changes; budgets), each working concrete cases by hand and by iterating the stage
equations. A second reading of the plan added cases 13 to 15. The table keeps each failing case,
its severity, the fix taken and the test or run that covers it. Where the covering part is not
built yet, the row says so, and the part stands on signoff/pending.

Wake-up, active current and power-down current now come from the conversion bench's first run,
which starts from the same powered-down operating point as the wake bench did. The rows below that
name the wake bench are covered by that run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A reset that shorted Cf joined VCM (0.55 V) to VCMI (about 0.35 V), drew about 80 uA between
       the two and started both common modes 0.1 to 0.2 V away from final.
     - blocks wake-up
     - Cf is never shorted. RST ties its output plate to VCM and its virtual-ground plate to VCMI.
     - sc_network schematic; wake bench (settle_us) at every corner
   * - 2
     - Wake-up counted from the release of PD, not from EN, and a two-flop synchroniser added 0.1 to
       0.2 us. With CLK stopped, PD was never asserted.
     - blocks wake-up
     - EN low asserts PD and RST asynchronously and clears the digital state at once. RST is
       released 12 cycles after the first CLK rise with EN high.
     - digital_path RTL; wake bench; logic bench (CLK stopped low and high before EN falls)
   * - 3
     - An OTA sized at the typical corner settles in 41 to 47 ns at ss_hot against 40 ns.
     - blocks OTA settling
     - GBW 220 MHz into 0.5 pF at tt, 220 uA an OTA, phase margin at least 70 degrees.
     - ota bench (settling_ns) at ss_hot; wake bench (active_ua) at tt
   * - 4
     - Cd was steered by a latch still holding the previous cycle's decision, driving the output the
       wrong way for 2 ns at the start of phi2.
     - blocks integrator swing
     - Latches are cleared in phi1 and set only inside the decision window. Cd leaves VCM only on
       phi2 and a latch set in this cycle.
     - comparator schematic; conversion bench (swing_v) at every corner; comparator bench
       (decision_ns)
   * - 5
     - A calibrated ALPHA_D1 below one makes the loop leaky and lowers the DC gain by 2(1 - a1),
       which with the other terms exceeds the 3 mV error budget.
     - blocks function with calibrated pins
     - The transistor conversion holds ALPHA_D1 at one. The calibrated gain error is given from the
       model.
     - conversion bench pins (ALPHA_D1 at one); model bench (calibrated_gain_error_pct) at every
       corner
   * - 6
     - Reference droop and charge injection are in the transistors but not in the model, so the two
       may differ by 2 mV against 1.2 mV.
     - blocks model agreement
     - The capacitor bench measures each stage's offset and correction scale at the same corner and
       the model uses them.
     - model bench and conversion bench (agreement_pct) at every corner, both taking the model's
       parameters from the capacitor bench's circuit at their own corner
   * - 7
     - With Cs = Cd/2 full scale used the whole correction, and a small capacitor ratio error at
       +0.6 V DC ran A1 to 0.92 V.
     - costs margin
     - Cs, Cd and Cf are 7, 16 and 8 units, so g = 7/8 and full scale uses 7/8 of one correction.
       GAMMA_D is 0.875.
     - sc_network schematic; ``make transfer`` (model DC transfer to ±0.66 V); logic bench cases
       at ±0.66 V
   * - 8
     - The Cd step at the start of phi2 kicks the output the wrong way, which the estimator budget
       left out.
     - costs margin
     - The comparator offset is measured at the estimator input, summing network included. The
       steering edge is about 1.5 ns. swing_v is the transient peak.
     - comparator bench (offset_mv); conversion bench (swing_v)
   * - 9
     - Transmission gates at mid-rail may fail at ss_cold, where Vthn + abs(Vthp) approaches the
       1.08 V supply.
     - may block settling and function at ss_cold
     - The thresholds and a gate were measured at ss_cold (doc/notes.rst). No switch of the phi2
       charge path sits at mid-rail: the Cs bottom plates go to VCMI, and each Cd rests in two
       halves on VREFN and VREFP. None needed bootstrapping.
     - switch bench at every corner
   * - 10
     - Coefficient pins in Q1.15 reach unstable digital loops, for example BETA_D2 of 0xAAAB or more.
     - costs robustness
     - Legal ranges are stated, and the digital integrators saturate and never wrap.
     - digital_path RTL; logic bench (each pin at both ends of its legal range, and three
       unstable pin settings whose states must clip)
   * - 11
     - The CPU table left out the wake bench and the comparator bisection, and the model needs about
       90 k cycles/s.
     - costs CI time
     - Both are in the CPU table. The model is to run in Verilator.
     - CI wall time recorded in README.md
   * - 12
     - Input noise at 100 C is 61 to 65 uV against the 60 uV stretch row.
     - stretch only
     - The row stays printed as unmet at hot corners unless the capacitors grow 20%.
     - noise bench at every corner
   * - 13
     - The OTA loop is checked only in phi2, but in phi1 Cs and Cd leave the virtual ground, the
       feedback factor rises from about 0.23 to 0.68 and the crossover moves up, so the margin can
       fall below 60 degrees for half of every cycle. Stage 2 has less load.
     - blocks OTA phase margin
     - The differential and common-mode loops are analysed in both phases with the stage 1 and
       stage 2 loads, and the worst margin is reported. The second pole is budgeted for phi1.
     - ota bench (phase_margin_deg, cm_phase_margin_deg)
   * - 14
     - The average of y is g1 x, 0.875 of the input, and the sinc2 weights only scale Y's fraction
       bits, so RESULT read 12.5% low while a bench that divided by g1 passed.
     - blocks function
     - The decimated result is multiplied by 8/7 in the digital path, and RESULT x 0.15 V is the
       input. The conversion bench compares that value directly with the applied input.
     - conversion bench (error_pct)
   * - 15
     - A wake bench that powers down for microseconds starts nearly settled, because the CMFB
       capacitors keep their charge. After a real 100 ms power-down the common modes start far off.
     - blocks wake-up
     - The wake bench starts from a DC operating point with EN low and the phases stopped. Every CMFB
       and bias node is defined in power-down by a PD switch.
     - wake bench (powerdown_ua, settle_us)

Second round
------------

After the first transistor cut the plan changed in four places: StrongARM comparators with the
estimator's summing plates reset to a level that gives the input pair overdrive, the conversion
bench in two concurrent runs, the capacitor bench as the instrument for DC errors, and the CPU
budgets from measured figures. One more review worked cases through the changed plan and the cut.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - A second run that started from the powered-down operating point only repeated the first, so
       no run woke from the state that a conversion leaves.
     - blocks function after wake-up
     - Run b converts until ten cycles past the release, powers down for three cycles and wakes to
       convert again.
     - conversion bench (the second error_pct) at every corner
   * - 17
     - A tolerance lever judged decision by decision is rejected by chance, since one decision
       within 1 mV of its threshold flips at any tolerance.
     - costs CI time
     - Levers are judged at ss_cold against a reltol 1e-4 run on the rows' own figures (results
       within 0.02% of full scale, swing within 5 mV).
     - ``make tolerance``, recorded in doc/notes.rst
   * - 18
     - The CPU table did not fit 30 minutes, and signoff books a command bench as one core while
       the conversion runs two simulations.
     - costs CI time
     - The cost of a cycle is cut first, the conversion counts as two cores, and the CI time is
       recorded where it still misses.
     - CI time and CPU time in README.md
   * - 19
     - One Cf unit left out of one side raises both charge gains by 7.1%, which calibration
       absorbs, so a fault built that way is never caught.
     - blocks the faults check
     - The model's fault must be a slip that calibration within the legal pin ranges cannot undo,
       shown by one model run before it is committed.
     - tests/faults/cd_half_unit_missing.patch, a [[fault]] on model_sqndr (one model bench run
       on a patched copy at tt read 37.1 dB, and the faults check of the CI run of commit ea8391a
       passed it)

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The settling script's missing-file test looked for any digit in the error's first line,
       which names the path, so it failed in a checkout whose path holds a digit.
     - makes CI depend on the clone's path
     - The test checks that no settling_ns line is printed.
     - tests/measure.test (script-2)
   * - 21
     - The narrow-pair fault counted as no catch, because a step that never entered the band
       printed no settling figure.
     - blocks the faults check
     - A step not inside the band for the last tenth of its record prints the whole record after
       its start, 47.8 ns in the ota bench, which fails the row.
     - tests/measure.test (settling-7, settling-9, settling-10, script-6); the narrow-pair
       [[fault]] entry
   * - 22
     - The modulator netlist held a 0 V source between the bias and stage 1 as a probe.
     - ideal element in the product
     - The source is gone. The conversion bench reads the bias output device's current.
     - netlist/modulator.spice; conversion bench (settle_us)
   * - 23
     - The sinc2 clear was written twice.
     - maintenance
     - The state is one packed register whose clear is written once. The new module matched the
       old one over 20,000 random cycles with random run and enable changes in Icarus, in a run
       that is not part of the repository.
     - conversion bench (error_pct, both results)
   * - 24
     - VCMI moves about 60 mV a phase and the virtual grounds sit near 0.29 V, which may starve the
       input pair at ss_cold.
     - may block gain at ss_cold
     - None needed. With a PMOS pair the lower virtual grounds help the tail. The gain falls 3 dB
       at an input common mode of 0.56 V at ss_cold, against 0.40 V at most in the step.
     - ota bench (input headroom figure) at every corner
   * - 25
     - Each output common mode moves between 0.47 and 0.63 V inside a cycle, which with 0.225 V of
       swing a side leaves little for the PMOS cascode at 1.08 V.
     - costs gain in the transient peaks
     - The causes are listed in doc/notes.rst. The OTA's output limit at 3 dB is 0.75 V at ss_cold
       and 0.71 V at ss_hot, so the peaks lose gain for a few nanoseconds while the held outputs
       stay inside the range. The integrator swing row judges the result.
     - ota bench (output headroom figures); conversion bench (swing_v)
   * - 26
     - The in-band noise estimate read 299 to 588 uV, where the sampled kT/C of Cs and Cd gives
       about 50 uV: is the method or the circuit at fault?
     - the figure was not a fair estimate
     - The method, three times over (design notes, In-band noise estimate): the held phase
       integrated the gate and junction current noise at the virtual grounds, the folded part held
       the same currents, and the band ended at 70.8 kHz. The estimate now leaves those currents
       out and prints them apart, folds only the noise above the band, and sweeps to 78125 Hz.
       It reads 124.5 to 154.9 uV, flicker noise of the OTA's input pair and gain boosters first,
       and still misses the stretch row.
     - tests/noise_estimate.test (resistor-1: a 10 kOhm resistor through the same sweep and script
       reads sqrt(4kTR df); split, estimate and broken cases); noise bench at every corner
   * - 27
     - The extraction merges parallel fingers into one instance with m, so a merged device takes
       one mismatch draw where the drawn fingers would take several.
     - the mismatch rows could read optimistic
     - They do not in the one run made: with every finger of the OTA apart, the first OTA's offset
       had a sigma of 1.25 mV over 29 samples against 1.46 mV merged, a difference within the
       spread of a sigma from 30 samples (datasheet, Further characteristics).
     - offset bench at tt with 30 samples on an unmerged copy of the extraction, outside CI
   * - 28
     - The CPU budget holds on one machine and not on another (197 CPU-minutes against 528 for
       the same .ci/run), and no run prints each bench's CPU time.
     - CI may not finish on a 2-core machine
     - Open. signoff/pending (cpu_time) carries the figures of both machines and of the latest
       run here. ngspice's rusage prints elapsed and analysis times but no CPU time, so a
       per-bench figure from the benches' own logs is not built yet.
     - CI runs of e678f58 and 97fcc31 (user and system time of the whole .ci/run)
   * - 29
     - Settling took the last sample of a 47.8 ns record as final, while references recovering on
       10 nF still moved it.
     - settling read low
     - Phi2 held 250 ns, a -0.12 V step, 100 nF references.
     - ota bench; tests/measure.test
   * - 30
     - The datasheet said neither that IREF sinks its current while EN is low nor that EN must be
       low while the supplies rise.
     - a user could misbudget power-down or start unreset
     - Both stated.
     - datasheet (Enable and reset; Power-down; Ports)

Checked and holding in the first review: the signs and cycle indices of the analog and digital
equations, the correction size (Cd/Cf) Vref = 2 Vref, the feedback factor of 0.23, the output
headroom at ss_cold, the digital word widths, the first sinc2 result from a cleared start, the
power-down leakage, the OTA offset and the capacitor ratio spread.
