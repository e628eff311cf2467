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

Every row of `signoff/modulator.toml` simulates the drawn ota, sc_network and comparator with their
extracted capacitance (layout/extract.tcl), and the bias and clock generators from their
schematics. The figures below come from one run of `.ci/run` on 2026-12-22 in a clean clone of
commit e678f58 with an empty HOME, the first with the router-free drawing (design notes, Drawn
core). `signoff run signoff/stage.toml` and `signoff run signoff/modulator.toml` both ended
SIGNOFF PASS (all 22 rows and all four planted faults), and the run printed 167 passed, 0 failed.
The input noise row comes from the next run, of commit 97fcc31 (the corrected noise estimate,
design notes, In-band noise estimate), which repeated every other figure to the digits printed,
ended SIGNOFF PASS on both configurations and printed 179 passed, 0 failed, in 42.6 minutes and
266.4 CPU-minutes. The settling row comes from the run of commit f1dee95, which judges the
settling against the settled output (design notes, Settling against the settled output). That run
repeated every other figure to the digits printed, ended SIGNOFF PASS on both configurations and
printed 185 passed, 0 failed, in 95.5 minutes and 575.3 CPU-minutes on a slower 8-core machine;
`signoff/stage.toml` read 28.8, 34.5, 38.1 and 29.1 ns of settling on its own extraction. The full
table, with every row at every corner and its source, is in the datasheet (doc/datasheet.rst,
Results).

| Row | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| sinc2 result error, first conversion and after wake-up (% of FS) | 0.5 max | extracted | 0.1362, 0.1344 | 0.1199, 0.1197 | 0.1081, 0.1079 | 0.1238, 0.1238 |
| integrator swing, transient peak (V) | 0.45 max | extracted | 0.327 | 0.315 | 0.326 | 0.304 |
| model against transistors (% of FS) | 0.2 max | model, extracted | 0.0317 | 0.0480 | 0.0598 | 0.0442 |
| OTA DC gain (dB) | 60 min | extracted | 66.7 | 65.7 | 63.3 | 64.8 |
| OTA phase margin (deg) | 60 min | extracted | 81.7 | 81.7 | 87.5 | 78.9 |
| CMFB phase margin (deg) | 45 min | extracted | 83.8 | 78.1 | 83.1 | 85.4 |
| OTA 0.1% settling against the settled output (ns) | 40 max | extracted | 27.4 | 33.5 | 37.1 | 28.2 |
| estimator decision at 1 mV (ns) | 3 max (own row) | extracted | 1.45 | 2.12 | 2.30 | 1.20 |
| wake-up from EN (us) | 2 max | extracted | 0.92 | 0.80 | 0.90 | 1.32 |
| active VDDA current (uA) | 800 max at tt | extracted | 640 | 613 | 627 | 675 |
| power-down VDDA current (uA) | 5 max at ff_hot | extracted | 0.18 | 0.13 | 0.31 | 2.66 |
| bias current error after a 100 us ramp (%) | 1 max | schematic | 0 | 0 | 0 | 0 |
| first OTA offset, mean and 3 sigma (mV) | ±12 | extracted | -4.40 to 4.37 | | | |
| high estimator comparator offset, mean and 3 sigma (mV) | ±40 | extracted | -29.5 to 31.2 | | | |
| low estimator comparator offset, mean and 3 sigma (mV) | ±40 (own row) | extracted | -34.1 to 25.3 | | | |
| peak SQNDR at OSR 64 after calibration (dB) | 72 min (78 stretch) | model | 82.32 | 84.09 | 82.50 | 80.29 |
| in-band input noise, an estimate from .noise (uV rms, stretch) | 60 max | extracted | 133.5 | 124.5 | 153.6 | 154.9 |
| logic bench failures and reset test unknown outputs | 0 max | RTL | 0 and 0 | | | |
| routed digital path: setup slack, hold slack (ns), violations | 0, 0 min; 0 max | stock flow | 23.228, 0.192, 0 | | | |

