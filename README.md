# godeltahybrid

godeltahybrid is a hard macro for IHP SG13G2 that digitises droop and current-sense voltages for a
processor's power-management telemetry. It is a second-order hybrid sigma-delta modulator running
at 10 MHz from 1.08 to 1.32 V on sg13_lv devices over 0 to 100 C. Each stage is a hybrid
integrator: an overload estimator predicts the next output of the analog switched-capacitor
integrator, and when that output would leave ±Vref (0.3 V differential) it takes 2 Vref out of the
analog integrator and adds it to a digital integrator that replicates the stage. The global
feedback goes to the digital integrators only. A sinc2 decimator by 64 gives one result every 6.4 us.

```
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
```

## Results

Since commit 9f59a83 every row of `signoff/modulator.toml` simulates the drawn ota, sc_network and
comparator extracted by layout/extract.tcl (design notes, Whole circuit on the extracted cells).
No whole run of `.ci/run` on those netlists has finished yet, so the table below still holds the
schematic figures of the last whole run, and the extracted figures read so far follow it.

The table's figures come from one run of `.ci/run` on 2026-12-21 in a clean clone of commit 1c6dbae with an
empty HOME, which ran `signoff run` on both configurations: SIGNOFF OPEN for
`signoff/modulator.toml`, whose only open rows are those of the model, the logic bench and the flow,
and SIGNOFF PASS for `signoff/stage.toml`. Rows marked "schematic" simulate the xschem netlists with
estimated wire loads; "extracted" rows simulate the drawn cells with their extracted capacitance.
The estimated wiring of the drawn cells sits in the stage and modulator netlists, so the block
benches that instantiate a cell directly (ota, comparator, offset) run without it on the
schematic, and the extracted settling is the one to read.
The mismatch rows ran 30 fixed-seed samples at tt.

| Row | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| sinc2 result error, first conversion and after wake-up (% of FS) | 0.5 max | schematic | 0.0121 | 0.0103 | 0.0200 | 0.0178 |
| sinc2 result at +0.25 V input (V) | | schematic | 0.24993 | 0.24994 | 0.24988 | 0.25011 |
| integrator swing, transient peak (V) | 0.45 max | schematic | 0.362 | 0.336 | 0.342 | 0.358 |
| OTA DC gain (dB) | 60 min | schematic | 66.7 | 65.7 | 63.3 | 64.8 |
| OTA DC gain (dB) | 60 min | extracted | 66.7 | 65.7 | 63.3 | 64.8 |
| OTA phase margin, worst of both phases and both stage loads (deg) | 60 min | schematic | 73.7 | 76.0 | 77.6 | 72.2 |
| OTA phase margin (deg) | 60 min | extracted | 80.2 | 80.1 | 86.7 | 77.2 |
| CMFB phase margin (deg) | 45 min | schematic | 79.6 | 74.5 | 79.1 | 81.3 |
| OTA 0.1% settling (ns) | 40 max | schematic | 18.8 | 22.6 | 26.5 | 18.5 |
| OTA 0.1% settling (ns) | 40 max | extracted | 27.0 | 30.5 | 35.4 | 28.9 |
| estimator decision at 1 mV (ns) | 3 max (own row) | schematic | 1.55 | 2.12 | 2.29 | 1.31 |
| quantizer decision at 1 mV (ns) | | schematic | 1.26 | 1.79 | 1.98 | 1.06 |
| wake-up from EN (us) | 2 max | schematic | 0.91 | 0.77 | 0.86 | 1.35 |
| active VDDA current (uA) | 800 max at tt | schematic | 626 | 600 | 616 | 657 |
| power-down VDDA current (uA) | 5 max at ff_hot | schematic | 0.18 | 0.12 | 0.29 | 2.59 |
| bias current error after a 100 us ramp (%) | 1 max | schematic | 0 | 0 | 0 | 0 |
| first OTA offset, mean and 3 sigma (mV) | ±12 | schematic | -4.89 to 4.82 | | | |
| high estimator comparator offset, mean and 3 sigma (mV) | ±40 | schematic | -13.5 to 12.5 | | | |
| low estimator comparator offset, mean and 3 sigma (mV) | ±40 (own row) | schematic | -20.2 to 24.4 | | | |
| in-band input noise, an estimate from .noise (uV rms, stretch) | 60 max | schematic | 483 | 343 | 397 | 638 |
| unknown outputs after reset (count) | 0 max | RTL in Icarus | 0 | | | |
| routed digital path, worst setup slack at slow and fast, 5% derate (ns) | 0 min | stock flow | 23.141 (slow) | | | |
| routed digital path, worst hold slack at slow and fast, 5% derate (ns) | 0 min | stock flow | 0.190 (fast) | | | |
| routed digital path, violations (count) | 0 max | stock flow | 0 | | | |

