# Tune point over its CPU budget

A tune point (one transient of the tune rig) took 40 to 58 CPU s on this machine with other simulations beside it,
against a budget of 15 s. Tune, imb, push, the model bench, tune_record, stress and the kvco record all pay it.

## Cause

The point ran 52 ns with gear integration at reltol 1e-4 and a 4 ps step limit. While the tank oscillates, the
truncation check held the step near 2 ps, not the limit: about 24,000 time points and some 80,000 Newton
iterations a point, at 0.5 to 0.65 ms each, 87 % of it device evaluation.

The 40 ns of held precharge are not growth: the kicked tank reaches its amplitude in about 3 ns. As it grows, the
tank's common mode rises from its operating point (0.653 to 0.724 V at typ, 0.507 to 0.635 V at slow, -20 C,
VCTRL 0.6 V), and the coupling capacitors carry that step onto the varactor gates (VG1, VG2, and VB behind the
fast precharge path) and the NMOS gates: +60 mV at typ and +100 mV at slow. They come back to their running level
through the follower and RG over some 20 to 30 ns, and what is left at the release stays on VG, which then sits
on 1 Mohm. The hold therefore sets what the point reads (below).

## Fix

- Trapezoidal integration with every step at the 8 ps limit (trtol 1e6 switches the truncation check off), KLU,
  and reltol 1e-3, which with fixed steps sets only the Newton tolerance: about 5,400 steps and 19,000 Newton
  iterations a point.
- AMP_OK at 34 ns (was 40), the reading over 10 periods from 38 ns (was 15 from 44), the run ending at 43 ns
  (was 52).
- The .control lines that run the point and check PRE's release are one file, benches/tune_run.inc, included by
  tune, imb, push, stress, tune_record and the model bench's transistor decks. The check is now relative to
  AMP_OK's own edge (PRE below PRE_B within 4 ns of it); each deck also checks that AMP_OK rose at its time and
  that PRE fell before its reading.
- push holds PRE to 50 ns and reads from 54 ns, within its 40 s budget (below).

## Accuracy

Step, against the same circuit at a 1 ps trapezoidal step (scratch decks from the benches' own run.sp,
`ngspice -b`, AMP_OK at 40 or 36 ns, 10 periods read after the release):

| corner, VCTRL | 1 ps (GHz) | gear, 2 ps by truncation (old) | trapezoidal, 8 ps (new) |
|---|---|---|---|
| typ, 27 C, 0.6 V, reading from 44 ns | 2.43248 | 2.43132 (-0.044 %) | 2.42980 (-0.110 %) |
| slow, -20 C, 0.1 V, reading from 40 ns | 2.50945 | not run | 2.50615 (-0.132 %) |

A fixed trapezoidal step h turns a tank's phase (2 pi f h)^2 / 12 short each period: 0.125 % and 0.133 % for
these two points. The amplitude was within 0.05 % and the slow nodes (VG, VB, GN, VBF, tail, VCTRL) within
0.2 mV of the 1 ps run. The bench's stated 0.15 % holds; the old step read nearer the 1 ps run than that.
reltol 1e-3 against 1e-4 on the new step moved the reading by 0.005 MHz at typ and at slow, -20 C. A 12 ps
step cost only 12 % less than 8 ps (more Newton iterations a step) and read 0.2 % low, so 8 ps was kept.

Hold: tune_record now also runs the point with PRE held to 150 ns (hold_error_mhz: the tune reading less that
one) at VCTRL 0.6 V: +2.40 MHz at typ, +5.64 MHz at slow and +0.98 MHz at fast with the 34 ns hold. With the
same step, a 40 ns hold read +2.06 MHz at typ and +4.3 MHz at slow, -20 C. So the old bench carried most of
this error too; the shorter hold adds 0.3 MHz at typ and 1.3 MHz at slow. The tuning gain that turns the
residue on VG into frequency is 5 to 45 % of its 0.6 V value at the band ends, where the tuning rows are read
(tune-settling note).

## Before and after

Before: a copy of commit 405da0a (git archive, with its build folder). After: the same copy with the changed
benches. Each line is one `signoff sim signoff/maize_tank.toml BENCH --corner C [--at temp=T] --out DIR`, timed
by `/usr/bin/time -f "%U %S %e"` (CPU = user + system), at most two of this work's simulations at once, the
machine shared with other workers' runs (load average 2 to 10 on 8 cores; the after runs saw the lighter end
at times). The model bench ran with one ngspice at a time in both copies (jobs 1; the bench's own setting is
now 2, which changes its wall time only). 26 December 2026.

