wake: whole circuit from power-down, enable up and down
* ------------------------------------------------------------------------------
* wake.sp: whole circuit from power-down, enable up and down
* ------------------------------------------------------------------------------
* EN rises at 50 ns and falls at 560 ns, 210 ns after READY at the slowest
* corner; the run ends 10 ns later, once READY has fallen. The steady state is
* read from 500 to 560 ns: from there to 1000 ns the frequency moves by up to
* 4 MHz. The tank, divider, loop filter and READY load are the bench fixtures;
* the IP runs alone on VDD. The divider's first latch output is read over the
* same span as the tank, 20 of its periods against 40 of the tank's, and only
* when it swings: a latch that does not divide sits balanced, and its few
* millivolts of feedthrough cross zero at no useful rate.
*
* A second run starts from the operating point with EN high, so every slow node
* sits at its source, as the tune rig does, and kicks the tank; VCTRL's source
* is set to the control voltage found at READY, so that the loop filter's own
* recovery from the varactors' charge is not counted as the oscillator's. Its
* hold-off nodes start high, so the precharge stays closed, as in a wake, until
* the amplitude and the gates have settled. Its frequency over the 20 periods
* after READY is the settled reference of f_err_at_ready_mhz. Each slow bias
* node at READY (the NMOS pair's gate bias VBF, the tail filter CFN and the
* varactor gates) is read against its source's level in that run (VBN, NBIAS
* and VB); weighted by the frequency's sensitivity to each, they give
* f_drift_est_mhz, the drift still to come once the nodes settle through their
* filters. The leakage drops across the filter resistors are not in it: the
* bias_dc record gives them.

.include $ROOT/benches/whole_rig.inc

* ---- supplies ----
VDD    VDD    0  {vdd}
VBENCH VBENCH 0  {vdd}

* ---- enable ----
VENSRC ENSRC 0  pwl(0 0 50n 0 50.1n {vdd} 560n {vdd} 560.1n 0)

* ---- start-up kick, reference run only: 10 fC into the tank ----
IKICK  TANKN TANKP  pulse(0 0 0.1n 20p 20p 0.18n 1)

* ---- hold-off nodes at the start ----
* The detector's release node where it sits in power-down anyway; in the
* reference run it holds AMP_OK off as in a wake. The bias flag's hold-off
* node a fifth of the way down its ramp, so the reference run keeps the slow
* precharge closed about 150 ns after AMP_OK, four of its time constants; in
* the wake run it is back at VDD long before EN rises.
.ic v(xdut.xdet.rls)={vdd} v(xdut.xcore.xb.tmr)={vdd-0.2}

.control
set num_threads=1
* 10 ps steps read the frequency about 0.4% below 4 ps steps (10 MHz at typ);
* reltol 1e-3 would read it 0.3% lower again, so it stays at 1e-4
option method=gear reltol=1e-4
save v(VDD) v(EN) v(READY) v(OUTP) v(OUTN) i(VDD) v(xdiv.q1) v(xdiv.q1b) v(xdut.pre)
save v(xdut.xcore.xb.vbf) v(xdut.xcore.xb.vbn) v(xdut.xcore.xb.cfn) v(xdut.nbias)
save v(xdut.xcore.vg1) v(xdut.xcore.vg2) v(xdut.xcore.xb.vb) v(VCTRL)
tran 10p 570n 0 10p

let vd   = v(outp) - v(outn)
let vdiv = v(xdiv.q1) - v(xdiv.q1b)
meas tran vsup avg v(vdd) from=0 to=10n
let half = vsup / 2
set vsup_ref = $&vsup

* edges: a measure that finds no event keeps -1
let t_en_up    = -1
let t_rdy_up   = -1
let t_en_down  = -1
let t_rdy_down = -1
let t_z1       = -1
let t_z41      = -1
let t_d1       = -1
let t_d21      = -1
meas tran t_en_up    when v(en)=half    rise=1
meas tran t_rdy_up   when v(ready)=half rise=1
meas tran t_en_down  when v(en)=half    fall=1
meas tran t_rdy_down when v(ready)=half fall=1

