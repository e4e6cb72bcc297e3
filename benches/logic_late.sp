logic_late: wake logic around the oscillator model, bias flag late
* ------------------------------------------------------------------------------
* logic_late.sp: BIAS_OK held low after the amplitude is valid
* ------------------------------------------------------------------------------
* A switch holds the model's BIAS_OK low, as a bias that settles after the
* amplitude would. Power-down for 100 ns, EN high at 100 ns with BIAS_OK
* held until 700 ns (AMP_OK rises near 310 ns), held again from 1000 to
* 1100 ns while running, EN low at 1300 ns. READY waits for BIAS_OK and PRE
* stays high while it is held.

.param dead = 0
.include logic_rig.inc

VDD   VDD   0  {vdd}

VEN   ENSRC 0  pwl(0 0  100n 0  100.1n {vdd}  1300n {vdd}  1300.1n 0)

* ---- bias flag hold: 1 ohm against the model's 50 ohm output ----
VHOLD HOLD  0  pwl(0 {vdd}  700n {vdd}  700.1n 0  1000n 0  1000.1n {vdd}  1100n {vdd}  1100.1n 0)
SHOLD BIAS_OK 0 HOLD 0  bias_hold
.model bias_hold sw vt={vdd/2} vh=0 ron=1 roff=1e12

.control
set num_threads=1
pre_osdi vco.osdi
save v(vdd) v(en) v(amp_ok) v(bias_ok) v(ready) v(pre) v(pre_b) v(bias_en) v(bias_en_b) v(det_en) v(det_en_b) v(nvco#amp)
tran 25p 1400n 0
linearize v(vdd) v(en) v(amp_ok) v(bias_ok) v(ready) v(pre) v(pre_b) v(bias_en) v(bias_en_b) v(det_en) v(det_en_b) v(nvco#amp)
* the model's envelope state is its peak differential output amplitude
let amp = v(nvco#amp)
set wr_singlescale
set wr_vecnames
wrdata logic_late.txt v(vdd) v(en) v(amp_ok) v(bias_ok) v(ready) v(pre) v(pre_b) v(bias_en) v(bias_en_b) v(det_en) v(det_en_b) amp
.endc
.end