Extracted, with the netlists of layout/extract.tcl, in single `signoff sim signoff/modulator.toml
BENCH --corner tt,ss_cold,ss_hot,ff_hot` runs on the final netlists before the merge (tt, ss_cold,
ss_hot, ff_hot): the estimator decision at 1 mV takes 1.44, 2.11, 2.29 and 1.18 ns (limit 3), with
trip points of -5.1 and 1.9 mV at tt; the OTA with the extracted array reads a DC gain of 63.3
dB or more, a phase margin of 77.5 degrees or more, a CMFB phase margin of 78.3 degrees or more,
and settles in 27.2 ns at tt and 35.7 ns at ss_hot (limit 40). The conversion on these netlists
has run whole only in the CI run that this commit starts; on the first merged netlists it read
-0.092, -0.090, -0.076 to -0.090 and -0.120% of FS (limit 0.5) at tt, ss_cold, ss_hot and
ff_hot.

The paragraph below describes the state before these netlists.
Only the OTA's settling is judged on the extracted cells (`signoff/stage.toml`); the extracted gain
and phase margin are printed by the same runs. The other rows still simulate the schematics,
because on the extracted cells the estimator comparator decides in 3.13 ns at ss_hot, after a
second, tighter drawing. The first drawing of the array lost 1.1% of the input charge, and the
conversion at tt read 0.24684 V (0.53% of FS). The array's top-plate tracks now run between VSS
shields, and the capacitor bench then reads -0.034% at tt, but the conversion has not been run
extracted again. Both stand on `signoff/pending` and are described in the design notes (Drawn
core). The extracted figures in the table come from the CI run, before the shields and the
redrawn comparator; with them, `signoff run signoff/stage.toml` in a clean clone of commit 8222478 ended SIGNOFF PASS
with settling of 27.6, 31.0, 36.1 and 29.5 ns at tt, ss_cold, ss_hot and ff_hot. The
input noise is dominated by the amplifier's flicker noise and misses the stretch row, which gates
nothing.

That CI run took 54.4 minutes on 8 cores and 299.8 CPU-minutes (user time), against 200. An
extracted conversion at tt ran on the same machine for its first 35 minutes. Each conversion corner
takes about 70 CPU-minutes for its two concurrent runs. The other benches, in CPU seconds at
tt, ss_cold, ss_hot and ff_hot, measured with `/usr/bin/time` on single `signoff sim` runs in the
same clone (design notes, Simulation time):

| Bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ota | 95 | 112 | 93 | 110 |
| comparator_timing | 78 | 62 | 69 | 59 |
| noise | 14 | 16 | 8 | 11 |
| startup | 8 | 6 | 7 | 7 |
| comparator, 30 samples | 583 | | | |
| offset, 30 samples | 68 | | | |
| capacitor (outside CI) | 312 | 357 | 279 | 285 |

![Drawn cells: ota, sc_network, comparator and bias](layout/core.png)

| Drawn cell | Size (um) | Devices (LVS) |
|---|---|---|
| ota | 135.5 x 187.6 | 70 |
| sc_network | 223.8 x 351.8 | 272 |
| comparator | 41.7 x 55.0 | 33 |
| bias | 134.8 x 138.7 | 32 |

### Model

The model bench simulates the ota deck and the capacitor bench's circuit at its corner, builds the
real-number model of both stages from their figures, and runs it with the digital path RTL
(design notes, Real-number model). The pins start 2% below their matched values, and a
steepest-descent search on the in-band noise of an impulse train calibrates them. Thermal noise is
excluded. Figures from `signoff sim signoff/modulator.toml model --corner CORNER`, one corner at a
time, on the extracted ota, sc_network and comparator:

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| peak SQNDR at OSR 64 after calibration (dB), up to full scale | 72 min (78 stretch) | 86.65 | 83.74 | 87.04 | 85.12 |
| SQNDR before calibration (dB) | | 58.53 | 58.60 | 58.13 | 57.96 |
| DC gain error with the calibrated pins (%) | | -0.427 | -0.318 | -0.523 | -0.479 |
| CPU seconds of the bench | | 564 | 547 | 499 | 581 |

The reset test and flow rows above come from single runs of `signoff sim signoff/modulator.toml
logic --corner tt` and `signoff sim signoff/modulator.toml flow --corner tt`, not from a CI run.

### Digital path

The digital path holds d1 with 12 and d2 with 8 fraction bits of an LSB, and multiplies only each
coefficient's offset from its nominal value, with radix-4 Booth rows (design notes, Digital path
arithmetic). tests/narrowing.test compares it with the first, wider path over 80,059 cycles.

