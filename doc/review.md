# maize-tank: review table

Each hazard found in the reviews of the plan is covered by a run of the project. The table names the run and
gives its result on the netlists of this release (the core extracted, the other blocks schematics); the cases themselves, their severity and fixes are in
the design review of the plan (doc folder). The rows R4, R5, R6, R12, R16, R19, R20, R28 and C2 give figures from the whole `signoff run
signoff/maize_tank.toml` that `.ci/run` made on a clean clone of commit d679a22 on 2026-12-26; the rows R18 to R29
otherwise give those of the clean-clone run of commit d70f4f4 on 2026-12-25; the rows before them were not read again and keep the figures of the clean-clone run of
commit 44c826d of the same day, before the settled wake, with the core extracted and the routed wake logic, unless a make target or another run is named, and each is the worst over the corners and temperature ends
that the row runs at.

| hazard | run that covers it | result |
|---|---|---|
| R1 tail headroom of a DC-coupled stack at ss, -20 C | gm bench at slow, 1.14 V, -20 C and 85 C, nominal and 16 mismatch samples at each end (rows startup_margin, startup_margin_mismatch) | start-up ratio 2.781 worst nominal (85 C), 2.741 worst sample (85 C, sample 9), at least 2 required; tail node 284 mV (-20 C) and 309 mV (85 C) nominal; met |
| R1 equal gm of the pairs | gm bench, gm_balance = gm_n / gm_p | 0.843 at -20 C and 0.883 at 85 C, slow corner, nominal |
| R2 wake step read as amplitude | wake bench at every corner and end (ready_amplitude); deadtank bench, 40 ohm across the tank (dead_tank_ready) | amplitude at READY 884 mV worst (slow, 85 C); READY high 0 ns with a dead tank at typ, slow and fast; met |
| R3 varactor bias settling against the wake time | wake bench, f_err_at_ready_mhz (frequency in the 20 periods after READY against the one from 500 ns) | 0.8 to 5.3 MHz; READY at 166.6 to 313.1 ns |
| R4 threshold drift against the buffered amplitude | det bench staircase at both temperature ends of every corner, and 12 mismatch samples at each (ready_threshold, ready_threshold_mismatch) | falling trip 459.0 mV worst nominal (fast, -20 C), 459.5 mV worst sample (fast, -20 C, sample 8); met; a deck that drew other devices from the same seeds read 422.7 mV at worst (det-bench CPU note) |
| R5 hysteresis placing the falling trip below 400 mV | det bench, trip_fall_mv and trip_rise_mv | falling trip 459.0 to 520.2 mV, rising trip 546.2 to 626.1 mV, nominal, each read to within one 3.5 % step and up to one step late (det-staircase lag note); met |
| R6 stuck state after an enable pulse or a supply ramp | enpulse bench (EN low for 0.5, 1, 1.5 and 2 ns, each 20 ns after READY is high, from the running state), enpulse_long (20 and 300 ns) and ramp bench (supply ramp with EN high, ended 60 ns after READY holds past the ramp), at every corner, tank devices on the default model (guard-bench model note); logic bench around the model (pulses of 0.5 to 300 ns, a dead tank, a supply ramp) and the Icarus reset test | READY high below 400 mV for 0 ns in all three; READY back within 50.2 to 53.5 ns (worst of each corner) after the short pulses and 284.2 to 434.6 ns after the long ones, high by 2.4 ns after every ramp; READY chatters near the end of the ramp, which no row counts yet (signoff/pending, ready_chatter); logic bench 0 failed checks, reset test 0 unknown outputs; met |
| R7 READY against the bias release when EN falls | wake bench, amp_at_release_mv (buffered amplitude when READY falls); logic bench, release order (READY before BIAS_EN, the delay cells annotated with the kit's typical delays) | 903 mV worst (slow, 85 C); READY falls 0.72 ns before BIAS_EN around the model; met |
| R8 tank term of the phase-noise budget | pn bench, pn_tank_dbc | -128.1 dBc/Hz at typ |
| R9 loop filter counted in the VCTRL FM term | pn bench: loop-filter resistors noiseless in the estimate, their own term printed | estimate -115.1 dBc/Hz at typ; loop filter alone -116.4 dBc/Hz, printed beside it |
| R10 tail noise through common mode and amplitude | pn bench: impulses at the tail node, tail-gate FM term | tail ISF term -118.9 dBc/Hz, tail FM term -123.2 dBc/Hz at typ; estimate -113.7 dBc/Hz worst (fast); met |
| R11 four-point model fit | model bench at every corner: ten transistor points at 0.1 V steps without 0.6 V, a tanh-shaped varactor curve (model-tuning-fit note), the model at 0.6 V against the transistors (model_agreement); `make kvco-record` | 0.1200 % (typ), 0.0072 % (slow), 0.1336 % (fast) against 1 %; over the whole range the model stays within 0.18 % of the transistors (kvco-record.md); met |
| R12 CI time | CPU table of every simulator run of a clean-clone CI run (doc/cpu-times.md, scripts/cputime.tcl) and the whole run's CPU and wall time | see R28 |
| R13 tank devices on the kit's RF model, start-up margin | gm bench on the extracted core with each drawn unit's geometry on the RF model (equal units on the same nets as one instance with m), slow corner at both ends with 16 mismatch samples (startup_margin, startup_margin_mismatch); core bench of signoff/vco_core.toml at every corner and both ends (core_startup_margin) | start-up ratio 2.781 worst nominal and 2.741 worst sample (slow, 85 C, sample 9), clean-clone run of 2026-12-25; core_startup_margin 2.781 worst (slow, 85 C, `signoff run signoff/vco_core.toml` in the same run); met |
| R14 start-up read at 2.44 GHz instead of the resonance | gm bench reads each control point where the admittance's imaginary part is zero and prints that frequency | small-signal resonance 2.343 to 2.557 GHz over VCTRL, both temperature ends and the samples at slow |
| R15 tank parasitics and the high band edge | tune rows on the extracted core; CT trimmed on the extraction (varactor-gain note and the RF start-up note) | band 2.36948 GHz (fast, 85 C) to 2.51113 GHz (slow, -20 C) at the worst edges, clean-clone run of 2026-12-25: 30.5 and 27.6 MHz of margin, the second under the 30 MHz aimed at; at the two passive crossings the band misses an edge by 1.4 and 15.6 MHz (crossings record of 2026-12-25, signoff/pending) |
| R16 threshold mismatch at typical only | det bench, 12 mismatch samples at each corner and both temperature ends (ready_threshold_mismatch) | 459.5 mV worst sample (fast, -20 C, sample 8) against 459.0 mV nominal there; met |
| R17 divider, tuning-gain sign, device stress | wake bench prints f_div_ghz and div_amp_mv (divider-hot note); `make stress` (stress-record.md); `make kvco-record` (kvco-record.md) | f_div_ghz half of f_ghz in all seven wake runs (1.22608 to 1.23742 GHz), 477 to 557 mV peak differential; largest stress 1.370 V (NMOS pair gate to bulk, slow) against the kit's 1.6 V; the tuning gain keeps its sign from 0.1 to 1.1 V at every corner and temperature end, 11.4 MHz/V at its smallest (slow, 85 C, 0.1 V); met |
| R18 frequency drift after READY | replaced by R19 (the drift was the NMOS gate bias); wake bench f_err_at_ready_mhz and f_drift_est_mhz; `make long-wake` (long-wake record) | see R19 |
| R19 READY raised while the NMOS gate bias is 0.3 V short | wake bench at every corner and temperature end: READY waits for BIAS_OK; f_drift_est_mhz, each slow node at READY against its level in the reference run weighted by the frequency's sensitivity (0.12, 1.1 and 0.6 GHz/V); `make long-wake` at typ, slow and fast (long-wake record); settled-wake note | f_drift_est_mhz 1.07 to 2.95 MHz, over 2 MHz at fast 85 C (2.95) and typ 85 C (2.01): not yet a row (signoff/pending, wake_drift); READY at 292.9 to 432.7 ns; long-wake record within 0.44 to 0.72 MHz of its reference to 2.5 us, 0.15 MHz/us from 1.5 us (2026-12-26) |
| R20 wake bench read inside the drift, two benches 33 MHz apart | wake bench f_err_at_ready_mhz: the 20 periods after READY against a run from the operating point with EN high at the control voltage found at READY, holding its precharge until the tank has started and releasing it in the wake's two steps (f_settled_ghz); wake against the tune rig at typ (wake-tune note) | f_err_at_ready_mhz -1.00 to -1.71 MHz over the seven wake runs; met against the 2 MHz of the wake budget; the reference shares what settles after release (R31, signoff/pending long_wake_drift) |
| R22 mirrors from NBIAS at half the reference's length, det bench on a copy of MREF | every mirror from NBIAS at L = 1 um; det bench from the IP's own reference (NBIAS-mirror note); power and the det rows on the corrected circuit | see the power, ready_threshold and ready_threshold_mismatch rows of the README; buffer tail 2.224 mA and MIT 62.4 uA at typ (design 2.2 mA and 60 uA) |
| R24 READY rising on the first amplitude; a flag narrower than VBF's running offset | READY = EN and AMP_OK and BIAS_OK in the RTL; wake bench at every corner and end, fast at 85 C included; logic bench (every output in every state, a run with BIAS_OK late) and reset test | READY never before BIAS_OK; the flag does not drop once PRE opens in any wake run (trip 12 to 17 mV, VBF's running offset 1 to 2 mV); logic bench 0 failed checks |
| R25 the tail gate's error hidden by its 47 us filter; the varactor gate's weight | RF 0.5 Mohm with CF 40 pF; `make bias-record` (bias_dc: each node's DC step at release, precharged against running); the wake bench's f_drift_est_mhz weights the tail gate by 1.1 GHz/V | tail gate step at release -0.07 to -0.30 mV at every corner and temperature end (bias record of 2026-12-25); d_tg_mv at READY -0.25 to -1.02 mV in the wake runs |
| R28 the CPU budget of the sign-off | the itemised budget against the CPU of every simulator run of a clean-clone `.ci/run` (doc/cpu-times.md: `PATH=scripts/cpu:$PATH /usr/bin/time -v .ci/run`, then `tclsh scripts/cputime.tcl build/signoff`) | 7,800 CPU s for the whole run of d679a22 and 20.6 minutes on 8 cores, against 12,000 s and 30 minutes (43,697 s and 122 minutes for 405da0a); 7,591 s in 199 simulator runs; a wake run (221 to 496 s) and an enpulse_long run (187 to 217 s) over the 150 s a run aimed at (signoff/pending, wake_cpu and enpulse_long_cpu); every row met before is met after, side by side in doc/cpu-times.md |
| R29 a slip in an inverted output of the wake logic | logic bench checks each output in every state (logic_bench) with its planted fault pre_b_slip; tune, imb, push, gm, pn and the model's transistor points take their control from the routed wake logic | logic bench 0 failed checks; pre_b_slip caught (see the fault list of the run) |
| stability of feedback loops, start-up of self-biased blocks | the IP holds no feedback amplifier and no self-biased reference: every bias comes from the bench's IREF through mirrors and followers, the replica that biases the NMOS gates is an open mirror, and the comparator's positive feedback is its hysteresis, measured by the det bench (trip_rise_mv, trip_fall_mv). The oscillator's own start-up is the start-up ratio and the wake bench | no loop to show; start-up shown by the gm and wake rows |
| C1 varactor series loss missing | replaced by R13: the varactors and pairs run on the kit's RF model with each drawn unit's geometry, in every bench | see R13 |
| C2 READY pulse at wake with no oscillation under mismatch | deadtank bench with 6 fixed-seed mismatch samples at each corner (dead_tank_ready_mismatch); it prints the comparator margin from the detector's release beside the count | READY high 0 ns in all 21 runs; comparator margin 107.1 to 129.9 mV over the runs; met |
| C3 tune reading before the varactor bias settles | tune bench holds the bypasses closed while the oscillation builds; make tune-record compares its reading with one 400 ns run at each corner | tune bench reading within 1.37 MHz (typ), 0.33 MHz (slow) and 1.82 MHz (fast) of the reading from 380 ns; `make tune-record`, recorded in the tune-settling note; recorded on the first circuit, not run again on the RF core |
| C4 short EN-low pulse switching the buffer off after READY returns | enpulse bench, pulses of 0.5 to 2 ns around the release delay (1.16 ns at slow, -20 C), 250 ns apart, at every corner | READY high below 400 mV for 0 ns; met |