| run | CPU s before | CPU s after | budget |
|---|---|---|---|
| tune, typ, -20 C | 313 | 73 | 90 |
| tune, typ, 85 C | 240 | 74 | 90 |
| tune, slow, -20 C | 349 | 74 | 90 |
| tune, slow, 85 C | 252 | 67 | 90 |
| tune, fast, -20 C | 307 | 65 | 90 |
| tune, fast, 85 C | 236 | 64 | 90 |
| model, typ (its cpu_s) | 511 | 135 | 150 |
| model, slow | 668 | 133 | 150 |
| model, fast | 457 | 118 | 150 |
| imb, typ, 2 samples | 93 | 23 | 25 a sample |
| push, typ | 93 | 30 | 40 |
| stress, typ | 111 | 24 | none |
| tune_record, typ / slow / fast | 404 / 531 / 331 | 130 / 148 / 137 | none |

A tune point is 11 to 12.5 CPU s after, against 15. Side by side at typ, 27 C, VCTRL 0.6 V (scratch decks from
the benches, run one after the other): the old point took 23,953 steps, 80,548 Newton iterations and 42.5 CPU s,
the new one 5,395 steps, 18,996 iterations and 9.6 CPU s.

The tuning-gain record (the kvco_record bench at each corner and temperature end, 21 points and 21 model runs
each, one ngspice at a time) took 295 to 334 CPU s a run, 1,884 CPU s for all six, against 7,200; its table is
doc/kvco-record.md. Its old table came from an earlier run, not repeated here: band ends within 1.0 to 5.4 MHz
of it, the worst model error 0.075 to 0.169 % (0.075 to 0.178 % before).

Under a heavier load, an earlier version of these decks (36 ns hold, reltol 1e-4) took up to 84 s a tune run
and 156 s for the model bench at slow; the hold and reltol above were cut for that margin.

Every tune point (frequency in GHz, buffered amplitude in mV):

| corner, temperature | VCTRL (V) | f before | f after | change (MHz) | amplitude before | amplitude after |
|---|---|---|---|---|---|---|
| typ, -20 C | 0.1 | 2.52528 | 2.52289 | -2.39 | 910.6 | 909.7 |
| typ, -20 C | 0.3 | 2.49931 | 2.49741 | -1.90 | 910.2 | 908.9 |
| typ, -20 C | 0.5 | 2.45464 | 2.45319 | -1.45 | 910.1 | 909.1 |
| typ, -20 C | 0.7 | 2.40108 | 2.39982 | -1.26 | 910.1 | 909.7 |
| typ, -20 C | 0.9 | 2.35726 | 2.35565 | -1.61 | 909.8 | 909.0 |
| typ, -20 C | 1.1 | 2.34548 | 2.34356 | -1.92 | 910.6 | 909.9 |
| typ, 85 C | 0.1 | 2.52660 | 2.52469 | -1.91 | 894.7 | 894.5 |
| typ, 85 C | 0.3 | 2.50275 | 2.50116 | -1.59 | 894.3 | 893.3 |
| typ, 85 C | 0.5 | 2.45958 | 2.45834 | -1.24 | 893.7 | 893.5 |
| typ, 85 C | 0.7 | 2.40652 | 2.40552 | -1.00 | 893.5 | 893.3 |
| typ, 85 C | 0.9 | 2.36508 | 2.36387 | -1.21 | 894.6 | 894.2 |
| typ, 85 C | 1.1 | 2.35234 | 2.35099 | -1.35 | 895.6 | 895.2 |
| slow, -20 C | 0.1 | 2.50887 | 2.50597 | -2.90 | 920.4 | 919.0 |
| slow, -20 C | 0.3 | 2.49392 | 2.49201 | -1.91 | 920.6 | 919.2 |
| slow, -20 C | 0.5 | 2.45272 | 2.45159 | -1.13 | 920.4 | 918.9 |
| slow, -20 C | 0.7 | 2.40035 | 2.39954 | -0.81 | 920.2 | 918.7 |
| slow, -20 C | 0.9 | 2.35020 | 2.34895 | -1.25 | 920.0 | 918.7 |
| slow, -20 C | 1.1 | 2.32867 | 2.32657 | -2.10 | 920.5 | 919.2 |
| slow, 85 C | 0.1 | 2.51022 | 2.50793 | -2.29 | 890.5 | 889.6 |
| slow, 85 C | 0.3 | 2.49686 | 2.49521 | -1.65 | 890.5 | 889.6 |
| slow, 85 C | 0.5 | 2.45784 | 2.45678 | -1.06 | 889.8 | 889.0 |
| slow, 85 C | 0.7 | 2.40574 | 2.40512 | -0.62 | 889.2 | 888.4 |
| slow, 85 C | 0.9 | 2.35689 | 2.35593 | -0.96 | 889.8 | 889.0 |
| slow, 85 C | 1.1 | 2.33627 | 2.33482 | -1.45 | 891.0 | 890.2 |
| fast, -20 C | 0.1 | 2.53669 | 2.53463 | -2.06 | 869.8 | 869.8 |
| fast, -20 C | 0.3 | 2.50304 | 2.50119 | -1.85 | 869.3 | 869.3 |
| fast, -20 C | 0.5 | 2.45585 | 2.45434 | -1.51 | 870.0 | 869.9 |
| fast, -20 C | 0.7 | 2.40175 | 2.40034 | -1.41 | 869.7 | 870.3 |
| fast, -20 C | 0.9 | 2.36840 | 2.36674 | -1.66 | 870.5 | 870.5 |
| fast, -20 C | 1.1 | 2.36200 | 2.36028 | -1.72 | 871.0 | 871.1 |
| fast, 85 C | 0.1 | 2.53949 | 2.53780 | -1.69 | 865.3 | 865.3 |
| fast, 85 C | 0.3 | 2.50804 | 2.50646 | -1.58 | 865.2 | 865.0 |
| fast, 85 C | 0.5 | 2.46187 | 2.46062 | -1.25 | 865.8 | 865.9 |
| fast, 85 C | 0.7 | 2.40870 | 2.40747 | -1.23 | 865.9 | 865.8 |
| fast, 85 C | 0.9 | 2.37750 | 2.37630 | -1.20 | 866.9 | 866.9 |
| fast, 85 C | 1.1 | 2.36948 | 2.36825 | -1.23 | 867.5 | 867.6 |

