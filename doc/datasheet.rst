godeltahybrid datasheet
=======================

godeltahybrid is a hard macro for IHP SG13G2 that digitises droop and current-sense voltages for a
processor's power-management telemetry. It is a second-order hybrid sigma-delta modulator clocked
at 10 MHz, with a sinc2 decimator by 64 that gives one 24-bit result every 6.4 us. It runs on
sg13_lv devices from 1.08 to 1.32 V over 0 to 100 C and powers down between bursts.

Each of the two stages is a hybrid integrator. A bottom-plate switched-capacitor integrator holds
the stage's analog state, and an overload estimator predicts its next output from the held output
and the stage input. When that output would leave ±Vref (0.3 V differential), the estimator takes
2 Vref out of the analog integrator through its correction capacitors and adds the same amount to
a digital integrator that replicates the stage. The analog swing therefore stays near ±Vref for
any input within full scale, while the sum of the analog and digital states behaves as a plain
second-order loop. The modulator's output feeds back to the digital integrators only, so the macro
has no multibit DAC. The digital integrators' leak, gain and inter-stage coefficients are pins, so
that a calibration can match the digital path to the analog one.

Block diagram
-------------

.. code-block:: text

               VREFP VREFN VCM                      IREF        CLK        EN
                 |     |    |                         |          |          |
              +--v-----v----v-------------------+  +--v---+  +---v-----+   |
    INP/INN ->| stage 1                          |  | bias |  | clockgen|   |
              |  sc_network (Cs 7, Cd 16, Cf 8)  |  +------+  +---------+   |
              |  ota, estimator comparators x2   |--A1--+                    |
              +----------------------------------+      |                    |
              +----------------------------------+      |                    |
              | stage 2 (the same cell)          |<-----+                    |
              +----------------------------------+--A2--> quantizer          |
                    | E1HI E1LO E2HI E2LO            Q |                     |
              +-----v----------------------------------v---------------------v-+
              | digital_path: enable and reset sequencer, hybrid digital         |
              | integrators (ALPHA_D, BETA_D, GAMMA_D in Q1.15), sinc2 by 64     |
              +------------------------------------------------------------------+
                    PD, RST to the analog     Y[11:0]  RESULT[23:0]  VALID  READY

The capacitors are the kit's cap_cmim in units of 50 fF. Cs samples the stage input, each half of
Cd makes a correction from VREFN or VREFP, and Cf is the integrating capacitor. The amplifier is a
folded-cascode fully differential OTA with NMOS gain boosters and switched-capacitor common-mode
feedback. The estimator comparators and the quantizer are StrongARM latches. The bias generator
derives every current from IREF, has a start-up leg and produces the sampling common mode VCMI.
The clock generator makes the non-overlapping phases from CLK with the kit's standard cells.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Port
     - Direction
     - Description
   * - VDDA, VSS
     - supply
     - analog supply, 1.08 to 1.32 V
   * - VDDD
     - supply
     - digital path supply, same range
   * - INP, INN
     - input
     - differential input about VCM, full scale ±0.6 V
   * - VREFP, VREFN
     - input
     - VCM ± 0.15 V, so Vref is 0.3 V differential; 100 nF to VSS within 10 Ω
   * - VCM
     - input
     - 0.55 V, input and output common mode; 100 nF to VSS within 10 Ω
   * - IREF
     - input
     - 10 uA bias reference flowing into the pin. While EN is low the IREF pin still sinks the
       reference current to VSS, and the power-down current counts VDDA alone.
   * - CLK
     - input
     - 10 MHz, 50% duty cycle; CLK high is the sampling phase
   * - EN
     - input
     - enable, asynchronous; low powers the macro down and clears the digital state
   * - ALPHA_D1, BETA_D1, ALPHA_D2, BETA_D2, GAMMA_D
     - input [15:0]
     - digital integrator coefficients, unsigned Q1.15 (0x8000 is one)
   * - Y
     - output [11:0]
     - modulator word, two's complement, 6 fraction bits of an LSB (0.15 V)
   * - RESULT
     - output [23:0]
     - sinc2 result, two's complement, 18 fraction bits of an LSB, referred to the input
   * - VALID
     - output
     - one-cycle strobe when RESULT changes
   * - READY
     - output
     - conversion running

