# Model bench over its CPU budget

## Cause
The model bench runs eleven transistor points (ten fitted and 0.6 V), each a transient of the tune rig: 52 ns at
a 4 ps limit with gear integration, whose truncation check held the step near 2 ps, about 40 CPU s a point with
the machine shared. One run a corner took 466 CPU s at typ, 489 at slow and 353 at fast on 2026-12-25, and 511,
668 and 457 on 2026-12-26 with one ngspice at a time, against 150 s.

## Fix
The transistor points run as the tune bench runs them, from the same .control lines (benches/tune_run.inc): 8 ps
trapezoidal steps, PRE released at 34 ns, read from 38 to 43 ns (tune-point CPU note). The ten fitted points, the
judged one and the Verilog-A deck (2.5 CPU s) now take 135 CPU s at typ, 133 at slow and 118 at fast. The fit and
f_err_pct barely move, since the model is fitted on the same points that judge it: f_err_pct 0.1190, 0.0139 and
0.1293 % before, 0.1155, 0.0070 and 0.1309 % after, at typ, slow and fast. The transistors' frequency at 0.6 V
reads 0.9 to 1.3 MHz lower (the step), and the start-up constant, fitted on the same growth before 34 ns,
within 0.1 % of before.

## Run
`signoff sim signoff/maize_tank.toml model --corner X --samples 0` at typ, slow and fast, on a copy of 405da0a
and on the same copy with the changed benches, both with the bench's jobs set to 1 in the copy, timed by
/usr/bin/time and by the bench's own cpu_s (the figures above), with other workers' simulations on the machine.
