# maize-tank: CPU time of the benches

With the tank devices on the kit's RF MOS model, the core costs about three to four times the CPU of the default
model in transient, mostly for its non-quasi-static channel (RF finger-extraction note). The table below gives the
CPU time of the benches where it was measured in this release. `make cputime` was not run again: one pass costs
several CPU hours with the RF model. Each figure names its run.

| bench | corner | CPU a run | budget a run | run that measured it |
|---|---|---|---|---|
| pn | typ | 2196 s | 600 s | the bench's own cpu_s, clean-clone run of 2026-12-24, extracted core |
| pn | slow | 3013 s | 600 s | the same |
| pn | fast | 1964 s | 600 s | the same |
| tune | each crossing | 9 to 11 min | 120 s | `make crossings` on commit 57f0024 (crossings record) |
| wake | ff, 1.14 V, 85 C | 17 min | 180 s | the same |
| gm, det, pd | each crossing | seconds | 30, 40, 60 s | the same |
| enpulse, ramp, wake at typ | every corner | over 30 min of wall time with the machine full | none, 180 s for wake | clean-clone run of 2026-12-24, where signoff stopped them at its 30-minute limit |

Every transient bench that holds the core is over the budget of the architecture (hazard R12); gm, det and pd are
within theirs.

## The whole run

`.ci/run` on a clean clone with an empty HOME, on 2026-12-24 on this machine (8 cores), with two other
simulations sharing the machine for its first hour: it ran for over 90 minutes and was not green, because
signoff stopped the wake runs at typ (27 C and -20 C) and fast (-20 C) and every enpulse and ramp run at its
default limit of 30 minutes a run. Those benches now set `minutes = 90`; the whole run was not repeated. It stands
in signoff/pending (ci_time), against the 30 minutes that the specification aims at.
