wake: whole circuit from power-down, enable up and down
* ------------------------------------------------------------------------------
* wake.sp: whole circuit from power-down, enable up and down
* ------------------------------------------------------------------------------
* EN rises at 50 ns, once the hold-off nodes that the reference run starts part
* way down are back at VDD. The run stops once READY has risen, places EN's fall
* 24 ns later and resumes until READY has fallen, so the run is as long as the
* wake at each corner and no longer. The running state is read over the 40
* periods that start two periods after READY (about 16 ns): frequency, buffered
* amplitude, supply power and, from its first latch, the divider's output over
* 20 of its periods. The divider is read only when it swings: a latch that does
* not divide sits balanced, and its few millivolts of feedthrough cross zero at
* no useful rate. The tank, divider, loop filter and READY load are the bench
* fixtures; the IP runs alone on VDD.
*
* A second run starts from the operating point with EN high, so every slow node
* sits at its source, as the tune rig does, and kicks the tank; VCTRL's source
* is set to the control voltage found at READY, so that the loop filter's own
* recovery from the varactors' charge is not counted as the oscillator's. Its
* hold-off nodes start part way down, so the precharge stays closed, as in a
* wake, until the amplitude and the gates have settled, and is released in the
* wake's two steps; the run ends 11 ns after its READY. Its frequency over the
* 20 periods after READY is the settled reference of f_err_at_ready_mhz. Each
* slow bias node at READY (the NMOS pair's gate bias VBF, the tail filter CFN and the
* varactor gates) is read against its source's level in that run (VBN, NBIAS
* and VB); weighted by the frequency's sensitivity to each, they give
* f_drift_est_mhz, the drift still to come once the nodes settle through their
* filters. The leakage drops across the filter resistors are not in it: the
* bias_dc record gives them.

.include $ROOT/benches/whole_rig.inc

* ---- supplies ----
VDD    VDD    0  {vdd}
VBENCH VBENCH 0  {vdd}
.csparam vsup = {vdd}

* ---- enable: its fall is placed once READY has risen ----
VENSRC ENSRC 0  pwl(0 0 50n 0 50.1n {vdd} 2u {vdd})

* ---- start-up kick, reference run only: 10 fC into the tank ----
IKICK  TANKN TANKP  pulse(0 0 0.1n 20p 20p 0.18n 1)

* ---- hold-off nodes at the start ----
* In the reference run the detector's release node starts 0.2 V above its
* trip, so AMP_OK is held off about 15 ns while the tank starts and the fast
* precharge path follows its common-mode step, and the bias flag's hold-off node
* 0.32 V above its trip, so the slow path stays closed about 140 ns after
* that, four of its time constants, as in a wake. In the wake run both nodes
* are back at VDD before EN rises; with EN at 10 ns READY came 20 ns early.
.ic v(xdut.xdet.rls)={vdd/2+0.2} v(xdut.xcore.xb.tmr)={vdd/2+0.32}

.control
set num_threads=1
* reltol 1e-3 reads the frequency 0.2 % (about 5 MHz) below a 1 ps fixed
* step, against 0.05 % at 1e-4, for half the time points; the reference run
* reads low alike, so f_err_at_ready_mhz keeps its accuracy. While the tank
* runs the truncation error holds the step near 5 ps, so the 40 ps limit acts
* only before it starts (wake bench CPU note).
option method=gear reltol=1e-3
save v(VDD) v(EN) v(READY) v(OUTP) v(OUTN) i(VDD) v(xdiv.q1) v(xdiv.q1b) v(xdut.pre)
save v(xdut.xcore.xb.vbf) v(xdut.xcore.xb.vbn) v(xdut.xcore.xb.cfn) v(xdut.nbias)
save v(xdut.xcore.vg1) v(xdut.xcore.vg2) v(xdut.xcore.xb.vb) v(VCTRL)
let half = vsup / 2
set vsup_s = "$&vsup"
set half_s = "$&half"

* ---- wake: run to READY, then place EN's fall ----
stop when v(ready) > $half_s
tran 10p 1.5u 0 40p
let t_stop = time[length(time) - 1]
if t_stop < 1.49u
  let t_off = t_stop + 24n
  let t_off_end = t_off + 0.1n
  let t_end = t_off + 6n
  set t_off_s = "$&t_off"
  set t_off_end_s = "$&t_off_end"
  set t_end_s = "$&t_end"
  alter @VENSRC[pwl] = [ 0 0 50n 0 50.1n $vsup_s $t_off_s $vsup_s $t_off_end_s 0 1.5u 0 ]
  delete all
  stop when time > $t_end_s
  resume
