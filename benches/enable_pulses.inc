* ------------------------------------------------------------------------------
* enable_pulses.inc: enable-low pulses placed on READY, for the pulse benches
* ------------------------------------------------------------------------------
* The including deck defines VENSRC (a PWL, high from the operating point) and
* the parameters vsup, t_stop and width1 to width4 (npulse of them used). Once
* READY is high, EN drops for width1 20 ns later; each later pulse comes 20 ns
* after READY has returned from the one before, and the run ends 60 ns after
* READY's last return, or at t_stop if READY does not return, which the post
* script reports. 60 ns holds two periods of the slowest relaxation between the
* bias flag and the precharge that an enable glitch has shown (16 to 28 ns).
* The simulator's own time points are written: linearize would pad the stopped
* run with zeros up to its stop time.

.control
set num_threads=1
* READY timing and envelope only: a looser tolerance halves the run
option reltol=1e-3
save v(VDD) v(EN) v(READY) v(OUTP) v(OUTN)
let half = vsup / 2
let t_cap = t_stop - 10n
let t_pwl = t_stop + 1u
set vsup_s = "$&vsup"
set half_s = "$&half"
set t_pwl_s = "$&t_pwl"
set edges = "0 $vsup_s"

* ---- first READY, then each pulse 20 ns after READY is back ----
stop when v(ready) > $half_s
tran 20p $&t_stop 0 20p
foreach k 1 2 3 4
  let t_now = time[length(time) - 1]
  if $k <= npulse
    if t_now < t_cap
      let t_fall  = t_now + 20n
      let t_low   = t_fall + 0.1n
      let t_rise  = t_fall + width$k
      let t_high  = t_rise + 0.1n
      set t_fall_s = "$&t_fall"
      set t_low_s  = "$&t_low"
      set t_rise_s = "$&t_rise"
      set t_high_s = "$&t_high"
      set edges = "$edges $t_fall_s $vsup_s $t_low_s 0 $t_rise_s 0 $t_high_s $vsup_s"
      alter @VENSRC[pwl] = [ $edges $t_pwl_s $vsup_s ]
      delete all
      stop when time > $t_high_s
      resume
      delete all
      stop when v(ready) > $half_s
      resume
    end
  end
end
let t_now = time[length(time) - 1]
if t_now < t_cap
  let t_end = t_now + 60n
  set t_end_s = "$&t_end"
  delete all
  stop when time > $t_end_s
  resume
end

let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata guard.txt v(vdd) v(en) v(ready) vd
.endc
