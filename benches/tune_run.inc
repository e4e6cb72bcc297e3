* ------------------------------------------------------------------------------
* tune_run.inc: one transient of the tune rig and its precharge check
* ------------------------------------------------------------------------------
* .control lines for the decks on the tune rig, included where each point runs;
* the deck sets tune_stop (the run's end, s) first and saves v(pre), v(pre_b),
* v(amp_ok) and v(vbench). They leave vd (the differential tank voltage),
* pre_fall_ns and pre_ok: 1 when the wake logic released PRE (PRE first falls
* below PRE_B) within 4 ns after AMP_OK rose.
*
* Trapezoidal steps of 8 ps, every one: the truncation check is switched off
* (trtol), so the step limit sets each step. Left to that check at reltol
* 1e-4, gear held about 2 ps while oscillating, 3.5 times the steps. A fixed
* trapezoidal step h reads a tank about (2 pi f h)^2 / 12 low: 0.11 to 0.13 %
* against a 1 ps step, with the slow bias nodes within 0.2 mV of the 1 ps run.
* With every step fixed, reltol sets only the Newton tolerance: 1e-3 takes 6 %
* fewer iterations than 1e-4 and moved the reading by 0.005 MHz at typ and at
* slow, -20 C (tune-point CPU note).

option method=trap trtol=1e6 reltol=1e-3 klu
tran 8p $tune_stop 0 8p
let vd = v(tankp) - v(tankn)
let pre_d = v(pre) - v(pre_b)
let amp_d = v(amp_ok) - v(vbench) / 2
let t_amp = 0
let t_pre = 0
meas tran t_amp when amp_d=0 rise=1
meas tran t_pre when pre_d=0 fall=1
let pre_fall_ns = t_pre * 1e9
let pre_ok = (t_amp gt 0) * (t_pre gt t_amp) * (t_pre lt t_amp + 4e-9)
