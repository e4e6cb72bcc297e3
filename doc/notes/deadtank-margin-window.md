# Dead-tank margin read after the closest approach

The dead-tank bench's margin_mv is meant as the comparator's closest approach to its trip once the detector is
released. It was read from a fixed 150 ns, 100 ns after EN. At typ and fast the release comes 68 ns after EN, and
the margin is still rising then: from the release it is 127.3 mV at typ and 112.0 mV at fast, against the 136.7
and 129.2 mV that the bench printed. At slow the smallest margin came after 150 ns, so both read 110.96 mV.

## Cause

A fixed window start in place of the release itself. The comparator is free to raise AMP_OK from the release on,
which is when the hazard that the bench guards (a wake read as amplitude) would act.

## Fix

The bench finds the release (the detector's HOLD falling) in the run and reads the margin from there to the end
(deadtank-bench-cpu note, with the figures of every run before and after).
