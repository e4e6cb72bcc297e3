bias_dc: slow bias nodes, precharged against running
* ------------------------------------------------------------------------------
* bias_dc.sp: slow bias nodes, precharged against running levels
* ------------------------------------------------------------------------------
* Core, bias and buffer with the IP's own wake logic, EN high, at two operating
* points: the detector's verdict low (PRE high, every slow node bypassed to its
* source) and high (PRE low, each node behind its filter resistor). Their
* difference is the DC step that a node takes after release: the tail gates'
* leakage through RF, the NMOS gates' through RVF and the varactor gates'
* through RB. Oscillation is not in it (an operating point has none). Not part
* of the sign-off rows: make bias-record.

.include $ROOT/spice/fixtures.spice
.include $ROOT/spice/vco_osc.spice

* ---- supplies and reference ----
VDD     vdd     0  {vdd}
VBENCH  vbench  0  {vdd}
xiref   iref    vbench  iref_src

* ---- control through the wake logic ----
* AMP_OK stands for the detector, which is not in this bench.
VENIN   en_in   0  {vdd}
VOKIN   ok_in   0  0
xen     en_in   en      vbench 0 en_drv
xok     ok_in   amp_ok  vbench 0 en_drv
xctl    vdd 0 en amp_ok bias_ok ready pre pre_b bias_en bias_en_b det_en det_en_b wake_ctrl

* ---- control voltage through the loop filter ----
VCTL    vsrc    0  0.6
xlf     vctrl   vsrc  loop_filter

* ---- core, tank inductor and buffer ----
xcore   vdd 0 tankp tankn vctrl iref nbias bias_en bias_en_b pre pre_b bias_ok amp_ok vco_osc
xtank   tankp tankn tank_l
xbuf    vdd 0 tankp tankn outp outn nbias bias_en bias_en_b vco_buf

.control
set num_threads=1

set found = 0
foreach control_v 0.6 1.1
  alter VCTL dc = $control_v

  * precharged: PRE high
  alter VOKIN dc = 0
  op
  set vsup  = $&v(vdd)
  set pre_a = $&v(pre)
  set vbf_a = $&v(xcore.xb.vbf)
  set tg_a  = $&v(xcore.tg)
  let vg_mean = (v(xcore.vg1) + v(xcore.vg2)) / 2
  set vg_a  = $&vg_mean
  destroy all

  * running: PRE low once BIAS_OK is high
  alter VOKIN dc = $vsup
  op
  let vg_mean = (v(xcore.vg1) + v(xcore.vg2)) / 2
  echo "levels vctrl=$control_v pre=$&v(pre) bias_ok=$&v(bias_ok) amp_ok=$&v(amp_ok) vbf=$&v(xcore.xb.vbf) vbn=$&v(xcore.xb.vbn)"
  let d_vbf_mv = (v(xcore.xb.vbf) - $vbf_a) * 1e3
  let d_tg_mv  = (v(xcore.tg) - $tg_a) * 1e3
  let d_vg_mv  = (vg_mean - $vg_a) * 1e3

  * frequency weights, as the wake bench's (GHz/V, so MHz/mV)
  let f_step_mhz = 0.12 * abs(d_vbf_mv) + 1.1 * abs(d_tg_mv) + 0.6 * abs(d_vg_mv)

  * both points must be what they claim: a failed operating point is no figure
  let bad = ($pre_a lt 0.9 * $vsup) + (v(pre) gt 0.1 * $vsup) + (v(bias_ok) lt 0.9 * $vsup) + (v(nbias) lt 0.3)
  if bad > 0
    echo "bias_dc: vctrl=$control_v operating points not as set, no figures"
  else
    echo "point vctrl=$control_v d_vbf_mv=$&d_vbf_mv d_tg_mv=$&d_tg_mv d_vg_mv=$&d_vg_mv f_step_mhz=$&f_step_mhz"
    let found_now = $found + 1
    set found = $&found_now
    if $control_v = 0.6
      echo "d_vbf_mv = $&d_vbf_mv"
      echo "d_tg_mv = $&d_tg_mv"
      echo "d_vg_mv = $&d_vg_mv"
      echo "f_step_mhz = $&f_step_mhz"
    else
      echo "d_vg_top_mv = $&d_vg_mv"
      echo "f_step_top_mhz = $&f_step_mhz"
    end
  end
  destroy all
end
if $found < 2
  echo "bias_dc: only $found of 2 points, no record"
end
.endc
.end
