# maize-tank: long-wake record

The long-wake bench (benches/long_wake.sp, `make long-wake`) runs the whole circuit from power-down with EN high
until 2.56 us and reads the frequency over 40 periods from READY, from each quarter microsecond after EN from
0.5 us and from 2.483 us. Beside it are the means over the same windows of each slow bias node against its source:
the NMOS pair's gate bias VBF and gate GN1 against VBN, the varactor gates (VG1 and VG2) against VB, the tail filter
CFN and tail gate TG against NBIAS, and VCTRL against its source through the loop filter (hazards R18, R19). The
reference is a second run from the operating point with EN high, its precharge closed until the tank has started
and released as a wake releases it, read over the 40 periods after its READY.

The runs are one `make long-wake` of 2026-12-26 on the extracted core of the settled wake (the sources of this
release), at typ, slow and fast, the three side by side on a machine shared with other simulations. reltol is 1e-3,
so every window and the reference read about 0.2 % low alike; the frequency of a 40-period window then resolves
about 0.14 MHz (one step of 1 ps in the 16 ns that it spans). The runs took 1,868 (typ), 2,349 (slow) and 1,648
(fast) CPU s, 5,865 s in all against 2 CPU hours, by `tclsh scripts/cputime.tcl build/long-wake`.

## 1. Results

The frequency and the slow nodes' offsets in each window are given in the table below (mV against their sources).

| corner | window from (us after EN) | frequency (GHz) | VBF | GN1 | VG | CFN | TG | VCTRL |
|---|---|---|---|---|---|---|---|---|
| typ | 0.343 | 2.42643 | -0.25 | -0.81 | -2.38 | -0.29 | -0.32 | -2.32 |
| typ | 0.500 | 2.42617 | -0.38 | -0.52 | -1.99 | 0.26 | 0.23 | -1.81 |
| typ | 0.750 | 2.42614 | -0.38 | -0.55 | -1.90 | 0.27 | 0.24 | -1.65 |
| typ | 1.000 | 2.42601 | -0.39 | -0.54 | -1.82 | 0.29 | 0.26 | -1.63 |
| typ | 1.250 | 2.42615 | -0.41 | -0.58 | -1.76 | 0.30 | 0.28 | -1.63 |
| typ | 1.500 | 2.42601 | -0.42 | -0.57 | -1.70 | 0.32 | 0.30 | -1.63 |
| typ | 1.750 | 2.42615 | -0.44 | -0.59 | -1.64 | 0.34 | 0.31 | -1.63 |
| typ | 2.000 | 2.42615 | -0.45 | -0.59 | -1.59 | 0.36 | 0.33 | -1.63 |
| typ | 2.250 | 2.42615 | -0.46 | -0.63 | -1.53 | 0.38 | 0.35 | -1.62 |
| typ | 2.483 | 2.42615 | -0.46 | -0.61 | -1.46 | 0.39 | 0.37 | -1.62 |
| slow | 0.433 | 2.42088 | -0.22 | -0.63 | -2.07 | -0.30 | -0.28 | -3.16 |
| slow | 0.500 | 2.42068 | -0.35 | -0.42 | -1.68 | 0.22 | 0.25 | -2.72 |
| slow | 0.750 | 2.42053 | -0.39 | -0.46 | -1.59 | 0.25 | 0.28 | -2.20 |
| slow | 1.000 | 2.42057 | -0.41 | -0.49 | -1.57 | 0.27 | 0.30 | -2.15 |
| slow | 1.250 | 2.42057 | -0.45 | -0.53 | -1.56 | 0.30 | 0.32 | -2.13 |
| slow | 1.500 | 2.42043 | -0.49 | -0.56 | -1.54 | 0.32 | 0.35 | -2.13 |
| slow | 1.750 | 2.42028 | -0.52 | -0.59 | -1.53 | 0.35 | 0.38 | -2.12 |
| slow | 2.000 | 2.42028 | -0.55 | -0.62 | -1.51 | 0.38 | 0.41 | -2.11 |
| slow | 2.250 | 2.42028 | -0.58 | -0.65 | -1.49 | 0.40 | 0.43 | -2.11 |
| slow | 2.483 | 2.42028 | -0.60 | -0.68 | -1.49 | 0.43 | 0.46 | -2.10 |
| fast | 0.301 | 2.43049 | -1.06 | -2.00 | -3.40 | -0.65 | -0.67 | -1.47 |
| fast | 0.500 | 2.43056 | -1.33 | -1.56 | -3.85 | -0.27 | -0.30 | -2.35 |
| fast | 0.750 | 2.43065 | -1.20 | -1.43 | -3.61 | -0.26 | -0.29 | -2.49 |
| fast | 1.000 | 2.43072 | -1.11 | -1.35 | -3.36 | -0.25 | -0.27 | -2.51 |
| fast | 1.250 | 2.43072 | -1.04 | -1.27 | -3.12 | -0.23 | -0.25 | -2.51 |
| fast | 1.500 | 2.43072 | -0.97 | -1.21 | -2.89 | -0.21 | -0.23 | -2.51 |
| fast | 1.750 | 2.43087 | -0.91 | -1.14 | -2.67 | -0.19 | -0.22 | -2.52 |
| fast | 2.000 | 2.43087 | -0.86 | -1.10 | -2.45 | -0.17 | -0.20 | -2.52 |
| fast | 2.250 | 2.43087 | -0.82 | -1.05 | -2.25 | -0.16 | -0.18 | -2.52 |
| fast | 2.483 | 2.43087 | -0.78 | -1.01 | -2.06 | -0.14 | -0.16 | -2.52 |
The figures of each run are in the next table.

| corner | READY (ns after EN) | reference (GHz) | largest distance from the reference (MHz) | READY to 2.5 us (MHz) | slope from 1.5 us (MHz/us) |
|---|---|---|---|---|---|
| typ | 342.5 | 2.42673 | 0.72 | -0.28 | 0.150 |
| slow | 432.7 | 2.42081 | 0.53 | -0.60 | 0.149 |
| fast | 301.1 | 2.43093 | 0.44 | +0.38 | 0.150 |

From READY to 2.5 us the frequency stays within 0.72 MHz of the reference at every corner, and after READY + 1 us
it moves by one step of the reading's resolution over the last microsecond, 0.15 MHz/us. The settled wake's budget
(within 2 MHz of the settled frequency from READY on, under 0.2 MHz/us after READY + 1 us) holds against this
reference. The reference itself is released as the wake is, so it shares what settles after release over RB, RVF
and RF (hazard R31): the varactor gates are still 1.5 to 2.1 mV under VB at 2.5 us and rising by 0.2 to 0.9 mV a
microsecond, VBF is 0.46 to 0.78 mV under VBN, and the tail filter moves by 0.07 mV a microsecond. A reference that
holds those levels is the next step of the settled wake (signoff/pending, long_wake_drift).

Release 1, before the settled wake, read a fall of 16.7 MHz (typ) and 18.3 MHz (slow) from READY to 5 us, still
falling by 2.4 to 3.2 MHz a microsecond (the same bench then, 5 us at reltol 1e-4, 7,646 and 9,655 CPU s).
