* deadtank.sp: wake with a tank that cannot oscillate
* ------------------------------------------------------------------------------
* A 40 ohm resistor across the tank adds 25 mS of loss, about twice the pairs'
* negative conductance (about 11 mS at typical), so the tank cannot start.
* READY must stay low.

.include $ROOT/benches/whole_rig.inc

* ---- supplies ----
VDD    VDD    0  {vdd}
VBENCH VBENCH 0  {vdd}

* ---- dead tank and enable ----
RDEAD  TANKP TANKN                 40
VENSRC ENSRC 0  pwl(0 0 50n 0 50.1n {vdd})

.control
set num_threads=1
* READY timing and envelope only: a looser tolerance halves the run
option reltol=1e-3
save v(VDD) v(EN) v(READY) v(OUTP) v(OUTN)
tran 20p 800n 0 20p
linearize v(vdd) v(en) v(ready) v(outp) v(outn)
let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata guard.txt v(vdd) v(en) v(ready) vd
.endc
.end