Operation
---------

Enable and reset
~~~~~~~~~~~~~~~~

EN high releases the analog power-down at once. The bias and the amplifiers start, and the phases
run, while both analog integrators and the digital state are held in reset. Reset is released
synchronously on the twelfth CLK rise after the first rise that samples EN high, and READY rises
with it. The twelve cycles refresh the common-mode feedback capacitors while the outputs are held,
so the integrators start from their final common mode. The specification allows at most 2 us from
EN to a settled bias and settled output common modes.
EN must be low while the supplies rise, because EN low is the only reset of the digital path.

Conversion
~~~~~~~~~~

The input is sampled on Cs while CLK is high and integrated while CLK is low. The estimator
comparators decide at the end of the sampling phase, and their decisions and the quantizer's are
registered by the digital path on the next CLK rise. Y is updated every cycle. The sinc2 decimator
averages Y over two periods of 64 cycles, so the first RESULT after the release of reset appears
128 cycles later, and a new one every 64 cycles after that. VALID is high for one cycle with each
new RESULT and is best sampled on the falling edge of CLK. RESULT is scaled by 8/7 in the decimator
to refer it to the input, and the input voltage is RESULT × 0.15 V / 2^18.

References
~~~~~~~~~~

VREFP, VREFN and VCM must each be decoupled to VSS by at least 100 nF behind at most 10 Ω, as in
the conversion and ota benches. In a phi2 that corrects, the correction capacitors of a stage draw
about 0.24 pC from one reference and return about 0.14 pC to the other, and the integrator output
follows the differential reference error at twice its size (Cd/Cf). With 10 nF the references
recover over about 100 ns, and at ss_hot the first stage's -0.12 V step then settles to 0.1% in
45.8 ns instead of 37.1 ns (a copy of the ota bench with phi2 held for 400 ns, outside CI).

Power-down
~~~~~~~~~~

EN low asserts power-down and reset asynchronously, even with CLK stopped. The bias and both
amplifiers turn off, the phases stop, the integrating capacitors are tied to the common-mode
levels, and the digital state is cleared in the same instant. The next enable starts a new
conversion from a cleared state. While EN is low the IREF pin still sinks the reference current
to VSS, and the power-down current counts VDDA alone.

Coefficients and calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ALPHA_D1 and ALPHA_D2 set the leak of the digital integrators and should equal the leak of the
analog integrators, BETA_D1 and BETA_D2 their gain, and GAMMA_D the inter-stage gain, 0.875 by
design (0x7000). The legal ranges are 0.95 to 1 for ALPHA_D, 0.9 to 1.1 for BETA_D and 0.8 to 0.95
for GAMMA_D. Each pin acts within a window a little wider than its legal range (ALPHA_D 0.9375
to 1.0625, BETA_D 0.875 to 1.125, GAMMA_D 0.75 to 1), and a value beyond the window acts as its
edge. The digital integrators saturate, so the output never wraps around.

With every coefficient at one and GAMMA_D at 0.875, the DC result equals the input. A mismatch
between the digital and analog integrators of stage 1 leaks the estimator's corrections into the
band unshaped, so the noise floor depends on calibrating ALPHA_D1 and BETA_D1 above all.

