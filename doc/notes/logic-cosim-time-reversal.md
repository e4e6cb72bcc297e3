# Logic bench: the co-simulation ran ahead of ngspice

Once the model drove BIAS_OK into the wake logic, the live run of the logic bench logged "Error: time reversal
(2.101693e-06->2.101691964e-06) in Icarus Shim VPI!" with "XSPICE time is behind vtime", at the end of the 1 ns
EN-low pulse. The run went on to its end, but the bench fails on any error line, and the logic's state after a
time reversal cannot be trusted.

## Cause
BIAS_OK answers BIAS_EN at once: the model holds it low while BIAS_EN is low and raises it again as soon as BIAS_EN
returns, since a 1 ns gap keeps the bias state. When EN rose, the logic raised BIAS_EN, the model raised BIAS_OK
within the 20 ps output edge, and the logic answered that input too, all within tens of ps. d_cosim cannot step
Icarus back; with its delay at 5 ps, ngspice accepted a time point 1 to 2 ps before the time Icarus had already
reached. With the logic's BIAS_OK input tied high the same run was clean, and so was the bench before BIAS_OK,
where the detector's 0.5 ns lag stands between BIAS_EN and AMP_OK. A 1 pF load on BIAS_OK did not help (two
reversals instead of one).

## Fix
The co-simulation delay is 20 ps instead of 5 ps (benches/logic_rig.inc). At 5 ps the live run reversed time at
VCTRL 0.1, 0.6 and 1.1 V and with its EN edges moved by 13 or 37 ps; at 10 and 20 ps none of these five runs did,
and at 20 ps the dead, ramp and late runs were clean too. The bench's edges from an input to an output are now
about 45 ps, still under the 0.1 ns that the checks leave after each edge.

## Run
Logic bench (signoff sim, typ): failures 0, READY 207.91 ns after EN with a live tank, 207.89 ns after the 300 ns
pulse, READY 0.72 ns ahead of BIAS_EN; READY held by BIAS_OK with AMP_OK high for 491.9 ns of the late run.