| Digital path | First path | Now |
|---|---|---|
| generic cells (`yosys ... synth -top digital_path; stat`) | 13,445 | 6,613 |
| standard cells after the flow's synthesis | 17,964 (speed mapping) | 6,943 (area mapping) |
| standard cells placed and routed, fill excluded | not routed | 7,421 |
| cell area (um2) | 184,597 after synthesis | 79,794 after synthesis, 85,097 routed |
| flow CPU time and wall time on 2 threads | stopped in detailed routing after 22 minutes | 44.8 CPU-minutes, 25.1 minutes (10 planned) |

## Ports

| Port | Direction | Use |
|---|---|---|
| VDDA, VSS | supply | analog, 1.08 to 1.32 V |
| VDDD | supply | digital path, same range |
| INP, INN | input | differential input, common mode VCM, full scale ±0.6 V |
| VREFP, VREFN | input | VCM ± 0.15 V |
| VCM | input | 0.55 V, input and output common mode |
| IREF | input | 10 uA bias reference, flowing into the pin |
| CLK | input | 10 MHz, 50% duty; CLK high is phi1 |
| EN | input | enable, asynchronous; low powers the macro down and clears the digital state |
| ALPHA_D1, BETA_D1, ALPHA_D2, BETA_D2, GAMMA_D | input [15:0] | unsigned Q1.15, 0x8000 is one |
| Y | output [11:0] | modulator word, two's complement, 6 fraction bits of an LSB (0.15 V) |
| RESULT | output [23:0] | sinc2 result, two's complement, 18 fraction bits of an LSB; RESULT x 0.15 V is the input |
| VALID, READY | output | result strobe, conversion running |

## Building and testing

The project needs the tools of the `chip` machine: ngspice 45 with d_cosim, xschem, Icarus
Verilog, Verilator 5 with a C++ compiler, Magic, KLayout, Yosys, OpenROAD with the stock flow
under `$FLOW_HOME`, Tcl 8.6, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off
command of this machine. The datasheet's plots also need gnuplot (Debian package gnuplot-nox),
which CI does not use. `signoff` judges every figure against the specification's
limits; only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure stands on `signoff/pending`.

There are two configurations. `signoff/modulator.toml` (kind models) simulates the whole circuit
and every block, with the drawn ota, sc_network and comparator as layout/extract.tcl extracts them
(capacitance only, parallel fingers merged into one instance with m), which signoff matches to
their schematics first; the bias generator and the clock generator simulate from their schematics.
`signoff/stage.toml` (kind analog) checks the drawn cells for DRC and LVS, extracts them with
signoff's own extraction and judges the OTA's settling on them.

| Command | What it does |
|---|---|
| `make` | netlists the cells, compiles the digital path, builds the model in Verilator, draws the layout and extracts the drawn cells for simulation |
| `make test` | what CI runs: the Tcl measurement tests, then `signoff run` on each configuration, then the pending list |
| `make conversion` | the conversion bench at the typical corner |
| `make transfer` | the model bench at the typical corner, which also writes the model's DC transfer from -0.66 to +0.66 V with the calibrated pins and with the pins at one (ALPHA_D and BETA_D 0x8000, GAMMA_D 0x7000) into build/model/transfer_tt.dat, outside CI |
| `make conversion-zero`, `make conversion-negative` | the same at 0 V and -0.25 V, outside CI |
| `make crossings` | each block's shortest bench at ten crossing corners, outside CI, into build/crossings/results.txt |
| `make tolerance` | the conversion at ss_cold with the sign-off deck options and with reltol 1e-4, outside CI |
| `signoff sim signoff/modulator.toml BENCH --corner tt` | one bench at one corner while designing |
| `make plots CONVERSION_RUN=DIR` | the model bench at tt with its DC transfer and spectra, then the datasheet's plots in doc/, the wake-up from the conversion run folder DIR, outside CI |
| `signoff sim signoff/modulator.toml logic --corner tt` | the Icarus reset test and the self-checking logic bench of the digital path |
| `signoff sim signoff/modulator.toml flow --corner tt` | the stock OpenROAD flow of the digital path into build/flow, and its slack and violations |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematics of the leaf cells: ota, sc_network, comparator, bias, clockgen |
| netlist/ | hand-written SPICE of the levels above: stage and modulator |
| layout/ | the Magic script that draws ota, sc_network, comparator and bias, and its helpers |
| rtl/ | the digital path in SystemVerilog and its d_cosim wrapper |
| model/ | the real-number model of both analog stages around the digital path, for Verilator |
| flow/ | the script, design configuration and constraints that take the digital path through the stock OpenROAD flow |
| benches/ | ngspice decks and the Tcl command benches |
| scripts/ | Tcl measurements used by the benches, set-up, test and crossing scripts |
| signoff/ | both sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners |
| tests/ | tcltest tests of the measurements, their cases, and planted faults |
| doc/ | design notes and the design review |
