# det staircase over its CPU budget

A staircase of 60 steps of 4 ns (250 ns in all) took 30 to 37 s of CPU, with a 40 s budget and 36 runs a
configuration.

## Cause

The time step is held near 19 ps by the 2.44 GHz drive (a 25 ps limit gave more rejected steps and no saving),
and each step costs about 0.6 ms a Newton iteration: the wake logic is about 30% of the load, the divider stage
15%. A jump in amplitude at each step boundary also caused rejected time points.

## Fix

The staircase was narrowed to 0.20 to 0.46 V of source amplitude in 3.5% steps plus one step at full input (26
steps each way), each step dwells 2.5 ns, and the amplitude control is smoothed over 100 ps. The run is 133 ns:
22 to 32 s of CPU on this machine with other runs alongside. The step size limits the resolution of the trips to
about 3% of amplitude, and the 20 ps sampling reads the peak up to 1.2% low.

## Release 2: 20 CPU s a run

With NBIAS from the IP's own reference (nbias-mirror-length note) the bench took 34 to 41 CPU s a run in the
clean-clone sign-off of 405da0a, 78 runs a sign-off and 6 more in the rt_width fault, against 20 s a run.

What each part cost, one run each of the 405da0a deck at typ, -20 C with one part replaced (scratch decks, the
machine shared, two runs of these at a time):

| deck | CPU s | ready_low_mv |
|---|---|---|
| whole bench | 32.3 | 476.47 |
| vco_osc (core in power-down and vco_bias) replaced by a source at its NBIAS | 20.1 | 475.84 |
| wake logic replaced by sources and READY = AMP_OK | 22.7 | 476.95 |
| divider load left out | 24.4 | 466.91 |
| EN and BIAS_OK drivers (two kit buffers) replaced by sources | 27.2 | 476.51 |
| that, at reltol 1e-3 (gear) | 17.9 | 475.28 |
| that, trap at reltol 1e-4 / 1e-3 | 21.2 / 17.9 | 479.05 / 478.82 |

vco_osc, the wake logic and the divider are what the bench judges and stay. The two drivers stay too: the IP's
enable and the stand-in for its bias flag reach the wake logic through kit cells with real edges, and without them
the samples draw other device values (below). At reltol 1e-3 the step stays at its 20 ps limit (7,424 time points, 4 rejected, against 9,055
and 2,164 at 1e-4), and the 58 step amplitudes read 0.14% lower on average (0.27% rms, none over 0.5%), within
the 1.2% of the sampling; trap read 0.48% higher and was not taken.

Changes, all in benches/det.sp:
- reltol 1e-3 for the transient.
- Each step dwells 2.0 ns (7 detector time constants, against 9 before); its amplitude is read over its last
  0.6 ns (after 5 time constants, over a whole period), READY at its end (last 0.1 ns), where the whole last
  0.8 ns judged both before.
- One step at full input, not two; the way down starts at step 22 of 27 (596 to 677 mV over the corners), at
  least 3 steps above every falling trip met; the way up is unchanged. 52 steps, 105.5 ns, against 58 steps
  and 148 ns.
- 1.5 ns at the foot before the first step, not 3 ns.

Steps stay 3.5% apart and the foot stays under 400 mV at every corner (384 mV at slow, -20 C).

CPU (the machine shared with three other workers, load 7 to 9 on 8 cores, two of these runs at a time):
`signoff sim signoff/maize_tank.toml det --corner typ,slow,fast --samples 0 -j 2` took 176.8 CPU s before (29.5
a run) and 93.5 s after (15.6 a run). All 78 runs of both rows, `signoff sim signoff/maize_tank.toml det -j 2`,
took 1,099.6 CPU s (14.1 a run). Single runs with `--corner C --at temp=T --samples 0`, load 9: 16.0 to 19.1 CPU
s each, of which signoff's own netlisting is about 3 s, the simulator 13 to 16 s.

Nominal figures in mV, same command before and after:

| corner | ready_low before | after | trip_rise before | after | amp_full before | after |
|---|---|---|---|---|---|---|
| typ, -20 C | 476.5 | 473.3 | 548.5 | 562.0 | 828.6 | 826.7 |
| typ, 85 C | 530.5 | 515.7 | 618.6 | 616.7 | 806.4 | 807.7 |
| slow, -20 C | 476.4 | 472.8 | 560.5 | 558.7 | 832.3 | 832.6 |
| slow, 85 C | 535.3 | 520.2 | 615.7 | 626.1 | 802.7 | 798.3 |
| fast, -20 C | 460.6 | 459.0 | 532.6 | 546.2 | 806.9 | 808.7 |
| fast, 85 C | 506.4 | 504.2 | 598.2 | 596.5 | 796.0 | 798.2 |

Four readings moved by one step: the falling trip at typ and slow, 85 C, one step lower, and the rising trip at
typ and fast, -20 C and slow, 85 C, one step higher. The comparator decides slowly within a fraction of a step of
its trip, and the shorter dwell gives it less time (det-staircase-lag note). The others moved by the sampling
only (up to 0.8%).

Mismatch, the worst samples of the last CI and their neighbours, ready_low_mv, before and with the deck as it
stands (the same draws, since the deck holds the same devices):

| sample | before | after |
|---|---|---|
| fast, -20 C, 8 (worst of the last CI) | 460.3 | 459.5 |
| fast, -20 C, 4 | 460.8 | 460.0 |
| fast, -20 C, 10 | 461.8 | 460.4 |
| fast, -20 C, 6 | 493.0 | 477.3 |
| fast, -20 C, 11 | 501.7 | 488.1 |
| slow, -20 C, 10 (worst at slow, -20 C) | 472.2 | 472.0 |
| slow, -20 C, 8 | 476.2 | 474.7 |
| slow, -20 C, 4 | 479.6 | 464.5 |

21 of the 24 samples at fast and slow, -20 C read the same step as before (within 0.8%), and three (fast 6 and 11,
slow 4) one step lower, as the nominal falling trips above. `signoff sim signoff/maize_tank.toml det --corner fast
--samples 12` gave 459.5 mV at worst over both temperature ends (fast, -20 C, sample 8), 458.5 CPU s for its 26
runs, 17.6 s a run with the machine loaded.

A deck without the two drivers draws the kit's mismatch parameters differently from the same seeds, since the
simulator draws them for every device in the deck in turn. That set of 72 draws read 422.7 mV at worst (fast,
-20 C, sample 6; 436.1 and 436.7 mV at typ and slow, -20 C, sample 6), with a spread of 18.0 mV (one sigma) at
fast, -20 C against 13.7 mV over the twelve draws kept, close to the 16 to 20 mV of the detector-gain note. The
row holds for both sets, but the present twelve draws are a mild set: a sample 2 sigma low lands near the 420 mV
that hazard R5 sets for the falling trip.

The planted fault rt_width (`tests/faults/rt_width.patch` applied to a copy of the tree, `make
xschem/amp_det.sch build/xschem/amp_det.spice`, then `signoff sim signoff/maize_tank.toml det --corner typ
--samples 0 -j 2`): 358.5 and 335.9 mV before, 358.6 and 325.1 mV after (typ, -20 and 85 C), 29.7 and 14.5
CPU s a run; ready_threshold fails in both.