That run took 46.7 minutes on 8 cores and 280.2 CPU-minutes (16,725 s user and 88 s system time), against 200 CPU-minutes and the 30 minutes that CI aims at; `make crossings` (one ngspice run at a time) and a few single-bench runs ran beside it. The previous drawing's run of commit 6d42f0a took 81.0 minutes and 497.3 CPU-minutes on this kind of machine, and a run of commit eea50ce on another 8-core machine, reported with the next issue, took 31.7 minutes and 197 CPU-minutes, so the figure depends on the machine as much as on the project. In this run the conversion's two runs at reltol 5e-4 each reported 31 to 36 minutes of analysis time at every corner (design notes, CPU time of the whole run). The model bench takes about 6 CPU-minutes a corner, the flow about 12, and the faults rerun the ota and model benches at every corner. The CPU time of each bench is in the datasheet (CPU time of the benches). On a 2-core machine this CI would not finish in 120 minutes, and the budget stands on `signoff/pending` (cpu_time) with these figures.

![Drawn cells: ota, sc_network, comparator and bias](layout/core.png)

| Drawn cell | Size (um) | Devices (LVS) |
|---|---|---|
| ota | 156.3 x 187.6 | 70 |
| sc_network | 259.4 x 351.8 | 272 |
| comparator | 41.7 x 56.0 | 33 |
| bias | 159.7 x 138.4 | 32 |

### Model

The model bench simulates the ota deck and the capacitor bench's circuit at its corner, builds the
real-number model of both stages from their figures, and runs it with the digital path RTL
(design notes, Real-number model). The pins start 2% below their matched values, and a
steepest-descent search on the in-band noise of an impulse train calibrates them. Thermal noise is
excluded. The figures come from the same CI run:

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| peak SQNDR at OSR 64 after calibration (dB), up to full scale | 72 min (78 stretch) | 82.32 | 84.09 | 82.50 | 80.29 |
| SQNDR before calibration (dB) | | 58.09 | 58.00 | 58.08 | 58.72 |
| DC gain error with the calibrated pins (%) | | -0.438 | -0.445 | -0.631 | -0.464 |

### Digital path

The digital path holds d1 with 12 and d2 with 8 fraction bits of an LSB, and multiplies only each
coefficient's offset from its nominal value, with radix-4 Booth rows (design notes, Digital path
arithmetic). tests/narrowing.test compares it with the first, wider path over 80,059 cycles.

| Digital path | First path | Now |
|---|---|---|
| generic cells (`yosys ... synth -top digital_path; stat`) | 13,445 | 6,613 |
| standard cells after the flow's synthesis | 17,964 (speed mapping) | 6,943 (area mapping) |
| standard cells placed and routed, fill excluded | not routed | 7,418 |
| cell area (um2) | 184,597 after synthesis | 79,794 after synthesis, 85,041 routed |
| flow CPU time and wall time on 2 threads | stopped in detailed routing after 22 minutes | 11.5 CPU-minutes, 7.0 minutes (10 planned; design notes, Flow time) |

## Ports

| Port | Direction | Use |
|---|---|---|
| VDDA, VSS | supply | analog, 1.08 to 1.32 V |
| VDDD | supply | digital path, same range |
| INP, INN | input | differential input, common mode VCM, full scale ±0.6 V |
| VREFP, VREFN | input | VCM ± 0.15 V; 100 nF to VSS within 10 Ω |
| VCM | input | 0.55 V, input and output common mode; 100 nF to VSS within 10 Ω |
| IREF | input | 10 uA bias reference, flowing into the pin. While EN is low the IREF pin still sinks the reference current to VSS, and the power-down current counts VDDA alone. |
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
| `make offset-mismatch` | the capacitor bench at tt with 30 mismatch samples: the first stage's offset and gain error at the input, outside CI |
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
