# maize-tank: CPU time of the benches

The table below is the output of `make cputime`: each bench run once at one corner with no mismatch samples,
through `signoff sim`, with its user CPU time taken by /usr/bin/time (ngspice on one thread; the pn bench runs up to
four ngspice at once and its time counts them all). The wake, det, tune and gm benches run at the corner's two
temperature ends (wake at its nominal temperature too), so a "run" is one ngspice deck at one temperature. The budgets are the per-run CPU
budgets of the architecture (hazard R12); the review's extra runs (enpulse, ramp, deadtank) have none there.
Measured on 2026-12-24 on this machine (8 cores): the wake bench alone, the others two at a time with other
simulations sharing the machine.

| bench | corner | runs | CPU s, all runs | CPU s a run | budget s a run |
|---|---|---|---|---|---|
| deadtank | typ | 1 | 63 | 63 | none set |
| det | typ | 2 | 40 | 20 | 40 |
| enpulse | typ | 1 | 491 | 491 | none set |
| gm | slow | 2 | 2 | 1 | 30 |
| imb | typ | 1 | 15 | 15 | 60 |
| pd | fast | 1 | 2 | 2 | 60 |
| pn | typ | 1 | 206 | 206 | 600 |
| push | typ | 1 | 29 | 29 | 60 |
| ramp | typ | 1 | 344 | 344 | none set |
| tune | typ | 2 | 151 | 76 | 120 |
| wake | typ | 3 | 443 | 148 | 180 |

Every bench with a budget is within it. The enpulse and ramp benches are the longest single runs: 3.7 us and
2.2 us of the whole circuit at 20 ps steps. A mismatch sample costs what a nominal run costs: the gm bench runs
32 samples, imb 16, det 12 and deadtank 18 in the whole run.

## The whole run

`.ci/run` on a clean clone, with an empty HOME, on 2026-12-24 on this machine (8 cores): 16 min 46 s in all,
124 CPU minutes; the sign-off run itself took 983 s (16 min 23 s) of it, within the 30 minutes of the architecture.
It ran 110 bench decks (mismatch samples included) and the pn bench at three corners, and the planted detector
fault reran the det rows in 22 s.

The whole sign-off run keeps 8 cores busy for most of its time; its tail is the longest single runs (enpulse,
ramp and the pn bench's last corner).
