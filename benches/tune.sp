tune: tuning range and buffered amplitude over VCTRL
* ------------------------------------------------------------------------------
* tune.sp: frequency and amplitude over VCTRL 0.1 to 1.1 V
* ------------------------------------------------------------------------------
* Each VCTRL point is its own transient from its own operating point. The wake
* logic holds PRE high for the first 40 ns so the bypassed bias nodes follow the
* growing swing, then releases it when AMP_OK rises; frequency and amplitude are
* read from 44 to 52 ns. A point counts only when PRE and PRE_B swap between 40
* and 44 ns. The 4 ps step reads about 0.15% low against a 2 ps step.

.include $ROOT/spice/fixtures.spice
.include $ROOT/spice/vco_osc.spice

.include $ROOT/benches/tune_rig.inc

.control
set num_threads=1
save v(tankp) v(tankn) v(outp) v(outn) v(pre) v(pre_b)
set f_lo = 1e3
set f_hi = 0
set amp_min = 1e6
set found = 0
foreach control_v 0.1 0.3 0.5 0.7 0.9 1.1
  alter VCTL dc = $control_v
  tran 4p 52n 0 4p
  let vd = v(tankp) - v(tankn)
  let vo = v(outp) - v(outn)
  let pre_d = v(pre) - v(pre_b)
  let periods15 = 0
  let t_pre = 0
  let vo_max = 0
  let vo_min = 0
  meas tran periods15 trig vd val=0 td=44n rise=1 targ vd val=0 td=44n rise=16
  meas tran vo_max max vo from=44n to=52n
  meas tran vo_min min vo from=44n to=52n
  * precharge released by the logic: PRE falls below PRE_B once, before the reading
  meas tran t_pre when pre_d=0 fall=1
  let pre_fall_ns = t_pre * 1e9
  let pre_ok = (t_pre gt 40e-9) * (t_pre lt 44e-9)
  if pre_ok = 0
    echo "point vctrl=$control_v: PRE not released through the logic between 40 and 44 ns (pre_fall_ns=$&pre_fall_ns)"
  else
    if periods15 > 0
      let f_ghz = 15 / periods15 / 1e9
      let amp_mv = (vo_max - vo_min) / 2 * 1000
      echo "point vctrl=$control_v f_ghz=$&f_ghz amp_mv=$&amp_mv pre_fall_ns=$&pre_fall_ns"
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
  end
  destroy all
end
if $found = 6
  echo "f_lo_ghz = $f_lo"
  echo "f_hi_ghz = $f_hi"
  echo "amp_min_mv = $amp_min"
else
  echo "tune: only $found of 6 points oscillated with PRE released, no figures"
end
.endc
.end
