# maize-tank: crossings of the ranges

## 1. The crossings

Sign-off runs three corners, each of which moves process, supply, temperature and the passives together. The
specification's ranges also allow combinations that no corner reaches, such as slow devices that are hot, fast
devices at the low supply, or fast devices while the resistors and capacitors sit at the opposite end of their own
spread. A block that holds at the three corners can still fail at one of these crossings, because its margins do
not all move the same way. The shortest bench of each block is therefore run once at each crossing, outside CI,
by `make crossings`.

The crossings are listed in the next table. Where the passives are not named by the crossing itself, they follow
the corner whose devices are used (wcs with ss, bcs with ff). The heterojunction bipolar corner follows the
passives and has no effect, since the design has no bipolar device.

| crossing | process | supply | temperature | res and cap | what it probes |
|---|---|---|---|---|---|
| slow_hot | ss | 1.14 V | 85 C | wcs | slow devices at the hot end, lowest gm |
| fast_low_supply | ff | 1.14 V | 85 C | bcs | fast and hot at the low supply, headroom and leakage |
| fast_cold | ff | 1.26 V | -20 C | bcs | fast and cold at the high supply |
| slow_typical_passives | ss | 1.14 V | -20 C | typ | the slow corner with the passives at typical |
| slow_best_passives | ss | 1.14 V | -20 C | bcs | slow devices against low resistance and capacitance |
| fast_worst_passives | ff | 1.26 V | 85 C | wcs | fast devices against high resistance and capacitance |

The benches and the rows that judge them are given in the next table. Every block is covered by at least one.

| block | bench | row and limit |
|---|---|---|
| vco_core, vco_bias | gm | start-up ratio at least 2 |
| vco_core, vco_bias | tune | band from 2.400 to 2.4835 GHz covered over VCTRL 0.1 to 1.1 V |
| vco_buf, amp_det, wake_ctrl | det | ready_low_mv at least 400 mV |
| whole circuit | pd | power-down current at most 2 uA |
| whole circuit | wake | the wake rows, at fast_low_supply only |
| vco_core, vco_bias | pn | phase noise at most -110 dBc/Hz, at slow_hot only |

## 2. Running

