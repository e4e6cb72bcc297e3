# pn bench over its CPU budget

The pn bench of 405da0a took 931 CPU s at typ, 1,199 at slow and 738 at fast in the runs below (1,677, 2,101 and
1,358 in the last CI, with more sharing the machine), against 300 s a corner and band. It simulated about 1,000 ns of
the whole circuit a corner at about 1 CPU s a ns: five to eight 40 ns tuning transients from power-up, a 146 ns
reference, three 139 ns impulse runs (16 impulses 15 cycles apart, each run starting from power-up and a 30 ns
precharge) and four 50 ns step runs.

## Cause

Every run repeated the start-up and the precharge, every impulse waited 15 cycles, and the tuning search started at
the ends of the control range with a false-position search.

## Fix

- Every transient starts from the operating point in the running state (EN and AMP_OK high, the wake logic's
  outputs checked there) with a 40 ps kick of C times the amplitude into the tank, and with every slow net preset by
  .ic: the varactor gates, the NMOS gates, the tail gate and VCTRL each below its operating-point level by the rise
  of its cycle mean once the tank swings (measured at every tuning point; 57 mV for the varactor gates at typ,
  105 mV at slow, 7 mV at fast), and the nodes behind their resistors (VBF, VB, the precharge switch nodes, the loop
  filter's inner node) at their levels. The slow nets then sit within 1 to 3 mV of their running levels from the
  first cycles, and a run needs about 1.2 ns before its first impulse. The running level assumed is the operating
  point's: no DC current that the swing itself makes is counted, as before.
- Tuning: two 4 ns points at 0.50 and 0.65 V, then a secant on the control the varactors see (VCTRL's source less the
  gates' offset plus VCTRL's), each new point preset with the rises measured beside it; 3 points at typ, 4 at slow
  and fast.
- Reference, three impulse runs and four step runs in one batch, placed from the tuned point's crossings; impulses
  4 cycles apart, read from 1 cycle after each by the fit of pn-isf-slow-tail.md; each impulse's phase is read back
  and the device noise is sampled at the impulse's own instant (pn-impulse-phase-drift.md). Steps read 8 to 14
  cycles after the step (K_tail read from 4 cycles moved by 14 % with the window at slow, as TG shares its charge
  with CF in about 6 ns; from 8 cycles on it moves by under 1 %).
- Two ngspice at once (was four).

Tried and not kept: reltol 1e-3 (25 % less CPU) moved one impulse's phase step by 10 % and left 3 to 5 fs of noise on
the crossing shifts; KLU (6 % less) failed the operating point at slow (pn-klu-operating-point.md). The 4 ps step
limit was left as it was and not tried otherwise: at reltol 1e-4 the truncation error holds the step near 2 ps.

## Figures before and after

| figure | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| pn_1mhz_dbc | -114.37 | -114.52 | -115.26 | -115.05 | -113.10 | -113.32 |
| f_ghz | 2.43879 | 2.44106 | 2.43979 | 2.44042 | 2.43833 | 2.43841 |
| pn_lf_dbc | -116.25 | -116.19 | -116.81 | -116.76 | -115.72 | -115.70 |
| pn_tank_dbc | -127.85 | -127.89 | -129.42 | -129.38 | -126.36 | -126.46 |
| pn_pairs_dbc | -121.03 | -121.49 | -122.51 | -122.71 | -119.24 | -119.67 |
| pn_tail_dbc | -118.51 | -118.84 | -120.77 | -121.22 | -117.47 | -117.93 |
| pn_rb_fm_dbc | -130.76 | -130.66 | -132.59 | -132.42 | -128.76 | -128.74 |
| pn_rg_fm_dbc | -121.92 | -121.61 | -125.44 | -123.97 | -120.51 | -120.23 |
| pn_tail_fm_dbc | -122.48 | -122.45 | -119.50 | -119.01 | -121.81 | -121.88 |
| pn_buffer_dbc | -142.83 | -143.16 | -144.39 | -144.63 | -141.90 | -142.35 |
| vctrl_v | 0.5710 | 0.5617 | 0.5603 | 0.5363 | 0.5818 | 0.5927 |
| amp_mv | 985.1 | 985.1 | 992.9 | 995.7 | 956.2 | 954.3 |
| qmax_pc | 1.6782 | 1.6750 | 1.6901 | 1.6940 | 1.6296 | 1.6261 |
| isf_rms | 0.9228 | 0.9173 | 0.8455 | 0.8512 | 0.9732 | 0.9606 |
| kvco_mhz_per_v | -229.1 | -230.2 | -231.1 | -231.8 | -224.3 | -225.0 |
| rppd_noise_ratio | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| cpu_s (the bench's own) | 931.2 | 177.1 | 1199.3 | 231.4 | 738.3 | 153.7 |
| CPU s, user + system of `signoff sim` | 936 | 181 | 1,204 | 236 | 744 | 157 |

## Why the figures moved

The rows keep their margin: phase_noise is met at every corner by 3.3 dB or more, the stretch row is missed as
before. Lines that moved by more than 0.3 dB:

- pairs, tail and buffer, 0.2 to 0.5 dB lower. These are mostly flicker, through the ISF's mean. The state moved:
  the old bench read the oscillator 10 to 100 ns after the precharge release, with the release's offsets (VG 20 mV
  and GN 9 mV above their operating-point levels at slow, VCTRL 6 to 12 mV below its source and recovering), the new
  one at the operating point's levels. The old tail-node impulse train rerun in the old state with the gates and
  VCTRL saved reads a tail ISF mean of 0.652 with the new fit (0.635 with the old reading); the same train in the new
  state reads 0.611 (0.593 with the old reading). The new fit counts the gates' and the loop filter's tails in full
  (+2 to 3 % on the mean); the state takes about 6.5 % off. Moving the NMOS gates alone by 4.5 mV changed the mean
  by nothing, so it is not GN.
- rg FM, 0.3 dB higher at typ and fast and 1.5 dB at slow: K_rg is -130, -109 and -138 MHz/V against -126, -92 and
  -133 before; the old runs read -91 to -93 at slow with every window from 4 to 20 cycles, so it is the state, not
  the window. The gate noise S_v is unchanged.
- tail FM at slow, 0.5 dB higher: K_tail -1045 against -987 MHz/V; the old window from 4 cycles caught TG's charge
  sharing (the old runs read -1002 to -1006 from 8 cycles on), the rest is the state.
- vctrl_v: 9 to 24 mV lower at typ and slow, 11 mV higher at fast, as the tuned state changed; f_ghz stays within the
  2 MHz tolerance of 2.44 GHz.

Neither state is the one microseconds after a wake (the varactor gates relax through RB in about 9 us); the
long-wake record is the bench for that.

## Runs

Before: a copy of 405da0a with the bench's jobs set to 2 (typ) and 1 (slow, fast), `signoff sim
signoff/maize_tank.toml pn --corner C --out /tmp/pn_work/before/C` timed by `/usr/bin/time -f "%U %S %e"`. After:
the working tree with this bench, the same command to /tmp/pn_work/after/C. The machine (8 cores) ran three other
workers' simulations throughout, so the CPU figures carry that load. The state comparisons are scratch runs in
/tmp/pn_work/exp (not kept).