* steady state, 500 to 560 ns
meas tran t_z1   when vd=0   rise=1  from=500n
meas tran t_z41  when vd=0   rise=41 from=500n
meas tran t_d1   when vdiv=0 rise=1  from=500n
meas tran t_d21  when vdiv=0 rise=21 from=500n
meas tran vd_max max vd from=500n to=559n
meas tran vd_min min vd from=500n to=559n
meas tran vdiv_max max vdiv from=500n to=559n
meas tran vdiv_min min vdiv from=500n to=559n
let p_vdd = -v(vdd) * i(VDD)
meas tran p_avg  avg p_vdd from=500n to=559n
let amp_mv = (vd_max - vd_min) / 2 * 1e3
let div_amp_mv = (vdiv_max - vdiv_min) / 2 * 1e3
let p_mw   = p_avg * 1e3

if t_rdy_up > 0
  if t_en_up > 0
    let t_ready_ns = (t_rdy_up - t_en_up) * 1e9
    echo "t_ready_ns = $&t_ready_ns"
  end
  * amplitude over the last period before ready rises
  let t_a = t_rdy_up - 0.41n
  meas tran vd_max_up max vd from=t_a to=t_rdy_up
  meas tran vd_min_up min vd from=t_a to=t_rdy_up
  let amp_at_ready_mv = (vd_max_up - vd_min_up) / 2 * 1e3
  echo "amp_at_ready_mv = $&amp_at_ready_mv"
else
  echo "wake: READY never rose, no ready figures"
end
if t_rdy_down > 0
  * amplitude over the last period before ready falls
  let t_b = t_rdy_down - 0.41n
  meas tran vd_max_dn max vd from=t_b to=t_rdy_down
  meas tran vd_min_dn min vd from=t_b to=t_rdy_down
  let amp_at_release_mv = (vd_max_dn - vd_min_dn) / 2 * 1e3
  echo "amp_at_release_mv = $&amp_at_release_mv"
else
  echo "wake: READY never fell, no release figure"
end
if t_z41 > 0
  let f_ghz = 40 / (t_z41 - t_z1) * 1e-9
  echo "f_ghz = $&f_ghz"
else
  echo "wake: fewer than 41 periods from 500 ns, no frequency"
end
echo "amp_mv = $&amp_mv"
echo "p_mw = $&p_mw"
if t_rdy_up > 0
  if t_z41 > 0
    * frequency in the first 20 periods after ready
    let t_r1  = -1
    let t_r21 = -1
    meas tran t_r1   when vd=0 rise=2  from=t_rdy_up
    meas tran t_r21  when vd=0 rise=22 from=t_rdy_up
    if t_r21 > 0
      let f_ready_ghz = 20 / (t_r21 - t_r1) * 1e-9
      let f_ready_steady_mhz = (f_ready_ghz - f_ghz) * 1e3
      echo "f_ready_ghz = $&f_ready_ghz"
      echo "f_ready_steady_mhz = $&f_ready_steady_mhz"
    end
  end
end

* ---- slow nodes and control at READY ----
* Means over the 20 periods after READY, held for the reference run below
set f_ready = -1
if t_rdy_up > 0
  if t_z41 > 0
    if t_r21 > 0
      let vg = (v(xdut.xcore.vg1) + v(xdut.xcore.vg2)) / 2
      meas tran vbf_mean   avg v(xdut.xcore.xb.vbf) from=t_r1 to=t_r21
      meas tran cfn_mean   avg v(xdut.xcore.xb.cfn) from=t_r1 to=t_r21
      meas tran vg_mean    avg vg                   from=t_r1 to=t_r21
      meas tran vctrl_mean avg v(vctrl)             from=t_r1 to=t_r21
      set vbf_ready   = $&vbf_mean
      set cfn_ready   = $&cfn_mean
      set vg_ready    = $&vg_mean
      set vctrl_ready = $&vctrl_mean
      let f_ready_now = 20 / (t_r21 - t_r1) * 1e-9
      set f_ready = $&f_ready_now
      let vctrl_ready_mv = (vctrl_mean - 0.6) * 1e3
      echo "vctrl_ready_offset_mv = $&vctrl_ready_mv"
    end
  end
