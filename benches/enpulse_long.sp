enpulse_long: long enable-low pulses on a running oscillator
* ------------------------------------------------------------------------------
* enpulse_long.sp: long enable-low pulses on a running oscillator
* ------------------------------------------------------------------------------
* The run starts as enpulse.sp does: from the operating point with EN high and
* a 0.4 pC kick into the tank. EN then drops for 20 ns, which empties the bias
* nodes only in part, and for 300 ns, which empties them wholly, so READY must
* wait for a new wake; each pulse comes 20 ns after READY is high
* (enable_pulses.inc). The short pulses are in enpulse.sp. The post script
* checks that READY is never high below 400 mV of buffered amplitude and that it
* returns after each pulse.

.include $ROOT/benches/whole_rig.inc

* ---- supplies ----
VDD    VDD    0  {vdd}
VBENCH VBENCH 0  {vdd}

* ---- enable: high from the operating point, pulses placed during the run ----
VENSRC ENSRC 0  pwl(0 {vdd} 3u {vdd})

* ---- start-up kick: 0.4 pC into the tank ----
IKICK  TANKN TANKP  pulse(0 2m 0.1n 20p 20p 0.18n 1)

* ---- pulses ----
.csparam vsup   = {vdd}
.csparam t_stop = 3u
.csparam npulse = 2
.csparam width1 = 20n
.csparam width2 = 300n
.csparam width3 = 0
.csparam width4 = 0
.include $ROOT/benches/enable_pulses.inc
.end
