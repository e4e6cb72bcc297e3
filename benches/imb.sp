imb: tank amplitude imbalance under mismatch
* ------------------------------------------------------------------------------
* imb.sp: difference of the two tank amplitudes, mismatch samples
* ------------------------------------------------------------------------------
* One transient from the operating point at VCTRL 0.6 V on the tune rig, read
* after the wake logic releases PRE, as in the tune bench. Each sample's
* mismatch comes with its seed.

.include $ROOT/spice/fixtures.spice
.include $ROOT/spice/vco_osc.spice

.include $ROOT/benches/tune_rig.inc

.control
set num_threads=1
save v(tankp) v(tankn) v(pre) v(pre_b)
tran 4p 52n 0 4p
let vp_max = 0
let vp_min = 0
let vn_max = 0
let vn_min = 0
let periods15 = 0
let t_pre = 0
meas tran vp_max max v(tankp) from=44n to=52n
meas tran vp_min min v(tankp) from=44n to=52n
meas tran vn_max max v(tankn) from=44n to=52n
meas tran vn_min min v(tankn) from=44n to=52n
let vd = v(tankp) - v(tankn)
meas tran periods15 trig vd val=0 td=44n rise=1 targ vd val=0 td=44n rise=16
* precharge released by the logic: PRE falls below PRE_B once, before the reading
let pre_d = v(pre) - v(pre_b)
meas tran t_pre when pre_d=0 fall=1
let pre_fall_ns = t_pre * 1e9
let pre_ok = (t_pre gt 40e-9) * (t_pre lt 44e-9)
let amp_p = (vp_max - vp_min) / 2
let amp_n = (vn_max - vn_min) / 2
if pre_ok = 0
  echo "imb: PRE not released through the logic between 40 and 44 ns (pre_fall_ns=$&pre_fall_ns), no figure"
else
  if periods15 > 0
    if amp_p > 0.05
      let imbalance_pct = abs(amp_p - amp_n) / ((amp_p + amp_n) / 2) * 100
      echo "point amp_p_mv=$&amp_p amp_n_mv=$&amp_n pre_fall_ns=$&pre_fall_ns"
      echo "imbalance_pct = $&imbalance_pct"
    else
      echo "imb: tank amplitude below 50 mV, no figure"
    end
  else
    echo "imb: no oscillation measured, no figure"
  end
end
.endc
.end
