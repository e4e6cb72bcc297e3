long_wake: frequency from READY to 5 us after enable
* ------------------------------------------------------------------------------
* long_wake.sp: frequency drift from READY to 5 us
* ------------------------------------------------------------------------------
* The wake bench's circuit and stimulus with EN held high: EN rises at 50 ns
* and the run ends 5.01 us later. The frequency is read over 40 periods (about
* 16 ns) from READY, from 500 ns as the wake bench reads it, from each whole
* microsecond after EN, and from 4.983 us, the window that ends near 5 us;
* the varactor gates' mean is read over the same windows. Not part of the
* sign-off rows: make long-wake.

.include $ROOT/benches/whole_rig.inc

* ---- supplies ----
VDD    VDD    0  {vdd}
VBENCH VBENCH 0  {vdd}

* ---- enable ----
VENSRC ENSRC 0  pwl(0 0 50n 0 50.1n {vdd})

.control
set num_threads=1
* 20 ps steps, as the enpulse and ramp benches: every window reads low by the
* same step error, so the drift between them stands
option method=gear reltol=1e-4
save v(VDD) v(EN) v(READY) v(OUTP) v(OUTN) v(xdut.xcore.vg1) v(xdut.xcore.vg2)
tran 20p 5.06u 0 20p

let vd   = v(outp) - v(outn)
let vg   = (v(xdut.xcore.vg1) + v(xdut.xcore.vg2)) / 2
meas tran vsup avg v(vdd) from=0 to=10n
let half = vsup / 2

* edges: a measure that finds no event keeps -1
let t_en_up  = -1
let t_rdy_up = -1
meas tran t_en_up  when v(en)=half    rise=1
meas tran t_rdy_up when v(ready)=half rise=1

if t_rdy_up > 0
  * window starts: READY, 500 ns, 1 to 4 us after EN, and 4.983 us
  let starts = vector(7)
  let starts[0] = t_rdy_up
  let starts[1] = 500e-9
  let starts[2] = t_en_up + 1e-6
  let starts[3] = t_en_up + 2e-6
  let starts[4] = t_en_up + 3e-6
  let starts[5] = t_en_up + 4e-6
  let starts[6] = t_en_up + 4.983e-6
  let freq = vector(7) * 0
  let gate = vector(7) * 0
  let found = 0
  let k = 0
  while k < 7
    let t0  = starts[k]
    let z1  = -1
    let z41 = -1
    meas tran z1  when vd=0 rise=1  from=t0
    meas tran z41 when vd=0 rise=41 from=t0
    if z41 > 0
      meas tran vg_mean avg vg from=z1 to=z41
      let freq[k] = 40 / (z41 - z1) * 1e-9
      let gate[k] = vg_mean
      let found = found + 1
      let t_us = (t0 - t_en_up) * 1e6
      let f_now = freq[k]
      echo "window from_us=$&t_us f_ghz=$&f_now varactor_gate_v=$&vg_mean"
    end
    let k = k + 1
  end
  if found = 7
    let t_ready_ns   = (t_rdy_up - t_en_up) * 1e9
    let f_ready_ghz  = freq[0]
    let f_500ns_ghz  = freq[1]
    let f_1us_ghz    = freq[2]
    let f_2us_ghz    = freq[3]
    let f_5us_ghz    = freq[6]
    let drift_mhz    = (f_5us_ghz - f_ready_ghz) * 1e3
    let vg_ready_v   = gate[0]
    let vg_5us_v     = gate[6]
    echo "t_ready_ns = $&t_ready_ns"
    echo "f_ready_ghz = $&f_ready_ghz"
    echo "f_500ns_ghz = $&f_500ns_ghz"
    echo "f_1us_ghz = $&f_1us_ghz"
    echo "f_2us_ghz = $&f_2us_ghz"
    echo "f_5us_ghz = $&f_5us_ghz"
    echo "drift_mhz = $&drift_mhz"
    echo "vg_ready_v = $&vg_ready_v"
    echo "vg_5us_v = $&vg_5us_v"
  else
    echo "long_wake: a window held fewer than 41 periods, no figures"
  end
else
  echo "long_wake: READY never rose, no figures"
end
.endc
.end
