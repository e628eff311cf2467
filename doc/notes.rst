Design notes
============

Each design failure met while building the circuit is kept here with its cause and fix, and so is
every attempt at a limit that is still missed.

Switches at mid-rail
--------------------

The switch bench measures constant-current thresholds (100 nA x W/L, 1u/0.13u devices), the
on-resistance of a 1u/2u transmission gate carrying 0.55 V, and single devices at the reference
levels, 10 mV across each. Run: ``signoff sim signoff/modulator.toml switch --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vthn (V)
     - abs(Vthp) (V)
     - Gate at 0.55 V (kOhm)
     - PMOS 2u at 0.70 V (kOhm)
     - NMOS 1u at 0.40 V (kOhm)
   * - tt
     - 0.411
     - 0.414
     - 4.7
     - 4.0
     - 2.2
   * - ss_cold
     - 0.490
     - 0.507
     - 51
     - 6.1
     - 7.3
   * - ss_hot
     - 0.419
     - 0.428
     - 13.8
     - 4.8
     - 5.5
   * - ff_hot
     - 0.298
     - 0.280
     - 1.6
     - 2.7
     - 1.3

At ss_cold the two thresholds add up to 1.0 V against the 1.08 V supply, so a transmission gate at
mid-rail is eleven times weaker than at tt. The budgets are an RC product below 0.5 ns for a switch
in the phi2 charge path (1.4 kOhm for Cs, 0.6 kOhm for Cd) and below 4 ns for a phi1 sampling or
tracking switch (11 kOhm for Cs, source included).

No switch in the phi2 charge path sits at mid-rail, so none is bootstrapped. The Cs bottom plates
go to VCMI in phi2, and each Cd is split into two halves of 8 units that rest on VREFN and VREFP, so
that a correction flips one half and the resting charge equals that of a plate at VCM. The
resistances below were measured at ss_cold with 5 mV across, in a deck that is not part of the
repository.

.. list-table::
   :header-rows: 1

   * - Switch
     - Size
     - Resistance at ss_cold
     - RC
   * - Cs sampling gate (phi1)
     - 8u/16u
     - 4.1 kOhm at 0.55 V
     - 1.8 ns with the 1 kOhm source
   * - Cs bottom plate to VCMI (phi2)
     - 8u NMOS
     - 0.35 kOhm
     - 0.12 ns
   * - Cs top plate to virtual ground
     - 8u NMOS
     - 0.26 kOhm
     - 0.09 ns
   * - Cd top plate to virtual ground
     - 16u NMOS
     - 0.11 kOhm
     - 0.09 ns
   * - Cd half to VREFP
     - 12u PMOS
     - 1.03 kOhm
     - 0.41 ns
   * - Cd half to VREFN
     - 8u NMOS
     - 0.53 kOhm
     - 0.21 ns

Device models
-------------

PMOS current does not scale with the width of a single finger in the kit's PSP model: a 24u finger
gave about 30% less current per micron than a 12u one, and fingers wider than about 15 um gave
three to four times the expected current error in a mirror. Mirrors were drawn with equal finger
widths, at most 8 um, and ratios set by the finger count.

The NMOS intrinsic gain is low (gm/gds about 15 at L = 0.25 um and 25 at 1 um), so a plain folded
cascode gave only 40 to 48 dB. Gain boosters on the NMOS cascodes raised the DC gain to 66 dB at tt.
Long-diode cascode biasing did not track the corners, so the PMOS cascode gate comes from a replica
stack and the boosters regulate the folding nodes from an rppd reference.

Comparator
----------

A StrongARM latch of the first cut missed the 3 ns decision budget at ss_cold (3.6 to 4.2 ns at
1 mV), because at 1.08 V and 0 C its NMOS input pair sat near threshold at the 0.55 V common mode
while the latch stalled at mid-rail. The first cut fell back on a double-tail latch. Two changes
brought the StrongARM back. The estimator's summing top plates now reset to VREFP (0.7 V) in P2E,
both sides of both comparators alike, so the pair sees 0.15 V more common mode and the threshold
does not depend on the reset level. A weak tail (1u/0.5u), a pair of 16u/0.5u and latch NMOS of
4u/0.5u then decide in 2.12 ns at ss_cold through the summing network, and in 1.30 to 2.29 ns over
the four corners (``signoff sim signoff/modulator.toml comparator_timing --corner CORNER``). Part of
the old miss was sizing: the new devices decide in 1.78 ns at ss_cold with the pair at 0.55 V and
0.4 mV of input, in a deck that is not part of the repository.

A first StrongARM sizing (tail 4u/0.13u, pair 8u/0.5u, latch 2u/0.13u) gave about 11.5 mV sigma
over 10 samples through the network. The latch NMOS sit in series with the pair and their offset
reaches the input almost undivided, so in a breakdown of the comparator alone they gave 6.3 mV of
the 8.8 mV input sigma. The sizes above gave 6.4 mV (high) and 6.9 mV (low) sigma over 30 samples
when they were chosen. In the CI run of commit 1c6dbae the mean and 3-sigma bounds were -13.5 to
12.5 mV (high) and -20.2 to 24.4 mV (low).

A 92 mV systematic offset came from uneven charge injection as the estimator bottom plates opened,
because the reference switches were an NMOS on one side and a PMOS on the other. Every reference
plate now has the same gates as an A plate, and at the threshold the A and reference plates sit at
mirrored voltages on the two sides, so their injection cancels. The weighting of u then depended
on the gates too: with equal gates on the A and u plates it came out 0.8975 instead of 0.875
(4.5 mV at u = 0.2 V), so the u gates are 7/8 of the A gates, which gives 0.866 to 0.901 over the
corners.

The quantizer decides on A2 itself, around 0.55 V. Its decision is due only at the digital path's
next CLK rise, so it is clocked by P1DB, which rises with CLKC and stays high until after the next
phi1 starts. It decides in 1.06 to 1.98 ns at 1 mV over the corners.

In power-down P1DB is high, and the quantizer first rested in its evaluate state. A2P and A2N are
equal there, so the latch sat at its balance point, and CI's conversion run at ff_hot read a
power-down current of 182.9 uA against 5 uA (84 uA in the latch tail, 45 uA in each output
inverter). The quantizer is now clocked by NOR(P1D, PD), which is P1DB while converting and low in
power-down, so the latch rests in precharge. The operating point of the powered-down modulator at
ff_hot then draws 2.40 uA.

The comparator bench runs the offset search at reltol 1e-3, which moves trip points by less than
1 mV but shortens decision times by about 12% (2.09 against 2.36 ns at ss_hot). Decision times and
the weighting of u therefore come from a bench of their own at the nominal corners and reltol 1e-4.
Operating-point options (noopiter, gminsteps and latch nodesets) cut the operating point from 284
to 63 iterations, and a 30-sample run from about 19 runs of 40 s to 203 CPU seconds.

Correction taken back at the end of phi2
----------------------------------------

The first conversions erred upward by a gain error that grew with device speed (+0.68% at tt and
+1.22% at ff_hot, no offset). The capacitor bench found it at once: the correction's charge gain
was 0.5966 V against 0.6 V at tt while the input's was 0.8763 against 0.875. Held outputs read
before and after the end of phi2 showed the whole of it. After every high decision the held output
moved by +4.3 mV at the fall of P2, and after every low decision by -4.3 mV, whatever the output
level, so 0.72% of each correction came back. At the fall of P2 the Cd top-plate switch (16u)
splits its channel charge between the virtual ground and the top plate according to what drives
the two bottom halves. Without a decision one half rests on VREFN through an NMOS and the other on
VREFP through a PMOS, on both sides alike. After a high decision both halves of one side sit on the
PMOS (1.0 kOhm at ss_cold) and both of the other on the NMOS (0.53 kOhm), so the split differs
between the sides. Runs of the bench's circuit at tt outside the repository gave 4.05 mV with the
16u switch, 1.42 mV with 8u and 0.66 mV with the PMOS widened to match the NMOS. sc_network now has
8u top-plate switches (0.18 ns with Cd at ss_cold, against a 0.5 ns budget) and 30u PMOS drivers
(0.4 kOhm at ss_cold), and the rhigh of each steering gate is 5u long to keep a 1.5 ns edge with
the larger gate. The capacitor bench then gives a ratio error of the input and correction gains of
0.03% at tt, 0.09% at ff_hot and -0.02% at ss_cold (``signoff sim signoff/modulator.toml capacitor
--corner CORNER``).

The capacitor bench's first version read the held output at the end of phi2. The charge taken
back lands after that instant, so the fit gave it to the next cycle, where it looked like a leak of
1.5% a cycle and left 1.3 mV of rms residual. The bench reads the outputs 5 ns before the end of
phi1, where the estimator reads them, and the residual is 0.01 mV.

Operating point in power-down
-----------------------------

The whole modulator had no operating point with EN low. Every phase is stopped then, so the Cs
plates, the Cd top plates and every estimator plate floated, and ngspice failed gmin and source
stepping. sc_network gained a PD input and 22 small switches that tie each such plate to its
resting level (VCMI, VCM or VREFN) in power-down. The operating point then converges by source
stepping, and the first wake-up starts from defined charges.

Simulation time
---------------

The first conversion runs took about 15 ms a time point and 850 points a cycle, 87% of it in device
evaluation. The clock generator's delays were chains of 19 dlygate4sd3 cells (0.39 ns each at tt),
whose slow internal stages added time points and devices. Seven delay cells, each loaded by a
cap_cmim of 0.1 to 0.2 pF, give the same non-overlap and decision window at tt, and cut the time of
a microsecond of the whole circuit by more than half.

The first cut's deck then needed about 1,500 Newton iterations a cycle, five a time point, and
device evaluation was still 85% of the time. The levers were tried on the first 3 us of that deck
at tt (landed circuit, one thread a run) and again on the first 4.5 us of run a with the StrongARM
comparators. Iteration counts, which do not depend on the machine's load, are given.

.. list-table::
   :header-rows: 1

   * - Deck options (gear, reltol 1e-3 unless given)
     - Iterations
     - Decisions
   * - landed options
     - 45.3 k
     - reference
   * - KLU, abstol 1e-10, vntol 1e-5
     - 44.1 k
     - same
   * - KLU, the unit capacitors of each group merged into one instance
     - 45.2 k
     - same
   * - KLU, itl4 30
     - 45.3 k
     - same
   * - KLU, 10 ns largest step
     - 44.0 k
     - same
   * - KLU, xtrtol 14
     - 35.7 k
     - one quantizer decision differs
   * - KLU, chgtol 1e-13
     - 28.7 k
     - one quantizer decision differs
   * - KLU, chgtol 1e-12
     - 18.3 k
     - both comparators of a stage fire in 6 of 11 cycles
   * - KLU, chgtol 1e-13, xtrtol 14
     - 28.6 k
     - both comparators of a stage fire in 3 of 11 cycles
   * - StrongARM comparators, KLU, chgtol 1e-13
     - 37.8 k
     - reference
   * - the same with a 5 ns largest step
     - 35.9 k
     - same
   * - the same with reltol 2e-3
     - 34.5 k
     - same
   * - the same with chgtol 3e-13
     - 30.2 k
     - a low decision at +0.25 V input
   * - the same with the digital path replaced by sources
     - 37.0 k
     - not compared

The charge tolerance sets the local error floor of every small node, and the comparators'
regeneration is what a loose floor breaks first: at 1e-12 C both estimators of a stage fired in the
same cycle. Removing the d_cosim digital path saved 2% of the iterations, so the coupling is not
the cost.

The levers were judged at ss_cold against a reltol 1e-4 run on what the rows read, on the circuit of
that time (the circuit before the OTA was resized), both runs of the conversion bench.

