# maize-tank: 2.4 GHz LC VCO for IHP SG13G2

## 1. Description

maize-tank is a complementary cross-coupled LC voltage-controlled oscillator for the frequency synthesizer of a
duty-cycled wearable radio. It is built from the 1.2 V sg13_lv devices of IHP SG13G2 and covers 2.400 to
2.4835 GHz over a control voltage of 0.1 to 1.1 V at its typical, slow and fast corners of process, supply and
temperature. The tuning gain is negative, -259 to -272 MHz/V at VCTRL 0.6 V: the frequency falls as VCTRL rises. A differential
buffer drives the divider, and a READY flag is raised once the buffered amplitude is valid, within 1 us of enable.

The PMOS pair is DC cross-coupled from VDD. The NMOS pair is cross-coupled through MIM capacitors with its gates
biased from a replica level, so the stack fits under a 1.14 V supply at ss, -20 C, where Vtn + |Vtp| is about
1.18 V. The two pairs are sized for equal transconductance at the typical operating point, which keeps the
waveform symmetric and holds the up-conversion of flicker noise low. The tank inductor (2.5 nH, Q of 10 at
2.44 GHz) is outside the IP, between TANKP and TANKN.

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

The IP consists of the blocks in the table below.

| block | form | contents |
|---|---|---|
| vco_core | drawn (Magic), extracted | PMOS pair, 6 units of 32 um a side; NMOS pair through cap_cmim, 5 units of 28 um a side; two sg13_lv_pmos MOS varactors of 16 units of 30 um through 6.5 pF coupling capacitors; CT as the trim; tail mirror 1:30 for 3.0 mA |
| vco_bias | schematic | NMOS gate bias from a 300 uA replica through a 150 kohm filter; varactor gate bias of 1 Mohm from a follower, precharged through a fast and a slow path; the tail gate's RF/CF filter (8 kHz); precharge bypasses across every large bias resistor; the bias flag BIAS_OK |
| vco_buf | schematic | NMOS source-coupled pair AC-coupled from the tank, rppd loads; fully switched, so the output amplitude is I x RL |
| amp_det | schematic | source-follower peak rectifier against a replica fed from the output common mode; threshold I x RT with RT matched to RL; comparator with hysteresis |
| wake_ctrl | RTL, placed and routed | READY = EN and AMP_OK and BIAS_OK, PRE = EN and not (AMP_OK and BIAS_OK), DET_EN = EN, bias released two kit delay cells after EN falls |

## 2. Pinout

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

## 3. Operating conditions

The rows of section 4 are judged over the conditions below, and the benches attach the fixtures named here.

| quantity | value |
|---|---|
| supply | 1.14 to 1.26 V (1.20 V typical) |
| temperature | -20 to 85 C |
| process | tt, ss and ff MOS corners with resistors and MIM capacitors at their typical, wcs and bcs corners |
| reference current | 100 uA into IREF |
| control voltage | 0.1 to 1.1 V, through a loop filter of 10 pF at the pin and 10 kohm in series with 100 pF |
| tank | 2.5 nH in series with 3.83 ohm (Q of 10 at 2.44 GHz) |
| output load | the clock pairs of a CML divide-by-2 (about 40 fF a side with wiring) and the detector |
| enable | driven by a kit buffer; READY drives a kit cell input |
| power-up | EN low until VDD is within its range. With EN high while the supply rises, the READY rows hold for the ramp bench's 1 us supply ramp; with a 10 ns ramp READY rises with no oscillation. |

## 4. Electrical characteristics

