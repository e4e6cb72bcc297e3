# maize-tank: CPU time of the sign-off

The whole CI run, `.ci/run` on a clean clone, must fit 12,000 CPU s (user plus system of every process that it
starts) and 30 minutes on 8 cores, so that a 2-core machine finishes it well inside CI's 120 minutes. The figures
below come from one such run of commit d679a22 on 2026-12-26 on this machine (8 cores) with nothing else running,
started with an empty HOME as

```
git clone REPOSITORY /tmp/ci && cd /tmp/ci
env -i PATH=/tmp/ci/scripts/cpu:$PATH HOME=$(mktemp -d) TERM=dumb /usr/bin/time -v -o ci_time.txt bash .ci/run
tclsh scripts/cputime.tcl build/signoff
```

scripts/cpu/ngspice stands first on PATH and runs the simulator under /usr/bin/time, which appends each run's
user, system and wall seconds to ngspice.cpu in the run's folder; scripts/cputime.tcl reads them back. Both
configurations ended in SIGNOFF PASS (README, section 2).

## 1. The whole run

The whole run before and after is given in the next table. The run before is the clean-clone CI run of 405da0a
of 2026-12-25, with review runs of about 2,800 CPU s beside it, as the architecture's section on the sign-off
budget gives it.

| run | CPU s, all processes | wall time on 8 cores | spec check, wall | planted faults, wall |
|---|---|---|---|---|
| 405da0a | 43,697 | 7,311 s (122 min) | 5,788 s | 1,330 s |
| d679a22 | 7,800 (user 7,703, system 97) | 1,238 s (20.6 min) | 928 s | 192 s |

Of the 7,800 s, 7,591 s are the 199 simulator runs below; the rest is the build (netlists, the stock flow on the
wake logic, drawing and extraction of the core), the Tcl tests, signoff's own checks and the other tools.

## 2. By bench, against the itemised budget

The next table sets each bench's measured CPU beside the itemised table of the plan (hazard R28), which is given
for two bands; the single band of this release needs half of its pn and tune lines.

| item | runs | CPU s, all runs | largest run, CPU s | plan, this band | plan's limit a run |
|---|---|---|---|---|---|
| pn | 3 | 606 | 247 (slow) | 900 | 300 |
| det with mismatch | 78 | 1,180 | 18 | 1,560 | 20 |
| wake | 7 | 2,252 | 496 (slow, -20 C) | | 150 |
| enpulse | 3 | 161 | 56 | | 150 |
| enpulse_long | 3 | 616 | 217 | | 150 |
| ramp | 3 | 414 | 149 | | 150 |
| deadtank with mismatch | 21 | 262 | 14 | | 150 |
| whole-circuit transients together | 37 | 3,705 | | 3,150 | |
| tune | 6 | 390 | 68 (six points, 11 s a point) | 540 | 15 a point |
| model | 3 | 380 | 129 | 450 | |
| gm with mismatch, imb with mismatch, push, pd | 52 | 728 | 29 | 600 | |
| gm of the drawn core (vco_core configuration) | 6 | 93 | 22 | | |
| logic | 1 | 16 | 16 | | |
| planted faults (mvb_gate, rt_width, pre_b_slip) | 13 | 492 | 67 | 1,000 | 150 |
| all simulator runs | 199 | 7,591 | | about 9,600 | |

Two per-run limits are missed and stand in signoff/pending: a wake run (wake_cpu), since READY rises 290 to
430 ns after EN behind the bias flag's hold-off and the reference must hold the slow precharge path as a wake
does, and an enpulse_long run (enpulse_long_cpu), since READY waits for a whole new wake after its 300 ns pulse.
The whole-circuit transients together are 555 s over their line and gm, imb, push and pd 128 s over theirs
(gm's 34 runs hold 518 s); the other lines are under theirs, and the total is under the plan's.

## 3. Rows before and after

Every row's worst figure in the clean-clone run of d70f4f4 (2026-12-25, the circuit of 405da0a: the commits
between change documents, a fault patch and the Makefile only) and in the run above, with where the worst lies
after. Every row met before is met after, at the same corners, temperature ends and sample counts.

