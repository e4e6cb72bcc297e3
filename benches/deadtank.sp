* deadtank.sp: wake with a tank that cannot oscillate
* ------------------------------------------------------------------------------
* A 40 ohm resistor across the tank adds 25 mS of loss, about twice the pairs'
* negative conductance (about 11 mS at typical), so the tank cannot start.
* READY must stay low. Beside the time READY is high, the bench prints the
* comparator's closest approach to its trip once the detector is released:
* the replica hold node less the signal side below RT, which mismatch moves.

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
save v(VDD) v(EN) v(READY) v(OUTP) v(OUTN) v(xdut.xdet.rk) v(xdut.xdet.sigl)
tran 20p 800n 0 20p
* release is 47 to 81 ns after EN rises at 50 ns: judge from 150 ns
let margin = v(xdut.xdet.rk) - v(xdut.xdet.sigl)
meas tran margin_min min margin from=150n to=800n
let margin_mv = margin_min * 1000
echo "margin_mv = $&margin_mv"
linearize v(vdd) v(en) v(ready) v(outp) v(outn)
let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata guard.txt v(vdd) v(en) v(ready) vd
.endc
.end