end

* divider output, half the tank's frequency when it divides; it swings 0.43 to
* 0.56 V peak differential at every corner, so below 100 mV it is not dividing
echo "div_amp_mv = $&div_amp_mv"
if div_amp_mv < 100
  echo "wake: divider output below 100 mV peak, not dividing, no divider figure"
else
  if t_d21 > 0
    let f_div_ghz = 20 / (t_d21 - t_d1) * 1e-9
    echo "f_div_ghz = $&f_div_ghz"
  else
    echo "wake: divider output below 21 periods from 500 ns, no divider figure"
  end
end

* ---- waveform for the datasheet's wake plot (make plots) ----
* on the 10 ps grid, a third of the simulator's own points
linearize v(en) v(ready) vd v(xdut.pre)
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt v(en) v(ready) vd v(xdut.pre)

* ---- settled reference: EN high from the operating point ----
* At the control voltage found at READY, so the loop filter's own recovery
* from the varactors' charge is not counted as drift
destroy all
alter @VENSRC[pwl] = [ 0 $vsup_ref 1e-6 $vsup_ref ]
alter @IKICK[pulse] = [ 0 50u 0.1n 20p 20p 0.18n 1 ]
if $f_ready > 0
  alter VTUNE dc = $vctrl_ready
end
tran 10p 300n 0 10p
let vd = v(outp) - v(outn)
let half = $vsup_ref / 2
let t_ref_up = -1
let t_q1     = -1
let t_q21    = -1
meas tran t_ref_up when v(ready)=half rise=1
if t_ref_up > 0
  meas tran t_q1  when vd=0 rise=2  from=t_ref_up
  meas tran t_q21 when vd=0 rise=22 from=t_ref_up
end
if t_q21 > 0
  let f_settled_ghz = 20 / (t_q21 - t_q1) * 1e-9
  echo "f_settled_ghz = $&f_settled_ghz"
  if $f_ready > 0
    let f_err_at_ready_mhz = ($f_ready - f_settled_ghz) * 1e3
    echo "f_err_at_ready_mhz = $&f_err_at_ready_mhz"

    * Each slow node at READY against its source's settled level. Weights in
    * GHz/V (so MHz/mV): the pn bench's slow-node gains at typ, VBF -0.12 and
    * the tail gate -1.1; the varactor gates carry the local tuning gain, at
    * most 0.6 near VCTRL 0.6 V, since the varactor sees VG less VCTRL. The
    * sum of magnitudes bounds the drift whatever the signs.
    meas tran vbn_ref avg v(xdut.xcore.xb.vbn) from=t_q1 to=t_q21
    meas tran nb_ref  avg v(xdut.nbias)        from=t_q1 to=t_q21
    meas tran vb_ref  avg v(xdut.xcore.xb.vb)  from=t_q1 to=t_q21
    let d_vbf_mv = ($vbf_ready - vbn_ref) * 1e3
    let d_tg_mv  = ($cfn_ready - nb_ref) * 1e3
    let d_vg_mv  = ($vg_ready - vb_ref) * 1e3
    let f_drift_est_mhz = 0.12 * abs(d_vbf_mv) + 1.1 * abs(d_tg_mv) + 0.6 * abs(d_vg_mv)
    echo "d_vbf_mv = $&d_vbf_mv"
    echo "d_tg_mv = $&d_tg_mv"
    echo "d_vg_mv = $&d_vg_mv"
    echo "f_drift_est_mhz = $&f_drift_est_mhz"
  end
else
  echo "wake: the reference run gave no 21 periods after READY, no settled frequency"
end
.endc
.end