| row | limit | before | after | unit | worst after |
|---|---|---|---|---|---|
| tuning_low | <= 2.400 | 2.36948 | 2.36825 | GHz | tune, fast temp=85 |
| tuning_high | >= 2.4835 | 2.50887 | 2.50597 | GHz | tune, slow temp=-20 |
| phase_noise | <= -110 | -113.1 | -113.31 | dBc/Hz | pn, fast |
| power | <= 7.5 | 6.90489 | 6.9226 | mW | wake, typ |
| ready_time | <= 1000 | 432.717 | 432.696 | ns | wake, slow temp=-20 |
| ready_amplitude | >= 400 | 825.794 | 825.387 | mV | wake, fast temp=85 |
| ready_release | >= 400 | 827.979 | 827.485 | mV | wake, fast temp=85 |
| ready_threshold | >= 400 | 460.614 | 458.987 | mV | det, fast temp=-20 |
| ready_threshold_mismatch | >= 400 | 460.278 | 459.465 | mV | det, fast temp=-20 sample 8 |
| powerdown_current | <= 2.0 | 0.974506 | 0.974506 | uA | pd, fast |
| startup_margin | >= 2.0 | 2.73211 | 2.73213 |  | gm, slow temp=85 |
| startup_margin_mismatch | >= 2.0 | not measured | 2.71839 |  | gm, slow temp=85 sample 9 |
| model_agreement | <= 1.0 | 0.1293 | 0.1309 | % | model, fast |
| function_typ | >= 2.400, <= 2.4835 | 2.43071 | 2.42637 | GHz | wake, typ |
| function | >= 400 | 828.013 | 831.573 | mV | wake, fast temp=85 |
| amplitude_imbalance | <= 5.0 | 1.19111 | 1.17836 | % | imb, typ sample 13 |
| logic_bench | <= 0 | 0.0 | 0.0 |  | logic, typ, configured |
| logic_reset | <= 0 | 0.0 | 0.0 |  | reset, typ, configured |
| logic_setup_slack | >= 0 | 0.803 | 0.803 | ns | flow, typ, configured |
| logic_hold_slack | >= 0 | 2.083 | 2.083 | ns | flow, typ, configured |
| logic_route | <= 0 | 0.0 | 0.0 |  | flow, typ, configured |
| phase_noise_stretch | <= -116 | -114.37 | -114.53 | dBc/Hz | pn, typ |
| pushing | <= 100 | 58.45 | 59.8 | MHz/V | push, typ |
| ready_guard_pulse | <= 0 | 0.0 | 0.0 | ns | enpulse, typ |
| ready_recover_pulse | <= 1000 | 46.02 | 53.474 | ns | enpulse, slow |
| ready_guard_pulse_long | <= 0 | 0.0 | 0.0 | ns | enpulse_long, typ |
| ready_recover_pulse_long | <= 1000 | 433.9 | 434.618 | ns | enpulse_long, slow |
| ready_guard_ramp | <= 0 | 0.0 | 0.0 | ns | ramp, typ |
| ready_recover_ramp | <= 1000 | 0.0 | 2.393 | ns | ramp, slow |
| dead_tank_ready | <= 0 | 0.0 | 0.0 | ns | deadtank, typ |
| dead_tank_ready_mismatch | <= 0 | 0.0 | 0.0 | ns | deadtank, typ sample 1 |

The figures that move by more than their bench's stated accuracy, or whose bench changed what it reads:
- function_typ reads 4.3 MHz lower: the wake bench now runs at reltol 1e-3, about 0.23 % under a 1 ps step against
  0.05 % before, inside the 0.4 % that the bench states (wake-bench CPU note).
- tuning_low and tuning_high read 1.2 and 2.9 MHz lower: the tune point runs on fixed 8 ps trapezoidal steps,
  0.11 to 0.13 % under a 1 ps step against 0.04 % before, inside the 0.15 % that the bench states (tune-point CPU
  note).
- ready_recover_pulse reads 53.5 ns against 46.0 ns: each pulse now comes 20 ns after READY has returned, while the
  detector's release node is still near its trip, not 250 ns later (guard-bench model note).
