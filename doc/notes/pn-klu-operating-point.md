# KLU fails the pn operating point at slow

With `.options klu` in the pn bench circuit the operating point in the running state failed at slow (ss, 1.14 V,
-20 C): dynamic and true gmin stepping and source stepping failed, and the transient operating point stopped with a
time step too small. At typ and fast it passed, and a kicked reference transient at slow with KLU ran 6 % faster
than with SPARSE with crossings within 0.3 fs.

## Cause

Not found; the same circuit converges with SPARSE at all three corners.

## Fix

The bench keeps the default solver. 6 % was not worth a sign-off that can stop at one corner.

## Run

`signoff sim signoff/maize_tank.toml pn --corner slow --out /tmp/pn_work/after/slow` with `.options klu` in
pn::bench_circuit (the op deck's log holds the failure); the reference deck of the slow run with and without the
option, run by ngspice alone.
