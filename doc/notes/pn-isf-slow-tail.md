# ISF read before the phase had settled

The pn bench read each impulse's phase shift 10 to 14 cycles after the impulse and took it as settled. It was not:
after every charge impulse the crossings kept drifting by about 1 to 1.5 fs a cycle, and the drift of the earlier
impulses added up along the train (4.7 fs a cycle by the middle of the TANKP run at typ).

## Cause

An impulse moves the amplitude for a few cycles, and while the amplitude is off the NMOS gates' cycle mean moves
with it (their gate and coupling capacitances are not linear), so a little charge crosses RG. The gates are left
about 50 uV below VBF after a 1 % impulse, and that offset relaxes through RG in about 11 ns, moving the frequency
by K_rg times the offset (about 6 kHz). VCTRL keeps a smaller share (about 1.3 uV an impulse into the tail node)
on the loop filter for about 100 ns. Both are far shorter than 1 us, so at 1 MHz they belong to the impulse's
phase step. The old reading took part of them, and put the rest on the following impulses' phases.

The effect is linear in the charge: impulses of +1 %, -1 % and +2 % of q_max gave tails of opposite sign and twice
the size, and a run with no charge but with its pulse breakpoints moved by 0.2 ns drifted by under 0.1 fs a cycle, with steps
of about 5 fs where the breakpoints differ. That is the numerical floor of the reading; the bench now gives every
run the same sources at the same times, so its zero-charge run is the reference itself, and what the charge alone
changes in the time steps stays in the fit's residual (0.6 fs at typ, 1.5 fs at slow, 3.3 fs at fast, against
phase steps of 100 to 700 fs).

## Fix

The crossing shift in every cycle read at least 1 cycle after impulse k is fitted as the settled shift Y_k less
what the amplitude change and the gates' mean change still have to add (two coefficients shared by the three
impulse runs), and the loop filter's share is added from VCTRL's charge, weighed by its relaxation at 1 MHz
(pn::isf_fit). The ISF is the step of Y from one impulse to the next.

## Run

Scratch runs at typ in the kicked, preset state of the new bench, VCTRL source 0.571 V: four impulses into TANKP
20 cycles apart (the fit, read only 1.5 to 5 cycles after each, gave 0.627, 0.915, 0.224, -0.418 against 0.631,
0.916, 0.222, -0.417 read once the gates had settled, 17 cycles on), and four tail-node impulses with 160 cycles
after the last (fit -1786.7 fs from 5-cycle windows, -1788.5 fs from 19-cycle windows, -1800 fs read 40 ns later
with the loop filter's share still coming). A 16-impulse train 15 cycles apart in the same state gave the same fit
as the bench's 5-cycle train within 0.2 % of the tail ISF's mean and rms, and read only 1 to 4 cycles after each
impulse (the bench's 4-cycle spacing) within 1 % of the mean and 0.2 % of the rms, into TANKP and the tail node.
