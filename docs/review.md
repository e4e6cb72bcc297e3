# maize-tank: review table

Each hazard found in the reviews of the plan is covered by a run of the project. The table names the run and
gives its result on the schematic netlists of this release; the cases themselves, their severity and fixes are in
the design review of the plan (doc folder). Figures come from the whole `signoff run signoff/maize_tank.toml` that `.ci/run` made on a clean
clone on 2026-12-24, unless a make target is named, and each is the worst over the corners and temperature ends
that the row runs at.

| hazard | run that covers it | result |
|---|---|---|
| R1 tail headroom of a DC-coupled stack at ss, -20 C | gm bench at slow, 1.14 V, -20 C and 85 C, nominal and 16 mismatch samples at each end (rows startup_margin, startup_margin_mismatch) | start-up ratio 2.525 worst nominal (85 C), 2.502 worst sample (85 C, sample 14), at least 2 required; tail node 255 to 329 mV over all samples; met |
| R1 equal gm of the pairs | gm bench, gm_balance = gm_n / gm_p | 0.93 to 0.96 at -20 C and 0.98 to 1.01 at 85 C, slow corner |
| R2 wake step read as amplitude | wake bench at every corner and end (ready_amplitude); deadtank bench, 40 ohm across the tank (dead_tank_ready) | amplitude at READY 784 mV worst (fast, 85 C); READY high 0 ns with a dead tank at typ, slow and fast; met |
| R3 varactor bias settling against the wake time | wake bench, f_err_at_ready_mhz (frequency in the 20 periods after READY against the one from 500 ns) | 6.7 to 22.6 MHz, worst at fast, -20 C; READY at 158 to 298 ns |
| R4 threshold drift against the buffered amplitude | det bench staircase at both temperature ends of every corner, and 12 mismatch samples at typ (ready_threshold, ready_threshold_mismatch) | falling trip 479 mV worst nominal (slow, -20 C), 470 mV worst sample; full amplitude 769 to 808 mV; met |
| R5 hysteresis placing the falling trip below 400 mV | det bench, trip_fall_mv and trip_rise_mv | falling trip 479 to 540 mV, rising trip 558 to 637 mV; met |
| R6 stuck state after an enable pulse or a supply ramp | enpulse bench (EN low for 0.5, 1, 1.5, 2, 20 and 300 ns) and ramp bench (supply ramp with EN high), at every corner | READY high below 400 mV for 0 ns in both; READY back 150 to 268 ns after each pulse; met |
| R7 READY against the bias release when EN falls | wake bench, amp_at_release_mv (buffered amplitude when READY falls) | 779 mV worst (fast, 85 C); met |
| R8 tank term of the phase-noise budget | pn bench, pn_tank_dbc | -127.9 dBc/Hz at typ |
| R9 loop filter counted in the VCTRL FM term | pn bench: loop-filter resistors noiseless in the estimate, their own term printed | estimate -114.8 dBc/Hz at typ; loop filter alone -111.4 dBc/Hz, printed beside it |
| R10 tail noise through common mode and amplitude | pn bench: impulses at the tail node, tail-gate FM term | tail ISF term -118.4 dBc/Hz, tail FM term -124.1 dBc/Hz at typ; estimate -114.3 dBc/Hz worst (slow); met |
| R11 four-point model fit | model bench | covered later: the model and its bench are not built yet, and its row stands in signoff/pending |
| R12 CI time | CPU-time table (cpu-times.md) and the whole run's wall time | every bench with a budget within it; the whole sign-off run took 16 min 23 s of 16 min 46 s for all of `.ci/run`, on 8 cores |
| R13 tank devices on the kit's RF model, start-up margin | gm bench on the extracted core with each drawn unit one RF device, slow corner at both ends with 16 mismatch samples (startup_margin, startup_margin_mismatch); core bench of signoff/vco_core.toml at every corner and both ends (core_startup_margin) | start-up ratio 2.767 worst (slow, 85 C, clean-clone run of 2026-12-24); core_startup_margin 2.781 worst (slow, 85 C, `signoff run signoff/vco_core.toml` in the same run); met |
| R14 start-up read at 2.44 GHz instead of the resonance | gm bench reads each control point where the admittance's imaginary part is zero and prints that frequency | small-signal resonance 2.20 to 2.57 GHz over VCTRL and corners |
| R15 tank parasitics and the high band edge | tune rows on the extracted core; CT trimmed on the extraction (varactor-gain note and the RF start-up note) | band 2.3694 GHz (fast, 85 C) to 2.5111 GHz (slow, -20 C) at the worst edges: 30.6 and 27.6 MHz of margin, the second under the 30 MHz aimed at |
| R16 threshold mismatch at typical only | det bench, 12 mismatch samples at each corner and both temperature ends (ready_threshold_mismatch) | falling trip 488 mV worst nominal (slow, -20 C), 429 mV worst sample (slow, -20 C, sample 2), clean-clone run of 2026-12-24; met |
| R17 divider, tuning-gain sign, device stress | wake bench prints f_div_ghz; `make stress` (stress-record.md); the full-range tuning-gain record comes with the model | f_div_ghz read 1.2468 GHz at slow, -20 C and 1.2308 at fast, 85 C (half the tank), but 5.367 at slow, 85 C and 2.827 at typ, 85 C, so at 85 C the divider fixture's output is not read as a clean half (open in signoff/pending); largest stress 1.370 V (NMOS pair gate to bulk, slow) against the kit's 1.6 V |
| R18 frequency drift after READY | wake bench f_err_at_ready_mhz; `make long-wake` (varactor-gate drift note) | f_err_at_ready_mhz 1.5 to 5.2 MHz where measured (slow and fast at their ends, typ at 85 C); the long-wake record has not been run to its end (open in signoff/pending) |
| stability of feedback loops, start-up of self-biased blocks | the IP holds no feedback amplifier and no self-biased reference: every bias comes from the bench's IREF through mirrors and followers, the replica that biases the NMOS gates is an open mirror, and the comparator's positive feedback is its hysteresis, measured by the det bench (trip_rise_mv, trip_fall_mv). The oscillator's own start-up is the start-up ratio and the wake bench | no loop to show; start-up shown by the gm and wake rows |
| C1 varactor series loss missing | replaced by R13: the varactors and pairs run on the kit's RF model, one instance a drawn unit, in every bench | see R13 |
| C2 READY pulse at wake with no oscillation under mismatch | deadtank bench with 6 fixed-seed mismatch samples at each corner (dead_tank_ready_mismatch); it prints the comparator margin beside the count | READY high 0 ns in all 21 runs; comparator margin 122.3 to 145.9 mV over the samples (128.5 mV nominal at slow); met |
| C3 tune reading before the varactor bias settles | tune bench holds the bypasses closed while the oscillation builds; make tune-record compares its reading with one 400 ns run at each corner | tune bench reading within 1.37 MHz (typ), 0.33 MHz (slow) and 1.82 MHz (fast) of the reading from 380 ns; `make tune-record`, recorded in the tune-settling note |
| C4 short EN-low pulse switching the buffer off after READY returns | enpulse bench, pulses of 0.5 to 2 ns around the release delay (1.16 ns at slow, -20 C), at every corner | READY high below 400 mV for 0 ns; met |

R11 is covered later: the model and its bench are not built yet, and its row stands in signoff/pending.