The table below gives the worst value of each row over every corner, temperature end and mismatch sample of the
whole `signoff run signoff/maize_tank.toml` that `.ci/run` made on a clean clone of commit d679a22 on 2026-12-26
with an empty HOME (written by `make results`); it ended in SIGNOFF PASS, as did the drawn core's own
configuration. In every row whose bench holds the core, the core is its extraction with the
bench inductor reattached and the other analog blocks are schematics with estimated wire loads ("core
extracted"). Phase noise is an estimate from a measured impulse sensitivity function and the .noise of each device,
not a periodic noise analysis. The model row compares the Verilog-A model with the transistors of the extracted
core at the same corner ("model" bench). The logic rows run the RTL in Icarus (reset), the RTL in Icarus around
the model in ngspice (logic) and the stock OpenROAD flow (flow); signoff labels them "configured".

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

## 5. Tuning

The tuning curve at each corner and temperature end is plotted below, transistors as points and the Verilog-A
model, fitted on that corner's own transistor runs, as lines.

![Tuning curves](tuning.png)

The plot is written by `make plots` (scripts/plot_data.tcl and scripts/plots/tuning.gp) from the tuning-gain
record of 2026-12-26 (`make kvco-record`, doc/kvco-record.md) on the circuit of section 4. The band's margins on
the extracted core are 31.8 MHz at the bottom (2.36825 GHz at fast, 85 C, VCTRL 1.1 V) and 22.5 MHz at the top
(2.50597 GHz at slow, -20 C, VCTRL 0.1 V), from the tune bench in the run of section 4, whose fixed 8 ps
trapezoidal steps read about 0.11 % under a 1 ps step.

## 6. Phase noise

Phase noise at 1 MHz offset is estimated from the impulse sensitivity function, measured at the tank nodes and the
tail node, and the noise of each device from .noise at its sampled terminal voltages, plus the tank loss and the FM
terms of the slow bias nodes. The loop filter belongs to the synthesizer: its term is printed beside the estimate
and is not in it. The terms at each corner are plotted below.

![Phase-noise terms](phase_noise.png)

The plot is written by `make plots` (scripts/plots/phase_noise.gp) from the pn bench's logs in the run of
section 4. The largest terms are the tail through its impulse sensitivity and the pairs.

## 7. Wake sequence

With EN low the tails, the buffer and the detector are off and READY is low; the varactor gates wait near their
running level, at 0.375 V(NBIAS) from a divider on the reference. The sequence after EN rises is given in the
table below.

| step | signal | event |
|---|---|---|
| 1 | EN rises | BIAS_EN, DET_EN and PRE rise with it; every slow bias node is bypassed to its source, the varactor gates through the fast path (0.5 kohm) |
| 2 | oscillation | the 300 uA replica charges the NMOS gate bias; the tank current comes up and the tank's common mode falls by about 0.65 V, which the fast path follows |
| 3 | AMP_OK rises | the detector sees the buffered amplitude above its rising trip (0.53 to 0.62 V peak differential); the varactor gates' fast path opens and the slow one (4 kohm) settles them again |
| 4 | BIAS_OK rises | the flag's hold-off (about 300 ns at typ) is over and VBF is within 12 to 17 mV of VBN |
| 5 | READY rises, PRE falls | one gate after the later of AMP_OK and BIAS_OK; every bypass opens at the running bias |
| 6 | EN falls | READY and BIAS_OK fall one gate later; BIAS_EN falls two kit delay cells later, so the amplitude is still full when READY falls |

READY therefore rises only once the slow bias nodes are at their running levels. In the run of section 4 READY
rises 292.9 to 432.7 ns after EN, and the frequency over the 20 periods after READY is within -1.00 to -1.71 MHz of
a settled reference at the same corner and control voltage (the wake bench's f_err_at_ready_mhz). The wake bench
also reads each slow node at READY against its source's level in the reference, weighted by the frequency's
sensitivity to it (f_drift_est_mhz): 1.07 to 2.95 MHz, over the 2 MHz aimed at in two of its seven runs, so that
figure is not yet a row and stands in signoff/pending. The waveform of the wake bench at the typical corner is plotted below.

![Wake from power-down](wake.png)

The plot is written by `make plots` (scripts/plots/wake.gp) from the wake bench at typ in the run of section 4.
The long-wake record (`make long-wake`, doc/long-wake-record.md) follows the frequency and the slow nodes from
READY to 2.5 us at each corner against a settled reference of the same kind. In its run of 2026-12-26 on this
circuit the frequency stays within 0.44 to 0.72 MHz of the reference from READY to 2.5 us at typ, slow and fast,
and moves by 0.15 MHz/us from 1.5 us, one step of the reading's resolution. That reference is released as the wake
is, so what settles after release over the large bias resistors is in neither (signoff/pending, long_wake_drift).
The typical run is plotted below.

![Frequency after READY](long_wake.png)

The plot is written by `make plots` (scripts/plots/longwake.gp) from the long-wake record's typical run.

## 8. Verilog-A model

model/vco.va (module vco_model, compiled by OpenVAF with `make model`) describes the IP for system simulation. It
has no events: phase, envelope, bias and detector are state nodes written with ddt. The tuning curve is that of a
tank with a tanh-shaped varactor, f = f_mid / sqrt(1 + depth tanh((VCTRL - v_mid) / width)) + kpush (VDD - 1.2 V),
which is monotonic by construction. The envelope grows logistically with the start-up time constant tau_start to
the buffered amplitude amp_ss once the bias has settled, t_settle after BIAS_EN rises, and decays with tau_off
when BIAS_EN falls. AMP_OK follows the envelope through a detector with hysteresis and lag. Its terminals are
given in the table below.

| terminal | function |
|---|---|
| VDD, VSS | supply; the bias stays off below vdd_min (0.9 V) |
| VCTRL | control voltage, high impedance |
| BIAS_EN | the wake logic's bias enable, read as a smooth level about VDD / 2 |
| OUTP, OUTN | buffered output, OUTP - OUTN = amp cos(phase) about the common mode vcm |
| AMP_OK | the detector's output, 0 to VDD |
| BIAS_OK | the bias-settled flag, 0 to VDD: high once the bias has settled and the flag's hold-off t_flag after BIAS_EN is over, low at once while BIAS_EN is low |

The model bench fits the model at each corner on that corner's own transistor runs: ten tune points at 0.1 V steps
from 0.1 to 1.1 V with 0.6 V left out give the tuning curve, the amplitude and the start-up time constant. It then
simulates the model at 0.6 V and compares its frequency with the transistors' there (row model_agreement,
section 4). The fits of that run are given in the table below.

| corner | f_mid (GHz) | depth | v_mid (V) | width (V) | amp_ss (mV) | tau_start (ns) | fit rms (MHz) | model at 0.6 V (GHz) | transistors at 0.6 V (GHz) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 2.43149 | 0.08384 | 0.5962 | 0.3670 | 991.7 | 0.3347 | 1.536 | 2.43042 | 2.43334 | 0.1200 |
| slow | 2.41046 | 0.08734 | 0.6736 | 0.3695 | 969.5 | 0.3209 | 1.573 | 2.43144 | 2.43161 | 0.0072 |
| fast | 2.45183 | 0.07776 | 0.5311 | 0.3421 | 993.7 | 0.3647 | 1.563 | 2.43311 | 2.43636 | 0.1336 |

The detector's trips come from the det bench and t_settle and t_flag from the wake bench, all at typ, and are
not refitted at each corner. `make kvco-record` keeps the tuning gain over the whole control range at every
corner and temperature end, transistors and model side by side (doc/kvco-record.md): the model stays within
0.18% of the transistors, and the gain keeps its sign over 0.1 to 1.1 V everywhere.

## 9. Wake logic

rtl/wake_ctrl.sv holds the wake logic, with no state: READY = EN and AMP_OK and BIAS_OK, PRE = EN and not
(AMP_OK and BIAS_OK), DET_EN = EN,
and BIAS_EN = EN or EN delayed by two instantiated kit delay cells (sg13g2_dlygate4sd3_1), with inverted copies.
The delay cells hold the buffer's bias on after READY has fallen, so READY is never high on a collapsing output;
the flow keeps them untouched. The kit's stock OpenROAD flow places and routes it (flow/run.sh) at its slow and
fast Liberty corners with a 5% derate, on a core of 100 um by 100 um; its routed netlist, converted to kit-cell
SPICE, is the wake_ctrl that every whole-circuit bench simulates. The logic is checked in three ways, listed in the
table below.

| check | tool | what it runs |
|---|---|---|
| reset test (logic_reset) | Icarus | EN low with AMP_OK and BIAS_OK unknown, then low, in both orders: every output port at thirteen times must be 0 or 1 |
| logic bench (logic_bench) | ngspice with the model through OSDI and the RTL through d_cosim (Icarus) | power-up, EN-low pulses of 0.5, 1, 2, 20 and 300 ns, a dead tank, a supply ramp and a run with BIAS_OK held low after AMP_OK rises; each check of the sequence of section 7 counted, every output checked against EN, AMP_OK and BIAS_OK away from their edges, and every combination of the three visited |
| flow (logic_setup_slack, logic_hold_slack, logic_route) | OpenROAD | setup and hold slack at the slow and fast corners with the derate, and violations left by the router |

In the run of section 4 the reset test read no unknown output and the logic bench no failed check: READY rose
207.9 ns after EN with the model's typical parameters, and fell 0.72 ns before BIAS_EN. The routed logic has
10 kit cells, the two delay cells among them; its worst setup slack is 1.059 ns and its worst hold slack 2.080 ns
against a 5 ns virtual clock with 1 ns input and output budgets, with no routing violation.

## 10. Layout

The drawn core measures 270.4 by 97.4 um. The tank trunks run down both sides on TopMetal1 and TopMetal2 with the
coupling and NMOS gate capacitors outside them; between them lie the interleaved varactors, the PMOS and NMOS pairs
in common-centroid rows with dummies at the ends, and the tail mirror with MREF at its centre.

![Drawn core](vco_core_layout.png)

## 11. Changes from the reference design

The design adapts the 0.35 um, 3.3 V complementary VCO of "Automation and Optimization of the Design of a
Voltage-Controlled Oscillator for Radio-Frequency Applications" (Cabrera Salas, University of Sao Paulo, 2010),
chapter 3. The changes for 1.2 V sg13_lv devices and their reasons are listed in the table below.

| area | reference design | this design | reason |
|---|---|---|---|
| headroom | DC-coupled complementary stack under a PMOS current source (sections 3.1 and 3.2.9) | PMOS pair DC-coupled from VDD, NMOS pair cross-coupled through cap_cmim with its gates on a replica level, NMOS tail at the bottom | Vtn + Vtp is about 1.18 V at ss, -20 C, above a 1.14 V supply |
| varactor | accumulation-mode PMOS varactor straight on the tank, control on its wells (section 3.2.2) | sg13_lv_pmos MOS capacitors with S=D=B on VCTRL, gates coupled through 6.5 pF cap_cmim and biased through 1 Mohm rppd, bypassed during wake | the kit's 1.2 V devices have no accumulation varactor; coupling sets the C-V knee's place on 0.1 to 1.1 V; the bias resistor's noise sets an FM floor |
| parasitics | the varactor's series resistance from a quality factor of 40 (section 3.2.2) | tank devices on the kit's RF MOS model (non-quasi-static channel, gate and body resistance) with each drawn unit's geometry; the core drawn and extracted | the default MOS model shows almost no loss at 2.44 GHz, and the start-up margin is set by those losses |
| sizing | device sizes from a geometric program (section 3.4) | pairs widened for the 1.7 pF tank, 3.0 mA from a 1:30 tail mirror on 100 uA, CT trimmed on the extraction | the 2.5 nH, Q of 10 inductor; start-up ratio above 2 with RF losses and mismatch at slow; the drawn core's own capacitance |
| tail noise | simple mirror, its thermal noise in equation 3.25 (section 3.2.9) | mirror at a length of 1 um behind a 4 kHz RF/CF filter | a quarter of the flicker noise and a filtered reference |
| wake | not part of the reference | precharge bypasses, amplitude detector, READY flag and wake logic | the radio is duty-cycled and must wake within 1 us |

## 12. Open items

Every row of the specification measured in the run of section 4 is met except the stretch goal of phase noise.
The items that stay open are listed in signoff/pending with their reasons and best figures, and CI prints that
list:

- the stretch phase noise of -116 dBc/Hz at typ (-114.53 dBc/Hz);
- at the crossings of the passives against transistors, the band misses its top with wcs passives on ff devices
  and its bottom with bcs passives on ss devices, at both temperature ends; the bottom misses by more at 85 C than
  at -20 C (doc/crossings.md); the top margin of 22.5 MHz is under the 30 MHz aimed at; with bcs passives on ss
  devices at -20 C the detector's falling trip reads 418 mV, under the 420 mV aimed at;
- the wake bench's estimate of the drift still to come after READY (f_drift_est_mhz) is over 2 MHz at two of its
  seven runs, at most 2.95 MHz (fast, 85 C), and the settled reference that judges the drift is released as the
  wake is;
- READY does not hold once given: it chatters near the end of a supply ramp and after a short enable-low pulse,
  with the amplitude above 400 mV;
- a wake run and an enable-pulse run with a 300 ns pulse cost more than the 150 CPU s a run aimed at, while the
  whole CI run is within its 12,000 CPU s (doc/cpu-times.md).