.. list-table::
   :header-rows: 1

   * - Deck options (gear, KLU)
     - Result, run a (V)
     - Result, run b (V)
     - swing_v (V)
     - CPU, run a and b (min)
   * - reltol 1e-4
     - 0.249765
     - 0.249765
     - 0.4377
     - 80 and 97
   * - reltol 1e-3, chgtol 1e-13, trtol 5
     - 0.249812
     - 0.249812
     - 0.4257
     - 33 and 37
   * - reltol 1e-3
     - not run
     - 0.249742
     - 0.4303
     - 39 (run b)

The results agree within 0.008% of full scale. The swing does not meet the 5 mV criterion, and no
tolerance did: the decision sequences part after a decision near its threshold, and the largest
held output of the sequence differs (0.3076 V in the reference, 0.2980 V with chgtol 1e-13). The
peak above the largest held output is 0.130 V in the reference, 0.128 V with chgtol 1e-13 and
0.128 V with the default charge tolerance, so the transient itself is resolved.

CPU time by bench
~~~~~~~~~~~~~~~~~

CPU seconds (user) of ``signoff sim signoff/modulator.toml BENCH --corner C -j 1`` in the clone of
commit 1c6dbae that ran CI, up to six such runs at a time on 8 cores. The conversion's figures are
CPU minutes for its two runs together, from this session's runs with ``/usr/bin/time``.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - conversion (min)
     - 69.6 (0 V input)
     - 71.3
     - not measured alone
     - not measured alone
   * - ota
     - 95
     - 112
     - 93
     - 110
   * - comparator, 30 samples
     - 583
     -
     -
     -
   * - offset, 30 samples
     - 68
     -
     -
     -
   * - comparator_timing
     - 78
     - 62
     - 69
     - 59
   * - capacitor (not in CI)
     - 312
     - 357
     - 279
     - 285
   * - noise
     - 14
     - 16
     - 8
     - 11
   * - startup
     - 8
     - 6
     - 7
     - 7
   * - clockgen (not in CI)
     - 58
     - 49
     - 58
     - 66
   * - switch (not in CI)
     - 2
     - 1
     - 2
     - 2

The whole of ``.ci/run`` took 299.8 CPU-minutes and 54.4 minutes on 8 cores in that CI run. The
eight conversion runs took 35 to 45 minutes each by ngspice's own clock, on a machine that carried
about ten processes. The comparator's 30 samples cost more than before because its
search now takes steps of at most 0.2 ns through each decision.

CPU time of the whole run
~~~~~~~~~~~~~~~~~~~~~~~~~

The whole of ``.ci/run`` must stay under 200 CPU-minutes. The run of commit 203668a, the first with
the extracted cells, the model, the logic benches and the flow, took 581.4. The conversion bench
is most of it. On the build of commit af1df18, ``signoff sim signoff/modulator.toml conversion
--corner tt`` took 89.1 CPU-minutes (5,334 s user, 14 s system, 43.5 minutes, with a load of about
8 on the 8 cores). ngspice's own clock gave 2,300 s to run a, 2,589 s to run b and 454 s to the
capacitor deck.

The specification asks for the whole circuit on transistors at every corner, converting once
before and once after a wake-up, and each conversion is 12 reset cycles and 128 sinc2 cycles. That
is 1,120 cycles of the whole circuit at the four corners. Runs a and b above spent 4,889 s on 311
cycles with the modulator enabled, 15.7 s a cycle, so these cycles alone cost about 290
CPU-minutes at the sign-off tolerance, before any other bench. The lighter tolerances of the study
above either stopped at ss_cold or changed decisions. The limit is out of reach with the
conversion that the specification asks for, and cpu_time stays on signoff/pending with the figure
of the last whole run. Three attempts cut what lies around the conversion.

ngspice here is built with OpenMP and runs two threads unless told otherwise, and signoff sets
OMP_NUM_THREADS=1 for every bench. Run b's first 3 us at tt took 569 CPU-seconds and 364 s with two
threads, and 409 CPU-seconds and 410 s with one, so one thread is also the cheaper setting.

- First attempt, the capacitor deck. The model and conversion benches each run it at every corner,
  and the model fault runs the model bench again, so CI runs it 12 times. Eight cycles of each
  polarity instead of 16 still give the fit 16 held outputs for its five unknowns, with three high
  and three low corrections. At tt the capacitor bench took 214 CPU-seconds instead of 357, and its
  figures moved by at most 5e-5 (input gain 0.87618 against 0.87613, corrections 0.60103 and
  0.60100 V against 0.60098 and 0.60094 V, offset -0.389 against -0.391 mV). The model bench at tt
  then took 406 CPU-seconds and read 87.45 dB, and at the four corners (``-j 4``, commit 02c55ea)
  1,344 CPU-seconds in all, with 85.37 to 87.45 dB. This saves about 29 CPU-minutes a CI run and
  is kept.
- Second attempt, a largest step of 10 ns instead of 2 ns in the whole-circuit decks, which take
  2 ns steps between the phase edges. Run b's first 3 us at tt, one thread, took 387 CPU-seconds
  instead of 409, with 40,142 iterations instead of 41,709 and the same decisions (one event of
  the digital path moved by 1 ps). In the whole conversion bench at tt, runs a and b took 2,240 and
  2,537 s against 2,300 and 2,589 s, 2.3% less, but the capacitor deck (eight cycles a polarity)
  stopped at 0.3 us with timestep too small at node vcm, so the bench gave no figure. The largest
  step stays 2 ns.
- Third attempt, the flow, whose detailed routing took 36 CPU-minutes (Digital path through the
  stock flow, Flow time). It now takes 11.5 to 13.3 CPU-minutes.

