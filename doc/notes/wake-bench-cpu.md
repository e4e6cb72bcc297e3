# Wake bench over its CPU budget

The wake bench first ran EN high from 50 to 1150 ns and read the steady state from 1000 to 1100 ns, 1300 ns at
10 ps steps with reltol 1e-4. `make cputime` measured 426 CPU s a run at typ, against a budget of 180 s (hazard
R12). The whole circuit costs about 3 ms a time step, and the step is held at 10 ps for the frequency reading.

Attempts, each at typ through `signoff sim signoff/maize_tank.toml wake --corner typ --samples 0`:

| attempt | change | CPU s a run | f_ghz at typ, 27 C |
|---|---|---|---|
| first | 1300 ns, reltol 1e-4, 10 ps | 426 | 2.4364 (1000 to 1016 ns) |
| 2 | 850 ns, reltol 1e-3, steady state from 600 ns | 203 | 2.4297 |
| 3 | 850 ns, reltol 1e-4, steady state from 600 ns | 233 | 2.4374 |
| 4 | 570 ns, reltol 1e-4, steady state from 500 ns, the run ending 10 ns after EN falls | 148 | 2.4384 (500 to 516 ns), from the whole run of `.ci/run` |

Cause: a long tail of steady oscillation that the bench did not need. The frequency drifts little after READY
(2.4374 GHz from 600 ns against 2.4364 GHz from 1000 ns at typ in the first deck, with an added measure), and nothing
is measured after READY falls. Loosening reltol to 1e-3 read the frequency 7 MHz low, so it was not kept.

Fix: attempt 4. At slow, -20 C the steady window from 500 ns reads 2.4455 GHz against 2.4414 GHz from 1000 ns in the
first deck, 4 MHz apart; READY rises at 348 ns there, so the window starts 150 ns after it.

A second reading showed the step's own error: the same 850 ns deck at 4 ps steps read 2.4461 GHz at typ against
2.4374 GHz at 10 ps, so the wake bench's frequency is about 0.4% low. The function_typ row judges it at 2.4384 GHz, 38 MHz
above the lower band edge and 45 MHz below the upper one, which leaves 35 MHz once the 0.4% is added; the tuning rows are judged by the tune bench at 4 ps steps.

## Release 2: the wake bench runs to READY and no further

With the tank devices on the RF model and the settled wake's reference run, the bench cost 1,209 CPU s a run at
typ alone and 12,752 s in seven runs of the clean-clone sign-off of 405da0a, the largest item of a sign-off that
must fit 12,000 CPU s.

Cause: a fixed timeline. EN fell at 560 ns whatever the corner, so 130 to 270 ns of steady oscillation followed
READY; the reference ran 300 ns from its operating point; and reltol 1e-4 holds the step near 2 ps while the RF
core runs. Against a run at a 1 ps fixed step (2.44113 GHz, whole circuit kicked from its operating point at typ),
reltol 1e-4 read the frequency 1.1 MHz low and reltol 1e-3 5.5 MHz low (0.23 %), at half the time points. The
0.4 % that this note gave above for 10 ps steps came from the default model and no longer holds.

Fix: the run stops when READY rises, places EN's fall 24 ns later and ends once READY has fallen; the running state
(frequency, amplitude, power, divider) is read over the 40 periods after READY. reltol 1e-3, whose error of about
0.2 % lies within the 0.4 % that the bench states, and a 40 ps step limit, which acts only before the tank starts
(it cut the wake run from 221 to 168 CPU s at typ, 27 C, with t_ready 342.508 against 342.499 ns and the frequency
0.16 MHz apart). The reference keeps the precharge closed until the tank has started and releases it in the wake's
two steps, with its hold-off nodes started part way down, and ends 11 ns after its READY. EN still rises at 50 ns:
at 10 ns the bias flag's hold-off node, which the reference starts part way down, had not recovered, and READY came
20 ns early.

Runs at typ, 1.2 V, both temperature ends and 27 C, extracted core, the machine loaded with eight to ten
simulations (2026-12-26): old, 405da0a's deck; new, this deck; both `signoff sim signoff/maize_tank.toml wake
--corner typ --samples 0`.

| figure | 27 C old | 27 C new | -20 C old | -20 C new | 85 C old | 85 C new |
|---|---|---|---|---|---|---|
| CPU s | 894 (mean of three) | 346 | 894 | 410 | 894 | 287 |
| t_ready_ns | 342.513 | 342.507 | 354.330 | 354.329 | 336.915 | 336.909 |
| amp_at_ready_mv | 869.65 | 869.27 | 872.51 | 872.33 | 857.66 | 856.97 |
| amp_at_release_mv | 868.34 | 869.36 | 872.57 | 872.40 | 858.18 | 857.56 |
| amp_mv | 869.76 | 874.43 | 872.57 | 878.30 | 858.26 | 861.07 |
| p_mw | 6.8998 | 6.9228 | 6.8644 | 6.8843 | 6.9170 | 6.9417 |
| f_ghz | 2.43072 | 2.42637 | 2.42789 | 2.42385 | 2.43313 | 2.42789 |
| f_div_ghz | 1.21535 | 1.21319 | 1.21395 | 1.21192 | 1.21657 | 1.21393 |
| f_err_at_ready_mhz | -1.037 | -1.294 | -0.941 | -1.411 | -0.799 | -1.151 |
| f_drift_est_mhz | 1.72 | 1.18 | 1.01 | 1.07 | 2.04 | 2.01 |

The frequency reads 4.0 to 5.2 MHz lower, the step error of reltol 1e-3. The steady amplitude reads 0.3 to 0.7 %
higher and the power 0.3 % higher: they are now read in the 16 ns after READY rather than 150 ns later, and with the
looser tolerance. The reference moves f_err_at_ready_mhz by 0.26 to 0.47 MHz. The old run's three temperatures
shared the machine and their CPU was summed by /usr/bin/time, 2,682 s in all.
