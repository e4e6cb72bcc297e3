enpulse: short enable-low pulses on a running oscillator
* ------------------------------------------------------------------------------
* enpulse.sp: short enable-low pulses on a running oscillator
* ------------------------------------------------------------------------------
* The run starts from the operating point with EN high, so every bias node sits
* at its source and both hold-offs are over, and a 0.4 pC kick starts the tank
* at its running amplitude within a few nanoseconds; the wake itself is the
* wake bench's. EN then drops four times, for 0.5, 1, 1.5 and 2 ns, which
* straddle the delay of the bias release in the wake logic (about 1 ns), each
* pulse 20 ns after READY is high (enable_pulses.inc), so the gaps follow the
* recovery at each corner rather than a fixed 250 ns. The 20 and 300 ns pulses,
* after which READY waits for a new wake, are in enpulse_long.sp. The post
* script checks that READY is never high below 400 mV of buffered amplitude and
* that it returns after each pulse.

.include $ROOT/benches/whole_rig.inc

* ---- supplies ----
VDD    VDD    0  {vdd}
VBENCH VBENCH 0  {vdd}

* ---- enable: high from the operating point, pulses placed during the run ----
VENSRC ENSRC 0  pwl(0 {vdd} 2u {vdd})

* ---- start-up kick: 0.4 pC into the tank ----
IKICK  TANKN TANKP  pulse(0 2m 0.1n 20p 20p 0.18n 1)

* ---- pulses ----
.csparam vsup   = {vdd}
.csparam t_stop = 2u
.csparam npulse = 4
.csparam width1 = 0.5n
.csparam width2 = 1n
.csparam width3 = 1.5n
.csparam width4 = 2n
.include $ROOT/benches/enable_pulses.inc
.end
