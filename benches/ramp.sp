* ramp.sp: supply ramp with enable held high
* ------------------------------------------------------------------------------
* VDD and the bench supply ramp from 0 to their corner value over 1 us with EN
* tied high. The post script checks READY against the buffered amplitude and
* times its rise from the end of the ramp.

.include $ROOT/benches/whole_rig.inc

* ---- supplies ----
VDD    VDD    0  pwl(0 0 10n 0 1010n {vdd})
VBENCH VBENCH 0  pwl(0 0 10n 0 1010n {vdd})

* ---- enable tied to the bench supply ----
VENSRC ENSRC VBENCH 0

.control
set num_threads=1
* READY timing and envelope only: a looser tolerance halves the run
option reltol=1e-3
save v(VDD) v(EN) v(READY) v(OUTP) v(OUTN)
tran 20p 2200n 0 20p
linearize v(vdd) v(en) v(ready) v(outp) v(outn)
let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata guard.txt v(vdd) v(en) v(ready) vd
.endc
.end