The coefficients are calibrated off line with the real-number model of the macro, whose
parameters come from simulations of the amplifier and of the first stage's charge transfer at
the same corner. An impulse of 0.6 V every eighth cycle is applied at the input. Its harmonics fall
on nulls of the sinc2 filter, so the variance of the sinc2 results measures the in-band noise
that a mismatch between the digital and the analog integrators leaks into the band. A
steepest-descent search on the logarithm of that variance tunes ALPHA_D1, BETA_D1, ALPHA_D2 and
BETA_D2 within their legal ranges, starting 2% below their matched values, as the method of
"Hybrid ΣΔ Modulators With Adaptive Calibration" (section III-B) describes. GAMMA_D stays at
0x7000. The calibrated ALPHA_D1 is below one, so the loop leaks and the DC gain falls by about
2(1 - ALPHA_D1); the calibrated gain error is given below.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Value
     - Condition
   * - CLK frequency
     - 10 MHz
     - 50% duty cycle
   * - EN to READY
     - 12 CLK rises after the first rise that samples EN high
     - EN changes at least 1 ns after a CLK rise
   * - READY to the first VALID
     - 128 CLK cycles
     -
   * - VALID period
     - 64 CLK cycles (6.4 us)
     -
   * - EN low to PD, RST asserted and digital state cleared
     - asynchronous
     - also with CLK stopped

Results
-------

Every figure below comes from one run of ``.ci/run`` on 2026-12-22 in a clean clone of commit
e678f58 with an empty HOME, the first with the router-free drawing, which ran ``signoff run`` on
both configurations, unless a row names another run. Both ended SIGNOFF PASS: ``signoff/stage.toml``
with DRC, LVS and extraction of the drawn cells, and ``signoff/modulator.toml`` with all 22 rows and
all four planted faults. The source says what was simulated. "Extracted" rows simulate the drawn ota,
sc_network and comparator with their extracted capacitance (layout/extract.tcl) and the bias and
clock generators from their schematics; signoff prints these rows as met on the schematic because
those two cells are not drawn. "Model" rows come from the real-number model, whose parameters the
same bench takes from the ota and capacitor decks at its corner on the extracted cells. The
mismatch rows ran 30 fixed-seed samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 10 10 10 10

   * - Figure
     - Limit
     - Source
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - sinc2 result error at +0.25 V, first conversion and after wake-up (% of FS)
     - 0.5 max
     - extracted
     - 0.1362, 0.1344
     - 0.1199, 0.1197
     - 0.1081, 0.1079
     - 0.1238, 0.1238
   * - integrator swing, transient peak (V)
     - 0.45 max
     - extracted
     - 0.327
     - 0.315
     - 0.326
     - 0.304
   * - model against transistors, first sinc2 result (% of FS)
     - 0.2 max
     - model, extracted
     - 0.0317
     - 0.0480
     - 0.0598
     - 0.0442
   * - OTA DC gain with integrator load (dB)
     - 60 min
     - extracted
     - 66.7
     - 65.7
     - 63.3
     - 64.8
   * - OTA phase margin, worst of both phases and both stage loads (deg)
     - 60 min
     - extracted
     - 81.7
     - 81.7
     - 87.5
     - 78.9
   * - common-mode feedback phase margin (deg)
     - 45 min
     - extracted
     - 83.8
     - 78.1
     - 83.1
     - 85.4
   * - OTA 0.1% settling from the start of phi2 against the settled output, slower of a -0.38 V
       and a -0.12 V step (ns; CI run of f1dee95)
     - 40 max
     - extracted
     - 27.4
     - 33.5
     - 37.1
     - 28.2
   * - estimator decision 1 mV beyond the trip point (ns)
     - 3 max
     - extracted
     - 1.45
     - 2.12
     - 2.30
     - 1.20
   * - wake-up from EN, bias within 1% and common modes within 10 mV (us)
     - 2 max
     - extracted
     - 0.92
     - 0.80
     - 0.90
     - 1.32
   * - active VDDA current (uA)
     - 800 max at tt
     - extracted
     - 640
     - 613
     - 627
     - 675
   * - power-down VDDA current (uA)
     - 5 max at ff_hot
     - extracted
     - 0.18
     - 0.13
     - 0.31
     - 2.66
   * - bias current error 100 us after a supply ramp (%)
     - 1 max
     - schematic
     - 0
     - 0
     - 0
     - 0
   * - first OTA input offset, mean and 3 sigma (mV)
     - ±12
     - extracted
     - -4.40 to 4.37
     -
     -
     -
   * - high estimator comparator offset at the estimator input, mean and 3 sigma (mV)
     - ±40
     - extracted
     - -29.5 to 31.2
     -
     -
     -
   * - low estimator comparator offset, mean and 3 sigma (mV)
     - ±40
     - extracted
     - -34.1 to 25.3
     -
     -
     -
   * - peak SQNDR at OSR 64 after calibration, thermal noise excluded (dB)
     - 72 min (78 stretch)
     - model
     - 82.32
     - 84.09
     - 82.50
     - 80.29
   * - SQNDR before calibration, pins 2% low (dB)
     -
     - model
     - 58.09
     - 58.00
     - 58.08
     - 58.72
   * - in-band input noise, an estimate from .noise (uV rms; CI run of 97fcc31)
     - 60 max (stretch)
     - extracted
     - 133.5
     - 124.5
     - 153.6
     - 154.9
   * - logic bench failures, reset test unknown outputs (count)
     - 0 max
     - RTL
     - 0, 0
     -
     -
     -
   * - routed digital path: worst setup and hold slack at the slow and fast corners with a 5% derate (ns), violations
     - 0 min, 0 min, 0 max
     - stock flow
     - 23.228, 0.192, 0
     -
     -
     -