With the first and third attempts and the mended ota bench, ``.ci/run`` in a clean clone of commit
ea8391a with an empty HOME took 527.9 CPU-minutes (31,532 s user, 142 s system) and 84.0 minutes on
the 8 cores, with nothing else running, and printed 167 passed, 0 failed. Its eight conversion runs
took 3,232 to 3,779 s each by ngspice's own clock. The next whole run, in a clean clone of commit
6d42f0a (the same circuit and benches, with the logic bench's one runner), took 497.3 CPU-minutes
(29,714 s user, 122 s system) and 81.0 minutes, printed 167 passed, 0 failed, and repeated every
figure of the modulator's rows to the digits printed. Four runs of about a minute each of a copy of
the comparator timing bench ran beside it for part of that time.

The run of commit e678f58 (the router-free drawing), in a clean clone with an empty HOME, took
280.2 CPU-minutes (16,725 s user, 88 s system) and 46.7 minutes on 8 cores, and printed 167 passed,
0 failed. ``make crossings`` ran beside it all the time (one ngspice run at a time), with a few
single-bench runs. Its eight conversion runs took 1,877 to 2,138 s each by ngspice's own clock,
against 3,232 to 3,779 s in the run of ea8391a, so each cycle took about 1.7 times less time with
the same deck options. That clock is wall time, not CPU time: a transient run pinned to one core
beside a busy loop on the same core read 97.3 s of "Total analysis time" against 49.1 s of user
time from /usr/bin/time. ngspice's rusage prints no CPU time, so the benches' own logs give no
CPU figure yet. The filer of the next issue reports 197 CPU-minutes and 31.7
minutes for a run of eea50ce on another 8-core machine. The budget's figure is thus a property of
the machine as much as of the project, and it stays unmet on this one.
The next run, of commit 97fcc31 (the corrected noise estimate), took 266.4 CPU-minutes (15,895 s
user, 87 s system) and 42.6 minutes with nothing else of the project running beside it but one
offset bench of 30 samples, and printed 179 passed, 0 failed.
The run of commit b7f3a1c (the noise post script made faster, 11 to 0.4 CPU-seconds a corner),
with nothing else running, took 223.2 CPU-minutes (13,321 s user, 71 s system) and 34.8 minutes,
printed 179 passed, 0 failed, ended SIGNOFF PASS on both configurations, and repeated every figure
of the modulator's rows to the digits printed.
The run of commit f1dee95 (the ota bench's longer settling record) took 575.3 CPU-minutes
(34,362 s user, 159 s system) and 95.5 minutes on another 8-core machine (Xeon at 2.0 GHz), with
nothing else running, printed 185 passed, 0 failed, and ended SIGNOFF PASS on both
configurations. Its eight conversion runs took 58 to 70 minutes of analysis each, against 31 to
36 in the run of e678f58, on the same decks and netlists. The longer settling record added 15
CPU-seconds to an ota run at ss_hot on that machine (119.2 against 104.3 s, each run alone), and
the CI runs the ota deck 16 times.

Timestep too small
------------------

The first cut's conversions stopped at ss_cold (23.3 us, at node vcm) and ss_hot (19.96 us) with
reltol 1e-3 and no KLU. The runs of the tolerance study showed the same kind of stop, always with
"cause unrecorded", which ngspice reports when no node but a device's own convergence test fails,
so that every step is cut down to 2.5e-21 s.

- chgtol 1e-13, trtol 7: both runs at ss_cold stopped (11.45 and 11.15 us), 53 ns into a cycle,
  while the five comparators began to regenerate on 0.19 ns steps. A limit of 50 iterations a
  point did not help, rshunt 1e11 stopped sooner, and without KLU the operating point failed at
  ss_cold. trtol 5, chgtol 5e-14 and reltol 5e-4 each ran past that point.
- chgtol 1e-13, trtol 5: a later circuit stopped at 3.35 us at ss_cold in run b, 51.6 ns into a
  cycle, while the clock generator's delay node AN3 fell through mid-rail. chgtol 5e-14 ran past
  it. The steering gates then still had rhigh resistors, whose model warned at every step that
  their voltage exceeded its vmax.

So the stops follow the step size at fast regenerative or mid-rail transitions at ss_cold, where
Newton fails once and then fails at every smaller step. No circuit fault was found behind them.
The decks use trtol 5, chgtol 5e-14 and KLU, and the steering resistors are gone.

The block benches met the same kind of stop once the steering gates drove their drivers directly
(CI run on that commit). The ota bench at ss_cold found no operating point for its transient in
gmin, source or transient stepping and ran into signoff's 30-minute limit. The comparator_timing
bench at ss_cold ended with NaN at every node of the network, and the 15th mismatch sample of the
comparator bench at tt stopped with timestep too small at node vcm, 1.05 ns after CLKC rose, with
its input at the nominal trip point. The network of the commit before (window gate and 1 um
steering resistors) gave the same operating-point failures, and the one before the window gate
gave none. rshunt 1e12 in the three benches gives every operating point, and steps of at most
0.2 ns through the comparator bench's decision pass sample 15 (a 0.1 ns limit, reltol 1e-4 and
trapezoidal integration each passed it too). Over 30 samples at tt that bench then read 3-sigma
offsets of -13.1 mV (high comparator) and 24.3 mV (low comparator) in 7.4 CPU-minutes.

The conversion at -0.25 V (``make conversion-negative``, tt, on the circuit of commit b28a18b)
stopped in run b at 6.85 us, with a singular matrix at the steering gate node GAP of stage 1 and then
timestep too small at node inp, so the bench printed no figure. Run b alone was repeated from the
same deck with reltol 5e-4, with rshunt 1e12 and with trtol and xtrtol 4, and each ran to its end
at 17.2 us. The sign-off decks are unchanged, since all four corners of CI ran through with them, and
the case stays recorded here. At 0 V (``make conversion-zero``) both results read -0.05 mV.

A whole ``signoff run signoff/modulator.toml`` in a clean clone of commit c572e65 (extracted
cells, 71 minutes, SIGNOFF FAIL) stopped in run b at ss_cold at 2.962 us, 160 ns after the
wake-up, with timestep too small and cause unrecorded. The CI run of commit f62ded7 before it, whose
extracted netlists differ only in the order of their capacitors, had passed that point, so the
stop follows the numerical path rather than the circuit. Run b of that deck was repeated alone up
to 3.2 us with changed options: with rshunt 1e12 it stopped sooner (0.562 us), with chgtol 2e-14
and with reltol 5e-4 it ran through, at about 15% more CPU time a microsecond. The whole-circuit
decks now run at reltol 5e-4, which is also closer to the 1e-4 reference of the tolerance study.

Magic writes the coupling capacitors of a cell in an order that changes from one build of the
same commit to the next, and the last digit of some values changes with it. Two builds of commit
203668a gave extracted netlists that differ in that order only, and the model bench at tt,
whose calibration search follows the capacitor bench's figures to the last digit, read 86.11 and
86.15 dB. The stop of run b above came from such a change too. layout/netlist.tcl now sorts the
capacitors by their nets, numbers them again and rounds their values to four digits, and two
builds then gave identical netlists.

The clock generator bench found no operating point at ss with typical passives (a crossing corner),
0 C or 1 C alike. Its direct Newton iteration ended with NaN at every node, clk and pd included, and
gmin, source and transient stepping then failed too. With noopiter, which goes straight to gmin
stepping, the operating point is found at that corner and at tt, ss_cold and ff_hot.

Crossings
---------

``make crossings`` ran each block's shortest bench once at ten crossings of the sign-off corners,
on the schematic of commit b28a18b (61 CPU-minutes, one run at a time). All 48 runs gave their
figures and every row they judge was met. The whole lines are in build/crossings/results.txt of
such a run.

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA gain (dB), PM (deg), settling (ns)
     - Decision, quantizer (ns)
     - Capacitor gain error (%)
     - Non-overlap, CLKC width (ns)
     - Transmission gate (kOhm)
   * - ss, 1.08 V, 0 C, typical passives
     - 65.7, 76.6, 21.6
     - 2.12, 1.78
     - -0.040
     - 3.22, 10.1
     - 51.0
   * - ss, 1.08 V, 100 C, typical passives
     - 63.1, 76.9, 24.9
     - 2.33, 1.98
     - -0.036
     - 3.33, 10.3
     - 13.8
   * - ff, 1.08 V, 100 C, bcs passives
     - 63.4, 73.3, 20.6
     - 1.63, 1.35
     - -0.082
     - 2.06, 6.11
     - 3.33
   * - ss, 1.08 V, 0 C, bcs passives
     - 65.8, 77.1, 19.8
     - 2.12, 1.78
     - -0.063
     - 3.07, 9.52
     - 51.0
   * - ss, 1.08 V, 100 C, bcs passives
     - 62.4, 76.7, 22.9
     - 2.30, 1.98
     - -0.050
     - 3.18, 9.70
     - 13.8
   * - ff, 1.32 V, 100 C, wcs passives
     - 65.7, 72.2, 23.1
     - 1.31, 1.06
     - 0.061
     - 1.65, 4.96
     - 1.60
   * - sf, 1.08 V, 0 C
     -
     - 1.76, 1.51
     -
     - 2.57, 7.62
     - 10.3
   * - fs, 1.08 V, 0 C
     -
     - 1.69, 1.43
     -
     - 2.50, 8.17
     - 13.5
   * - sf, 1.32 V, 100 C
     -
     - 1.51, 1.25
     -
     - 1.89, 5.56
     - 2.25
   * - fs, 1.32 V, 100 C
     -
     - 1.43, 1.20
     -
     - 1.86, 5.83
     - 2.07

The start-up bench met its row at the six crossings of process and passives, with the bias within
1% at the end of the ramp. The transmission gate's 51 kOhm at slow and cold devices is the worst
switch resistance anywhere, and the settling rows include it.

Crossings on the extracted cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table above is of the schematics. Once the whole circuit simulated the drawn cells extracted
(design notes, Whole circuit on the extracted cells), the benches of those cells were run again at
crossings, each with ``signoff sim crossings/crossings.toml BENCH --corner ...`` on the final
netlists unless said otherwise:

- comparator_timing at all ten crossings in one run: every run gave its figures and the decision
  row was met everywhere, the slowest 2.31 ns at ss, 1.08 V, 100 C with bcs passives (2.11 ns at
  ss, 0 C, typical passives; 1.17 to 1.68 ns at the fast and skewed crossings). The quantizer gave
  no decision at 1 mV at any of them, as at the four sign-off corners.
- ota at four crossings: at ss, 0 C with typical and with bcs passives and at ss, 100 C with
  typical passives the bench ran through; at ff, 1.08 V, 100 C with bcs passives it found no
  operating point (gmin, source and transient stepping failed) and stopped. With the earlier 1 TOhm
  shunt and gmin stepping first, that crossing ran and ss, 0 C with typical passives found no
  operating point. This miss stood on signoff/pending (crossing_ota_ff_hot_low) until the bench
  was mended (below). Later single runs on the netlists of commit c572e65 met every ota row at
  ss, 100 C with bcs passives (gain 62.4 dB, phase margin 86.8 degrees, settling 33.0 ns) and at
  ff, 1.32 V, 100 C with wcs passives (65.7 dB, 77.0 degrees, 31.6 ns).
- ``make crossings`` on the first merged netlists, stopped after 13 runs: the capacitor bench read
  gain errors of -0.049 and -0.050% at ss, 0 C and ss, 100 C with typical passives. Single runs on
  the netlists of commit c572e65 read -0.058% (ss, 0 C, bcs), -0.057% (ss, 100 C, bcs), -0.015%
  (ff, 1.32 V, 100 C, wcs) and -0.066% (ff, 1.08 V, 100 C) at reltol 1e-3, with offsets of -0.28
  to -0.53 mV.

The ota bench was run again on the sorted netlists (build of commit af1df18, ``signoff sim
crossings/crossings.toml ota``, one crossing at a time). At ff, 1.08 V, 100 C with bcs passives it
now met every row (gain 63.4 dB, phase margin 79.2 degrees, settling 30.2 ns, common-mode phase
margin 85.9 degrees). At ff, 1.32 V, 100 C with wcs passives, where the netlists of commit c572e65
had met every row, it found no operating point (gmin and source stepping failed, then the transient
operating point). At ss, 1.08 V, 100 C with bcs passives the step started from -0.186 V instead of
about -0.7 mV, ended at -0.567 V, beyond the amplifier's output range of 0.371 V there, and did not
settle within the record (47.8 ns, the whole record, against 40 ns). The seven other crossings met
every row, with gains of 63.1 to 66.7 dB, phase margins of 77.6 to 87.2 degrees and settling of 27.2
to 34.0 ns.

In phi1 the integrator holds, so the amplifier has no feedback at dc in the step's circuit, which
starts from the phi1 operating point through .ic on the virtual grounds only. Its outputs were free
at that start, and they rested where the slightly different bias of the step's circuit put them.
A resistor across each integrating capacitor was tried first on a copy of the bench at ss, 100 C
with bcs passives: with 1 TOhm the step started from -0.131 V, and with 10 GOhm from +0.105 V, so
leakage was not the cause. The bench now also starts the outputs from the operating point, and it
starts every operating point from the levels that the common-mode feedback and the dc paths set
(.nodeset of 0.55 V on the outputs and 0.29 V on the virtual grounds). Run with ``signoff sim
crossings/crossings.toml ota`` on commit 74bbc05 (build of commit af1df18), it met every row at
all ten crossings and at the four sign-off corners. The worst figures were a gain of 62.4 dB (ss,
1.08 V, 100 C, bcs passives), a phase margin of 77.0 degrees (ff, 1.32 V, 100 C, wcs passives),
settling of 35.7 ns (ss_hot) and a common-mode phase margin of 78.3 degrees (ss_cold). At the four
sign-off corners the gains and output ranges read as in the CI run of commit 203668a to the printed
digits, the phase margins within 0.0002 degrees and the settling times within 0.005 ns. With the narrow-pair fault planted in a copy, the bench
still read 47.8 ns of settling and 55.8 to 59.1 dB of gain at the four corners.

``make crossings`` was then run whole on the netlists of commit a0497b6, in a clean clone, one
run at a time (51 minutes). All 48 runs gave their figures, and every row they judge was met. The
switch, start-up and clock generator benches simulate no drawn cell. Their non-overlap from phi1
to phi2, CLKC width and transmission gate resistance read as in the schematic table above to the
digits printed there, and the bias error at the end of the start-up ramp was 0% at all six
crossings of process and passives. The rows of the drawn cells read:

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA gain (dB), PM (deg), settling (ns)
     - Estimator decision (ns)
     - Capacitor gain error (%), offset (mV)
   * - ss, 1.08 V, 0 C, typical passives
     - 65.7, 81.5, 29.0
     - 2.10
     - -0.051, -0.43
   * - ss, 1.08 V, 100 C, typical passives
     - 63.1, 86.9, 34.0
     - 2.29
     - -0.050, -0.39
   * - ff, 1.08 V, 100 C, bcs passives
     - 63.4, 79.2, 30.2
     - 1.58
     - -0.066, -0.50
   * - ss, 1.08 V, 0 C, bcs passives
     - 65.7, 82.6, 27.5
     - 2.13
     - -0.059, -0.52
   * - ss, 1.08 V, 100 C, bcs passives
     - 62.4, 86.8, 33.0
     - 2.30
     - -0.057, -0.47
   * - ff, 1.32 V, 100 C, wcs passives
     - 65.7, 77.0, 31.6
     - 1.19
     - -0.021, -0.29
   * - sf, 1.08 V, 0 C
     -
     - 1.70
     -
   * - fs, 1.08 V, 0 C
     -
     - 1.64
     -
   * - sf, 1.32 V, 100 C
     -
     - 1.44
     -
   * - fs, 1.32 V, 100 C
     -
     - 1.37
     -

The decision is the slower of the two estimator comparators. The quantizer's pass, with 1 mV of
differential input, gave no decision at any crossing, as at the four sign-off corners. Copies of
the bench at tt with the quantizer's input moved show why. At -1 mV its output stayed low, and at
5, 10 and 20 mV it decided in 1.27, 1.20 and 1.15 ns, so the extracted quantizer trips between 1
and 5 mV at tt. Its decision is due only at the digital path's next edge, and no row judges it.
The common-mode feedback's phase margin was at least 78.7 degrees.
``signoff sim`` labels these rows "met on the schematic", although the netlists that it simulated
were the extracted ones (the run folder's ota netlist holds 397 wiring capacitors, the schematic none).

After the router-free drawing (commit e678f58, Drawn core below), ``make crossings`` was run whole
again in a clean clone of that commit, one run at a time beside its CI run. All 48 runs gave their
figures, and every row they judge was met. The switch, start-up and clock generator benches read as
before (the bias error 0% at all six crossings of process and passives). The rows of the drawn
cells read:

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA gain (dB), PM (deg), settling (ns), CMFB PM (deg)
     - Estimator decision (ns)
     - Capacitor gain error (%), offset (mV)
   * - ss, 1.08 V, 0 C, typical passives
     - 65.7, 82.5, 29.6, 78.5
     - 2.11
     - -0.044, -0.55
   * - ss, 1.08 V, 100 C, typical passives
     - 63.1, 87.1, 34.3, 83.5
     - 2.31
     - -0.044, -0.51
   * - ff, 1.08 V, 100 C, bcs passives
     - 63.4, 80.6, 29.8, 85.6
     - 1.57
     - -0.057, -0.62
   * - ss, 1.08 V, 0 C, bcs passives
     - 65.7, 83.6, 28.0, 79.0
     - 2.14
     - -0.050, -0.67
   * - ss, 1.08 V, 100 C, bcs passives
     - 62.4, 86.8, 32.9, 84.0
     - 2.29
     - -0.049, -0.61
   * - ff, 1.32 V, 100 C, wcs passives
     - 65.7, 78.4, 31.6, 84.7
     - 1.20
     - -0.015, -0.36
   * - sf, 1.08 V, 0 C
     -
     - 1.71
     -
   * - fs, 1.08 V, 0 C
     -
     - 1.66
     -
   * - sf, 1.32 V, 100 C
     -
     - 1.43
     -
   * - fs, 1.32 V, 100 C
     -
     - 1.38
     -

The worst figures are 62.4 dB of gain, 78.4 degrees of phase margin, 34.3 ns of settling, 78.5
degrees of common-mode phase margin and a decision in 2.31 ns, against 62.4 dB, 77.0 degrees, 34.0
ns, 78.7 degrees and 2.30 ns on the earlier drawing. The quantizer again gave no decision at 1 mV.

Once the settling was judged against the settled output with a second, -0.12 V step (Settling
against the settled output, below), the ota bench ran again at its six crossings on the netlists
of commit 76bea0c (``signoff sim crossings/crossings.toml ota``, one run each). Every row was met.
The settling read 31.8 ns (ss, 0 C, typical passives), 35.2 ns (ss, 100 C, typical passives),
29.4 ns (ff, 1.08 V, 100 C, bcs passives), 30.2 ns (ss, 0 C, bcs passives), 33.6 ns (ss, 100 C,
bcs passives) and 31.2 ns (ff, 1.32 V, 100 C, wcs passives), and the gains and phase margins read
as in the table.

Drawn core
----------

layout/stage.tcl draws the three cells of the hybrid integrator and the bias generator in Magic
with the kit's device generators and standard cells, and the rppd resistors through the kit's
KLayout PCell (layout/pcell.py), which Magic then reads as a cell. Matched devices are split into units placed
ABBA with a dummy at each end. The capacitor array of sc_network has two sections, each inside a
ring of dummies. The main one holds Cs, Cd and Cf of both sides in 5.77 um units, every row mirrored
about a VSS spine, so that each capacitor keeps its centroid at the middle of the array. The
estimator section holds the four estimator networks in 2.6 um units. In both sections the top-plate
tracks run between VSS shields. The switches sit in rows under the array.

The wiring follows lists written in the script, and nothing in it searches. Each row has a channel
above it with one metal4 track a net, in the order that the script lists for that channel, and
metal3 stubs climb from the devices to their tracks. A net in two channels, or a port, climbs a
metal5 trunk with a via on each of its tracks. The trunk stands at a place that the cell lists (the
OTA's signal nets between its cmfb capacitors, the array's own trunks in sc_network, and the
comparator's trunks mirrored about the axis of its input pair), or else in a bank beside the rows,
one place a net and three for a wide net, in the order in which the nets first appear in the lists.
The script has 1,171 lines, about 300 of them the device, array, track and trunk tables.

Up to commit eea50ce the script chose each channel's order by a rule and searched for a free place
for each trunk (track_order, route_channel and route_trunks), which made it a small channel router,
and the project's layout rules exclude one. Commit e678f58 took that code out. The channel orders
and the places of the OTA's trunks that the script now lists are the ones that the rule and the
search had given, so the sensitive nets keep their wiring. The bank took every other trunk. The
attempts on the way, each judged with single benches at one corner:

1. The bank right of sc_network's rows: its trunks fell on the estimator section's trunks, and DRC
   found 6 metal5 spacing errors. Fix: the bank stands left of the rows.
2. One track order for all channels of a cell, written anew, and every trunk of the OTA and the
   bias generator in the bank. In the capacitor bench at tt the two corrections read 0.5991 and
   0.60218 V and the gain error -0.187 %. The likely cause, which the next attempt supports: the
   steering gates' tracks (GAN, GAP) lay next to Cd's top-plate tracks (TDN, TDP) in the channel
   under the array, so each decision coupled into a top plate. signoff's extraction gave 1,643 fF
   of OTA wiring against 1,132 on the drawing of eea50ce, with 10 to
   28 fF more on SN, SP and the outputs, and the ota bench read 36.58 ns of settling at ss_hot
   (35.7 in the CI run of 6d42f0a). One of the comparator bench's 30 samples stopped with
   timestep too small.
3. One order a cell that keeps the earlier orders of sc_network's two channels next to the array,
   and the OTA's signal trunks at the earlier places. The capacitor bench came back to 0.60105 and
   0.60086 V and -0.022 %, but the estimator's nominal offsets at tt (``--samples 0``) moved from
   +2.5 and -4.5 mV on the earlier drawing to +10.5 and -11.5 mV, and with 30 samples the low
   comparator read -41.4 mV against ±40. Cause: in the two lowest channels the plate tracks of
   each comparator's two networks now ran side by side (BAHN to BAHP 0.6 to 9.5 fF, BALN to
   BALP 3.9 to 13.7 fF in the project's extraction), while the summing nodes kept their wiring to
   0.2 fF. Fix: an order for each channel, the earlier drawing's. The nominal offsets then read
   +1.5 and -4.5 mV, the 30-sample offsets -29.5 to 31.2 mV (high) and -34.1 to 25.3 mV (low),
   where the earlier drawing gave -29.3 to 31.7 and -34.2 to 25.7 mV, and the capacitor bench
   0.60104 and 0.60086 V and -0.0245 %.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - DRC
     - LVS
     - Extracted wiring (fF)
   * - ota
     - 156.3 x 187.6
     - no violation
     - 70 devices, 16 ports
     - 1298
   * - sc_network
     - 259.4 x 351.8
     - no violation
     - 272 devices, 30 ports
     - 3160
   * - comparator
     - 41.7 x 56.0
     - no violation
     - 33 devices, 7 ports
     - 157
   * - bias
     - 159.7 x 138.4
     - no violation
     - 32 devices, 9 ports
     - 764

These are the figures of ``signoff run signoff/stage.toml`` on the tree of commit e678f58. That run
ended SIGNOFF PASS in 3.0 minutes and 10.1 CPU-minutes, and the CI run of that commit repeated every
figure to the digits printed. Its one row, the OTA's settling with the
OTA, both arrays and the bias generator extracted, read 28.2 ns at tt, 32.0 ns at ss_cold, 36.6 ns
at ss_hot and 29.3 ns at ff_hot (limit 40). The earlier drawing read 27.0, 30.5, 35.4 and 28.9 ns
in the CI run of 1c6dbae. The bank made the OTA 20.8 um wider, sc_network 35.6 um wider and the
bias generator 24.9 um wider than the earlier drawing (135.5, 223.8 and 134.8 um). signoff's
extraction of the drawing of eea50ce gave 1,132, 2,983, 157 and 416 fF of wiring to the four cells
in the order of the table; the bias generator's extra wiring is on its bias and supply nets. The planted
layout fault leaves the top-plate strap off one Cf unit, and LVS reports the floating plate.

The schematics of the drawn cells hold no estimated wire loads, because LVS refuses them. The
loads they held (amplifier outputs, the array's outputs and phase lines, the bias routes) now sit
on the same nets in netlist/stage.spice and netlist/modulator.spice, so the whole-circuit runs on
the schematics keep them. The block benches that instantiate the cells directly run without them.

Magic in batch mode exits 0 after a script error, so the Makefile reads its log and checks that
every GDS was written. The kit's generator drew DRC errors for a PMOS finger of 0.15 um (M24 of the
bias generator), so fingers under 0.3 um get shorter gate contacts and taller source and drain
pads.

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cells were simulated extracted (capacitance only) through signoff/modulator.toml with layout
keys, one bench at a time on the layout branch, against the same benches with ``--schematic``. The
slow-corner decision times on the schematic are those of main's cells with their estimated wire
loads. The capacitor bench figures are those of the shielded array described below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - OTA 0.1% settling at tt (ns)
     - 18.8
     - 27.0
   * - OTA phase margin at tt (deg)
     - 73.7
     - 80.2
   * - estimator decision at 1 mV, tt (ns)
     - 1.55
     - 2.26
   * - estimator decision at 1 mV, ss_cold and ss_hot (ns)
     - 2.12, 2.31
     - 3.12, 3.47
   * - nominal estimator offset at tt (mV)
     - -2.1 and 2.1
     - -10.6 and 6.4
   * - capacitor bench gain error at tt (%)
     - 0.023
     - -0.034
   * - capacitor bench offset at tt (mV)
     - 0.001
     - -0.63
   * - capacitor bench input gain at tt
     - 0.87283
     - 0.87612
   * - capacitor bench corrections at tt (V)
     - 0.59839, 0.59835
     - 0.60100, 0.60095

The comparator's wiring adds about 14 fF to each latch output (OP, ON) and 7 fF to each drain of
the input pair, which lengthens the decision by about half, so the decision row misses at both slow corners.
The comparator must be drawn tighter and its latch given more current before it goes back in.

The comparator was then redrawn in four rows from the bottom: the tail, the input pair, the latch
with its reset switches and the inverters on its outputs, and the output latch and buffer. Its
tracks and trunks are at 0.6 um pitch, and the clock and both supplies each run on two trunks
mirrored about the axis of the input pair, because one trunk beside the axis crossed the drain
track of one side only. The cell is 41.7 x 55.0 um. Extracted together with the sc_network, the
comparator_timing bench reads:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - estimator decision at 1 mV (ns)
     - 1.95, 1.96
     - 3.10, 3.13
   * - quantizer decision at 1 mV (ns)
     - 1.84
     - 2.89
   * - nominal estimator offset (mV)
     - -7.1 and 3.1
     - -5.9 and 1.9

Each latch output still carries 16 fF of wiring (9 fF of it to the supplies, 3.3 fF to the other
output), and each pair drain 20 fF, most of it inside the common-centroid pair (4.8 fF to TAIL and
3.9 fF to its own gate). The channel router's stubs and tracks set this floor, so the decision row
still misses at ss_hot. At ss_cold the bench's operating point failed in gmin, source and transient
stepping (trouble with node vcm) during the trip search, so no ss_cold figure was read.

In the first drawing of the main section, the highest bottom-plate track of each row (BDB in the
sampling rows, the output in the feedback rows) ran next to the top-plate tracks in the gap
above it. Those couplings (TSP to BDBP 9.4 fF and TDP to OUTP 5.9 fF, with the same on the N side)
add to Cd and Cf but hardly to Cs. The extracted input gain fell 1.0% below the schematic's and the
gain error read -1.14% at tt (-1.24% at ff_hot). A copy of the schematic deck with the couplings
among the switched nets added by hand read an input gain of 0.86317 and a gain error of -1.22%, so
these couplings account for the error. With the top-plate tracks between VSS shields, the wiring
adds between 2.4 and 2.9% to each capacitor on the differential charge path (Cs 9.5 fF, Cf 9.6 fF,
Cd 23.9 fF), and the gain error is -0.034% at tt. The new drawing has not been run at the other
corners. The shields add about 11 fF to the top plates of each side, which lengthened the OTA's
settling in signoff/stage.toml to 27.6 ns at tt, 31.0 ns at ss_cold, 36.1 ns at ss_hot and 29.5 ns
at ff_hot (a run in a clean clone of commit 8222478, with the redrawn comparator, SIGNOFF PASS).

Each virtual ground couples strongly to the top plates of its own side (VGP to TDN 18.1 fF, VGN to
TDP 16.4 fF, VGP to TSN 4.8 fF, VGN to TSP 5.3 fF). These couplings move no charge, because the
plates rest at VCMI in phi1 and join that same virtual ground in phi2. To the top plates of the
other side each virtual ground couples less than 0.5 fF. Each output still couples 9.2 to 9.5 fF
to the virtual ground that Cf joins it to, and this is most of Cf's share above.

The offset moved from -0.37 to -0.63 mV. The top plates of the P side have 6.1 fF more capacitance
to fixed nets, mostly VSS, than those of the N side, and this difference is charged across the
60 mV between VCMI and the virtual grounds in every cycle. The P rows include both edge rows next
to the dummies, and an extraction with the row order swapped put 5.4 fF more on the N side
instead. In the first drawing an imbalance of 1.0 fF at the Cs
bottom plates, which step from the input common mode to VCMI, partly cancelled it. The shields
reduced that imbalance to 0.4 fF. An estimate from the two imbalances moves the offset by 0.32 mV,
close to the 0.26 mV measured.

A conversion at tt on the extracted cells with the first array (layout branch, the conversion
bench with layout keys) read 0.24684 V from 0.25 V in both runs, an error of 0.53% of FS against
0.5, with a swing of 0.328 V. It took 115 CPU-minutes for its two runs, against about 70 on the schematic, so the
conversion at four corners would need about 460 CPU-minutes. Until the
comparator and the array are mended, signoff/modulator.toml simulates the schematics and
signoff/stage.toml judges the extracted cells, and the rows of the specification on the extracted
core stand on signoff/pending.

Whole circuit on the extracted cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic extracts every finger as a device of its own: 284 instances for the ota's 61, 180 for
sc_network's 106 and 43 for the comparator's 11 plus its standard cells. The 115 CPU-minutes of
the extracted conversion came from these, since device evaluation is most of a time point.
layout/extract.tcl therefore extracts the three cells itself (capacitance only, as signoff does)
and merges the fingers of one device, and parallel devices, that share their nets, width and
length into one instance with m: 67, 134 and 34 instances. Magic's own merge (``ext2spice merge``)
gives the merged device the junction areas of its first finger times m, which put 20 um2 of
diffusion on each drain node of the comparator's input pair against 5 um2 drawn, so the script
merges by itself and adds each finger's areas to the net on its side. It marks the devices
pre_layout=0, as signoff's own extraction does, and joins the body net of the ota's rppd resistor,
which only capacitors touch and which left the whole circuit without an operating point, to the
net it couples to most (VSS). signoff/modulator.toml names the netlists with ``extracted``, and
signoff matches each to its schematic before it simulates it: a run with the latch lengths of the
netlist changed by hand was refused. The layout now labels every inner net that has a channel
track with its schematic name, so that benches can probe the comparator's output latch.

Magic gives a shared diffusion's area to one of the devices on it and writes zero for the others.
The kit's model computes all four junction figures from the width when a device's source area is
zero, so such a device gets area that Magic already counted on another. In the first merged
netlists this put 1.4 um2 more on one drain of the comparator's input pair than on the other, and
the estimator trip points at tt read -16.1 and 12.9 mV in comparator_timing; signoff's own
extraction, which passes the zeros on, read -7.9 and 3.4 mV. A second version wrote a zero source
area as 1e-30 m2, so that every net carried the area that Magic found on it: the trip points read
-9.4 and 6.1 mV and the comparator offset rows were met (below), but in the whole CI run on it
(a clean clone of commit 48e54a8, stopped by hand) the conversion at ss_cold found no operating
point (singular matrix at the inner node of a series pair in the quantizer's output latch and at a
reference plate) and run b at ss_hot stopped at 2.5 us. Magic finds no area at all on the inner
node of a series pair in a standard cell, so with 1e-30 that node had no junction and no DC path
while both devices were off. The script now shares the area and perimeter that Magic finds on
each net equally among all the channel ends on it, and an end on a net with no area takes half of
the kit model's inner diffusion (width times 0.19 um). With this, comparator_timing reads trip
points of -5.1 and 1.9 mV at tt and decides in 1.44, 2.11, 2.29 and 1.18 ns at tt, ss_cold,
ss_hot and ff_hot, and the conversions at ss_cold and ss_hot found their operating points (one
``signoff sim`` each, in the branch before it was merged).

A conversion at tt on the first merged netlists (before that fix) read 0.24945 V in both runs
(-0.092% of FS), a swing of 0.327 V, 635 uA active, 0.18 uA powered down and a wake-up of
0.90 us, in 63.8 CPU-minutes for the two runs against 69.6 on the schematic (``signoff sim
signoff/modulator.toml conversion --corner tt``). The capacitor bench on them read a gain error of
-0.031% and an offset of -0.42 mV at tt.

Third attempt at the decision row. Extracted with the first merged netlists, the comparator of
the second drawing decided in 3.18 ns at ss_hot. Variants of that netlist at ss_hot, outside the
repository: the tail at 2u gave 2.75 ns, at 4u 2.51 ns but a nominal trip error of 17 mV against
11; latch NMOS of 4u/0.26u gave 2.86 ns; both together 2.33 ns; wider latch NMOS (6u/0.3u,
8u/0.26u) raised the nominal trip error to 27 and 38 mV. The comparator now has a 2u/0.5u tail
and 4u/0.26u latch NMOS. Extracted (first merged netlists), comparator_timing decided in 1.45,
2.13, 2.31 and 1.19 ns at tt, ss_cold, ss_hot and ff_hot (all four corners in one ``signoff
sim``), and its ss_cold operating point, which failed with the second drawing, was found. With
the zero areas fixed (above), the operating point at ss_cold failed again, in gmin, source and
transient stepping, and at the crossing of slow devices at 0 C with typical passives too. The
bench had skipped direct Newton (noopiter) and taken five gmin steps, which saved iterations on
the schematics; with ngspice's default order of methods it finds the operating point, and decides
in 1.43, 2.11, 2.26 and 1.20 ns at tt, ss_cold, ss_hot and ff_hot on the final netlists (one
``signoff sim`` of all four corners, 63 CPU-seconds at ss_cold).

The faster latch made the comparator bench's transient stop with timestep too small in 2 of 30
samples at reltol 1e-3, and in 1 of 30 extracted with chgtol 5e-14 and trtol 5 added. Each of
those samples ran through alone with a 0.1 ns step limit, and with reltol 5e-4; the bench now uses
reltol 5e-4 with the two tolerances, and with them all 30 samples ran, on the schematics and
extracted.

The comparator offset rows, 30 samples at tt, mean and 3 sigma: -17.9 to 16.2 mV (high) and -23.5
to 28.4 mV (low) on the schematics; -24.9 to 36.1 mV and -39.1 to 21.6 mV extracted with the
second version of the netlists (zero areas written as 1e-30 m2; ``signoff sim
signoff/modulator.toml comparator --corner tt``). Both were met, the low one by 0.9 mV. The 30
samples on the final netlists, in the CI run of a clean clone of commit f62ded7 (mean and 3 sigma
computed from its 30 sample logs with the sample sigma, before that run had finished), read -29.2
to 31.7 mV (high; mean 1.2, sigma 10.2) and -34.2 to 25.7 mV (low; mean -4.3, sigma 10.0). Extracted, sigma is 10.2 and 10.1 mV against 5.7 and 8.7 on the schematics. The
wiring of the estimator section adds about 55 fF to each summing node, about a quarter of the
capacitance already there, so the comparator's own offset referred to the estimator input grows by
about a quarter from that alone (an estimate from the capacitances); the rest of the rise is not
explained yet. With the first merged netlists (zero areas not fixed) they read -20.2 to 45.8 and -46.5 to
15.8 mV, and the old latch length (0.5u) with the 2u tail gave the same sigma, so the sizes are
not the cause.

Amplifier margin
----------------

The first OTA settled in 36.7 ns at ss_hot against the 35 ns wanted before layout. The step decayed
as one exponential of about 4.5 ns from 57 ns on, with the phi2 loop crossover at 34 MHz, so the
small-signal time constant set it and not slewing. The CMFB capacitors were about 28% of the phi2
load (44 MHz of crossover without them). They stay, so that the common-mode loop keeps its speed,
and a second tail device (MTAIL2, 40 uA) takes the pair to 70 uA a side. The folding sinks grew to
25 fingers, because at 0.19 V of drain voltage the 15-finger M3 mirrored about 13% below its ratio,
which left 45 uA in the CMFB sink M4 and the outputs 12 mV above VCM. The ota bench then read
settling of 22.3 to 30.0 ns and a phase margin of 72.5 to 77.4 degrees over the corners, with the
cells' estimated wire loads still in their schematics, and each OTA draws about 260 uA. The
extracted figures are under Drawn core.

The output range of the OTA at ss_hot stays short of the full 0.45 V differential: the gain falls
3 dB at 0.37 V, and is 56.0 dB at 0.45 V, because M6's output conductance rises steeply once its
source-drain voltage falls below about 0.2 V at 100 C. Widening M5 to 64u (0.369 V), M6 to 96u/0.75u
or 128u/1u with its replica (0.365 to 0.367 V), RVRF at 31u (0.370 V) and all PMOS mirrors at twice
their width (0.378 V) did not move that edge, in runs of the ota bench outside the repository. The
held outputs stay within about 0.33 V, so the loss of gain acts only in the transient peaks. At
ss_cold the range is 0.45 V at 3 dB.

The output common mode moves between about 0.47 and 0.63 V at tt in steps at the phase edges and is
back within 3 mV of 0.545 V about 6 ns into each phase. In a six-cycle run of the ota bench circuit
outside the repository the steps were: -70 mV at the start of phi1 (the next stage's Cs bottom
plates, resting at VCMI, sample A1), +67 mV at the start of phi2 (the Cs and Cd top plates, charged
to VCMI, join virtual grounds 0.06 V lower), -48 mV at P2D (the Cs bottom plates go from the input
common mode to VCMI), -61 mV at the end of phi2 (the virtual-ground switches turn off) and +28 mV
at the fall of P1D (the sampling gates open). The estimator plates, the Cd halves and the CMFB
capacitors add little. Raising VCMI by 45 mV put the virtual grounds at 0.35 V but narrowed the
excursion only from 160 to 145 mV, so VCMI was left as it is. The ota bench prints the input and
output limits at which the gain falls 3 dB (headroom figures, with virtual grounds at 0.29 V).

Amplifier benches
-----------------

The virtual grounds and the CMFB node have no DC path in the loop bench, and resistive paths of
1 GOhm failed against picoampere switch leakage. Inductors of 1e9 H give the DC paths for the AC
analyses but stall any transient, even a static one, so the ota bench parses the circuit again
without them (a parameter tested by .if, then alterparam and reset) and starts the transient from
the AC operating point through .ic. The phi1 operating point needed 1 GOhm from each comparator
input to VCM, because the estimator top plates float in phi1.

A linear frequency grid in .noise overstated the flicker band about five times. The noise bench
uses a decade grid and 1e12 H DC paths.

Settling against the settled output
-----------------------------------

The ota bench measured 0.1% settling against the last sample of a record that ended 47.8 ns into
phi2, where the output was still moving (0.29 mV of the -0.38 V step at ss_hot, decaying over
about 100 ns). In a copy of the deck with phi2 held for 400 ns, on the netlists of commit 76bea0c,
the step settled in 42.2 ns at ss_hot and a -0.12 V step (u = +0.55 V) in 124 ns.

Cause: the references, not the amplifier. From about 60 ns into phi2 the remaining error equalled
(Cd/Cf)(dVREFP - dVREFN) to within 10%, and with the references behind 1 mOhm the tail was gone
(36.0 and 37.0 ns). Driving VCMI from a source moved neither figure by more than 0.1 ns. The common
modes that still moved late in phi2 follow VCMI, which reaches both virtual grounds alike through
Cs. Two charges moved the references, each on 10 nF behind 10 Ohm, so they recovered over 100 ns:

1. The correction of stage 1 drew 0.24 pC from VREFP and returned 0.14 pC to VREFN. This is the
   circuit's and it is the same in a running modulator.
2. At the first P2E the estimators of stage 1 and of the stage-2 load drew 0.64 pC each from
   VREFP, because the operating point left their floating top plates near 0.19 V (switch leakage
   at ss_hot beats the 1 GOhm paths to VCM). In a running modulator every P2E leaves them at VREFP
   and the next one draws almost nothing, so this was the bench's.

Fix: the ota bench decouples VREFP, VREFN and VCM by 100 nF behind 10 Ohm, as the conversion bench
does and as the datasheet now asks, and starts the estimator top plates at VREFP through .ic. It
holds phi2 for 250 ns, adds the -0.12 V step, and judges the slower of the two. The settling
measurement gives a step the whole record when the record's last quarter strays from the last
sample by more than a tenth of the band (tests/measure.test, settling-11 and settling-12). The
amplifier and the layout are unchanged. ``signoff sim`` of the ota bench then read 27.4, 33.5,
37.1 and 28.2 ns at tt, ss_cold, ss_hot and ff_hot (the -0.12 V step at all but ff_hot), and the
CI run of commit f1dee95 read the same; ``signoff/stage.toml`` read 28.8, 34.5, 38.1 and 29.1 ns on
signoff's own extraction. With 10 nF and the estimator plates at VREFP the -0.12 V step at ss_hot
still took 45.8 ns.

The whole modulator confirms the figures for both stages. A run of the conversion bench's circuit
outside CI, with CLK at 2.5 MHz so that each phi2 lasts 200 ns, 0.55 V of DC input, reltol 1e-4
and a maximum step of 0.5 ns, timed every step of at least 95 mV in six cycles after the release
of reset, against the output 3 ns before the end of its phi2. The worst was 31.1 ns at tt, 37.4 ns
at ss_cold, 38.1 ns at ss_hot (stage 2, -104 mV) and 31.9 ns at ff_hot. The clock generator's
delays are absolute, so the first 40 ns of each phi2 are those of a 10 MHz clock. With the
conversion bench's own options (reltol 5e-4, 2 ns steps) the same run at ss_hot read 1.8 to
3.3 ns less for the same steps, so those options do not resolve 0.1% of a 0.1 V step.

In-band noise estimate
----------------------

The stretch row read 299 to 588 uV in the CI runs of ea8391a and e678f58, against about 50 uV
that the sampled kT/C of Cs and Cd alone gives. A copy of the noise deck at tt on the netlists of
e678f58 printed its in-band run device by device (the last argument of ngspice's noise, then
``print all``). Of the 130 uV at the OTA's input in the held phi2, 125 uV was the shot noise of gate
and junction currents: four top-plate switches at the virtual grounds gave 56 uV each and the
input pair 40 uV a side, all through the PSP model's gate current sources (igs, igd). Flicker noise
of the OTA's devices gave 35 uV and their thermal noise 3.5 uV. Three faults of the method came out:

1. Cause: the held phase is an integrator with no DC path but the 1e12 H inductors, so a noise
   current into a virtual ground reaches the output as i/(2 pi f Cf), without bound as f falls, and
   the deck referred it to the input through the flat gain of a voltage at the OTA's input. In
   the sampled circuit the same current adds its charge over a cycle, i T, like a signal charge
   Cs V, so a gate current of 1 nA (2qI of shot noise) would give about 1.4 uV in the band. Fix:
   scripts/noise_estimate.tcl splits each device's noise into flicker, thermal (the rest of its
   total) and gate and junction currents, leaves the currents out of the estimate and prints their
   held figure apart (leakage_held_uv).
2. Cause: the folded part took the output noise from 10 Hz to 1 GHz over the gain at 1 kHz, so
   it held the same integrated currents, and over the wrong gain: in the band the output total
   was 8.6 times the input-referred one, against a gain of 4.4 at 1 kHz, so the gain is higher at
   the lowest frequencies, where the currents' noise lies. Fix: the run for the folded part starts
   at the band edge, 78125 Hz, and divides by the gain there (4.35 at tt).
3. Cause: ngspice ends a decade sweep at its last point below the stop frequency, 70.8 kHz from
   10 Hz at 20 points a decade, so the band was 9% short. Fix: the band run starts at 9.83536 Hz,
   whose 78th point is 78125 Hz. tests/noise_estimate.test runs a 10 kOhm resistor through the
   same sweep and script and reads sqrt(4kTR df) = 3.598 uV to 1%.

ngspice 45 prints each device's output noise too, but in the wide run those did not add up to the
total (1.92 mV against 1.21 mV at tt), and some of its component names carry another component's
value: the input-referred channel noise of a PSP device (idid) read the device's output total, and
a kit resistor's body thermal noise read above its own total. So the script takes only
input-referred totals and the flicker and current components, whose sums it checks (the devices
within 1% of the run's total, and a device's flicker and currents within its own), and it takes
thermal noise as what is left of each device's total.

With the three fixes, ``signoff sim signoff/modulator.toml noise`` on the netlists of commit
e678f58 reads 133.5 uV at tt, 124.5 at ss_cold, 153.6 at ss_hot and 154.9 at ff_hot. At tt that
is 49.3 uV of kT/C and 124.1 uV from the OTA: 35.2 uV of its in-band noise at its input (flicker
35.0, thermal 3.7) and 109.5 uV above the band folded by 64, referred to the input by (Cs + Cd)/Cs
= 23/7. The largest in-band contributors are the flicker noise of the input pair M1 and M2 (16.3 uV a
side) and of the four input devices of the two gain boosters, MB0A, MB0B, MB1A and MB1B (9.8 to
9.9 uV each); the folding current sinks M3A and M3B follow with about 7 uV each.
The row is still missed by a factor of 2 to 2.6; bringing it down is the next step.

Digital path in d_cosim
-----------------------

The ivlng bridge passes at most 32 bits a port, so the 87-bit input vector lost its upper bits. The
wrapper now takes seven input bits, and the coefficients are parameters of the wrapper, set at
elaboration (iverilog -P) instead of deck inputs.

An adc_bridge input between its thresholds arrives as x, and a clock edge 0, x, 1 counted as two
edges. The wrapper holds each bit at its last known level.

d_cosim outputs start low at the operating point, which left PD low with EN low. The wrapper sends
out the complements of PD and RST, and a digital inverter in the deck restores them, so the
operating point is the powered-down one.

ngspice lowers trtol to 1 as soon as an XSPICE device is present. The decks first set xtrtol to 7,
which gave the same decisions over 26 cycles with a third fewer time points, and now set it to 5
with trtol (see Timestep too small).

read_slang rejected a reset condition of two terms under an asynchronous reset. The condition was
split into the asynchronous clear and a synchronous one.

Digital path arithmetic
-----------------------

The first digital path held both states with 16 fraction bits of an LSB in 22 bits and multiplied
every coefficient in full (22 or 26 by 17 bits, five products), which gave 13,445 generic cells in
``yosys -p "read_slang rtl/digital_path.sv rtl/sequencer.sv rtl/scale.sv rtl/digital_integrator.sv
rtl/sinc2.sv; synth -top digital_path; stat"``. The same command now gives 6,613 cells.

The states keep the range of y (plus or minus 32 LSB) and lose fraction bits. The rounding of d1
enters the loop unshaped, like the input, so d1 keeps 12 fraction bits: white rounding of 2^-12
puts 7.8e-11 LSB squared into the band at OSR 64, 109 dB below a full-scale tone (6.1 LSB squared
at y) and 19 dB below the ideal second-order quantization noise (6e-9 LSB squared). The rounding of
d2 is shaped by one integrator, so 8 fraction bits put 1.6e-11 LSB squared into the band. The bits
left out of the offset products (below) can raise each step's error from half an LSB to one and a
half. The model confirms both widths against the SQNDR row.

Every coefficient is used as a small offset from its nominal value, clamped to a window a little
wider than its legal range. A pin outside the window acts as the window's edge, so the products
stay bounded and the integrators still saturate rather than wrap.

.. list-table::
   :header-rows: 1

   * - Word
     - Bits
     - Fraction bits
     - Note
   * - d1
     - 18
     - 12
     - rounding unshaped
   * - d2
     - 14
     - 8
     - rounding shaped once
   * - drive of stage 1, 4 e1 - y
     - 13
     - 6
     - exact
   * - drive of stage 2, gamma d1 + 4 e2 - 2 y
     - 16
     - 8
     - gamma d1 rounded
   * - alpha offset from 1
     - 12
     - 15
     - alpha from 0.9375 to 1.0625
   * - beta offset from 1
     - 13
     - 15
     - beta from 0.875 to 1.125
   * - gamma offset from 7/8
     - 13
     - 15
     - gamma from 0.75 to 1

Each integrator forms alpha d + beta x as d + (alpha - 1) d + x + (beta - 1) x and rounds once.
The offset products leave out the low bits of the value that move them by less than half an LSB of
the result: 3 bits of each state in the leak, 5 bits of d1 in gamma d1 and 2 bits of the stage 2
drive. Each offset product is a radix-4 Booth multiplier whose rows are not sign-extended, which
alone took the count from 8,101 to 6,613 cells. The sinc2 scaling by 8/7 is done with three adds
(74898 = 2 x 9 x 4161) and is exact.

tests/narrowing.test (a tcltest case, run by tests/all.tcl) runs tests/narrowing_bench.sv in Icarus.
It drives the narrow path and the first one (tests/cases/reference_path.sv, its modules renamed)
with one fixed-seed decision stream over 20 pin settings of 4,003 cycles each: nominal, both ends of
every legal range, mixed ends, settings outside the legal ranges inside and beyond the clamps, and
ten random legal settings. The first path gets each pin clamped to the narrow path's window. Twice
the narrow states are set to the ends of their range to drive both integrators into saturation.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Bound
     - Largest seen
   * - one step of d1 from the same state and drive (2^-16 LSB)
     - 17
     - 15
   * - gamma d1 (2^-16 LSB)
     - 193
     - 186
   * - one step of d2 (2^-16 LSB)
     - 385
     - 336
   * - y from the same d2 and q
     - exact
     - exact
   * - RESULT from the same words
     - exact
     - exact
   * - whole paths, y (LSB of y), legal pins
     - 8
     - 5
   * - whole paths, RESULT (LSB of RESULT), legal pins
     - 37,450
     - 59

The step bounds are the narrow path's single rounding plus its left-out bits, and one LSB for the
first path's own two roundings. The whole paths cannot agree exactly. As soon as the two round one
y differently, that difference of one LSB of y is fed back, and the words then differ within the L1
gain of the digital loop from a rounding step of y to y. That gain is below 5.4 over the legal pin
ranges (and reaches 42 at the corner of the clamp windows). The RESULT bound follows from the y
bound through the sinc2 weights. A gain offset of the wrong sign in one integrator gives more than
1,000 mismatches.

Reset test
----------

benches/reset_test.sv holds the digital path with legal pins and random legal decisions. It starts
with EN high and an unknown state, drops EN with the clock stopped, clocks five cycles in
power-down, wakes, runs 400 cycles, drops EN between two edges, stops the clock, wakes again and runs
400 more. Every output (PD, RST, Y, RESULT, VALID, READY) is checked on every falling CLK edge after
the first EN fall and at each EN fall, 810 checks in all, and the bench prints
``unknown_outputs = N``. The command bench ``logic`` (benches/logic.tcl) compiles and runs it and
prints the figure only if every testbench compiled, ran to its end and printed its line.
tests/logic.test applies tests/faults/reset_y_not_cleared.patch, which leaves y out of the
asynchronous clear, to a copy, and the bench then counts 6 unknown outputs.

$isunknown of a concatenation of signed vectors returned 1 in Icarus 13.0 for known values. The
benches call it on one vector or on a variable assigned from the concatenation.

Digital path through the stock flow
-----------------------------------

flow/flow.tcl runs the stock ORFS flow (platform ihp-sg13g2) on the digital path into build/flow,
from synthesis to the filled and routed layout, and stops before the stock LVS step, which fails as
installed. flow/config.mk repairs the slow and fast corners (CORNERS = slow fast) with 0.2 ns of
hold margin, places every cell with one free site either side, builds the clock tree in clusters of
at most 8 sinks with buffers every 100 um, puts the routing tracks on the cells' grid (0.48 um in
x, 0.42 um in y on Metal1 to Metal5), reduces the global routing capacity by 30% (by 80% on
Metal2) and places fill cells without decap. flow/digital_path.sdc gives a 10 MHz clock, a 5% early
and late derate, and input delays of 2 to 60 ns on the decisions, which the estimator and quantizer
latches set late in phi2 and clear after the phi1 non-overlap. The coefficient pins are timed as
inputs from a register on the same clock, and EN is a false path, since it is synchronised inside.

After the flow the script times 6_final.odb with the flow's extracted parasitics and the SDC at
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, and adds up the violations that
the flow counts: routing DRC and antenna nets after detailed routing, and slew, capacitance and
fanout in the final report. The bench ``flow`` prints the worst of both corners. The figures below
come from the first attempt at the flow's time limit (Flow time).

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - setup slack (ns)
     - 23.228
     - 33.337
   * - hold slack (ns)
     - 0.464
     - 0.192

The routed block holds 7,418 standard cells (fill excluded) of 85,041 um2 in a core of 264,772
um2 (32% utilisation, die 550.8 um square), with no violation. The flow's synthesis gave 6,943
cells of 79,794 um2 with ABC's area script. The first, wide path gave 17,964 cells of 184,597 um2
after synthesis with the speed script, and that run was stopped in detailed routing after 22
minutes.

OpenSTA crashed in sta::max_fanout_violation_count in a session that read only the final database,
the Liberty files and the SDC, and rsz::design_area returned square metres there, so the counts and
the area are read from the flow's own metrics instead.

Flow time
~~~~~~~~~

The flow must finish in 10 minutes on two threads. Before the changes below, ``signoff sim
signoff/modulator.toml flow --corner tt`` took 25.1 minutes and 44.8 CPU-minutes (2,641 s user, 47
s system, measured with /usr/bin/time) on the 8-core machine with a load of 8 to 10. Detailed
routing took 36 CPU-minutes (19.4 minutes) of it. Its first three passes cost 6 to 7 CPU-minutes
each (1,471, 501 and 461 violations, mostly Metal2 shorts and spacing at the cell pins) before it
converged in the seventh, and the repair of one antenna net then routed again. Each pin access cost
3 CPU-minutes, and the flow accessed the pins three times (global routing, detailed routing,
antenna repair). Everything up to global routing took 3.5 CPU-minutes. A run of the narrow path at
45% utilisation and placement density 0.6 had 1,140 and 578 violations in its first two passes and
was stopped, and a run at 30% and 0.45 did not route faster.

Partial runs found the causes. They ran ORFS with flow/config.mk into build/probe up to global
routing, or global routing alone on the saved clock tree, and then ``detailed_route`` for a few
passes on the routed database, one run at a time on two threads with the flow's seeds. On the flow
as it was they gave the same 1,471 and 501 violations in the first two passes. Global routing had
put 12,393 of its 26,745 units of demand on Metal2 and only 376 and 176 on Metal4 and Metal5, so
detailed routing laid 94,560 um of its 196,436 um of wire on Metal2, the layer of every pin via. Of
the first pass's violations, 955 were Metal2 spacing and shorts, and the few looked at in detail
lay on the Metal2 track of a cell pin, between two nets. sg13g2_a22oi_1, whose five signal pins
take five neighbouring Metal2 tracks and whose A1 reaches the track of B2 as well, is 272 of the
7,420 cells, and 157 of the 501 violations left after the second pass lay inside it. A pin access
run on its own spent 74 of its 89 seconds (wall time) on the rows of abutting cells (4,300 groups),
in which the access patterns of every two neighbours are checked against each other.

Neither the tracks nor the 30% capacity reduction was the cause. The tracks follow the tech LEF
pitches (0.42 um on the horizontal Metal1, Metal3 and Metal5, 0.48 um on the vertical Metal2 and
Metal4), the rows start on them (at 17.76 and 18.90 um, 37 and 45 pitches), and pin access found an
access point for every pin with 82 unique instances. The platform's own make_tracks.tcl sets the
Metal2 and Metal4 tracks 0.42 um apart, off the 0.48 um sites. A partial run with them (MAKE_TRACKS
empty) and both changes below had 1,255 unique instances, and its pin access in global routing took
491 CPU-seconds against 36 with the flow's tracks, so it was not routed further. Global routing
ended with no overflow on any layer, so the reduction never bound, and it was left as it was.

The flow now keeps 80% of Metal2 out of global routing (flow/fastroute.tcl), which moves the long
vertical runs up to Metal4, and pads every cell with one free site either side in global and
detailed placement (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT). The
padding keeps the pin vias of neighbours apart, and since no two cells abut, each cell is a group
of its own in pin access and no pairs are checked. The core, the corners, the margins, the SDC and
the checks of flow.tcl are unchanged.

.. list-table::
   :header-rows: 1

   * - Partial run
     - Pin access in detailed routing (CPU-s)
     - Violations after each pass
     - CPU time of each pass (s)
   * - flow as it was
     - 156
     - 1,471, 501
     - 318, 296
   * - 80% of Metal2 kept out (load about 9)
     - 190
     - 823, 134
     - 170, 199
   * - 80% of Metal2 kept out, cells padded
     - 27
     - 782, 95, 59, 0
     - 181, 197, 72, 2

With Metal2 kept out, global routing put 5,746 units on Metal2 and 6,832 on Metal4, and the first
pass had 55 Metal2 shorts instead of 470. The padding took pin access from 4,300 groups to 7,418
and from 156 to 27 CPU-seconds, and it made the routed wire longer (222,734 um after the first pass
against 196,436 um).

The first attempt at the time limit ran the bench with both changes. It took 6.96 minutes (6:57.8)
and 11.5 CPU-minutes (654.9 s user, 35.4 s system, measured with /usr/bin/time) on two threads,
with a load of about 7 on the 8 cores, and printed setup slack 23.228 ns, hold slack 0.192 ns and 0
violations. Detailed routing took 415 CPU-seconds (3.6 minutes) in four passes, with 782, 95, 59
and 0 violations as in the partial run, and found no antenna violation, so nothing was routed
again. Global routing took 58 CPU-seconds and everything before it 1.9 CPU-minutes (user and system
time from the logs of ORFS).

The second attempt ran the bench again on commit 2408469, which holds both changes. It took 8.06
minutes (8:03.8) and 13.3 CPU-minutes (758.2 s user, 37.7 s system) with a load of 5 to 6.5, and
gave the same figures, cells and passes. Detailed routing took 475 CPU-seconds (4.1 minutes) of
it. No third attempt was run.

A partial run up to the clock tree with REMOVE_ABC_BUFFERS = 1 removed the 385 buffers that ABC had
put in, but the fanout repair then put in 420 buffers instead of 265, and the block held 7,190
cells of 80,073 um2 after the clock tree against 7,418 cells of 85,041 um2. The variable is
deprecated in this ORFS and saves 3% of the cells, so it was left out and that run was not routed.

Bias
----

The start-up leg never acts in the start-up bench: IREF keeps the mirror conducting during the
supply ramp, so the leg's gate peaks at 12 to 43 mV. It acts only if IREF arrives while the mirror
gate is held low. The start-up row is met at every corner, because the reference current ramps with
the supply.

In the first integration run VCMI moved by about 60 mV each phase, because the Cs bottom plates
return their common-mode charge to VCMI in phi2. The follower sinks only 10 uA, so VCMI recovers
slowly upward. The loop converts with it, but the virtual-ground common mode sits near 0.29 V
instead of 0.35 V.

First conversions
-----------------

Run: ``bash .ci/run`` in a clean clone on 2026-12-20, which ran the conversion bench at the four
corners (0.25 V differential input, coefficient pins at one, GAMMA_D at 0.875). The figures are from
the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - First result (V)
     - Error (% of FS)
     - Result after wake-up (V)
     - swing_v (V)
     - CPU (min)
   * - tt
     - 0.25171
     - 0.284
     - 0.25171
     - 0.454
     - 62
   * - ss_cold
     - 0.25001
     - 0.002
     - none
     - none
     - stopped
   * - ss_hot
     - 0.25012
     - 0.019
     - none
     - none
     - stopped
   * - ff_hot
     - 0.25313
     - 0.522
     - 0.25313
     - 0.416
     - 60

The result after wake-up equals the first to the last bit at tt and ff_hot, so the reset clears
the analog and digital states alike. This is the first attempt at each of the rows below.

The function row misses at ff_hot by 0.13 mV of the 3 mV budget. The error grows from the slow to
the fast corners (0.01 mV at ss_cold, 1.7 mV at tt, 3.1 mV at ff_hot), which points to a term that
follows device speed, such as charge injection of the sampling and steering switches or a
correction whose scale is not exactly 4 LSB. The capacitor bench that measures each stage's offset
and correction scale is not built yet, so the term is not separated.

The integrator swing misses at tt by 4 mV (0.454 V against 0.45 V). The estimator budget allows
40 mV of comparator offset and 100 mV of kick at the output, and the swing is the transient peak,
kick included.

At ss_cold and ss_hot the transient stopped with "timestep too small" in the second conversion
(at 23.3 us at ss_cold, at node vcm, and at 20.0 us at ss_hot), after the first result. The decks
run with reltol 1e-3 to fit the run into an hour. The tool facts recommend gear integration with
reltol 1e-4 against such stops, which would cost about 1.3 times the CPU time.

The planted fault that narrows the OTA input pair leaves the step unsettled at the end of phi2. The
ota bench then printed no settling figure, and signoff counted a run without a figure as no catch.
A step that is not inside the band for the last tenth of its record now prints the whole record
after its start (47.8 ns in the ota bench), which fails the row, so the fault is caught (ota bench
at tt on a patched copy: 47.8 ns and 59.1 dB). A second fault, the second cascode's gate taken from
the first side's gain booster, lowers the DC gain to 46.6 dB at tt and is aimed at the gain row.

The planted amplifier faults rebuild the layout, and signoff builds faults side by side. In the
sign-off run of commit c572e65 the booster-swap fault's build failed, so it counted as no catch.
The kit's KLayout pcell library writes its preprocessed code to a fixed name in the temporary
folder (rfnmos_code_pre.py), and the two builds removed each other's file. layout/stage.tcl now
gives every pcell run a temporary folder inside its own build folder.


Real-number model
-----------------

The model (model/analog_stage.sv, model/modulator_model.sv) is two instances of one analog stage,
a quantizer and the digital path RTL as it is, run by Verilator (``make model`` builds
build/model/model_run). A stage follows the stage equations in LSB (0.15 V differential):
A[n+1] = a·A[n] + b·g·u[n] − c·e[n] + offset, where c is the charge of a high or of a low
correction, and the estimator sets e from P = A + g·u against ±2 LSB plus its own offset. Stage 2
takes A1 as u. The quantizer is q = A2 > offset. Thermal noise is not modelled.

modulator_model has these ports, with the stage parameters once for each stage (suffix 1 or 2):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - clk, en
     - input
     - the digital path's CLK and EN
   * - x
     - input real
     - differential input in LSB
   * - alpha_d1, beta_d1, alpha_d2, beta_d2, gamma_d
     - input [15:0]
     - the coefficient pins, Q1.15
   * - leak, input_gain
     - input real
     - a and b·g
   * - correction_high, correction_low
     - input real
     - charge of a high and of a low correction in LSB (4 when exact)
   * - offset
     - input real
     - charge added every cycle in LSB
   * - estimator_gain, estimator_offset_high, estimator_offset_low
     - input real
     - weight of u in P, and each comparator's offset in LSB
   * - quantizer_offset, limit
     - input real
     - quantizer offset and the OTA's output range in LSB
   * - a1, a2
     - output real
     - held integrator outputs in LSB
   * - e1_hi, e1_lo, e2_hi, e2_lo, q
     - output
     - estimator and quantizer decisions as the digital path registers them
   * - pd, rst, y, result, valid, ready
     - output
     - the digital path's outputs

The model bench (``signoff sim signoff/modulator.toml model --corner CORNER``) first simulates the
ota deck and the capacitor bench's circuit at its corner. Its parameters are:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - leak a
     - capacitor bench, leak
   * - input charge gain b·g
     - capacitor bench, input_gain
   * - high and low correction
     - capacitor bench, correction_high_v and correction_low_v over 0.15 V
   * - offset
     - capacitor bench, offset_mv times input_gain
   * - estimator and quantizer offsets
     - the specification's 40 mV comparator bound, both estimators tripping 40 mV beyond ±Vref
   * - output limit of both integrators
     - ota bench, output_swing_v (differential output where the gain has fallen 3 dB)

Stage 2 is the same cell and takes the figures of stage 1. The estimator weights u by the nominal
7/8. An integrator output that would pass the limit is held at it, as the OTA would clip, and the
run counts such cycles. With the comparators at 40 mV the integrators peak at 0.341 V, inside the
OTA's 0.53 V range at tt, so the limit never acts in the bench.

The matched pins are αd = a and βd = c/4, the mean of both corrections. Before calibration each of
ALPHA_D1, BETA_D1, ALPHA_D2 and BETA_D2 is 2% from its match. The signs were chosen once, by the
SQNDR of a 0.5 V sine (16,384 samples, bin 25) in all 16 sign combinations, with a = 0.9987, b·g =
0.876 and corrections of 0.601 V. αd1 decides it: every combination gave 56.2 to 56.6 dB, and the
sign of βd2 moved nothing. A high αd lies above the legal range (αd ≤ 1), so both αd are taken
low, and all four low gave the lowest figure (56.16 dB).

The calibration follows the steepest-descent search of "Hybrid ΣΔ Modulators With Adaptive
Calibration", section III-B. The input is a 0.6 V impulse every eighth cycle, whose harmonics all
fall on nulls of the sinc2 filter. The in-band noise power is the variance of 1,024 sinc2 results
after the first two (the paper's equation 13). The search works on its logarithm in pin codes.
Central differences of 8 codes give the gradient, and αd1 moves an eighth as far as the other pins
for the same slope. A step that lowers the noise is taken and the next grows by half, and one
that does not is halved. The search starts with a step of 256 codes, keeps every pin in its legal
range, and stops after 200 noise estimates or below a step of one code. GAMMA_D stays 0x7000.

The peak SQNDR at OSR 64 is the best of a sine at -20, -12, -6, -4, -3, -2, -1.5, -1, -0.5 and 0
dB of the 0.6 V full scale, bin 101 of 65,536 samples after 1,024 cycles, Hann window. The signal
is the tone's bin and one either side, and the noise is every other bin from 2 to N/128. The sweep
stops at full scale, where the calibrated figure is still rising at three of the four corners. The DC gain
error with the calibrated pins is the slope between the mean results at -0.25 and +0.25 V.

``model::dc_result`` in scripts/model.tcl runs the model at one DC input with given parameters and
pins and returns its first sinc2 result in volts, for a comparison with the transistors at the
same corner.

The model runs about 550,000 cycles a CPU second with its word written every cycle (1.80 s for
``build/model/model_run +stimulus=sine +amplitude_v=0.5 +bin=101 +length=1000000 +record=y
+skip=1024``, 1,001,024 cycles). The model part of the bench (both sweeps, the calibration and
the gain) took 62 CPU seconds with the tt figures, and the whole bench 564 CPU seconds at tt
(/usr/bin/time), most of it the capacitor bench's circuit (361 s) and the ota deck.

Calibration attempts
~~~~~~~~~~~~~~~~~~~~

These trials used the stand-in figures of the sign choice above, a 0.6 V impulse every eighth
cycle and pins 2% low. The first search took the gradient from one-sided steps of 8 codes and
moved every pin alike. It
found αd1 within two codes but left βd1 and αd2 near their 2% errors, and a 0.5 V sine then read
80 dB against 85 dB with matched pins. The noise is about a thousand times as steep in αd1 as in
the others, so a one-sided step at the optimum reads that curvature as a slope, and the
normalised direction pointed along αd1 alone. Central differences removed the false slope but
still left βd1 near its error. Scaling the αd1 step by 1/8 moved βd1 and αd2 to within 0.2% of their matches, and the
same sine then read 85.0 dB.

The in-band noise of the impulse train falls steadily as βd2 falls, so the search lowers βd2 to
about 0.95. At the corners βd1 also ends 0.3 to 1% from its match, while αd1 lands within 21
codes. The SQNDR of a sine changes by less than 0.3 dB over βd2 from 0.98 to 1.02, so this
was left as it is.

DC transfer
~~~~~~~~~~~

``make transfer`` runs the model bench at tt and writes build/model/transfer_tt.dat, the mean of
sinc2 results 3 to 10 at every 10 mV from -0.66 to +0.66 V, with the calibrated pins and with the
pins at one (ALPHA_D and BETA_D 0x8000, GAMMA_D 0x7000). Its run at tt (515 CPU seconds, the same
figures as the bench) gave:

.. list-table::
   :header-rows: 1

   * - Input (V)
     - Calibrated pins (V)
     - Pins at one (V)
   * - -0.66
     - -0.657598
     - -0.660147
   * - -0.25
     - -0.249339
     - -0.250256
   * - 0
     - -0.000420
     - -0.000215
   * - +0.25
     - +0.248524
     - +0.249438
   * - +0.66
     - +0.656729
     - +0.659280

With the pins at one the gain error is -0.06% and the offset -0.2 mV. The calibrated pins lose
0.43% of the gain, as the leaky loop does at αd1 = a1.

Planted fault of the model
~~~~~~~~~~~~~~~~~~~~~~~~~~

A unit left out of both Cf would raise both charge gains alike, and βd absorbs that. The planted
fault (tests/faults/cd_half_unit_missing.patch) leaves one unit of Cd half a on the P side out of
the schematic and draws a dummy in its place, so the extraction still matches. A high correction
then moves 15 of the 16 units and a low one all 16. βd can match only one of them, so the
difference leaks into the band with every correction of stage 1. On a patched copy at tt the
capacitor bench's circuit gave corrections of 0.56325 and 0.60081 V and an offset of 5.28 mV, and
the model bench printed 37.19 dB before and 37.10 dB after calibration (579 CPU seconds).
signoff/modulator.toml names it against the model_sqndr row.

In the CI run of commit 203668a the fault's model bench read 37.1 to 38.1 dB at tt, ss_hot and
ff_hot, but at ss_cold the ota deck on the patched copy found no operating point (gmin and source
stepping failed in every ac analysis, then the transient operating point stopped with timestep too
small), so the row had an error there instead of a failure, and signoff counted no catch. The
fault stays as it is, listed on signoff/pending. The ota bench itself did not change, so the
operating point is lost through the patched network alone; where its floating node comes from was
not examined.

The CI run of commit 1c2c29a, whose extracted netlists are sorted and rounded (Timestep too small),
caught the fault: its faults check passed 4 of 5 items, and the one failure was that nothing
failed any more under the pending row of this fault (read from the run's printed summary; the
fault run's own values were not printed there). The row is off signoff/pending. The ss_cold stop of the earlier run thus followed the
unsorted capacitor order of that build, as run b's stop did; the ota deck's operating point on
the patched copy was not examined further.

Model results
~~~~~~~~~~~~~

Run: ``signoff sim signoff/modulator.toml model --corner CORNER``, one corner at a time, on the
extracted ota, sc_network and comparator and the schematic bias and clockgen.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - peak SQNDR after calibration (dB)
     - 86.65
     - 83.74
     - 87.04
     - 85.12
   * - amplitude of the peak (V)
     - 0.600
     - 0.600
     - 0.600
     - 0.566
   * - SQNDR before calibration, pins 2% low (dB)
     - 58.53
     - 58.60
     - 58.13
     - 57.96
   * - ALPHA_D1, BETA_D1 after calibration
     - 32711, 32691
     - 32730, 32476
     - 32699, 32692
     - 32702, 32705
   * - ALPHA_D2, BETA_D2 after calibration
     - 32583, 31245
     - 32448, 30805
     - 32556, 31422
     - 32149, 31200
   * - matched ALPHA_D and BETA_D
     - 32714, 32822
     - 32709, 32812
     - 32696, 32785
     - 32704, 32812
   * - DC gain error with calibrated pins (%)
     - -0.427
     - -0.318
     - -0.523
     - -0.479
   * - integrator peak in the model (V)
     - 0.341
     - 0.341
     - 0.341
     - 0.341
   * - OTA output range, the model's limit (V)
     - 0.533
     - 0.453
     - 0.370
     - 0.502
   * - noise estimates of the search
     - 206
     - 180
     - 200
     - 171
   * - CPU seconds of the bench
     - 564
     - 547
     - 499
     - 581

The OTA's differential output range at ss_hot, where its gain has fallen 3 dB, is 0.37 V. The
model's integrators stay below 0.341 V, so its limit never acts, but the specification allows the
transistor integrators 0.45 V, and the estimator budget spends that margin on comparator offset
and the phi2 kick. At ss_hot an integrator that reaches 0.4 V is therefore in the OTA's compressed
range, which the model leaves out below its limit.

Logic bench
-----------

The logic bench runs the RTL digital path inside the real-number stages of the model
(modulator_model) in Icarus, beside a real-number reference of the digital path
(model/digital_reference.sv) that reads the same decisions. Run: ``tclsh benches/logic.tcl`` (with the reset test), whose
logic bench builds and runs in about 2.5 s on one thread and prints ``failures = N``. The stages are
the nominal ones: lossless, g = 7/8, a correction of 4 LSB and no offsets.

At every CLK fall PD, RST, READY and VALID must equal the reference, and Y and RESULT must lie
within a rounding bound of it. The reference takes each pin within the window that the RTL
allows (alpha 0.9375 to 1.0625, beta 0.875 to 1.125, gamma 0.75 to 1), so a pin far outside its
legal range must act as the window's edge. The RTL rounds y to 6 fraction bits (at most 2^-7 LSB),
each step of d1 errs by at most 2^-12 LSB (rounding and the dropped low bits of its state), and
each step of d2 by at most three halves of 2^-8 plus beta2 times the 1.5 x 2^-8 of gamma times d1.
Its own loop feeds these errors back through c1 = 1 and c2 = 2. The bound on Y is the sum of the
magnitudes of that loop's error response at the case's pins, and RESULT adds the rounding of 8/7
and of the result word. Independently of the reference, READY must rise 12 cycles after the first
CLK rise that sees EN high, the first VALID 128 cycles after READY and each further one 64 cycles
after the last, and at nominal pins every DC result must lie within 0.5% of full scale of the
input. A run that reaches the limit of 20,000 CLK periods ends with no summary, which the command
counts as a failed run.

The legal ends of the pins are rounded inwards to 0x799A (0.95), 0x7334 (0.9), 0x8CCC (1.1) and
0x6667 (0.8). On the narrowed digital path the clean run made 32,737 checks in 23 cases with no
failure (``tclsh benches/logic.tcl``). The largest Y error was 0.0416 LSB against a bound of
0.1164 (BETA_D2 at 0xFFFF), 0.0244 against 0.0627 at nominal pins, and RESULT stayed within
1.9e-4 LSB of the reference. The first version of the bench, written for the wider path, expected
the three pins far outside their ranges (ALPHA_D1 at 0xFFFF, ALPHA_D2 at 0x0000, BETA_D2 at
0xFFFF) to make the loop unstable and drive a state to its rail. The narrowed path clamps each
pin to its window, where these loops are stable, so on it those cases failed 759 checks against
a reference that used the raw pins. The reference now applies the same windows, and the three
cases check that each pin acts as its window's edge. Saturation of the states themselves is
checked by tests/narrowing.test. The EN cases drop EN 37 ns after a CLK rise, once for 20 ns
within a cycle and once during the release count, and the stopped-clock cases stop CLK low and
high 230 ns before EN falls. Every output must be cleared 1 ns after EN falls, with no clock edge.

The planted fault tests/faults/sinc2_synchronous_clear.patch makes the clear of the decimator
synchronous. On a patched copy of the narrowed path the bench counted 81 failures (77 on the
wider path): RESULT kept its last value after EN fell in every case, and was unknown at power-up
with CLK stopped. The reset test counted one unknown output on the same copy.
