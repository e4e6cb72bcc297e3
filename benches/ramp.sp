* ramp.sp: supply ramp with enable held high
* ------------------------------------------------------------------------------
* VDD and the bench supply ramp from 0 to their corner value over 1 us with EN
* tied high. The post script checks READY against the buffered amplitude and
* times its rise from the end of the ramp. The run ends 60 ns after the first
* time step at which the ramp is over and READY is high, or at 2200 ns, 1190 ns
* after the ramp, if READY has not risen by then: from that step on the supply
* is flat and the oscillator steady, as the wake bench's steady state shows, and
* 60 ns holds two periods of the slowest relaxation between the bias flag and
* the precharge that an enable glitch has shown (16 to 28 ns).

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
stop when time > 1010n when v(READY) > 0.6
tran 20p 2200n 0 20p
* READY high after the ramp: run on for 60 ns, unless the run already ended
let t_now = time[length(time) - 1]
if t_now < 2.199e-6
  let t_end = t_now + 60n
  set t_end_s = "$&t_end"
  delete all
  stop when time > $t_end_s
  resume
end
* the simulator's own time points: linearize would pad a stopped run with
* zeros up to 2200 ns
let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata guard.txt v(vdd) v(en) v(ready) vd
.endc
.end
