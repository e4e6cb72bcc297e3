# Tune bench reading against a long record and a long hold

The tune bench reads each VCTRL point over 10 periods from 38 ns: PRE is held high until AMP_OK rises at 34 ns,
then released through the wake logic. Two things can make that reading differ from the running oscillator's:
what still moves after the release, and what the release freezes before it has settled.

## After the release

tune_record (benches/tune_record.sp, `make tune-record`) runs the tune bench's stimulus at VCTRL 0.6 V for 400 ns
and reads 10 periods from 38 ns and from 380 ns (settle_error_mhz, early less late). The table gives it for the
old deck (4 ps gear, release at 40 ns, 15 periods from 44 ns and from 380 ns) and the present one, each corner at
its own temperature (typ 27 C, slow -20 C, fast 85 C).

| corner | early, old (GHz) | late, old | settle_error_mhz, old | early, new | late, new | settle_error_mhz, new |
|---|---|---|---|---|---|---|
| typ | 2.4313 | 2.4286 | 2.756 | 2.4301 | 2.4273 | 2.761 |
| slow | 2.4276 | 2.4255 | 2.132 | 2.4267 | 2.4247 | 1.949 |
| fast | 2.4348 | 2.4320 | 2.783 | 2.4336 | 2.4306 | 3.005 |

The earlier version of this note gave 0.33 to 1.82 MHz; those runs were on an earlier core, whose 0.6 V point
was near 2.46 GHz. What moves after the release is the loop filter: the varactors' charge pulls VCTRL about 12 mV
under its source during the growth and the release, and it comes back through R2 and C2 over about 150 ns (and
through the 1 Mohm over about 110 us), which at -280 MHz/V lowers the frequency. The NMOS gates recover the step
that the release gives them through RG over some 20 to 30 ns.

## Before the release

The growth lifts the tank's common mode by 70 mV (typ) to 130 mV (slow, -20 C), and the coupling capacitors put
most of that step on the varactor gates and the NMOS gates, which settle back to VB and VBF through the follower
and RG over 20 to 30 ns while PRE holds them (tune-point CPU note). Whatever is left at the release stays on the
varactor gates, which then hang on 1 Mohm for 8.7 ms, so no record after the release shows it. tune_record now
also holds PRE to 150 ns and reads 10 periods from 154 ns (f_held_ghz; hold_error_mhz is the tune reading less
this one):

| corner | tune reading (GHz) | PRE held to 150 ns (GHz) | hold_error_mhz |
|---|---|---|---|
| typ | 2.4301 | 2.4276 | 2.397 |
| slow | 2.4267 | 2.4211 | 5.639 |
| fast | 2.4336 | 2.4327 | 0.976 |

The old 40 ns hold carried the same error less a little: 2.06 MHz at typ and 4.3 MHz at slow (scratch runs at
the 8 ps step, 40 ns against 150 ns). Part of hold_error_mhz is the loop filter again, which recovers for 150 ns in the held
run before its reading. At 0.6 V the tuning gain is near its steepest; at the band ends, where the tuning rows
are read, it is 5 to 45 % of that (doc/kvco-record.md).

## What the bench states

The tune reading at 0.6 V is 0.11 to 0.13 % low for its step (tune-point CPU note), 2 to 3 MHz above the
400 ns record's end, and 1 to 5.6 MHz above a 150 ns hold. At the band ends the step's share dominates. Against
the 31 MHz of margin of tuning_low and the 22 MHz of tuning_high, none of these turns a row.

## Runs

`signoff sim signoff/maize_tank.toml tune_record --corner typ|slow|fast` on a copy of 405da0a (old deck) and
with the present benches, 26 December 2026; scratch decks from those runs' run.sp under `ngspice -b` for the
40 ns holds.