- ready_recover_ramp reads 2.4 ns against 0: READY chatters near the end of the ramp in both decks, and the ramp's
  end falls in a low phase of it at slow (guard-bench model note, signoff/pending ready_chatter).
- startup_margin_mismatch was not measured in the run before (four of its samples gave no figure there, mended
  since); the value is the same sample's as in the single gm run of 2026-12-25.
- the phase-noise terms move by up to 0.5 dB (1.5 dB for the NMOS gate bias's FM term at slow), since the pn bench
  now reads the running state from the operating point and fits the impulse sensitivity over all three impulse runs
  (pn-bench CPU note).

## 4. Every run

The table below is the output of `tclsh scripts/cputime.tcl build/signoff` in the run above (the first of its
tables; the by-bench table that follows it is section 2's). A command bench's ngspice processes (pn, model) are
summed into its run. The drawn core's LVS fault runs no simulator and its configuration's other checks are not in
it.

| group | bench | run | ngspice processes | CPU s |
|---|---|---|---|---|
| sign-off | core | fast_temp_-20 | 1 | 22.5 |
| sign-off | core | fast_temp_85 | 1 | 16.8 |
| sign-off | core | slow_temp_-20 | 1 | 13.9 |
| sign-off | core | slow_temp_85 | 1 | 13.3 |
| sign-off | core | typ_temp_-20 | 1 | 15.2 |
| sign-off | core | typ_temp_85 | 1 | 11.8 |
| sign-off | deadtank | fast | 1 | 11.0 |
| sign-off | deadtank | fast_sample_1 | 1 | 12.7 |
| sign-off | deadtank | fast_sample_2 | 1 | 12.2 |
| sign-off | deadtank | fast_sample_3 | 1 | 12.1 |
| sign-off | deadtank | fast_sample_4 | 1 | 11.6 |
| sign-off | deadtank | fast_sample_5 | 1 | 11.2 |
| sign-off | deadtank | fast_sample_6 | 1 | 12.0 |
| sign-off | deadtank | slow | 1 | 14.0 |
| sign-off | deadtank | slow_sample_1 | 1 | 12.4 |
| sign-off | deadtank | slow_sample_2 | 1 | 13.4 |
| sign-off | deadtank | slow_sample_3 | 1 | 13.0 |
| sign-off | deadtank | slow_sample_4 | 1 | 13.0 |
| sign-off | deadtank | slow_sample_5 | 1 | 13.3 |
| sign-off | deadtank | slow_sample_6 | 1 | 13.2 |
| sign-off | deadtank | typ | 1 | 10.6 |
| sign-off | deadtank | typ_sample_1 | 1 | 12.8 |
| sign-off | deadtank | typ_sample_2 | 1 | 11.9 |
| sign-off | deadtank | typ_sample_3 | 1 | 13.2 |
| sign-off | deadtank | typ_sample_4 | 1 | 14.0 |
| sign-off | deadtank | typ_sample_5 | 1 | 11.7 |
| sign-off | deadtank | typ_sample_6 | 1 | 12.8 |
| sign-off | det | fast_temp_-20 | 1 | 13.9 |
| sign-off | det | fast_temp_-20_sample_1 | 1 | 15.6 |
| sign-off | det | fast_temp_-20_sample_10 | 1 | 14.5 |
| sign-off | det | fast_temp_-20_sample_11 | 1 | 15.9 |
| sign-off | det | fast_temp_-20_sample_12 | 1 | 17.1 |
| sign-off | det | fast_temp_-20_sample_2 | 1 | 14.0 |
| sign-off | det | fast_temp_-20_sample_3 | 1 | 13.9 |
| sign-off | det | fast_temp_-20_sample_4 | 1 | 14.9 |
| sign-off | det | fast_temp_-20_sample_5 | 1 | 14.2 |
| sign-off | det | fast_temp_-20_sample_6 | 1 | 15.1 |
| sign-off | det | fast_temp_-20_sample_7 | 1 | 15.1 |
| sign-off | det | fast_temp_-20_sample_8 | 1 | 14.6 |
| sign-off | det | fast_temp_-20_sample_9 | 1 | 16.4 |
| sign-off | det | fast_temp_85 | 1 | 13.7 |
| sign-off | det | fast_temp_85_sample_1 | 1 | 15.9 |
| sign-off | det | fast_temp_85_sample_10 | 1 | 15.9 |
| sign-off | det | fast_temp_85_sample_11 | 1 | 16.8 |
| sign-off | det | fast_temp_85_sample_12 | 1 | 15.7 |
| sign-off | det | fast_temp_85_sample_2 | 1 | 14.7 |
| sign-off | det | fast_temp_85_sample_3 | 1 | 17.6 |
| sign-off | det | fast_temp_85_sample_4 | 1 | 14.7 |
| sign-off | det | fast_temp_85_sample_5 | 1 | 15.9 |
| sign-off | det | fast_temp_85_sample_6 | 1 | 16.1 |
| sign-off | det | fast_temp_85_sample_7 | 1 | 17.7 |
| sign-off | det | fast_temp_85_sample_8 | 1 | 14.6 |
| sign-off | det | fast_temp_85_sample_9 | 1 | 16.1 |
| sign-off | det | slow_temp_-20 | 1 | 15.9 |
| sign-off | det | slow_temp_-20_sample_1 | 1 | 14.4 |
| sign-off | det | slow_temp_-20_sample_10 | 1 | 15.3 |
| sign-off | det | slow_temp_-20_sample_11 | 1 | 16.0 |
| sign-off | det | slow_temp_-20_sample_12 | 1 | 17.2 |
| sign-off | det | slow_temp_-20_sample_2 | 1 | 15.3 |
| sign-off | det | slow_temp_-20_sample_3 | 1 | 14.4 |
| sign-off | det | slow_temp_-20_sample_4 | 1 | 15.4 |
| sign-off | det | slow_temp_-20_sample_5 | 1 | 15.0 |
| sign-off | det | slow_temp_-20_sample_6 | 1 | 14.7 |
| sign-off | det | slow_temp_-20_sample_7 | 1 | 15.9 |
| sign-off | det | slow_temp_-20_sample_8 | 1 | 16.2 |
| sign-off | det | slow_temp_-20_sample_9 | 1 | 15.3 |
| sign-off | det | slow_temp_85 | 1 | 15.1 |
| sign-off | det | slow_temp_85_sample_1 | 1 | 14.7 |
| sign-off | det | slow_temp_85_sample_10 | 1 | 15.7 |
| sign-off | det | slow_temp_85_sample_11 | 1 | 15.2 |
| sign-off | det | slow_temp_85_sample_12 | 1 | 15.6 |
| sign-off | det | slow_temp_85_sample_2 | 1 | 13.1 |
| sign-off | det | slow_temp_85_sample_3 | 1 | 14.9 |
| sign-off | det | slow_temp_85_sample_4 | 1 | 13.3 |
| sign-off | det | slow_temp_85_sample_5 | 1 | 13.3 |
| sign-off | det | slow_temp_85_sample_6 | 1 | 14.8 |
| sign-off | det | slow_temp_85_sample_7 | 1 | 16.7 |
| sign-off | det | slow_temp_85_sample_8 | 1 | 15.6 |
| sign-off | det | slow_temp_85_sample_9 | 1 | 15.5 |
| sign-off | det | typ_temp_-20 | 1 | 15.0 |
| sign-off | det | typ_temp_-20_sample_1 | 1 | 16.3 |
| sign-off | det | typ_temp_-20_sample_10 | 1 | 13.9 |
| sign-off | det | typ_temp_-20_sample_11 | 1 | 13.4 |
| sign-off | det | typ_temp_-20_sample_12 | 1 | 14.4 |
| sign-off | det | typ_temp_-20_sample_2 | 1 | 16.0 |
| sign-off | det | typ_temp_-20_sample_3 | 1 | 15.3 |
| sign-off | det | typ_temp_-20_sample_4 | 1 | 14.7 |
| sign-off | det | typ_temp_-20_sample_5 | 1 | 14.1 |
| sign-off | det | typ_temp_-20_sample_6 | 1 | 14.2 |
| sign-off | det | typ_temp_-20_sample_7 | 1 | 14.8 |
| sign-off | det | typ_temp_-20_sample_8 | 1 | 14.0 |
| sign-off | det | typ_temp_-20_sample_9 | 1 | 13.3 |
| sign-off | det | typ_temp_85 | 1 | 14.9 |
| sign-off | det | typ_temp_85_sample_1 | 1 | 15.9 |
| sign-off | det | typ_temp_85_sample_10 | 1 | 13.8 |
| sign-off | det | typ_temp_85_sample_11 | 1 | 13.9 |
| sign-off | det | typ_temp_85_sample_12 | 1 | 15.7 |
| sign-off | det | typ_temp_85_sample_2 | 1 | 14.5 |
| sign-off | det | typ_temp_85_sample_3 | 1 | 14.6 |
| sign-off | det | typ_temp_85_sample_4 | 1 | 15.3 |
| sign-off | det | typ_temp_85_sample_5 | 1 | 14.8 |
| sign-off | det | typ_temp_85_sample_6 | 1 | 15.9 |
| sign-off | det | typ_temp_85_sample_7 | 1 | 16.4 |
| sign-off | det | typ_temp_85_sample_8 | 1 | 14.6 |
| sign-off | det | typ_temp_85_sample_9 | 1 | 15.1 |
| sign-off | enpulse | fast | 1 | 52.3 |
| sign-off | enpulse | slow | 1 | 52.7 |
| sign-off | enpulse | typ | 1 | 56.2 |
| sign-off | enpulse_long | fast | 1 | 187.2 |
| sign-off | enpulse_long | slow | 1 | 212.6 |
| sign-off | enpulse_long | typ | 1 | 216.5 |
| sign-off | gm | slow_temp_-20 | 1 | 15.0 |
| sign-off | gm | slow_temp_-20_sample_1 | 1 | 19.6 |
| sign-off | gm | slow_temp_-20_sample_10 | 1 | 18.2 |
| sign-off | gm | slow_temp_-20_sample_11 | 1 | 20.7 |
| sign-off | gm | slow_temp_-20_sample_12 | 1 | 16.3 |
| sign-off | gm | slow_temp_-20_sample_13 | 1 | 20.7 |
| sign-off | gm | slow_temp_-20_sample_14 | 1 | 21.9 |
| sign-off | gm | slow_temp_-20_sample_15 | 1 | 19.6 |
| sign-off | gm | slow_temp_-20_sample_16 | 1 | 20.4 |
| sign-off | gm | slow_temp_-20_sample_2 | 1 | 10.8 |
| sign-off | gm | slow_temp_-20_sample_3 | 1 | 21.6 |
| sign-off | gm | slow_temp_-20_sample_4 | 1 | 20.6 |
| sign-off | gm | slow_temp_-20_sample_5 | 1 | 12.8 |
| sign-off | gm | slow_temp_-20_sample_6 | 1 | 17.2 |
| sign-off | gm | slow_temp_-20_sample_7 | 1 | 16.7 |
| sign-off | gm | slow_temp_-20_sample_8 | 1 | 15.1 |
| sign-off | gm | slow_temp_-20_sample_9 | 1 | 19.4 |
| sign-off | gm | slow_temp_85 | 1 | 13.4 |
| sign-off | gm | slow_temp_85_sample_1 | 1 | 11.8 |
| sign-off | gm | slow_temp_85_sample_10 | 1 | 12.5 |
| sign-off | gm | slow_temp_85_sample_11 | 1 | 14.7 |
| sign-off | gm | slow_temp_85_sample_12 | 1 | 17.9 |
| sign-off | gm | slow_temp_85_sample_13 | 1 | 7.1 |
| sign-off | gm | slow_temp_85_sample_14 | 1 | 13.4 |
| sign-off | gm | slow_temp_85_sample_15 | 1 | 8.9 |
| sign-off | gm | slow_temp_85_sample_16 | 1 | 18.4 |
| sign-off | gm | slow_temp_85_sample_2 | 1 | 8.8 |
| sign-off | gm | slow_temp_85_sample_3 | 1 | 10.2 |
| sign-off | gm | slow_temp_85_sample_4 | 1 | 13.5 |
| sign-off | gm | slow_temp_85_sample_5 | 1 | 16.7 |
| sign-off | gm | slow_temp_85_sample_6 | 1 | 8.8 |
| sign-off | gm | slow_temp_85_sample_7 | 1 | 14.1 |
| sign-off | gm | slow_temp_85_sample_8 | 1 | 7.8 |
| sign-off | gm | slow_temp_85_sample_9 | 1 | 13.0 |
| sign-off | imb | typ_sample_1 | 1 | 11.2 |
| sign-off | imb | typ_sample_10 | 1 | 10.4 |
| sign-off | imb | typ_sample_11 | 1 | 11.0 |
| sign-off | imb | typ_sample_12 | 1 | 10.7 |
| sign-off | imb | typ_sample_13 | 1 | 11.1 |
| sign-off | imb | typ_sample_14 | 1 | 11.8 |
| sign-off | imb | typ_sample_15 | 1 | 12.1 |
| sign-off | imb | typ_sample_16 | 1 | 11.5 |
| sign-off | imb | typ_sample_2 | 1 | 11.3 |
| sign-off | imb | typ_sample_3 | 1 | 11.4 |
| sign-off | imb | typ_sample_4 | 1 | 11.7 |
| sign-off | imb | typ_sample_5 | 1 | 11.4 |
| sign-off | imb | typ_sample_6 | 1 | 11.4 |
| sign-off | imb | typ_sample_7 | 1 | 11.0 |
| sign-off | imb | typ_sample_8 | 1 | 10.3 |
| sign-off | imb | typ_sample_9 | 1 | 11.6 |
| sign-off | logic | typ | 4 | 15.9 |
| sign-off | model | fast | 12 | 123.3 |
| sign-off | model | slow | 12 | 128.8 |
| sign-off | model | typ | 12 | 127.7 |
| sign-off | pd | fast | 1 | 0.9 |
| sign-off | pn | fast | 22 | 171.5 |
| sign-off | pn | slow | 22 | 247.5 |
| sign-off | pn | typ | 21 | 187.6 |
| sign-off | push | typ | 1 | 28.9 |
| sign-off | ramp | fast | 1 | 148.8 |
| sign-off | ramp | slow | 1 | 122.6 |
| sign-off | ramp | typ | 1 | 142.9 |
| sign-off | tune | fast_temp_-20 | 1 | 66.2 |
| sign-off | tune | fast_temp_85 | 1 | 66.2 |
| sign-off | tune | slow_temp_-20 | 1 | 67.9 |
| sign-off | tune | slow_temp_85 | 1 | 62.8 |
| sign-off | tune | typ_temp_-20 | 1 | 65.3 |
| sign-off | tune | typ_temp_85 | 1 | 61.9 |
| sign-off | wake | fast_temp_-20 | 1 | 280.8 |
| sign-off | wake | fast_temp_85 | 1 | 220.8 |
| sign-off | wake | slow_temp_-20 | 1 | 496.0 |
| sign-off | wake | slow_temp_85 | 1 | 316.1 |
| sign-off | wake | typ | 1 | 305.5 |
| sign-off | wake | typ_temp_-20 | 1 | 370.5 |
| sign-off | wake | typ_temp_85 | 1 | 262.3 |
| fault mvb_gate | tune | fast_temp_-20 | 1 | 61.2 |
| fault mvb_gate | tune | fast_temp_85 | 1 | 59.7 |
| fault mvb_gate | tune | slow_temp_-20 | 1 | 63.4 |
| fault mvb_gate | tune | slow_temp_85 | 1 | 59.0 |
| fault mvb_gate | tune | typ_temp_-20 | 1 | 67.3 |
| fault mvb_gate | tune | typ_temp_85 | 1 | 65.8 |
| fault pre_b_slip | logic | typ | 4 | 27.0 |
| fault rt_width | det | fast_temp_-20 | 1 | 14.4 |
| fault rt_width | det | fast_temp_85 | 1 | 13.9 |
| fault rt_width | det | slow_temp_-20 | 1 | 15.7 |
| fault rt_width | det | slow_temp_85 | 1 | 15.0 |
| fault rt_width | det | typ_temp_-20 | 1 | 14.9 |
| fault rt_width | det | typ_temp_85 | 1 | 14.8 |
