* ------------------------------------------------------------------------------
* tune_rig.inc: core, buffer, divider and wake logic for the tune benches
* ------------------------------------------------------------------------------
* Shared by tune.sp, tune_record.sp, stress.sp, imb.sp and the model bench's
* transistor points; push.sp repeats it on a stepped supply. tune_run.inc runs
* the transient. The IP's wake logic drives PRE, PRE_B, BIAS_EN and BIAS_EN_B.
* EN is high from the start; AMP_OK stands for the detector's verdict: low
* while the oscillation builds, so PRE holds the bypassed bias nodes on the
* growing swing, and high from 34 ns, so PRE falls then through the logic once
* the core's own BIAS_OK is high. The growth takes about 3 ns; the hold is for
* the varactor gates and the NMOS gates, which the tank's common-mode rise
* during the growth lifts by 60 to 100 mV and which settle back over 20 to
* 30 ns (tune-point CPU note).

* ---- supplies and reference ----
VDD     vdd     0  {vdd}
VBENCH  vbench  0  {vdd}
xiref   iref    vbench  iref_src

* ---- enable from the bench driver, detector verdict from a kit buffer ----
* AMP_OK rises at 34 ns with a 50 ps input edge.
EEN     en_in   0  vbench 0 1
xen     en_in   en  vbench 0 en_drv
VAMP    amp_ctl 0  pwl(0 0 34n 0 34.05n 1)
EAMP    amp_in  0  vol = 'v(amp_ctl) * v(vbench)'
xamp    amp_ok  amp_in  vbench 0 sg13g2_buf_2

* ---- wake logic of the IP, on its supply ----
xctl    vdd 0 en amp_ok bias_ok ready pre pre_b bias_en bias_en_b det_en det_en_b wake_ctrl

* ---- control voltage through the loop filter ----
VCTL    vsrc    0  0.6
xlf     vctrl   vsrc  loop_filter

* ---- core, tank inductor, buffer and divider ----
xcore   vdd 0 tankp tankn vctrl iref nbias bias_en bias_en_b pre pre_b bias_ok amp_ok vco_osc
xtank   tankp tankn tank_l
xbuf    vdd 0 tankp tankn outp outn nbias bias_en bias_en_b vco_buf
xdiv    outp outn vbench 0 div_load

* ---- start-up kick: 10 fC into the tank ----
IKICK   tankn   tankp  pulse(0 50u 0.1n 20p 20p 0.18n 1)
