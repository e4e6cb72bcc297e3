long_wake: frequency and slow bias nodes from READY to 2.5 us after enable
* ------------------------------------------------------------------------------
* long_wake.sp: frequency drift and slow bias nodes after READY
* ------------------------------------------------------------------------------
* The wake bench's circuit and stimulus with EN held high: EN rises at 50 ns
* and the run ends 2.51 us later. The frequency is read over 40 periods (about
* 16 ns) from READY, from each quarter microsecond after EN from 0.5 us and
* from 2.483 us, the window that ends near 2.5 us. Beside it, each window's mean of the slow
* bias nodes (the NMOS gate bias VBF and gate GN1, the varactor gates VG1 and
* VG2, the tail filter CFN and tail gate TG) and of VCTRL, each against its
* source. The settled reference is the wake bench's: a run from the operating
* point with EN high, read over 40 periods after its READY. Not part of the
* sign-off rows: make long-wake.

.include $ROOT/benches/whole_rig.inc

* ---- supplies ----
VDD    VDD    0  {vdd}
VBENCH VBENCH 0  {vdd}

* ---- enable ----
VENSRC ENSRC 0  pwl(0 0 50n 0 50.1n {vdd})

* ---- start-up kick, reference run only ----
IKICK  TANKN TANKP  pulse(0 0 0.1n 20p 20p 0.18n 1)

* ---- hold-off nodes at the start, as the wake bench's ----
.ic v(xdut.xdet.rls)={vdd} v(xdut.xcore.xb.tmr)={vdd-0.2}

.control
set num_threads=1
* reltol 1e-3, as the wake bench: every window, and the reference, read about
* 0.2 % low by the same step error, so the drift between them stands; the 40 ps
* limit acts only before the tank starts
option method=gear reltol=1e-3
save v(VDD) v(EN) v(READY) v(OUTP) v(OUTN) v(VCTRL) v(VTUNE)
save v(xdut.xcore.xb.vbf) v(xdut.xcore.xb.vbn) v(xdut.xcore.gn1) v(xdut.xcore.vg1) v(xdut.xcore.vg2)
save v(xdut.xcore.xb.vb) v(xdut.xcore.xb.cfn) v(xdut.xcore.tg) v(xdut.nbias)
tran 20p 2.56u 0 40p

let vd   = v(outp) - v(outn)
let vg   = (v(xdut.xcore.vg1) + v(xdut.xcore.vg2)) / 2
let dvbf = v(xdut.xcore.xb.vbf) - v(xdut.xcore.xb.vbn)
let dgn  = v(xdut.xcore.gn1) - v(xdut.xcore.xb.vbn)
let dvg  = vg - v(xdut.xcore.xb.vb)
let dcf  = v(xdut.xcore.xb.cfn) - v(xdut.nbias)
let dtg  = v(xdut.xcore.tg) - v(xdut.nbias)
let dvc  = v(vctrl) - v(vtune)
meas tran vsup avg v(vdd) from=0 to=10n
set vsup_ref = $&vsup
let half = vsup / 2

* edges: a measure that finds no event keeps -1
let t_en_up  = -1
let t_rdy_up = -1
meas tran t_en_up  when v(en)=half    rise=1
meas tran t_rdy_up when v(ready)=half rise=1

set windows = 0
let f_win = vector(10) * 0
let t_win = vector(10) * 0
if t_rdy_up > 0
  * window starts: READY, every quarter microsecond after EN from 0.5 to
  * 2.25 us, and 2.483 us
  let starts = vector(10)
  let starts[0] = t_rdy_up
  let j = 1
  while j < 9
    let starts[j] = t_en_up + (j + 1) * 0.25e-6
    let j = j + 1
  end
  let starts[9] = t_en_up + 2.483e-6
  let k = 0
  while k < 10
    let t0  = starts[k]
    let z1  = -1
    let z41 = -1
    meas tran z1  when vd=0 rise=1  from=t0
    meas tran z41 when vd=0 rise=41 from=t0
    if z41 > 0
      meas tran m_vbf avg dvbf from=z1 to=z41
      meas tran m_gn  avg dgn  from=z1 to=z41
      meas tran m_vg  avg dvg  from=z1 to=z41
      meas tran m_cf  avg dcf  from=z1 to=z41
      meas tran m_tg  avg dtg  from=z1 to=z41
      meas tran m_vc  avg dvc  from=z1 to=z41
      let f_now = 40 / (z41 - z1) * 1e-9
      let t_us  = (t0 - t_en_up) * 1e6
      let mv_vbf = m_vbf * 1e3
      let mv_gn  = m_gn * 1e3
      let mv_vg  = m_vg * 1e3
      let mv_cf  = m_cf * 1e3
      let mv_tg  = m_tg * 1e3
      let mv_vc  = m_vc * 1e3
      echo "window from_us=$&t_us f_ghz=$&f_now vbf_mv=$&mv_vbf gn1_mv=$&mv_gn vg_mv=$&mv_vg cfn_mv=$&mv_cf tg_mv=$&mv_tg vctrl_mv=$&mv_vc"
      let f_win[k] = f_now
      let t_win[k] = t_us
      let windows_now = $windows + 1
      set windows = $&windows_now
    end
    let k = k + 1
  end
  let t_ready_ns = (t_rdy_up - t_en_up) * 1e9
  echo "t_ready_ns = $&t_ready_ns"
else
  echo "long_wake: READY never rose, no figures"
end

* ---- settled reference: EN high from the operating point ----
* The first run's vectors stay in its plot, tran1.
alter @VENSRC[pwl] = [ 0 $vsup_ref 1e-6 $vsup_ref ]
alter @IKICK[pulse] = [ 0 50u 0.1n 20p 20p 0.18n 1 ]
tran 20p 300n 0 40p
let vd = v(outp) - v(outn)
let half = $vsup_ref / 2
let t_ref_up = -1
let q1  = -1
let q41 = -1
meas tran t_ref_up when v(ready)=half rise=1
if t_ref_up > 0
  meas tran q1  when vd=0 rise=1  from=t_ref_up
  meas tran q41 when vd=0 rise=41 from=t_ref_up
end
if q41 > 0
  if $windows = 10
    let f_settled_ghz = 40 / (q41 - q1) * 1e-9
    echo "f_settled_ghz = $&f_settled_ghz"
    let f_win = tran1.f_win
    let t_win = tran1.t_win
    let err_mhz = (f_win - f_settled_ghz) * 1e3
    let err_max_mhz = vecmax(abs(err_mhz))
    echo "f_err_max_mhz = $&err_max_mhz"
    * slope from the window at 1.5 us (READY + 1 us or later at every corner,
    * READY being under 0.5 us) to the last one
    let slope_mhz_per_us = (f_win[9] - f_win[5]) * 1e3 / (t_win[9] - t_win[5])
    let slope_abs = abs(slope_mhz_per_us)
    echo "slope_late_mhz_per_us = $&slope_abs"
    let f_ready_ghz = f_win[0]
    let f_end_ghz   = f_win[9]
    let drift_mhz   = (f_end_ghz - f_ready_ghz) * 1e3
    echo "f_ready_ghz = $&f_ready_ghz"
    echo "f_end_ghz = $&f_end_ghz"
    echo "drift_mhz = $&drift_mhz"
  else
    echo "long_wake: a window held fewer than 41 periods, no figures"
  end
else
  echo "long_wake: the reference run gave no 41 periods after READY, no figures"
end
.endc
.end
