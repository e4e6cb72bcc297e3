# maize-tank: CPU time of the benches

The tank devices run on the kit's RF MOS model, whose non-quasi-static channel costs about twice the CPU of the
default model in a whole-circuit transient, even with equal units written as one instance with m (RF
parallel-units note). The table below is the output of `tclsh scripts/cputime.tcl build/cputime` for the core of commit 4174d0c
(extracted, equal units with m), measured on 2026-12-24 on this machine (8 cores) with other simulations sharing it. Each line is one
`signoff sim` of the bench at the corner named, without mismatch samples, timed by /usr/bin/time (user CPU).
gm, det, pd, imb, push and deadtank came from `make -j2` of their build/cputime targets; tune, wake, pn, enpulse,
enpulse_long and ramp from the same command, run in a copy of the tree while the benches were changed
(RF parallel-units note), and copied into build/cputime. `make cputime` as a whole was not run again.

| bench | corner | runs | CPU s, all runs | CPU s a run | budget s a run |
|---|---|---|---|---|---|
| deadtank | typ | 1 | 101 | 101 | none set |
| det | typ | 2 | 67 | 34 | 40 |
| enpulse | typ | 1 | 1045 | 1045 | none set |
| enpulse_long | typ | 1 | 1059 | 1059 | none set |
| gm | slow | 2 | 12 | 6 | 30 |
| imb | typ | 1 | 59 | 59 | 60 |
| pd | fast | 1 | 7 | 7 | 60 |
| pn | typ | 1 | 750 | 750 | 600 |
| push | typ | 1 | 100 | 100 | 60 |
| ramp | typ | 1 | 676 | 676 | none set |
| tune | typ | 2 | 458 | 229 | 120 |
| wake | typ | 1 | 595 | 595 | 180 |

Over budget (hazard R12): tune (1.9 times), wake (3.3 times), pn (1.25 times) and push (1.7 times); every
transient of the whole circuit with the RF core is. gm, det, pd and imb are within theirs. The review's extra runs
(enpulse, enpulse_long, ramp, deadtank) have no budget and are the longest runs of the sign-off.

The benches of the model and the logic came after that table and are not in `make cputime`'s list. Their CPU
times below are from single `signoff sim` runs on 2026-12-25 (user plus system CPU as signoff or the bench
printed it), with other simulations sharing the machine.

| bench | corner | CPU s a run | budget s a run |
|---|---|---|---|
| model | typ | 390 to 466 | 300 |
| model | slow | 489 | 300 |
| model | fast | 353 | 300 |
| logic | none | 21 | none set |
| reset | none | 1 | none set |
| flow | none | 42 | none set |

The model bench is over its budget (signoff/pending, model_cpu): eleven transistor points of the tune rig at about
40 CPU s each, three at a time.

## Costs added with the settled wake

The settled wake added runs and devices to the benches; the figures below are from single runs of 2026-12-25
(`signoff sim` with `/usr/bin/time`, the machine shared with other simulations) and were not run again as a table.

| bench | change | CPU before and after |
|---|---|---|
| det | NBIAS from the IP's own reference: vco_osc (core in power-down and vco_bias) in the bench | 21.8 s and 33.6 s a run at typ, -20 C; 35 to 41 s a run over the corners and samples, against the 20 s of the budget |
| tune, imb, push, pn, model | control from the routed wake logic, about 45 more MOS devices | tune +29 %, imb +40 %, push +41 %, pn +28 % (typ) |
| gm | control from the routed wake logic | about 2 s to 8 s of ngspice a run |
| wake | a second run of 300 ns from the operating point, the settled reference | about half the wake run's 570 ns again |

## The whole run

`.ci/run` on a clean clone of commit d70f4f4 with an empty HOME, on 2026-12-25 on this machine (8 cores), with up
to three long-wake runs and a scratch transient beside it for most of its time: it took 6111 s of wall time (101.8
minutes) and 33,824 CPU s (user 33,666 s and system 158 s of every process it started, from /usr/bin/time -v around
`bash .ci/run`), and failed (README, section 2). The spec check of `signoff run signoff/maize_tank.toml` took
5774 s and its planted faults 148 s, one of which could not apply. The earlier runs are below.

`.ci/run` on a clean clone of commit 44c826d with an empty HOME, on 2026-12-25 on this machine (8 cores): it
passed in 4003 s of wall time (66.7 minutes); its CPU time was not totalled. One long-wake run (one ngspice)
shared the machine for its first 41 minutes. The spec check of `signoff run signoff/maize_tank.toml` took
2959 s and its planted faults 913 s (the tuning_low rerun of the circuit fault is most of that); the drawn core's
configuration took under a minute. That is under the CI's two hours but over twice the 30 minutes that the
specification aims at, which stands in signoff/pending (ci_time). The previous whole run, on a clean clone of
858a4e3 before the model and the logic, passed in 58.6 minutes and 21,995 CPU s. A further `.ci/run` on a
clean clone of 79d4451 (the same sources, with docs renewed), with nothing else running on the machine, passed in
3530 s (58.8 minutes): the spec check took 2596 s and the planted faults 816 s.
