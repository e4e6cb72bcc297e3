* ------------------------------------------------------------------------------
* det.sp: ready threshold over an amplitude staircase
* ------------------------------------------------------------------------------
* Buffer, detector and wake logic with EN held high, biased from the IP's own
* reference (the drawn core in power-down). The tank nodes are driven
* by a 2.44 GHz differential sinusoid through 200 ohm a side (400 ohm across,
* about the tank's parallel resistance) at the tank common mode. Its amplitude
* climbs a geometric staircase to full input and comes back down from step
* jfall, 5 steps below the top: 596 to 677 mV over the corners, at least 3
* steps above every falling trip met (551 mV at most, over the samples too).
*
* Detector time constant: hold capacitor over follower transconductance in weak
* inversion, 0.5 pF x 35 mV / 64 uA = 0.27 ns. Each step dwells 2 ns (7 time
* constants); its amplitude is read over its last 0.6 ns, after 5 time
* constants, and READY at its end. Steps are 3.5% apart, so each trip is read
* to within one step above it. Within a fraction of a step of its trip the
* comparator takes over 2 ns to decide, so there a trip may read one step
* late: lower falling, higher rising (det-staircase-lag note). The 20 ps step
* reads the peak up to 1.2% low. The foot of the staircase lies under 400 mV of
* buffered amplitude at every corner (384 mV at slow, -20 C, with the buffer's
* designed 2.2 mA), so a trip under the limit reads under it.

.include $ROOT/spice/fixtures.spice
.include $ROOT/spice/vco_osc.spice

* ---- staircase ----
.param vcm    = {vdd-0.55}
.param alo    = 0.1804
.param ratio  = 1.035
.param nstep  = 29
.param jfall  = 22
.param afull  = 0.7
.param dwell  = 2.0n
.param wamp   = 0.6n
.param wrdy   = 0.1n
.param tstart = 1.5n
.csparam nstep  = {nstep}
.csparam jfall  = {jfall}
.csparam dwell  = {dwell}
.csparam wamp   = {wamp}
.csparam wrdy   = {wrdy}
.csparam tstart = {tstart}

* ---- supplies and bench parts ----
VDD    vdd    0 {vdd}
VBENCH vbench 0 {vdd}
XIREF  iref   vbench iref_src
* NBIAS from the IP's own reference: MREF in the drawn core and RNB in its
* bias. The core is held in power-down (tail gate at VSS, pair gates at VSS,
* tank nodes at VDD), so only the reference conducts; NBIAS sees gates alone.
VCTRL  vctrl  0 0.6
XOSC   vdd 0 vdd vdd vctrl iref nbias 0 vdd 0 vdd core_ok 0 vco_osc
VENIN  enin   0 {vdd}
XEN    enin   en vbench 0 en_drv
* the wake logic's bias flag held high from the same enable: this bench judges
* the detector's threshold, and the core's own flag (core_ok) stays low here
XBOK   enin   bias_ok vbench 0 en_drv
XLOAD  ready  vbench 0 ready_load

* ---- tank drive ----
* step index k, staircase index j = k going up to the full input at
* k = nstep-1, then j = jfall + nstep - k coming down to the foot
BAMP amp 0 V={ (time < tstart) ? alo :
+  ( floor((time-tstart)/dwell) < nstep-1 ? alo*pow(ratio, floor((time-tstart)/dwell)) :
+    ( floor((time-tstart)/dwell) < nstep ? afull :
+      alo*pow(ratio, max(jfall + nstep - floor((time-tstart)/dwell), 0)) ) ) }
* the amplitude control is smoothed over 100 ps so each step has a real edge
RAMP amp  ampf 1k
CAMP ampf 0    0.1p
BSP  srcp 0 V={vcm + v(ampf)/2*sin(2*pi*2.44e9*time)}
BSN  srcn 0 V={vcm - v(ampf)/2*sin(2*pi*2.44e9*time)}
RSP  srcp tankp 200
RSN  srcn tankn 200

* ---- circuit under test ----
XBUF vdd 0 tankp tankn outp outn nbias bias_en bias_en_b vco_buf
XDIV outp outn vbench 0 div_load
XDET vdd 0 outp outn nbias det_en det_en_b amp_ok amp_det
XCTL vdd 0 en amp_ok bias_ok ready pre pre_b bias_en bias_en_b det_en det_en_b wake_ctrl

.control
set num_threads=1
* amplitude and READY only: at 1e-3 the step stays at its 20 ps limit and the
* step amplitudes read 0.14% lower on average than at 1e-4
option reltol=1e-3
save v(outp) v(outn) v(ready) v(vdd)
let nk    = nstep + jfall + 1
let tstop = tstart + nk*dwell
tran 20p $&tstop
let vd    = v(outp) - v(outn)
let vhalf = 0.5 * v(vdd)[0]

* ---- judge each step: amplitude over its last 0.6 ns, READY at its end ----
* masks over the saved points, so no measure can keep a stale value
let ok        = 1
let low_mv    = 1e9
let rise_mv   = -1
let fall_mv   = -1
let full_mv   = -1
let high_seen = 0
let k = 0
while k < nk
  let t2 = tstart + (k+1)*dwell
  let win  = (time ge t2 - wamp) and (time le t2)
  let winr = (time ge t2 - wrdy) and (time le t2)
  if vecmax(winr) < 1
    let ok = 0
  end
  let hi  = vecmax(vd*win - 10*(1 - win))
  let lo  = vecmin(vd*win + 10*(1 - win))
  let rdy = vecmax(v(ready)*winr - 10*(1 - winr))
  let amp_mv = 1000*(hi - lo)/2
  if k = nstep - 1
    let full_mv = amp_mv
  end
  if rdy > vhalf
    let high_seen = 1
    if amp_mv < low_mv
      let low_mv = amp_mv
    end
    if k < nstep
      if rise_mv < 0
        let rise_mv = amp_mv
      end
    else
      let fall_mv = amp_mv
    end
  end
  let k = k + 1
end

* ---- figures ----
* nothing is printed when a window was empty or READY never rose
if ok = 1
  if high_seen = 1
    let ready_low_mv  = low_mv
    let trip_rise_mv  = rise_mv
    let trip_fall_mv  = fall_mv
    let amp_full_mv   = full_mv
    echo "ready_low_mv = $&ready_low_mv"
    echo "trip_rise_mv = $&trip_rise_mv"
    echo "trip_fall_mv = $&trip_fall_mv"
    echo "amp_full_mv = $&amp_full_mv"
  end
end
.endc
.end
