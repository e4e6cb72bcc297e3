* enpulse.sp: short enable-low pulses on a running oscillator
* ------------------------------------------------------------------------------
* EN rises at 10 ns and then drops four times, for 0.5, 1, 1.5 and 2 ns, each
* pulse 250 ns after the last rise; they straddle the delay of the bias release
* in the wake logic (about 1 ns). After such a pulse READY returns within about
* 25 ns (typ) and the bias release follows EN by about 1 ns, so 250 ns shows
* any late switch-off of the buffer; the run fails where READY has not
* returned before the next pulse. The 20 and 300 ns pulses, after which READY
* waits for a whole new wake, are in enpulse_long.sp, a run of its own so that
* the two run side by side. The post script checks that READY is never high
* below 400 mV of buffered amplitude and that it returns after each pulse.

.include $ROOT/benches/whole_rig.inc

* ---- supplies ----
VDD    VDD    0  {vdd}
VBENCH VBENCH 0  {vdd}

* ---- enable pulses ----
.param t0 = 400n
.param t1 = {t0 + 0.5n + 250n}
.param t2 = {t1 + 1n + 250n}
.param t3 = {t2 + 1.5n + 250n}
VENSRC ENSRC 0 pwl(0 0 10n 0 10.1n {vdd}
+ {t0} {vdd} {t0+0.1n} 0 {t0+0.5n}  0 {t0+0.6n}  {vdd}
+ {t1} {vdd} {t1+0.1n} 0 {t1+1n}    0 {t1+1.1n}  {vdd}
+ {t2} {vdd} {t2+0.1n} 0 {t2+1.5n}  0 {t2+1.6n}  {vdd}
+ {t3} {vdd} {t3+0.1n} 0 {t3+2n}    0 {t3+2.1n}  {vdd})

.control
set num_threads=1
* READY timing and envelope only: a looser tolerance halves the run
option reltol=1e-3
save v(VDD) v(EN) v(READY) v(OUTP) v(OUTN)
* 250 ns after the last pulse ends (t3 + 2 ns = 1155 ns)
tran 20p 1405n 0 20p
linearize v(vdd) v(en) v(ready) v(outp) v(outn)
let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata guard.txt v(vdd) v(en) v(ready) vd
.endc
.end
