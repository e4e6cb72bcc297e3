# imb bench printed its tank amplitudes in volts under millivolt labels

## Cause
The point line of benches/imb.sp echoed amp_p and amp_n, which are in volts, as amp_p_mv and amp_n_mv: a
sample at typ printed amp_p_mv=0.498836. The row's figure, imbalance_pct, is a ratio and was not affected.

## Fix
The deck scales both to millivolts before it prints them (498.857 and 497.569 for the same sample after the
tune-point change of step and hold).

## Run
`signoff sim signoff/maize_tank.toml imb --corner typ --samples 2`, before and after, on 2026-12-26.
