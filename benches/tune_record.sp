tune_record: one tune point read early, late and after a long hold
* ------------------------------------------------------------------------------
* tune_record.sp: tune reading against a long record and a long hold
* ------------------------------------------------------------------------------
* Two transients of the tune rig at VCTRL 0.6 V (tune_run.inc). The first runs
* the tune bench's stimulus for 400 ns: its frequency over the 10 periods from
* 38 ns, as the tune bench reads it, against the 10 periods from 380 ns
* (settle_error_mhz). The second holds PRE until AMP_OK rises at 150 ns, so the
* varactor and NMOS gates settle on the running swing before the release, and
* reads the 10 periods from 154 ns (hold_error_mhz: the tune reading less
* this one). Not part of the sign-off rows: make tune-record.

.include $ROOT/spice/fixtures.spice
.include $ROOT/spice/vco_osc.spice

.include $ROOT/benches/tune_rig.inc

.control
set num_threads=1
save v(tankp) v(tankn) v(pre) v(pre_b) v(amp_ok) v(vbench)
set found = 0

* ---- the tune bench's stimulus, 400 ns ----
set tune_stop = 400n
.include $ROOT/benches/tune_run.inc
* AMP_OK at 34 ns, and the reading after the release
let pre_ok = pre_ok * (t_amp gt 33e-9) * (t_pre lt 38e-9)
let early = 0
let late = 0
meas tran early trig vd val=0 td=38n rise=1 targ vd val=0 td=38n rise=11
meas tran late  trig vd val=0 td=380n rise=1 targ vd val=0 td=380n rise=11
if pre_ok = 0
  echo "tune_record: PRE not released through the logic within 4 ns of AMP_OK at 34 ns (pre_fall_ns=$&pre_fall_ns)"
else
  if early > 0
    if late > 0
      * kept as kHz above 2 GHz, since a variable holds six digits
      let early_khz = (10 / early - 2e9) / 1e3
      let late_khz = (10 / late - 2e9) / 1e3
      set early_khz = $&early_khz
      set late_khz = $&late_khz
      let found_now = $found + 1
      set found = $&found_now
    end
  end
end
destroy all

* ---- PRE held to 150 ns ----
alter @VAMP[pwl] = [ 0 0 150n 0 150.05n 1 ]
set tune_stop = 159n
.include $ROOT/benches/tune_run.inc
* AMP_OK at 150 ns, and the reading after the release
let pre_ok = pre_ok * (t_amp gt 149e-9) * (t_pre lt 154e-9)
let held = 0
meas tran held trig vd val=0 td=154n rise=1 targ vd val=0 td=154n rise=11
if pre_ok = 0
  echo "tune_record: PRE not released through the logic within 4 ns of AMP_OK at 150 ns (pre_fall_ns=$&pre_fall_ns)"
else
  if held > 0
    let held_khz = (10 / held - 2e9) / 1e3
    set held_khz = $&held_khz
    let found_now = $found + 1
    set found = $&found_now
  end
end
destroy all

if $found = 2
  let f_early_ghz = 2 + $early_khz / 1e6
  let f_late_ghz = 2 + $late_khz / 1e6
  let f_held_ghz = 2 + $held_khz / 1e6
  let settle_error_mhz = ($early_khz - $late_khz) / 1e3
  let hold_error_mhz = ($early_khz - $held_khz) / 1e3
  echo "f_early_ghz = $&f_early_ghz"
  echo "f_late_ghz = $&f_late_ghz"
  echo "f_held_ghz = $&f_held_ghz"
  echo "settle_error_mhz = $&settle_error_mhz"
  echo "hold_error_mhz = $&hold_error_mhz"
else
  echo "tune_record: only $found of 2 runs gave a reading, no figures"
end
.endc
.end