Against the CI run of commit ea8391a, on the earlier drawing of the same cells, the sinc2 result
error rose from 0.064 to 0.119% of full scale to 0.108 to 0.136%, and the calibrated peak SQNDR
fell from 85.37 to 87.45 dB to 80.29 to 84.09 dB; both rows are still met. The calibration search
ends at BETA_D2 codes 1.4 to 3.8% below the matched ones (about 32,800) here, and that run's
ended 0.3 to 7% below them. Neither change was traced to its cause.

The input noise estimate misses the stretch row, which gates nothing. Its figures come from the
CI run of commit 97fcc31, which corrected the method (design notes, In-band noise estimate): the
held phase integrated the gate and junction current noise at the virtual grounds without bound
at low frequency, which gave 299 to 588 uV before. The estimate is the amplifier's noise at its
input in the band, and its noise above the band folded by 64, referred to the input by
(Cs + Cd)/Cs, with the sampled kT/C of Cs and Cd added (47 to 55 uV). At tt that is 49.3 uV of
kT/C and 124.1 uV from the OTA, whose in-band part at its input is 35.0 uV of flicker and 3.7 uV
of thermal noise. The flicker noise of the input pair and of the gain boosters' input devices
leads. The current noise that the held phase integrates is printed apart (83 to 132 uV there);
in the sampled circuit it adds only its charge over a cycle, about 1.4 uV for 1 nA of gate
current.
The quantizer's decision is due only at the next CLK rise. On the
schematics it decided in 1.1 to 2.0 ns at 1 mV. On the extracted cells the comparator_timing bench's
quantizer pass, with 1 mV of differential input, gives no decision at the four corners and the ten
crossings. Copies of that bench at tt show that the extracted quantizer trips between 1 and 5 mV.
They decided in 1.27 ns at 5 mV and 1.15 ns at 20 mV (design notes, Crossings on the extracted
cells).

Outside CI, ``make crossings`` ran the shortest bench of each block at ten crossings of the corners
(slow devices cold and hot, fast devices hot at 1.08 V, devices against passives, and sf and fs) on
the netlists of commit e678f58. All 48 runs met every row that they judge, with the extracted OTA
at 62.4 dB of gain, 78.4 degrees of phase margin and 34.3 ns of settling at worst, and the
estimator comparators at 2.31 ns (design notes, Crossings on the extracted cells). Run again on the
netlists of commit 76bea0c with the settling judged against the settled output, the ota bench met
every row at its six crossings, with 35.2 ns of settling at worst.

