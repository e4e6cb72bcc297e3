* ------------------------------------------------------------------------------
* tune_rig.inc: core, buffer and divider for the tune benches
* ------------------------------------------------------------------------------
* Shared by tune.sp and tune_record.sp. PRE is held high for the first 40 ns so
* the bypassed bias nodes follow the growing swing, then released.

* ---- supplies and reference ----
VDD     vdd     0  {vdd}
VBENCH  vbench  0  {vdd}
xiref   iref    vbench  iref_src

* ---- enable and precharge from kit buffers ----
* PRE falls at 40 ns with a 50 ps input edge; PRE_B follows through an inverter.
EEN     en_in   0  vbench 0 1
EENB    enb_in  0  vbench 0 0
VPRE    pre_ctl 0  pwl(0 1 40n 1 40.05n 0)
EPRE    pre_in  0  vol = 'v(pre_ctl) * v(vbench)'
xdrv1   bias_en   en_in   vbench 0 sg13g2_buf_2
xdrv2   bias_en_b enb_in  vbench 0 sg13g2_buf_2
xdrv3   pre       pre_in  vbench 0 sg13g2_buf_2
xdrv4   pre_b     pre     vbench 0 sg13g2_inv_1

* ---- control voltage through the loop filter ----
VCTL    vsrc    0  0.6
xlf     vctrl   vsrc  loop_filter

* ---- core, tank inductor, buffer and divider ----
xcore   vdd 0 tankp tankn vctrl iref nbias bias_en bias_en_b pre pre_b bias_ok vco_osc
xtank   tankp tankn tank_l
xbuf    vdd 0 tankp tankn outp outn nbias bias_en bias_en_b vco_buf
xdiv    outp outn vbench 0 div_load

* ---- start-up kick: 10 fC into the tank ----
IKICK   tankn   tankp  pulse(0 50u 0.1n 20p 20p 0.18n 1)
