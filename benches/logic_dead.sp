logic_dead: wake logic around the oscillator model, dead tank
* ------------------------------------------------------------------------------
* logic_dead.sp: wake and a pulse with a tank that cannot start
* ------------------------------------------------------------------------------
* The model's dead parameter holds the envelope at zero, as the dead-tank
* bench's 40 ohm across the tank does. Power-down for 100 ns, EN high for
* 1.2 us, a 20 ns EN-low pulse, 300 ns high and power-down again.

.param dead = 1
.include logic_rig.inc

VDD   VDD   0  {vdd}

VEN   ENSRC 0  pwl(0 0  100n 0  100.1n {vdd}
+                1300n {vdd}  1300.1n 0  1320n 0  1320.1n {vdd}
+                1620n {vdd}  1620.1n 0)

.control
set num_threads=1
pre_osdi vco.osdi
save v(vdd) v(en) v(amp_ok) v(bias_ok) v(ready) v(pre) v(pre_b) v(bias_en) v(bias_en_b) v(det_en) v(det_en_b) v(nvco#amp)
tran 25p 1720n 0
linearize v(vdd) v(en) v(amp_ok) v(bias_ok) v(ready) v(pre) v(pre_b) v(bias_en) v(bias_en_b) v(det_en) v(det_en_b) v(nvco#amp)
* the model's envelope state is its peak differential output amplitude
let amp = v(nvco#amp)
set wr_singlescale
set wr_vecnames
wrdata logic_dead.txt v(vdd) v(en) v(amp_ok) v(bias_ok) v(ready) v(pre) v(pre_b) v(bias_en) v(bias_en_b) v(det_en) v(det_en_b) amp
.endc
.end
