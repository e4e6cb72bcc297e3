* enpulse.sp: enable-low pulses on a running oscillator
* ------------------------------------------------------------------------------
* EN rises at 10 ns and then drops six times, for 0.5, 1, 1.5, 2, 20 and 300 ns,
* each pulse 500 ns after the last rise. The short ones straddle the delay of
* the bias release in the wake logic (about 1 ns). The post script checks that
* READY is never high below 400 mV of buffered amplitude and that it returns
* after each pulse.

.include $ROOT/benches/whole_rig.inc

* ---- supplies ----
VDD    VDD    0  {vdd}
VBENCH VBENCH 0  {vdd}

* ---- enable pulses ----
.param t0 = 400n
.param t1 = {t0 + 0.5n + 500n}
.param t2 = {t1 + 1n + 500n}
.param t3 = {t2 + 1.5n + 500n}
.param t4 = {t3 + 2n + 500n}
.param t5 = {t4 + 20n + 500n}
VENSRC ENSRC 0 pwl(0 0 10n 0 10.1n {vdd}
+ {t0} {vdd} {t0+0.1n} 0 {t0+0.5n}  0 {t0+0.6n}  {vdd}
+ {t1} {vdd} {t1+0.1n} 0 {t1+1n}    0 {t1+1.1n}  {vdd}
+ {t2} {vdd} {t2+0.1n} 0 {t2+1.5n}  0 {t2+1.6n}  {vdd}
+ {t3} {vdd} {t3+0.1n} 0 {t3+2n}    0 {t3+2.1n}  {vdd}
+ {t4} {vdd} {t4+0.1n} 0 {t4+20n}   0 {t4+20.1n} {vdd}
+ {t5} {vdd} {t5+0.1n} 0 {t5+300n}  0 {t5+300.1n} {vdd})

.control
set num_threads=1
* READY timing and envelope only: a looser tolerance halves the run
option reltol=1e-3
save v(VDD) v(EN) v(READY) v(OUTP) v(OUTN)
tran 20p 3740n 0 20p
linearize v(vdd) v(en) v(ready) v(outp) v(outn)
let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata guard.txt v(vdd) v(en) v(ready) vd
.endc
.end
