# maize-tank

maize-tank is a 2.4 GHz voltage-controlled oscillator IP on IHP SG13G2, built from 1.2 V sg13_lv devices only,
for the frequency synthesizer of a duty-cycled wearable radio. It is a complementary cross-coupled LC oscillator
whose NMOS and PMOS pairs are sized for equal transconductance, so the waveform stays symmetric and little 1/f
noise is converted to phase noise. It covers 2.400 to 2.4835 GHz over a control voltage of 0.1 to 1.1 V, drives a
CML divider through a differential buffer, and wakes from power-down to a valid output with a READY flag.

The design adapts the 0.35 um, 3.3 V complementary VCO of "Automation and Optimization of the Design of a
Voltage-Controlled Oscillator for Radio-Frequency Applications" (Cabrera Salas, University of Sao Paulo, 2010),
chapter 3, to a 1.2 V supply. The changes and their reasons are listed in the datasheet.

In this release the core (pairs, varactors, tail mirror and the tank's MIM capacitors) is drawn in Magic in
common-centroid form, DRC and LVS clean, and every row simulates its extraction with the bench inductor
reattached. The tank devices use the kit's RF MOS model. The other analog blocks are schematics with estimated
wire loads. The wake logic is SystemVerilog (rtl/wake_ctrl.sv), placed and routed by the kit's stock OpenROAD
flow, and its routed netlist runs as kit cells in every whole-circuit bench. A Verilog-A model (model/vco.va),
fitted at each corner on that corner's transistor runs, serves the logic bench and the long records. The
datasheet is doc/datasheet.md. Section 2 gives every figure with the run that made it, and signoff/pending lists
what is not met.

## 1. Block diagram

The tank inductor (2.5 nH, Q of 10) is attached between TANKP and TANKN outside the IP.

```
 IREF ─► [ tail: MREF diode ─ RF/CF filter ─ MTAIL, power-down switch ] ─ NBIAS ─┬──────────────┬─────────┐
                                                                                │              │         │
 VCTRL ─► [ varactors: pfet MOS caps, Cc, RB from VB ]                          ▼              ▼         │
                ║                                                                                        │
   [ Mp1/Mp2 DC cross-coupled ]═TANKP/TANKN═[ vco_buf: AC-coupled pair ]═OUTP/OUTN═►[ amp_det ]─AMP_OK─┤
   [ Mn1/Mn2 cross-coupled via Cn, gates on VBN ]                    └─► divider input stage             │
 EN ──────────────────────────────────────────────────────────────────────► [ wake_ctrl ] ◄──────────────┘
                                   BIAS_EN(_B), DET_EN(_B), PRE(_B) ◄───────┘          └──► READY
```

The bias block's settled flag, BIAS_OK, goes to wake_ctrl beside AMP_OK, and AMP_OK also reaches the bias block,
which releases the varactor gates' fast precharge path on it.

The drawn core is pictured in doc/vco_core_layout.png (`make layout-png`, KLayout's renderer): the TANKP and
TANKN trunks run down both sides on TopMetal1 and TopMetal2 with the coupling and NMOS gate capacitors outside
them, and between them, from top to bottom, the interleaved varactors, the PMOS and NMOS pairs in two
common-centroid rows each with dummies at the ends, and the tail mirror with MREF at its centre.

The blocks are listed in the next table, one xschem schematic each for the analog blocks. spice/vco_osc.spice
joins the drawn core to its bias, and spice/maize_tank.spice is the top.

| block | contents |
|---|---|
| vco_core (drawn) | PMOS pair DC cross-coupled, 6 units of 32 um a side; NMOS pair cross-coupled through cap_cmim, 5 units of 28 um a side; two sg13_lv_pmos MOS varactors of 16 units of 30 um each, through 6.5 pF coupling capacitors; CT across the tank as the trim; tail mirror 1:30 for 3.0 mA with MREF at the centre of MTAIL |
| vco_bias | NMOS gate bias from a 300 uA replica level through rppd; varactor gate bias of 1 Mohm from a follower, precharged through a fast path until the amplitude is up and a slow one until the bias flag; the tail gate's RF/CF filter and power-down switch; precharge bypasses across every large bias resistor; the bias flag BIAS_OK (a comparator of VBF against VBN and a hold-off of about 300 ns) |
| vco_buf | NMOS source-coupled pair, AC-coupled from the tank, rppd loads, tail mirrored from NBIAS; fully switched, so the output amplitude is I x RL |
| amp_det | source-follower peak rectifier against an identical replica fed from the output common mode; ratiometric threshold I x RT with RT matched to RL; comparator with hysteresis; release hold-off after enable |
| wake_ctrl | RTL through the stock OpenROAD flow, no state: READY = EN and AMP_OK and BIAS_OK, PRE = EN and not (AMP_OK and BIAS_OK), bias released two kit delay cells (about 0.7 ns) after EN falls |

## 2. Results

The table below gives the worst value of each row over every corner, temperature end and mismatch sample that
sign-off ran, from the whole `signoff run signoff/maize_tank.toml` that `.ci/run` made on a clean clone of commit
d679a22 on 2026-12-26 with an empty HOME (the table is written by `make results`). `.ci/run` passed: both
configurations ended in SIGNOFF PASS, all 28 rows and the four planted faults of this one and the drawn core's DRC,
LVS, row and layout fault, in 20.6 minutes and 7,800 CPU s on 8 cores with nothing else running (doc/cpu-times.md).
In every row whose bench holds the core, the core is its extraction (build/merged/vco_core.spice) with the bench
inductor reattached, and the other analog blocks are schematics: signoff labels such a run "schematic", and the
table says "core extracted" there. The tank devices run on the kit's RF MOS model, except in the enable-pulse and
ramp runs, which judge READY against the amplitude and run them on its default model (guard-bench model note). The
det rows run the buffer, detector and wake logic with NBIAS from the IP's own reference (the extracted core held in
power-down). The wake logic is the stock flow's routed netlist in every run, and the benches that judge the running
core take their control from it; the logic rows are labelled "configured". Phase noise is an estimate from a
measured impulse sensitivity function and the .noise of each device, not a periodic noise analysis. In the same run
the divider fixture divided at all seven wake runs (f_div_ghz half of f_ghz, 491 to 547 mV peak differential),
READY rose 292.9 to 432.7 ns after EN, and the frequency over the 20 periods after READY was within -1.00 to
-1.71 MHz of the wake bench's settled reference (f_err_at_ready_mhz). The wake bench's estimate of the drift still
to come from the slow bias nodes (f_drift_est_mhz) read 1.07 to 2.95 MHz, over the 2 MHz aimed at in two runs, so
it is not yet a row (signoff/pending, wake_drift). The wake bench reads the frequency at reltol 1e-3, about 0.23 %
under a 1 ps step, and the tune bench on 8 ps trapezoidal steps, about 0.11 % under it (doc/cpu-times.md, section
3, compares every row with the run before).

The band's margins on the extracted core: the lowest frequency at VCTRL 1.1 V is 2.36825 GHz (fast, 85 C), 31.8 MHz
under 2.400 GHz; the highest at 0.1 V is 2.50597 GHz (slow, -20 C), 22.5 MHz over 2.4835 GHz, short of the 30 MHz
aimed at. At the crossings of passives against transistors, run outside CI by `make crossings` on the same circuit
(2026-12-26), the band misses its top by 16.8 MHz at ff, 1.26 V, 85 C with res and cap wcs, and its bottom at ss,
1.14 V, -20 C with res and cap bcs lies 1.8 MHz inside 2.400 GHz only by the tune bench's numerics, so that edge
counts as missed too; the detector's falling trip reads 418 mV there, under the 420 mV aimed at; every other row
holds at every crossing (doc/crossings.md, signoff/pending).

<!-- results:begin -->
| row | limit | worst | unit | run (bench, corner, netlist) | status |
|---|---|---|---|---|---|
| tuning_low | <= 2.400 | 2.36825 | GHz | tune, fast temp=85, core extracted | met |
| tuning_high | >= 2.4835 | 2.50597 | GHz | tune, slow temp=-20, core extracted | met |
| phase_noise | <= -110 | -113.31 | dBc/Hz | pn, fast, core extracted | met |
| power | <= 7.5 | 6.9226 | mW | wake, typ, core extracted | met |
| ready_time | <= 1000 | 432.696 | ns | wake, slow temp=-20, core extracted | met |
| ready_amplitude | >= 400 | 825.387 | mV | wake, fast temp=85, core extracted | met |
| ready_release | >= 400 | 827.485 | mV | wake, fast temp=85, core extracted | met |
| ready_threshold | >= 400 | 458.987 | mV | det, fast temp=-20, core extracted | met |
| ready_threshold_mismatch | >= 400 | 459.465 | mV | det, fast temp=-20 sample 8, core extracted | met |
| powerdown_current | <= 2.0 | 0.974506 | uA | pd, fast, core extracted | met |
| startup_margin | >= 2.0 | 2.73213 |  | gm, slow temp=85, core extracted | met |
| startup_margin_mismatch | >= 2.0 | 2.71839 |  | gm, slow temp=85 sample 9, core extracted | met |
| model_agreement | <= 1.0 | 0.1309 | % | model, fast, core extracted | met |
| function_typ | >= 2.400, <= 2.4835 | 2.42637 | GHz | wake, typ, core extracted | met |
| function | >= 400 | 831.573 | mV | wake, fast temp=85, core extracted | met |
| amplitude_imbalance | <= 5.0 | 1.17836 | % | imb, typ sample 13, core extracted | met (stretch) |
| logic_bench | <= 0 | 0.0 |  | logic, typ, configured | met |
| logic_reset | <= 0 | 0.0 |  | reset, typ, configured | met |
| logic_setup_slack | >= 0 | 0.803 | ns | flow, typ, configured | met |
| logic_hold_slack | >= 0 | 2.083 | ns | flow, typ, configured | met |
| logic_route | <= 0 | 0.0 |  | flow, typ, configured | met |
| phase_noise_stretch | <= -116 | -114.53 | dBc/Hz | pn, typ, core extracted | missed (stretch) |
| pushing | <= 100 | 59.8 | MHz/V | push, typ, core extracted | met (stretch) |
| ready_guard_pulse | <= 0 | 0.0 | ns | enpulse, typ, core extracted | met |
| ready_recover_pulse | <= 1000 | 53.474 | ns | enpulse, slow, core extracted | met |
| ready_guard_pulse_long | <= 0 | 0.0 | ns | enpulse_long, typ, core extracted | met |
| ready_recover_pulse_long | <= 1000 | 434.618 | ns | enpulse_long, slow, core extracted | met |
| ready_guard_ramp | <= 0 | 0.0 | ns | ramp, 1 us supply ramp with EN high, typ, core extracted | met |
| ready_recover_ramp | <= 1000 | 2.393 | ns | ramp, 1 us supply ramp with EN high, slow, core extracted | met |
| dead_tank_ready | <= 0 | 0.0 | ns | deadtank, typ, core extracted | met |
| dead_tank_ready_mismatch | <= 0 | 0.0 | ns | deadtank, typ sample 1, core extracted | met |
<!-- results:end -->

## 3. Pinout

The IP has one supply. IREF flows in power-down too and is not counted in the supply current.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| IREF | input | 100 uA reference current sourced into an NMOS diode |
| VCTRL | input | control voltage, 0.1 to 1.1 V through the loop filter; varactor wells only, no DC load |
| EN | input | CMOS enable, high to run; held low at power-up until VDD is within its range |
| TANKP, TANKN | inout | tank inductor, 2.5 nH with Q of 10 at 2.44 GHz |
| OUTP, OUTN | output | buffered differential output into the divider input stage |
| READY | output | CMOS flag, high while the buffered amplitude is valid; low in power-down |

## 4. Changes from the reference design

The reference runs a DC-coupled complementary stack from 3.3 V. The datasheet (doc/datasheet.md, section 11) lists
every change for 1.2 V sg13_lv devices with its reason: headroom, varactor, parasitics, sizing, tail noise and
wake.

## 5. Building and testing

The project needs the IHP SG13G2 kit under $PDK_ROOT, ngspice (with its Icarus co-simulation, ivlng), xschem,
Magic, KLayout with its Python module ($PYTHON_EXE), OpenVAF, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts in $FLOW_HOME, tclsh with tcllib, and signoff. `make` netlists every schematic, places and
routes the wake logic, compiles the model and runs the whole circuit at the typical corner (the wake bench).
`make test` is what CI runs: it rebuilds the netlists from the schematic sources, checks the committed schematics
against their sources, runs the stock flow on the wake logic, draws and extracts the core, measures the two IHP
rules of the specification on it, compiles the model, runs the Tcl tests and runs `signoff run` on each
configuration in signoff/, then prints signoff/pending. `make plots` installs gnuplot (Debian's gnuplot-nox) when
it is missing.

| command | what it does |
|---|---|
| `make` | netlists and the wake bench at typical |
| `make test` | the whole check, as in CI |
| `make schematics` | rewrites xschem/*.sch from xschem/src/*.tcl after an edit |
| `make layout` | draws the core from layout/vco_core.tcl into build/layout |
| `make merged` | extracts the core hierarchically, merges each drawn unit's fingers into one device, and writes equal units on the same nets as one instance with m (build/merged) |
| `make rules` | LU.b and the wide-line spacing rules on the drawn core, by scripts/ihp_rules.tcl |
| `make layout-png` | the picture of the layout, doc/vco_core_layout.png |
| `make tcltest` | the Tcl tests alone |
| `make results` | the table of section 2 from the last sign-off run |
| `make tune-record` | one long tune run a corner, against the short readings of the tune bench |
| `make cputime` | the CPU time of one run of each bench at one corner (run with -j); doc/cpu-times.md gives the command that times a whole CI run |
| `make crossings` | the shortest bench of each block at each crossing of the ranges, the table of doc/crossings.md |
| `make stress` | the largest voltage across each core device at each corner, doc/stress-record.md |
| `make long-wake` | the frequency and the slow bias nodes from READY to 2.5 us at each corner against a settled reference, doc/long-wake-record.md (about half an hour of CPU a corner, the corners side by side) |
| `make bias-record` | each slow bias node's DC step at release, precharged against running, at every corner and temperature end (bias_dc) |
| `make flow` | the stock OpenROAD flow on rtl/wake_ctrl.sv and its routed netlist as kit-cell SPICE, build/flow/wake_ctrl.spice |
| `make model` | compiles model/vco.va with OpenVAF into build/model/vco.osdi |
| `make kvco-record` | the tuning gain over 0.1 to 1.1 V at each corner and temperature end, transistors and model, doc/kvco-record.md |
| `make plots` | the datasheet's plots (tuning, phase-noise terms, wake, frequency after READY) from the last sign-off run, the tuning-gain record and the long-wake record |

## 6. Sign-off

`signoff` is the project's sign-off tool and is needed to build and test the project. It runs the benches at
the typical, slow and fast corners of process, supply and temperature, with fixed-seed mismatch where matching
matters, and holds every figure to the specification. Its last line is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints with
the reason for each row.

## 7. Repository

| folder | contents |
|---|---|
| xschem/src | block sources: every device with the reason for its size |
| xschem | schematics written from the sources by scripts/schgen.tcl |
| layout | the Magic script that draws vco_core |
| rtl | the wake logic in SystemVerilog |
| flow | the stock OpenROAD flow's settings, constraints and run script for the wake logic |
| model | the Verilog-A model of the VCO |
| spice | the top level and the bench fixtures (inductor, divider, loop filter, reference, driver and load) |
| benches | ngspice decks, the command benches (phase noise, model, logic, reset, and the guard runner of the enable-pulse and ramp decks) and their testbenches |
| scripts | measurements, fits, the schematic writer, the netlist converter, the flow bench, the results table, the CPU table and the plots' data, in Tcl; the plots' gnuplot scripts; scripts/cpu, the simulator with its CPU time written beside each run |
| signoff | sign-off configurations (maize_tank, and vco_core for the drawn core), the locked limits and the pending list |
| tests | Tcl tests and their inputs |
| doc | datasheet, design review, review table, records, CPU times, design notes (doc/notes), and the plots (doc/*.png, written by `make plots` and `make layout-png`) |
