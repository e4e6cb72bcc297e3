* enpulse.sp: short enable-low pulse on a running oscillator
* ------------------------------------------------------------------------------
* EN rises at 50 ns, drops for pulse_ns at 1000 ns and stays high after. The
* post script checks that READY is never high below 400 mV of buffered
* amplitude and that it returns within 1 us of EN rising again.

.param pulse_ns = 20

.include $ROOT/spice/fixtures.spice
.include $ROOT/spice/maize_tank.spice

* ---- supplies ----
VDD    VDD    0  {vdd}
VBENCH VBENCH 0  {vdd}

* ---- bench around the IP ----
xiref  IREF VBENCH                 iref_src
xlf    VCTRL VTUNE                 loop_filter
VTUNE  VTUNE 0  0.6
xtank  TANKP TANKN                 tank_l
xdiv   OUTP OUTN VBENCH 0          div_load
VENSRC ENSRC 0  pwl(0 0 50n 0 50.1n {vdd} 1000n {vdd} 1000.1n 0 {1000.1n + pulse_ns*1n} 0 {1000.2n + pulse_ns*1n} {vdd})
xen    ENSRC EN VBENCH 0           en_drv
xrdy   READY VBENCH 0              ready_load

* ---- device under test ----
xdut   VDD 0 IREF VCTRL EN TANKP TANKN OUTP OUTN READY maize_tank

.control
set num_threads=1
save v(VDD) v(EN) v(READY) v(OUTP) v(OUTN)
tran 20p 2200n 0 20p
linearize v(vdd) v(en) v(ready) v(outp) v(outn)
let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata guard.txt v(vdd) v(en) v(ready) vd
.endc
.end
