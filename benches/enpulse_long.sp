* enpulse_long.sp: long enable-low pulses on a running oscillator
* ------------------------------------------------------------------------------
* EN rises at 10 ns and then drops twice, for 20 and 300 ns, each pulse 500 ns
* after the last rise: the 20 ns pulse empties the bias nodes only in part, the
* 300 ns one wholly, so READY must wait for a new wake. The short pulses are in
* enpulse.sp. The post script checks that READY is never high below 400 mV of
* buffered amplitude and that it returns after each pulse.

.include $ROOT/benches/whole_rig.inc

* ---- supplies ----
VDD    VDD    0  {vdd}
VBENCH VBENCH 0  {vdd}

* ---- enable pulses ----
.param t0 = 400n
.param t1 = {t0 + 20n + 500n}
VENSRC ENSRC 0 pwl(0 0 10n 0 10.1n {vdd}
+ {t0} {vdd} {t0+0.1n} 0 {t0+20n}   0 {t0+20.1n} {vdd}
+ {t1} {vdd} {t1+0.1n} 0 {t1+300n}  0 {t1+300.1n} {vdd})

.control
set num_threads=1
* READY timing and envelope only: a looser tolerance halves the run
option reltol=1e-3
save v(VDD) v(EN) v(READY) v(OUTP) v(OUTN)
* 514 ns after the last pulse ends (t1 + 300 ns = 1220 ns), as before the split
tran 20p 1734n 0 20p
linearize v(vdd) v(en) v(ready) v(outp) v(outn)
let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata guard.txt v(vdd) v(en) v(ready) vd
.endc
.end
