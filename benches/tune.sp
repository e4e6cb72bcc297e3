tune: tuning range and buffered amplitude over VCTRL
* ------------------------------------------------------------------------------
* tune.sp: frequency and amplitude over VCTRL 0.1 to 1.1 V
* ------------------------------------------------------------------------------
* Each VCTRL point is its own transient from its own operating point. The wake
* logic holds PRE high for the first 34 ns so the bypassed bias nodes follow the
* growing swing, then releases it when AMP_OK rises; frequency and amplitude are
* read over the 10 periods from 38 ns. A point counts only when PRE and PRE_B
* swap within 4 ns of AMP_OK (tune_run.inc). The 8 ps trapezoidal step reads
* about 0.11 to 0.13 % low against a 1 ps step, and the 34 ns hold 0.04 to
* 0.23 % high at 0.6 V against a 150 ns hold (tune-point CPU note).

.include $ROOT/spice/fixtures.spice
.include $ROOT/spice/vco_osc.spice

.include $ROOT/benches/tune_rig.inc

.control
set num_threads=1
save v(tankp) v(tankn) v(outp) v(outn) v(pre) v(pre_b) v(amp_ok) v(vbench)
* 10 periods from 38 ns end by 43 ns down to 2.2 GHz
set tune_stop = 43n
set f_lo = 1e3
set f_hi = 0
set amp_min = 1e6
set found = 0
foreach control_v 0.1 0.3 0.5 0.7 0.9 1.1
  alter VCTL dc = $control_v
.include $ROOT/benches/tune_run.inc
  * AMP_OK at 34 ns, and the reading after the release
  let pre_ok = pre_ok * (t_amp gt 33e-9) * (t_pre lt 38e-9)
  let vo = v(outp) - v(outn)
  let periods10 = 0
  let vo_max = 0
  let vo_min = 0
  meas tran periods10 trig vd val=0 td=38n rise=1 targ vd val=0 td=38n rise=11
  meas tran vo_max max vo from=38n to=43n
  meas tran vo_min min vo from=38n to=43n
  if pre_ok = 0
    echo "point vctrl=$control_v: PRE not released through the logic within 4 ns of AMP_OK (pre_fall_ns=$&pre_fall_ns)"
  else
    if periods10 > 0
      let f_ghz = 10 / periods10 / 1e9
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