Further characteristics
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure (source)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Run
   * - DC gain error with the calibrated pins, % (model)
     - -0.438
     - -0.445
     - -0.631
     - -0.464
     - CI run above
   * - calibrated ALPHA_D1, BETA_D1 (model)
     - 32709, 32747
     - 32710, 32959
     - 32684, 32213
     - 32701, 33133
     - CI run above
   * - calibrated ALPHA_D2, BETA_D2 (model)
     - 32768, 31716
     - 32625, 32347
     - 32768, 31533
     - 32768, 31956
     - CI run above
   * - VDDA power converting, mW
     - 0.768
     - 0.662
     - 0.677
     - 0.891
     - CI run above
   * - first stage offset at the input, no mismatch (capacitor bench), mV
     - -0.51
     - -0.45
     - -0.42
     - -0.55
     - CI run above, model bench

With the pins at one the DC result is exact to within the first stage's offset and the OTA's
finite gain, and the error stays below 0.12% of full scale from -0.66 to +0.66 V in the model.
Calibration lowers ALPHA_D1 to the analog leak (about 0.998), and the loop then loses 2(1 -
ALPHA_D1) of its DC gain, so a user who needs the DC accuracy of the transistor rows keeps
ALPHA_D1 at one and calibrates the other pins only.

The OTA's input offset reaches the input multiplied by (Cs + Cd)/Cs = 23/7, because the top plates
of Cs and Cd are reset to VCMI and meet the offset at the virtual ground in every phi2. The
capacitor bench with device mismatch (``make offset-mismatch``, 30 fixed-seed samples at tt on the
netlists of commit a0497b6, 99 CPU-minutes) puts the first stage's offset at the input between
-13.2 and +8.1 mV, with a mean of -1.66 mV and a sigma of 4.29 mV, so the mean and 3 sigma span
-14.5 to +11.2 mV. This agrees with 23/7 times the offset bench's 3 sigma (±14.4 mV from its sigma
of 1.46 mV). The same samples put the gain error between -0.135 and +0.057%, with a mean of
-0.032% and a sigma of 0.046%. The mean comes from the 30 samples' printed offsets and gain errors,
and signoff printed the spread and the sigma. No conversion with mismatch was simulated.

The project's extraction merges the parallel fingers of a device into one instance with m, so a
merged device takes one mismatch draw where the drawn fingers would take one each. The offset bench
was run at tt with 30 samples on an extraction that keeps every finger apart (a copy of
layout/netlist.tcl without the merge, on the drawing of commit 97fcc31, outside CI). Its first OTA
offset had a sigma of 1.25 mV over 29 samples, and one sample stopped at its operating point, against
1.46 mV over 30 samples on the merged netlist in the CI run of e678f58 (mean and 3 sigma -3.80 to
+3.72 mV against -4.40 to +4.37 mV). The merged netlist reads about 16% higher, which is within the
spread of a sigma taken from 30 samples (about ±13%), so in this run the merge made the row no
more optimistic than the drawn fingers would, and no finer statement can be made from it. That
extraction split every device of the OTA, the input pair (8 fingers of 8 um a side) among them, so
the run does not tell the pair's share apart; the comparator rows were not run this way.

The digital path's power is not simulated: the conversion bench runs it in d_cosim.

Area
~~~~

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - ota
     - 25,414
     - drawn, signoff/stage.toml
   * - sc_network
     - 78,704
     - drawn, signoff/stage.toml
   * - comparator
     - 2,337
     - drawn, signoff/stage.toml
   * - bias
     - 18,687
     - drawn, signoff/stage.toml
   * - digital path, 7,418 cells placed and routed
     - 85,041
     - stock flow, cell area with fill excluded
   * - sum of two stages (ota, sc_network, two comparators each), the quantizer, bias and digital path
     - about 323,600
     - clock generator and top-level wiring not drawn

