* ------------------------------------------------------------------------------
* deadtank.sp: wake with a tank that cannot oscillate
* ------------------------------------------------------------------------------
* A 40 ohm resistor across the tank adds 25 mS of loss, about twice the pairs'
* negative conductance (about 11 mS at typical), so the tank cannot start.
* READY must stay low. Beside the time READY is high, the bench prints the
* comparator's closest approach to its trip once the detector is released:
* the replica hold node less the signal side below RT, which mismatch moves.
*
* The run starts from the power-down operating point and ends 595 ns after EN
* rises: the detector releases 66 to 89 ns and BIAS_OK rises 280 to 477 ns
* after EN over the corners and samples, and the run fails unless both have
* happened at least 50 ns before its end. Nothing oscillates, so the
* truncation error sets the step, held under 100 ps; a 1.3 ns READY pulse
* from a disturbance on the comparator input reads within 0.04 ns of its
* length at a 20 ps step (deadtank-bench-cpu note).

.include $ROOT/benches/whole_rig.inc

* ---- run ----
.param ten   = 5n
.param tstop = 600n
.csparam ten   = {ten}
.csparam tstop = {tstop}

* ---- supplies ----
VDD    VDD    0  {vdd}
VBENCH VBENCH 0  {vdd}

* ---- dead tank and enable ----
RDEAD  TANKP TANKN                 40
VENSRC ENSRC 0  pwl(0 0 {ten} 0 {ten+0.1n} {vdd})

.control
set num_threads=1
* READY timing and envelope only: a looser tolerance halves the run
option reltol=1e-3
save v(VDD) v(EN) v(READY) v(OUTP) v(OUTN) v(xdut.xdet.rk) v(xdut.xdet.sigl)
+ v(xdut.xdet.hold) v(xdut.bias_ok)
* output grid 20 ps, step limit 100 ps
tran 20p $&tstop 0 100p

* ---- release and bias flag, from masks so no stale measure is read ----
let vh    = 0.5*v(vdd)
let after = time gt ten
let rel   = after and (v(xdut.xdet.hold) lt vh)
let bok   = after and (v(xdut.bias_ok) gt vh)
let t_rel = vecmin(time*rel + 1*(1 - rel))
let t_bok = vecmin(time*bok + 1*(1 - bok))
let rel_ns = (t_rel - ten)*1e9
let bok_ns = (t_bok - ten)*1e9
echo "release $&rel_ns ns and BIAS_OK $&bok_ns ns after EN"

* ---- figures; no margin and no waveform file when the run is too short ----
if max(t_rel, t_bok) le tstop - 50n
  let margin = v(xdut.xdet.rk) - v(xdut.xdet.sigl)
  let wrel   = time ge t_rel
  let margin_mv = 1000*vecmin(margin*wrel + 10*(1 - wrel))
  echo "margin_mv = $&margin_mv"
  linearize v(vdd) v(en) v(ready) v(outp) v(outn)
  let vd = v(outp) - v(outn)
  set wr_singlescale
  set wr_vecnames
  wrdata guard.txt v(vdd) v(en) v(ready) vd
else
  echo "deadtank: release or BIAS_OK missing or later than 50 ns before the end"
end
.endc
.end