Every point reads 0.6 to 2.9 MHz (0.03 to 0.12 %) lower, within the stated 0.15 %: the step's dispersion (-0.07
to -0.11 % against the old step), less a little where the gain is steep, where the shorter hold reads higher.
The amplitudes move by -1.5 to +0.6 mV (0.17 % at most). The rows: f_lo 2.36948 to 2.36825 GHz (fast, 85 C;
at most 2.400), f_hi 2.50887 to 2.50597 GHz (slow, -20 C; at least 2.4835).

The other benches on the rig, same corner before and after:

| bench, figure | before | after |
|---|---|---|
| model, f_err_pct at typ / slow / fast | 0.1190 / 0.0139 / 0.1293 | 0.1155 / 0.0070 / 0.1309 |
| model, f_transistor_ghz at typ / slow / fast | 2.4313 / 2.4276 / 2.4347 | 2.4300 / 2.4267 / 2.4336 |
| imb, imbalance_pct, samples 1 and 2 at typ | 0.29274, 0.82237 | 0.2586, 0.82687 |
| push, mhz_per_v at typ | 58.467 | 59.8 |
| stress, 17 figures at typ | 1.0135 to 1.3008 V | within 2.2 mV of before |
| tune_record, settle_error_mhz at typ / slow / fast | 2.756 / 2.132 / 2.783 | 2.761 / 1.949 / 3.005 |

push: both supplies share the step's dispersion, which cancels, but not the hold's residue, whose size depends
on the supply. With the same 8 ps step at typ, holds of 36, 40, 50 and 150 ns read 56.0, 58.5, 59.8 and
61.3 MHz/V; the old bench's 58.467 matches 40 ns. The 50 ns hold reads 2.5 % under the 150 ns one, the old
bench 4.6 % under; a 150 ns hold would cost about 85 s against the 40 s budget.

The planted fault mvb_gate, applied to a copy of the tree (`patch -p1 < tests/faults/mvb_gate.patch`,
`make xschem/vco_bias.sch build/xschem/vco_bias.spice`) and run with the changed tune bench at fast, 85 C, read
f_lo 2.47686 GHz (2.479 GHz with the old bench, in the patch's own text), so tuning_low misses as it must; the
run took 68 CPU s. The fault's other five corner-temperatures were not run.

## Not taken

Starting each point with the tank's nodes held at their running common mode (.ic without uic, from a first short
run) and a large kick keeps the varactor and NMOS gates at their running levels from the start: at slow, -20 C a
10 ns hold then read the gates within 3 mV of VB and VBF. It would need two transients a point and alterparam
with reset in every deck, and it reads a different loop-filter history; it was tried in scratch runs only.
