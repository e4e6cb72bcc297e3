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
scratch output under build/crossings/runs. The core is simulated from its extraction wherever the configuration
names one, as in sign-off. At most two simulations run at once. The pn bench starts two ngspice runs of its own,
so it is held to one CPU. The status of each row is the one that signoff printed for it, and rows that the
specification sets at other corners only (power and function_typ at typical, the power-down current at ff and
85 C, the stretch phase noise at typical) are marked as outside the row's corners. `tclsh scripts/crossings.tcl
-table` with the same arguments writes the table again from the runs that are kept.

The power-down current at the cold crossings is under a nanoampere. signoff takes such a value for one printed
without its unit prefix and leaves the row unmeasured, so the copy's pd bench lists the figure in `as_printed`.

## 3. Results

<!-- crossings:begin -->
The table below is the output of `make crossings`, run on 2026-12-26 at commit d679a22. Each case is one `signoff sim build/crossings/crossings.toml BENCH --corner CROSSING --at temp=T --samples 0 -j 1`, vco_core is simulated from its extraction and the other blocks from their schematics (signoff labels such a figure schematic), and the whole run took 19 CPU minutes.

| crossing | bench | row (figure) | limit | value | status |
|---|---|---|---|---|---|
| ss, 1.14 V, 85 C, res and cap wcs | pn | phase_noise (pn.pn_1mhz_dbc) | at most -110 | -116.46 dBc/Hz | met |
| ss, 1.14 V, 85 C, res and cap wcs | pn | phase_noise_stretch (pn.pn_1mhz_dbc) | at most -116 | -116.46 dBc/Hz | met, outside the row's corners |
| ff, 1.14 V, 85 C, res and cap bcs | wake | power (wake.p_mw) | at most 7.5 | 6.64276 mW | met, outside the row's corners |
| ff, 1.14 V, 85 C, res and cap bcs | wake | ready_time (wake.t_ready_ns) | at most 1000 | 278.019 ns | met |
| ff, 1.14 V, 85 C, res and cap bcs | wake | ready_amplitude (wake.amp_at_ready_mv) | at least 400 | 787.468 mV | met |
| ff, 1.14 V, 85 C, res and cap bcs | wake | ready_release (wake.amp_at_release_mv) | at least 400 | 789.821 mV | met |
| ff, 1.14 V, 85 C, res and cap bcs | wake | function_typ (wake.f_ghz) | at least 2.4, at most 2.4835 | 2.42142 GHz | met, outside the row's corners |
| ff, 1.14 V, 85 C, res and cap bcs | wake | function (wake.amp_mv) | at least 400 | 791.676 mV | met |
| ss, 1.14 V, 85 C, res and cap wcs | tune | tuning_low (tune.f_lo_ghz) | at most 2.4 | 2.33482 GHz | met |
| ss, 1.14 V, 85 C, res and cap wcs | tune | tuning_high (tune.f_hi_ghz) | at least 2.4835 | 2.50793 GHz | met |
| ff, 1.14 V, 85 C, res and cap bcs | tune | tuning_low (tune.f_lo_ghz) | at most 2.4 | 2.36149 GHz | met |
| ff, 1.14 V, 85 C, res and cap bcs | tune | tuning_high (tune.f_hi_ghz) | at least 2.4835 | 2.53344 GHz | met |
| ff, 1.26 V, -20 C, res and cap bcs | tune | tuning_low (tune.f_lo_ghz) | at most 2.4 | 2.36028 GHz | met |
| ff, 1.26 V, -20 C, res and cap bcs | tune | tuning_high (tune.f_hi_ghz) | at least 2.4835 | 2.53463 GHz | met |
| ss, 1.14 V, -20 C, res and cap typ | tune | tuning_low (tune.f_lo_ghz) | at most 2.4 | 2.36047 GHz | met |
| ss, 1.14 V, -20 C, res and cap typ | tune | tuning_high (tune.f_hi_ghz) | at least 2.4835 | 2.54165 GHz | met |
| ss, 1.14 V, -20 C, res and cap bcs | tune | tuning_low (tune.f_lo_ghz) | at most 2.4 | 2.39819 GHz | met |
| ss, 1.14 V, -20 C, res and cap bcs | tune | tuning_high (tune.f_hi_ghz) | at least 2.4835 | 2.58067 GHz | met |
| ff, 1.26 V, 85 C, res and cap wcs | tune | tuning_low (tune.f_lo_ghz) | at most 2.4 | 2.29902 GHz | met |
| ff, 1.26 V, 85 C, res and cap wcs | tune | tuning_high (tune.f_hi_ghz) | at least 2.4835 | 2.46671 GHz | missed |
| ss, 1.14 V, 85 C, res and cap wcs | gm | startup_margin (gm.ratio) | at least 2 | 2.73213 | met |
| ff, 1.14 V, 85 C, res and cap bcs | gm | startup_margin (gm.ratio) | at least 2 | 2.75359 | met |
| ff, 1.26 V, -20 C, res and cap bcs | gm | startup_margin (gm.ratio) | at least 2 | 3.13915 | met |
| ss, 1.14 V, -20 C, res and cap typ | gm | startup_margin (gm.ratio) | at least 2 | 3.11004 | met |
| ss, 1.14 V, -20 C, res and cap bcs | gm | startup_margin (gm.ratio) | at least 2 | 3.11947 | met |
| ff, 1.26 V, 85 C, res and cap wcs | gm | startup_margin (gm.ratio) | at least 2 | 2.78382 | met |
| ss, 1.14 V, 85 C, res and cap wcs | det | ready_threshold (det.ready_low_mv) | at least 400 | 520.169 mV | met |
| ff, 1.14 V, 85 C, res and cap bcs | det | ready_threshold (det.ready_low_mv) | at least 400 | 487.72 mV | met |
| ff, 1.26 V, -20 C, res and cap bcs | det | ready_threshold (det.ready_low_mv) | at least 400 | 458.987 mV | met |
| ss, 1.14 V, -20 C, res and cap typ | det | ready_threshold (det.ready_low_mv) | at least 400 | 449.703 mV | met |
| ss, 1.14 V, -20 C, res and cap bcs | det | ready_threshold (det.ready_low_mv) | at least 400 | 417.99 mV | met |
| ff, 1.26 V, 85 C, res and cap wcs | det | ready_threshold (det.ready_low_mv) | at least 400 | 554.847 mV | met |
| ss, 1.14 V, 85 C, res and cap wcs | pd | powerdown_current (pd.i_vdd_ua) | at most 2 | 0.0316773 uA | met, outside the row's corners |
| ff, 1.14 V, 85 C, res and cap bcs | pd | powerdown_current (pd.i_vdd_ua) | at most 2 | 0.899711 uA | met |
| ff, 1.26 V, -20 C, res and cap bcs | pd | powerdown_current (pd.i_vdd_ua) | at most 2 | 0.0172678 uA | met, outside the row's corners |
| ss, 1.14 V, -20 C, res and cap typ | pd | powerdown_current (pd.i_vdd_ua) | at most 2 | 0.00048683 uA | met, outside the row's corners |
| ss, 1.14 V, -20 C, res and cap bcs | pd | powerdown_current (pd.i_vdd_ua) | at most 2 | 0.000486832 uA | met, outside the row's corners |
| ff, 1.26 V, 85 C, res and cap wcs | pd | powerdown_current (pd.i_vdd_ua) | at most 2 | 0.974525 uA | met |
<!-- crossings:end -->

## 4. Findings

Every block works at every crossing, and every row is met there but one tuning edge at a passive crossing:

- ff, 1.26 V, 85 C with res and cap wcs: the band runs from 2.29902 to 2.46671 GHz, so its top misses 2.4835 GHz
  by 16.8 MHz.

At ss, 1.14 V, -20 C with res and cap bcs the band's bottom now reads 2.39819 GHz, 1.8 MHz inside 2.400 GHz, where
the run of 2026-12-25 read 2.40137 GHz, 1.4 MHz outside. That is the tune bench's numerics, not the circuit: its
fixed 8 ps trapezoidal steps read about 0.11 % under a 1 ps step against 0.04 % before (tune-point CPU note), 1.7 MHz
at 2.4 GHz. The edge is within the bench's stated accuracy of either side and is counted as missed.

The passives move the band about as far as process and temperature do: at ss, 1.14 V, -20 C the top is 2.542 GHz
with typical passives and 2.581 GHz with bcs, against 2.506 GHz with the slow corner's own wcs; at ff, 85 C the top
is 2.533 GHz at 1.14 V with bcs and 2.467 GHz at 1.26 V with wcs. Each band is 167 to 184 MHz wide, twice the 83.5
MHz needed, so no shift of the band meets both crossings: one would have to move it down and the other up.
`make crossings` runs ss devices with bcs passives only at -20 C and ff devices with wcs passives only at 85 C,
but the band misses its top with wcs passives on ff devices and its bottom with bcs passives on ss devices, at
both temperature ends; the bottom misses by more at 85 C than at -20 C. The band must widen by more than 17 MHz
plus a margin (a larger varactor range), or take the switched cap_cmim coarse bank that a later release adds.
This stands in signoff/pending (crossing_tuning_passives).

Start-up margin, the detector threshold, the power-down current and the wake rows hold at every crossing. The
smallest start-up ratio is 2.73 at slow_hot and the largest power-down current 0.97 uA at fast_worst_passives. The
lowest ready threshold is 418.0 mV at slow_best_passives (431 mV in the run before), over the 400 mV row but under
the 420 mV that hazard R5 aims the falling trip at; the det bench's shorter steps may read a trip one 3.5 % step
late, lower for a falling trip (det-staircase lag note), and it stands in signoff/pending (det_trip_crossing). At
fast_low_supply the wake bench reads READY at 278 ns and 2.421 GHz at VCTRL 0.6 V. The phase-noise estimate at
slow_hot is -116.46 dBc/Hz.

Every case ran through the sign-off command, the passive crossings through the configuration under build/, so no
case stands in for one that the command could not run.

## 5. State of this record

The table was run on the circuit of the clean-clone CI run of 2026-12-26 (commit d679a22), with the benches of that
run. `make crossings` took 1,160 CPU s in all, 1,060 s of it in the simulator (`tclsh scripts/cputime.tcl
build/crossings/runs`), against 2 CPU hours.