CPU time of the benches
~~~~~~~~~~~~~~~~~~~~~~~

CPU time (user) of single ``signoff sim signoff/modulator.toml BENCH --corner C`` runs, measured
with ``/usr/bin/time`` on a loaded 8-core machine. The conversion figures are for its two
concurrent runs at reltol 5e-4, in a worktree that held commit 01fc11d with the narrowed digital
path of commit 907858e, which is the circuit, RTL and deck options of commit 203668a before its
conversion deck ran the model beside it (the capacitor and ota decks add about 8 CPU-minutes a
corner). The block benches were measured on commit 1c6dbae, the model bench with its
eight-cycle capacitor deck on commit 02c55ea (tt alone, and a run of all four corners
that took 1,344 CPU-seconds together), the flow on commit 2408469, and the logic bench on the
branch that added the flow (design notes, CPU time by bench, CPU time of the whole run, Flow
time). The whole conversion bench with its capacitor and ota decks took 89.1 CPU-minutes at tt on
the build of commit af1df18. The ota bench's longer settling record, since commit 402a68f, adds
about 15 CPU-seconds a run (119.2 against 104.3 s at ss_hot, each run alone on the machine of the
CI run of f1dee95).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - conversion (CPU-minutes)
     - 85.5
     - 90.6
     - 87.8
     - 83.6
   * - model, including its ota and capacitor decks (CPU-seconds)
     - 406
     -
     -
     -
   * - ota (CPU-seconds)
     - 95
     - 112
     - 93
     - 110
   * - comparator_timing (CPU-seconds)
     - 78
     - 62
     - 69
     - 59
   * - noise (CPU-seconds)
     - 14
     - 16
     - 8
     - 11
   * - startup (CPU-seconds)
     - 8
     - 6
     - 7
     - 7
   * - comparator, 30 samples (CPU-seconds)
     - 583
     -
     -
     -
   * - offset, 30 samples (CPU-seconds)
     - 68
     -
     -
     -
   * - logic, reset test and logic bench (CPU-seconds)
     - about 5
     -
     -
     -
   * - flow, slow and fast corners (CPU-minutes)
     - 11.5
     -
     -
     -

The whole of ``.ci/run`` in the CI run of commit ea8391a took 84.0 minutes on 8 cores and 527.9
CPU-minutes, the run of commit 6d42f0a 81.0 minutes and 497.3, and the CI run above, of commit
e678f58, 46.7 minutes and 280.2 on the same kind of machine, where each conversion cycle took
about 1.7 times less wall time that day, and the run of commit 97fcc31 42.6 minutes and 266.4,
against a budget of 200 CPU-minutes, which is not met. The conversion alone needed about 290
CPU-minutes at four corners on the machine where that was measured (design notes, CPU time of the
whole run).

Plots
-----

The DC transfer, the spectra and the amplifier plots come from ``make plots`` on commit f3460f1,
whose model bench ran at tt on the extracted cells. The wake-up plot comes from run (a) of the
conversion bench at tt in the CI run of commit 203668a, whose wake-up figures the run above repeats. ``scripts/plots.tcl`` draws every plot with gnuplot.

.. figure:: transfer.png

   DC transfer of the model at tt from -0.66 to +0.66 V, with the coefficients at one and with the
   calibrated coefficients, and its error in % of full scale.

.. figure:: spectrum.png

   Spectrum of Y for a 0.3 V sine in the model at tt, with the pins 2% below their matched values
   and after calibration. The dotted line is the band edge at OSR 64.

.. figure:: ota.png

   First OTA with its integrator load at tt: loop gain in both phases and phase in phi2, and the
   output after a correction step from the start of phi2 (extracted cells).

.. figure:: wake.png

   Wake-up at tt on the extracted cells: bias branch current and both integrators' output common
   modes after EN rises at 1.1 us.

.. figure:: ../layout/core.png

   Drawn cells: ota, sc_network, comparator and bias.
