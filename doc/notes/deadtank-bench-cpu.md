# Dead-tank bench over its CPU budget

The dead-tank bench of 405da0a ran 800 ns at a 20 ps step limit (40,000 time points) with EN rising at 50 ns:
78.5 CPU s a run at the three corners here and up to 183 s a run in the clean-clone sign-off, 21 runs a sign-off,
against 40 s a run.

## Cause

A step limit set for an oscillation that this bench must not have. With the tank dead nothing moves faster than
the wake's own edges, which the truncation error follows by itself: a 560 ns run at typ took 28,031 time points
at a 20 ps limit and 2,860 at 200 ps, with the same figures. The run also held 50 ns of power-down before EN, which the operating point already gives, and went
on for 300 to 450 ns after BIAS_OK had risen, with nothing left to change.

## Fix

EN rises at 5 ns and the run ends at 600 ns; the step limit is 100 ps, the output grid for the guard stays at
20 ps. The deck finds the detector's release (HOLD falling) and BIAS_OK rising from masks over the run and prints
no margin and writes no waveform file, so that the row fails, unless both came at least 50 ns before the end.
Over the corners and samples the release came 66 to 89 ns and BIAS_OK 280 to 477 ns after EN (slow, sample 3
latest, 118 ns before the end).

A READY pulse must still be seen. A Gaussian current pulse (0.7 ns wide, 120 uA peak) into SIGL at 420 ns,
after BIAS_OK, raised READY for 1.34 ns at the 20 ps limit, 1.30 ns at 100 ps and 1.18 ns at 200 ps (typ,
scratch decks); with 70 uA READY stayed low at all three. Triangular pulses of 200 uA, 6 and 2 ns long, gave
8.02 and 2.50 ns at 20 ps, 7.98 and 2.48 ns at 200 ps.

CPU (the machine shared with three other workers, two runs of these at a time):
`signoff sim signoff/maize_tank.toml deadtank --corner typ,slow,fast --samples 0 -j 2` took 235.4 CPU s before
(78.5 a run) and 39.7 s after (13.2 a run); all 21 runs, `signoff sim signoff/maize_tank.toml deadtank -j 2`,
1,650.8 s before (78.6 a run) and 240.6 s after (11.5 a run).

Figures, same commands: ready_high_ns and bad_ns are 0 in all 42 runs. margin_mv now starts at the release
(deadtank-margin-window note); the "from EN + 100 ns" column is the former window on the new run (scratch deck
with one more measure), which matches the former figure within 0.01 mV in all 21 runs:

| run | margin_mv before | after, from EN + 100 ns | after, from the release |
|---|---|---|---|
| typ | 136.67 | 136.67 | 127.26 |
| typ, samples 1 to 6 | 131.95 to 138.92 | 131.95 to 138.92 | 122.85 to 129.91 |
| slow | 110.96 | 110.96 | 110.96 |
| slow, samples 1 to 6 | 108.50 to 113.49 | 108.50 to 113.49 | 108.50 to 113.49 |
| fast | 129.17 | 129.18 | 111.96 |
| fast, samples 1 to 6 | 124.55 to 131.19 | 124.56 to 131.19 | 107.08 to 114.65 |

The closest sample is fast, sample 3 (124.55 mV before, 107.08 mV from the release).
