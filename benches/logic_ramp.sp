logic_ramp: wake logic around the oscillator model, supply ramp
* ------------------------------------------------------------------------------
* logic_ramp.sp: supply ramp with EN high
* ------------------------------------------------------------------------------
* The supply ramps from 0 to 1.2 V over 1 us with EN tied to it, then holds
* for 1 us (hazard R6): READY stays low until the envelope is valid and is
* high within 1 us of the end of the ramp.

.param dead = 0
.include logic_rig.inc

VDD   VDD   0  pwl(0 0  10n 0  1010n {vdd})
VEN   ENSRC 0  pwl(0 0  10n 0  1010n {vdd})

.control
set num_threads=1
pre_osdi vco.osdi
save v(vdd) v(en) v(amp_ok) v(bias_ok) v(ready) v(pre) v(pre_b) v(bias_en) v(bias_en_b) v(det_en) v(det_en_b) v(nvco#amp)
tran 25p 2010n 0
linearize v(vdd) v(en) v(amp_ok) v(bias_ok) v(ready) v(pre) v(pre_b) v(bias_en) v(bias_en_b) v(det_en) v(det_en_b) v(nvco#amp)
* the model's envelope state is its peak differential output amplitude
let amp = v(nvco#amp)
set wr_singlescale
set wr_vecnames
wrdata logic_ramp.txt v(vdd) v(en) v(amp_ok) v(bias_ok) v(ready) v(pre) v(pre_b) v(bias_en) v(bias_en_b) v(det_en) v(det_en_b) amp
.endc
.end
