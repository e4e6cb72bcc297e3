# maize-tank: voltage stress of the core devices

The core runs from a 1.2 V supply, but its tank swings beyond the rails of each device. The PMOS pair sees the
tank between VDD and the opposite tank node, the NMOS pair's gates are AC-coupled from the opposite tank node
and ride on their own bias, and each varactor's gate swings through its coupling capacitor around VB while its
well sits on VCTRL. This record gives the largest voltage across each terminal pair of the core's devices over
a settled oscillation, against the kit's rating for the sg13_lv devices.

## Rating

The kit's model file for the 1.2 V devices, libs.tech/ngspice/models/sg13g2_moslv_parm.lib under
$PDK_ROOT/ihp-sg13g2, sets the safe operating limits VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX and VSB_MAX to
1.6 V for every sg13_lv model, the RF models included. The process specification,
libs.doc/doc/SG13G2_os_process_spec.pdf (Rev. 1.2, sections 2.1 and 2.2, pages 6 and 7), states VGS of at most
1.65 V at 125 C for the thin-oxide NMOS and PMOS. This record holds every pair to the lower figure, 1.6 V.

## Bench

The stress bench (benches/stress.sp, `make stress`) runs the tune bench's circuit, which is the core with its
bias, buffer, divider load and tank inductor, at VCTRL 0.1 V and at 1.1 V, each from its own operating point.
PRE is released at 40 ns and every terminal voltage is read from 52 to 60 ns, about 20 settled periods (the bench
now releases it at 34 ns and reads from 38 to 46 ns on 8 ps trapezoidal steps, within 2.2 mV of these figures at
typ, tune-point CPU note; slow and fast were not run again). Each
figure is the larger of the two control points and of the two sides of a matched pair. A varactor's source,
drain and well are all on VCTRL, so its one figure is gate to well, and a PMOS pair device's source and bulk
are both VDD, so its gate to bulk equals its gate to source.

## Results

The table below comes from `signoff sim signoff/maize_tank.toml stress --corner NAME`, the command that
`make stress` runs, at the typ (tt, 1.20 V, 27 C), slow (ss, 1.14 V, -20 C, wcs) and fast (ff, 1.26 V, 85 C,
bcs) corners on 2026-12-24, with the drawn core's extraction (build/merged/vco_core.spice) and the schematic
bias, buffer and fixtures. Voltages are in volts.

| device group | terminal pair | typ | slow | fast | rating |
|---|---|---|---|---|---|
| PMOS pair (MP1, MP2) | gate to source | 1.025 | 1.028 | 0.999 | 1.6 |
| PMOS pair | gate to drain | 1.037 | 1.029 | 1.014 | 1.6 |
| PMOS pair | drain to source | 1.025 | 1.028 | 0.999 | 1.6 |
| PMOS pair | gate to bulk | 1.025 | 1.028 | 0.999 | 1.6 |
| NMOS pair (MN1, MN2) | gate to source | 1.097 | 1.255 | 0.891 | 1.6 |
| NMOS pair | gate to drain | 1.089 | 1.250 | 0.875 | 1.6 |
| NMOS pair | drain to source | 1.045 | 1.034 | 1.030 | 1.6 |
| NMOS pair | gate to bulk | 1.281 | 1.370 | 1.167 | 1.6 |
| varactors (MV1, MV2) | gate to well | 1.305 | 1.317 | 1.254 | 1.6 |
| tail (MTAIL) | gate to source | 0.487 | 0.536 | 0.440 | 1.6 |
| tail | gate to drain | 0.306 | 0.403 | 0.192 | 1.6 |
| tail | drain to source | 0.375 | 0.348 | 0.411 | 1.6 |
| tail | gate to bulk | 0.487 | 0.536 | 0.440 | 1.6 |
| reference (MREF) | gate to source | 0.481 | 0.527 | 0.438 | 1.6 |
| reference | gate to drain | 0.006 | 0.005 | 0.006 | 1.6 |
| reference | drain to source | 0.484 | 0.532 | 0.440 | 1.6 |
| reference | gate to bulk | 0.481 | 0.527 | 0.438 | 1.6 |

No device exceeds its rating. The largest stress is the NMOS pair's gate to bulk at slow, 1.370 V, which is 86 %
of the 1.6 V limit and 14 % above the nominal supply. Its gate rides on the replica level, which is highest at
slow, and adds the coupled swing on top. The varactors' gate to well follows at 1.317 V (slow, VCTRL 1.1 V),
the gate swinging below VSS while the well sits at VCTRL. Both are sustained while the oscillator runs, so the
margin to the rating, about 0.23 V, is what the oxide's lifetime rests on. The supply's upper end, 1.26 V, is in
the fast corner, where the replica level and the swing are lower.
