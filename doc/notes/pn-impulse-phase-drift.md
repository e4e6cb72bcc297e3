# Impulses placed off their phases by a drifting reference

In the pn bench of 405da0a impulse k was placed at t_first + (15 k + k/16) / f0, with f0 the reference run's mean
frequency, and the device noise was sampled at k/16 of the first period. Read back against the reference's own
crossings, the impulses sat up to 0.019 cycles late in the middle of the train (0.393 for 0.375, 0.519 for 0.500
at typ; the same at slow and fast), so each ISF sample met the noise of a neighbouring phase. Where the tank ISF
rises by about 4.4 a cycle that is 0.08 of ISF.

## Cause

The reference was released from the precharge at 30 ns as the wake releases it. Its varactor gates' charge pulled
VCTRL 12 mV below its source, and VCTRL came back through the loop filter during the run: the frequency fell from
2.44008 to 2.43820 GHz over the 105 ns train at typ. Its mean frequency does not place the middle impulses.

## Fix

Every run starts from the operating point in the running state with the slow nodes preset (pn-bench-cpu.md), so
the reference no longer drifts. Each impulse's phase is read back from the reference's crossings and printed, and
the device noise is sampled in the reference at the impulse's own instant, so the two cannot part.

## Run

The reference and impulse runs of `signoff sim signoff/maize_tank.toml pn --corner C` on 405da0a at typ, slow and
fast, read back with pn::nearest against the reference's rising crossings (scratch script, not kept).