else
  echo "wake: READY never rose in 1.5 us"
end

let vd   = v(outp) - v(outn)
let vdiv = v(xdiv.q1) - v(xdiv.q1b)

* edges: a measure that finds no event keeps -1
let t_en_up    = -1
let t_rdy_up   = -1
let t_en_down  = -1
let t_rdy_down = -1
meas tran t_en_up    when v(en)=half    rise=1
meas tran t_rdy_up   when v(ready)=half rise=1
meas tran t_en_down  when v(en)=half    fall=1
meas tran t_rdy_down when v(ready)=half fall=1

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

* ---- running state after READY ----
* 40 periods from the second rising crossing after READY, all before EN falls
let t_r1  = -1
let t_r21 = -1
let t_r41 = -1
let t_d1  = -1
let t_d21 = -1
if t_rdy_up > 0
  meas tran t_r1  when vd=0 rise=2  from=t_rdy_up
  meas tran t_r21 when vd=0 rise=22 from=t_rdy_up
  meas tran t_r41 when vd=0 rise=42 from=t_rdy_up
end
if t_r41 > 0
  if t_r41 < t_en_down
    meas tran t_d1  when vdiv=0 rise=1  from=t_r1
    meas tran t_d21 when vdiv=0 rise=21 from=t_r1
    meas tran vd_max max vd from=t_r1 to=t_r41
    meas tran vd_min min vd from=t_r1 to=t_r41
    meas tran vdiv_max max vdiv from=t_r1 to=t_r41
    meas tran vdiv_min min vdiv from=t_r1 to=t_r41
    let p_vdd = -v(vdd) * i(VDD)
    meas tran p_avg avg p_vdd from=t_r1 to=t_r41
    let amp_mv = (vd_max - vd_min) / 2 * 1e3
    let div_amp_mv = (vdiv_max - vdiv_min) / 2 * 1e3
    let p_mw = p_avg * 1e3
    let f_ghz = 40 / (t_r41 - t_r1) * 1e-9
    let f_ready_ghz = 20 / (t_r21 - t_r1) * 1e-9
    echo "f_ghz = $&f_ghz"
    echo "amp_mv = $&amp_mv"
    echo "p_mw = $&p_mw"
    echo "f_ready_ghz = $&f_ready_ghz"

    * divider output, half the tank's frequency when it divides; it swings
    * 0.43 to 0.56 V peak differential at every corner, so below 100 mV it is
    * not dividing
    echo "div_amp_mv = $&div_amp_mv"
    if div_amp_mv < 100
      echo "wake: divider output below 100 mV peak, not dividing, no divider figure"
    else
      if t_d21 > 0
        let f_div_ghz = 20 / (t_d21 - t_d1) * 1e-9
        echo "f_div_ghz = $&f_div_ghz"
      else
        echo "wake: divider output below 21 periods after READY, no divider figure"
      end
    end
  else
    echo "wake: EN fell within 40 periods of READY, no running state"
  end
else
  echo "wake: fewer than 42 periods after READY, no running state"
end

* ---- slow nodes and control at READY ----
* Means over the 20 periods after READY, held for the reference run below
set f_ready = -1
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

* ---- waveform for the datasheet's wake plot (make plots) ----
* the simulator's own points: linearize would pad the stopped run with zeros
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt v(en) v(ready) vd v(xdut.pre)

* ---- settled reference: EN high from the operating point ----
* At the control voltage found at READY, so the loop filter's own recovery
* from the varactors' charge is not counted as drift
destroy all
alter @VENSRC[pwl] = [ 0 $vsup_s 1e-6 $vsup_s ]
alter @IKICK[pulse] = [ 0 50u 0.1n 20p 20p 0.18n 1 ]
if $f_ready > 0
  alter VTUNE dc = $vctrl_ready
end
delete all
stop when v(ready) > $half_s
tran 10p 400n 0 40p
let t_stop = time[length(time) - 1]
if t_stop < 399n
  let t_end = t_stop + 11n
  set t_end_s = "$&t_end"
  delete all
  stop when time > $t_end_s
  resume
end
let vd = v(outp) - v(outn)
let half = $half_s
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
