imb: tank amplitude imbalance under mismatch
* ------------------------------------------------------------------------------
* imb.sp: difference of the two tank amplitudes, mismatch samples
* ------------------------------------------------------------------------------
* One transient from the operating point at VCTRL 0.6 V, read after PRE falls,
* as in the tune bench. Each sample's mismatch comes with its seed.

.include $ROOT/spice/fixtures.spice
.include $ROOT/spice/vco_osc.spice

* ---- supplies and reference ----
VDD     vdd     0  {vdd}
VBENCH  vbench  0  {vdd}
xiref   iref    vbench  iref_src

* ---- enable and precharge from kit buffers ----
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

.control
set num_threads=1
save v(tankp) v(tankn)
tran 4p 52n 0 4p
let vp_max = 0
let vp_min = 0
let vn_max = 0
let vn_min = 0
let periods15 = 0
meas tran vp_max max v(tankp) from=44n to=52n
meas tran vp_min min v(tankp) from=44n to=52n
meas tran vn_max max v(tankn) from=44n to=52n
meas tran vn_min min v(tankn) from=44n to=52n
let vd = v(tankp) - v(tankn)
meas tran periods15 trig vd val=0 td=44n rise=1 targ vd val=0 td=44n rise=16
let amp_p = (vp_max - vp_min) / 2
let amp_n = (vn_max - vn_min) / 2
if periods15 > 0
  if amp_p > 0.05
    let imbalance_pct = abs(amp_p - amp_n) / ((amp_p + amp_n) / 2) * 100
    echo "point amp_p_mv=$&amp_p amp_n_mv=$&amp_n"
    echo "imbalance_pct = $&imbalance_pct"
  else
    echo "imb: tank amplitude below 50 mV, no figure"
  end
else
  echo "imb: no oscillation measured, no figure"
end
.endc
.end
