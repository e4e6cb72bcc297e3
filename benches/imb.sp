imb: tank amplitude imbalance under mismatch
* ------------------------------------------------------------------------------
* imb.sp: difference of the two tank amplitudes, mismatch samples
* ------------------------------------------------------------------------------
* One transient from the operating point at VCTRL 0.6 V on the tune rig, read
* over the 10 periods from 38 ns, after the wake logic releases PRE, as in the
* tune bench (tune_run.inc). Each sample's mismatch comes with its seed.

.include $ROOT/spice/fixtures.spice
.include $ROOT/spice/vco_osc.spice

.include $ROOT/benches/tune_rig.inc

.control
set num_threads=1
save v(tankp) v(tankn) v(pre) v(pre_b) v(amp_ok) v(vbench)
set tune_stop = 43n
.include $ROOT/benches/tune_run.inc
* AMP_OK at 34 ns, and the reading after the release
let pre_ok = pre_ok * (t_amp gt 33e-9) * (t_pre lt 38e-9)
let vp_max = 0
let vp_min = 0
let vn_max = 0
let vn_min = 0
let periods10 = 0
meas tran periods10 trig vd val=0 td=38n rise=1 targ vd val=0 td=38n rise=11
meas tran vp_max max v(tankp) from=38n to=43n
meas tran vp_min min v(tankp) from=38n to=43n
meas tran vn_max max v(tankn) from=38n to=43n
meas tran vn_min min v(tankn) from=38n to=43n
let amp_p = (vp_max - vp_min) / 2
let amp_n = (vn_max - vn_min) / 2
if pre_ok = 0
  echo "imb: PRE not released through the logic within 4 ns of AMP_OK (pre_fall_ns=$&pre_fall_ns), no figure"
else
  if periods10 > 0
    if amp_p > 0.05
      let imbalance_pct = abs(amp_p - amp_n) / ((amp_p + amp_n) / 2) * 100
      let amp_p_mv = amp_p * 1000
      let amp_n_mv = amp_n * 1000
      echo "point amp_p_mv=$&amp_p_mv amp_n_mv=$&amp_n_mv pre_fall_ns=$&pre_fall_ns"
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
