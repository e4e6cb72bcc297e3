# READY at a fast power-up with EN already high

With every supply ramped from 0 V over 10 ns and EN tied high, READY rises before the ramp ends and stays high for
10 to 20 ns while the tank has not started and the buffered amplitude is under 2 mV; at typ the tank starts at
about 260 ns. An ordinary power-up, EN low until VDD is within its range, meets every READY row.

## Cause

Both hold-offs that keep READY low after enable are armed only by EN low. The detector's release hold-off (CREL on
RLS in amp_det) is charged by MRLP only while DET_EN is low, and the bias flag's hold-off (CTM on TMR in vco_bias)
by MTP only while BIAS_EN is low. Powered up with EN high, both capacitors start empty, so HOLD is low and TDONE
high from the start. The detector's comparator has no bias yet, and its output OB sits at 0.5 to 0.6 V, which the
NOR3 (XOK) reads as low. AMP_OK and BIAS_OK are high until NBIAS comes up and the comparators resolve, and
READY = EN and AMP_OK and BIAS_OK follows them. The ramp bench's supply rises over 1 us, slowly enough that the
tank runs before READY can rise, so it does not show this.

## Fix

A condition of use, not a circuit change: EN is held low at power-up until VDD is within its range. The README's
and the datasheet's EN pin rows and the datasheet's operating conditions (row "power-up") state it, and the results
tables name the ramp bench's 1 us supply ramp with EN high. A circuit that arms both hold-offs at power-up as well
(a power-on reset into the logic, or hold-off nodes that start charged) would remove the condition.

## Run

Scratch whole-circuit decks, not kept: the top level with the datasheet's fixtures (tank 2.5 nH with 3.83 ohm,
loop filter, 100 uA reference, CML divide-by-2 on the outputs, READY into a kit inverter), every node from 0 V,
VDD, the EN driver's supply and the reference's supply ramped together, EN tied high through the kit buffer.

- 10 ns ramp, typ: READY high from 9.3 to 20.4 ns with the buffered amplitude at 1.6 mV; the tank starts at about
  260 ns. At slow and fast READY is high for 13.5 and 10.3 ns with the amplitude under 2 mV.
- 100 ns ramp, typ: READY high for 17 ns with no oscillation, all of it while VDD is under 1.14 V.
- 1 us ramp, typ, as in the ramp bench: the tank runs before READY first rises.
- EN held low until the 10 ns ramp ends, then raised: READY rises only on a running tank, 235 to 311 ns after EN
  at typ and fast, and at slow with EN raised 20 ns after the ramp.

No bench of the project holds these cases, and no run in CI repeats them.