`make crossings` builds the netlists and the extracted core, writes build/crossings/crossings.toml, a copy of the
sign-off configuration with the six crossings added as corners, and runs each case through `signoff sim` with its
scratch output under build/crossings/runs (the run recorded below kept it under /tmp/crossings_work). The core is simulated from its extraction wherever the configuration
names one, as in sign-off. At most two simulations run at once. The pn bench starts four ngspice runs of its own,
so it is held to one CPU. The status of each row is the one that signoff printed for it, and rows that the
specification sets at other corners only (power and function_typ at typical, the power-down current at ff and
85 C, the stretch phase noise at typical) are marked as outside the row's corners. `tclsh scripts/crossings.tcl
-table` with the same arguments writes the table again from the runs that are kept.

The power-down current at the cold crossings is under a nanoampere. signoff takes such a value for one printed
without its unit prefix and leaves the row unmeasured, so the copy's pd bench lists the figure in `as_printed`.

## 3. Results

<!-- crossings:begin -->
The table below is the output of `make crossings`, run on 2026-12-24 at commit 57f0024. Each case is one `signoff sim build/crossings/crossings.toml BENCH --corner CROSSING --at temp=T --samples 0 -j 1`, vco_core is simulated from its extraction and the other blocks from their schematics (signoff labels such a figure schematic), and the whole run took 117 CPU minutes.

| crossing | bench | row (figure) | limit | value | status |
|---|---|---|---|---|---|
| ss, 1.14 V, 85 C, res and cap wcs | pn | phase_noise (pn.pn_1mhz_dbc) | at most -110 | none | not measured |
| ss, 1.14 V, 85 C, res and cap wcs | pn | phase_noise_stretch (pn.pn_1mhz_dbc) | at most -116 | none | not measured, outside the row's corners |
| ff, 1.14 V, 85 C, res and cap bcs | wake | power (wake.p_mw) | at most 7.5 | 5.72625 mW | met, outside the row's corners |
| ff, 1.14 V, 85 C, res and cap bcs | wake | ready_time (wake.t_ready_ns) | at most 1000 | 177.034 ns | met |
| ff, 1.14 V, 85 C, res and cap bcs | wake | ready_amplitude (wake.amp_at_ready_mv) | at least 400 | 758.789 mV | met |
| ff, 1.14 V, 85 C, res and cap bcs | wake | ready_release (wake.amp_at_release_mv) | at least 400 | 756.702 mV | met |
| ff, 1.14 V, 85 C, res and cap bcs | wake | function_typ (wake.f_ghz) | at least 2.4, at most 2.4835 | 2.30699 GHz | missed, outside the row's corners |
| ff, 1.14 V, 85 C, res and cap bcs | wake | function (wake.amp_mv) | at least 400 | 756.711 mV | met |
| ss, 1.14 V, 85 C, res and cap wcs | tune | tuning_low (tune.f_lo_ghz) | at most 2.4 | 2.19558 GHz | met |
| ss, 1.14 V, 85 C, res and cap wcs | tune | tuning_high (tune.f_hi_ghz) | at least 2.4835 | 2.33793 GHz | missed |
| ff, 1.14 V, 85 C, res and cap bcs | tune | tuning_low (tune.f_lo_ghz) | at most 2.4 | 2.23903 GHz | met |
| ff, 1.14 V, 85 C, res and cap bcs | tune | tuning_high (tune.f_hi_ghz) | at least 2.4835 | 2.38188 GHz | missed |
| ff, 1.26 V, -20 C, res and cap bcs | tune | tuning_low (tune.f_lo_ghz) | at most 2.4 | 2.24075 GHz | met |
| ff, 1.26 V, -20 C, res and cap bcs | tune | tuning_high (tune.f_hi_ghz) | at least 2.4835 | 2.38896 GHz | missed |
| ss, 1.14 V, -20 C, res and cap typ | tune | tuning_low (tune.f_lo_ghz) | at most 2.4 | 2.23324 GHz | met |
| ss, 1.14 V, -20 C, res and cap typ | tune | tuning_high (tune.f_hi_ghz) | at least 2.4835 | 2.38343 GHz | missed |
| ss, 1.14 V, -20 C, res and cap bcs | tune | tuning_low (tune.f_lo_ghz) | at most 2.4 | 2.27769 GHz | met |
| ss, 1.14 V, -20 C, res and cap bcs | tune | tuning_high (tune.f_hi_ghz) | at least 2.4835 | 2.43091 GHz | missed |
| ff, 1.26 V, 85 C, res and cap wcs | tune | tuning_low (tune.f_lo_ghz) | at most 2.4 | 2.16173 GHz | met |
| ff, 1.26 V, 85 C, res and cap wcs | tune | tuning_high (tune.f_hi_ghz) | at least 2.4835 | 2.2973 GHz | missed |
| ss, 1.14 V, 85 C, res and cap wcs | gm | startup_margin (gm.ratio) | at least 2 | 2.78454 | met |
| ff, 1.14 V, 85 C, res and cap bcs | gm | startup_margin (gm.ratio) | at least 2 | 2.89691 | met |
| ff, 1.26 V, -20 C, res and cap bcs | gm | startup_margin (gm.ratio) | at least 2 | 3.30001 | met |
| ss, 1.14 V, -20 C, res and cap typ | gm | startup_margin (gm.ratio) | at least 2 | 3.20208 | met |
| ss, 1.14 V, -20 C, res and cap bcs | gm | startup_margin (gm.ratio) | at least 2 | 3.24403 | met |
| ff, 1.26 V, 85 C, res and cap wcs | gm | startup_margin (gm.ratio) | at least 2 | 2.88637 | met |
| ss, 1.14 V, 85 C, res and cap wcs | det | ready_threshold (det.ready_low_mv) | at least 400 | 546.901 mV | met |
| ff, 1.14 V, 85 C, res and cap bcs | det | ready_threshold (det.ready_low_mv) | at least 400 | 519.249 mV | met |
| ff, 1.26 V, -20 C, res and cap bcs | det | ready_threshold (det.ready_low_mv) | at least 400 | 494.119 mV | met |
| ss, 1.14 V, -20 C, res and cap typ | det | ready_threshold (det.ready_low_mv) | at least 400 | 456.324 mV | met |
| ss, 1.14 V, -20 C, res and cap bcs | det | ready_threshold (det.ready_low_mv) | at least 400 | 431.057 mV | met |
| ff, 1.26 V, 85 C, res and cap wcs | det | ready_threshold (det.ready_low_mv) | at least 400 | 606.992 mV | met |
| ss, 1.14 V, 85 C, res and cap wcs | pd | powerdown_current (pd.i_vdd_ua) | at most 2 | 0.0246075 uA | met, outside the row's corners |
| ff, 1.14 V, 85 C, res and cap bcs | pd | powerdown_current (pd.i_vdd_ua) | at most 2 | 0.824182 uA | met |
| ff, 1.26 V, -20 C, res and cap bcs | pd | powerdown_current (pd.i_vdd_ua) | at most 2 | 0.0141885 uA | met, outside the row's corners |
| ss, 1.14 V, -20 C, res and cap typ | pd | powerdown_current (pd.i_vdd_ua) | at most 2 | 0.000893502 uA | met, outside the row's corners |
| ss, 1.14 V, -20 C, res and cap bcs | pd | powerdown_current (pd.i_vdd_ua) | at most 2 | 0.00253995 uA | met, outside the row's corners |
| ff, 1.26 V, 85 C, res and cap wcs | pd | powerdown_current (pd.i_vdd_ua) | at most 2 | 0.894576 uA | met |

The rows that were not measured printed the following.

- ss, 1.14 V, 85 C, res and cap wcs, phase_noise: 1 of 1 runs gave no value: at slow_hot temp=85.0, the command of bench pn exited with 1: pn: waveform file /tmp/crossings_work/slow_hot_pn/spec/pn/slow_hot_temp_85.0/pn/step_rb/out.txt is missing; see /tmp/crossings_work/slow_hot_pn/spec/pn/slow_hot_temp_85.0/command.log
- ss, 1.14 V, 85 C, res and cap wcs, phase_noise_stretch: 1 of 1 runs gave no value: at slow_hot temp=85.0, the command of bench pn exited with 1: pn: waveform file /tmp/crossings_work/slow_hot_pn/spec/pn/slow_hot_temp_85.0/pn/step_rb/out.txt is missing; see /tmp/crossings_work/slow_hot_pn/spec/pn/slow_hot_temp_85.0/command.log
<!-- crossings:end -->

## 4. Findings

The tuning band of the extracted core misses 2.4835 GHz at every crossing. Its top lies between 2.297 GHz (ff,
1.26 V, 85 C, res and cap wcs) and 2.431 GHz (ss, 1.14 V, -20 C, res and cap bcs), and its bottom between 2.162 and
2.278 GHz, so the band is low by more than its own width rather than too narrow. The wake bench at fast_low_supply
oscillates at 2.307 GHz with VCTRL at 0.6 V for the same reason. The passives move the band as far as the devices
do. At ss, 1.14 V, -20 C the top is 2.383 GHz with typical passives and 2.431 GHz with bcs passives, and the two
ff crossings at 85 C read 2.382 GHz (bcs) and 2.297 GHz (wcs). A re-centred band must therefore cover these two
passive crossings as well as the three corners.

Start-up margin, the detector threshold and the power-down current hold at every crossing. The smallest start-up
ratio is 2.78 at slow_hot, the lowest ready threshold is 431 mV at slow_best_passives, and the largest power-down
current is 0.89 uA at fast_worst_passives. The wake rows at fast_low_supply are met apart from the band.

The phase-noise estimate at slow_hot was not measured, and the cause lies in the pn bench, not in the crossing. The
bench takes every MOS device whose drain and source share a node off the tank for a varactor. The extracted core
also holds 40 dummy devices with drain, gate and source on one supply, so the varactor-gate step group contains
vdd and ground, and the step run's `wrdata` of v(0) stops ngspice. Before that, the tuning search reached only
2.3377 GHz at VCTRL 0.1 V, where the bench would have given its estimate.

Every case ran through the sign-off command, the passive crossings through the configuration under build/, so no
case stands in for one that the command could not run.

## 5. State of this record

The table was run at commit 57f0024, with 16 varactor units a side and CT at 13.3 um, before CT was trimmed on the
extraction. The trim to 10 um raised the band by about 150 MHz, so that at the three sign-off corners it runs from
2.3831 GHz (fast, 85 C, VCTRL 1.1 V) to 2.5337 GHz (slow, 85 C, 0.1 V) with CT at 9.6 um, as the sign-off table in
the README gives for the final trim. The crossings were not run again on the trimmed core. The shift that the
passives cause at a crossing (up to about 50 MHz up at ss with bcs passives and about 85 MHz down at ff with wcs
passives, both against the crossing with the corner's own passives) is larger than the 30 MHz left at each band
edge, so the two passive crossings are expected to miss a tuning row on the trimmed core as well. This stands in
signoff/pending. The pn case at ss, 1.14 V, 85 C was not measured: the bench counted the shorted dummies of the
drawn pair rows as varactors and failed, a fault mended since in the bench and covered by a test (roles-dummies);
the case was not run again.
