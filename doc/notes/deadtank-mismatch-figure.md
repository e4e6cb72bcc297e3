# Dead-tank mismatch row printed only a count

The dead-tank bench printed only the time READY is high, which is 0 ns in every run. In the first whole
`signoff run signoff/maize_tank.toml`, the row dead_tank_ready_mismatch ended in an error: all six mismatch
samples gave the same figure, so nothing showed that mismatch reached the detector.

Cause: a count that is zero whenever the design works cannot show whether the samples differ.

Fix: the bench also prints margin_mv, the replica hold node less the signal node below RT, at its smallest from
150 ns (after the detector's release at every corner) to the end of the run. It is the comparator's distance from
its trip with no oscillation, and mismatch of the followers, RT and the threshold sinks moves it. With
`signoff sim signoff/maize_tank.toml deadtank --corner typ` it read 136.6 mV nominal and 129.7 to 145.9 mV over
the six samples; at slow, 128.5 mV nominal and 122.3 to 135.3 mV. The mismatch samples now run at every corner,
since the detector's bias settles slowest at the slow corner.

The window has since moved: it starts at the detector's release as the bench finds it in each run, 66 to 89 ns
after EN, where the closest approach lies at typ and fast (deadtank-margin-window note).
