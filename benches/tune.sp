tune: tuning range and buffered amplitude over VCTRL
* ------------------------------------------------------------------------------
* tune.sp: frequency and amplitude over VCTRL 0.1 to 1.1 V
* ------------------------------------------------------------------------------
* Each VCTRL point is its own transient from its own operating point. PRE is
* held high for the first 40 ns so the bypassed bias nodes follow the growing
* swing, then released; frequency and amplitude are read from 44 to 52 ns.
* The 4 ps step reads about 0.15% low against a 2 ps step.

.include $ROOT/spice/fixtures.spice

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
xcore   vdd 0 tankp tankn vctrl iref nbias bias_en bias_en_b pre pre_b vco_core
xtank   tankp tankn tank_l
xbuf    vdd 0 tankp tankn outp outn nbias bias_en bias_en_b vco_buf
xdiv    outp outn vbench 0 div_load

* ---- start-up kick: 10 fC into the tank ----
IKICK   tankn   tankp  pulse(0 50u 0.1n 20p 20p 0.18n 1)

.control
set num_threads=1
save v(tankp) v(tankn) v(outp) v(outn)
set f_lo = 1e3
set f_hi = 0
set amp_min = 1e6
set found = 0
foreach control_v 0.1 0.3 0.5 0.7 0.9 1.1
  alter VCTL dc = $control_v
  tran 4p 52n 0 4p
  let vd = v(tankp) - v(tankn)
  let vo = v(outp) - v(outn)
  let periods15 = 0
  let vo_max = 0
  let vo_min = 0
  meas tran periods15 trig vd val=0 td=44n rise=1 targ vd val=0 td=44n rise=16
  meas tran vo_max max vo from=44n to=52n
  meas tran vo_min min vo from=44n to=52n
  if periods15 > 0
    let f_ghz = 15 / periods15 / 1e9
    let amp_mv = (vo_max - vo_min) / 2 * 1000
    echo "point vctrl=$control_v f_ghz=$&f_ghz amp_mv=$&amp_mv"
    let f_lo_now = $f_lo
    let f_hi_now = $f_hi
    let amp_min_now = $amp_min
    if f_ghz < f_lo_now
      set f_lo = $&f_ghz
    end
    if f_ghz > f_hi_now
      set f_hi = $&f_ghz
    end
    if amp_mv < amp_min_now
      set amp_min = $&amp_mv
    end
    let found_now = $found + 1
    set found = $&found_now
  else
    echo "point vctrl=$control_v: no oscillation measured"
  end
  destroy all
end
if $found = 6
  echo "f_lo_ghz = $f_lo"
  echo "f_hi_ghz = $f_hi"
  echo "amp_min_mv = $amp_min"
else
  echo "tune: only $found of 6 points oscillated, no figures"
end
.endc
.end
