# maize-tank: long-wake record

The record below is of release 1, before the settled wake, when READY rose on the first amplitude; the figures
are those of the bench as it was then (5 us, the varactor gates alone beside the frequency). The bench now runs to
2.5 us with every slow bias node saved and a settled reference beside it, and its record on the settled wake has
not been run to its end (signoff/pending, long_wake_record).

The long-wake bench (benches/long_wake.sp, `make long-wake`) runs the whole circuit from power-down with EN held
high for 5 us and reads the frequency over 40 periods from READY, from 500 ns, from each whole microsecond after
EN and from 4.983 us, with the varactor gates' mean over the same windows (hazard R18). The runs below are single
`signoff sim signoff/maize_tank.toml long_wake --corner CORNER` runs of 2026-12-25 on the extracted core written with
m, with the hand-placed wake logic of commit 00c6ff5 (the routed logic has the same function); VCTRL is 0.6 V
through the loop filter.

## 1. Results

The frequency and the varactor gates' mean in each window are given in the table below.

| corner | window from (us after EN) | frequency (GHz) | varactor gates (V) |
|---|---|---|---|
| typ | 0.216 (READY) | 2.46636 | 0.1794 |
| typ | 0.450 | 2.46283 | 0.1784 |
| typ | 1 | 2.46093 | 0.1799 |
| typ | 2 | 2.45761 | 0.1827 |
| typ | 3 | 2.45474 | 0.1854 |
| typ | 4 | 2.45203 | 0.1877 |
| typ | 4.983 | 2.44963 | 0.1897 |
| slow | 0.317 (READY) | 2.47155 | 0.1976 |
| slow | 0.450 | 2.47100 | 0.1963 |
| slow | 1 | 2.46853 | 0.1931 |
| slow | 2 | 2.46396 | 0.1882 |
| slow | 3 | 2.46002 | 0.1841 |
| slow | 4 | 2.45640 | 0.1807 |
| slow | 4.983 | 2.45324 | 0.1778 |

At typ READY rises 216 ns after EN and the frequency falls by 16.7 MHz from READY to 5 us; at slow READY rises
317 ns after EN and it falls by 18.3 MHz. At both corners it is still falling at the end, by 2.4 to 3.2 MHz a
microsecond, so a synthesizer waking from power-down must track a ramp of tens of MHz. The varactor gates move by
10 to 20 mV over the run, but in opposite directions at the two corners (up at typ, down at slow) while the
frequency falls at both, so the gates alone do not explain the drift; the other slow nodes (the tail gate behind
its 4 kHz filter, the NMOS pair's gate bias) were not saved in these runs. Hazard R18 is not mended
(signoff/pending, long_wake_drift). The runs took 7,646 CPU s (typ) and 9,655 CPU s (slow); the fast corner was
not run (signoff/pending, long_wake_record).
