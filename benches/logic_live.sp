logic_live: wake logic around the oscillator model, live tank
* ------------------------------------------------------------------------------
* logic_live.sp: power-up, enable-low pulses and power-down
* ------------------------------------------------------------------------------
* Power-down for 100 ns, EN high for 1 us, then EN-low pulses of 0.5, 1, 2,
* 20 and 300 ns (widths at half the supply), each followed by 1 us with EN
* high, and power-down again. Run by benches/logic.tcl in its run folder.

.param dead = 0
.include logic_rig.inc

VDD   VDD   0  {vdd}

VEN   ENSRC 0  pwl(0 0  100n 0  100.1n {vdd}
+                1100n {vdd}  1100.1n 0  1100.5n 0  1100.6n {vdd}
+                2100.6n {vdd}  2100.7n 0  2101.6n 0  2101.7n {vdd}
+                3101.7n {vdd}  3101.8n 0  3103.7n 0  3103.8n {vdd}
+                4103.8n {vdd}  4103.9n 0  4123.8n 0  4123.9n {vdd}
+                5123.9n {vdd}  5124n 0  5423.9n 0  5424n {vdd}
+                6424n {vdd}  6424.1n 0)

.control
set num_threads=1
pre_osdi vco.osdi
save v(vdd) v(en) v(amp_ok) v(bias_ok) v(ready) v(pre) v(pre_b) v(bias_en) v(bias_en_b) v(det_en) v(det_en_b) v(nvco#amp)
* the step is bounded by the model ($bound_step)
tran 25p 6624n 0
linearize v(vdd) v(en) v(amp_ok) v(bias_ok) v(ready) v(pre) v(pre_b) v(bias_en) v(bias_en_b) v(det_en) v(det_en_b) v(nvco#amp)
* the model's envelope state is its peak differential output amplitude
let amp = v(nvco#amp)
set wr_singlescale
set wr_vecnames
wrdata logic_live.txt v(vdd) v(en) v(amp_ok) v(bias_ok) v(ready) v(pre) v(pre_b) v(bias_en) v(bias_en_b) v(det_en) v(det_en_b) amp
.endc
.end
