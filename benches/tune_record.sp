tune_record: one tune point read early and late
* ------------------------------------------------------------------------------
* tune_record.sp: tune reading against a long record
* ------------------------------------------------------------------------------
* The tune bench's stimulus at VCTRL 0.6 V, run for 400 ns. The frequency read
* from 44 to 52 ns, as the tune bench reads it, is compared with the one read
* from 380 to 388 ns. Not part of the sign-off rows: make tune-record.

.include $ROOT/spice/fixtures.spice
.include $ROOT/spice/vco_osc.spice

.include $ROOT/benches/tune_rig.inc

.control
set num_threads=1
save v(tankp) v(tankn) v(pre) v(pre_b)
tran 4p 400n 0 4p
let vd = v(tankp) - v(tankn)
meas tran early trig vd val=0 td=44n rise=1 targ vd val=0 td=44n rise=16
meas tran late  trig vd val=0 td=380n rise=1 targ vd val=0 td=380n rise=16
* precharge released by the logic: PRE falls below PRE_B once, before the reading
let pre_d = v(pre) - v(pre_b)
let t_pre = 0
meas tran t_pre when pre_d=0 fall=1
let pre_fall_ns = t_pre * 1e9
let pre_ok = (t_pre gt 40e-9) * (t_pre lt 44e-9)
if pre_ok = 0
  echo "tune_record: PRE not released through the logic between 40 and 44 ns (pre_fall_ns=$&pre_fall_ns), no figures"
else
  let f_early_ghz = 15 / early / 1e9
  let f_late_ghz = 15 / late / 1e9
  let settle_error_mhz = (f_early_ghz - f_late_ghz) * 1e3
  echo "f_early_ghz = $&f_early_ghz"
  echo "f_late_ghz = $&f_late_ghz"
  echo "settle_error_mhz = $&settle_error_mhz"
end
.endc
.end
