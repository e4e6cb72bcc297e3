* wake.sp: whole circuit from power-down, enable up and down
* ------------------------------------------------------------------------------
* EN rises at 50 ns and falls at 560 ns, 210 ns after READY at the slowest
* corner; the run ends 10 ns later, once READY has fallen. The steady state is
* read from 500 to 560 ns: from there to 1000 ns the frequency moves by up to
* 4 MHz. The tank, divider, loop filter and READY load are the bench fixtures;
* the IP runs alone on VDD.

.include $ROOT/benches/whole_rig.inc

* ---- supplies ----
VDD    VDD    0  {vdd}
VBENCH VBENCH 0  {vdd}

* ---- enable ----
VENSRC ENSRC 0  pwl(0 0 50n 0 50.1n {vdd} 560n {vdd} 560.1n 0)

.control
set num_threads=1
* 10 ps steps read the frequency about 0.4% below 4 ps steps (10 MHz at typ);
* reltol 1e-3 would read it 0.3% lower again, so it stays at 1e-4
option method=gear reltol=1e-4
save v(VDD) v(EN) v(READY) v(OUTP) v(OUTN) i(VDD)
tran 10p 570n 0 10p

let vd   = v(outp) - v(outn)
meas tran vsup avg v(vdd) from=0 to=10n
let half = vsup / 2

* enable and ready edges
meas tran t_en_up    when v(en)=half    rise=1
meas tran t_rdy_up   when v(ready)=half rise=1
meas tran t_en_down  when v(en)=half    fall=1
meas tran t_rdy_down when v(ready)=half fall=1

* amplitude over the last period before each ready edge
let t_a = t_rdy_up - 0.41n
meas tran vd_max_up max vd from=t_a to=t_rdy_up
meas tran vd_min_up min vd from=t_a to=t_rdy_up
let t_b = t_rdy_down - 0.41n
meas tran vd_max_dn max vd from=t_b to=t_rdy_down
meas tran vd_min_dn min vd from=t_b to=t_rdy_down

* steady state, 500 to 560 ns
meas tran t_z1   when vd=0 rise=1  from=500n
meas tran t_z41  when vd=0 rise=41 from=500n
meas tran vd_max max vd from=500n to=559n
meas tran vd_min min vd from=500n to=559n
let p_vdd = -v(vdd) * i(VDD)
meas tran p_avg  avg p_vdd from=500n to=559n

* frequency in the first 20 periods after ready
meas tran t_r1   when vd=0 rise=2  from=t_rdy_up
meas tran t_r21  when vd=0 rise=22 from=t_rdy_up

let t_ready_ns       = (t_rdy_up - t_en_up) * 1e9
let amp_at_ready_mv  = (vd_max_up - vd_min_up) / 2 * 1e3
let amp_at_release_mv = (vd_max_dn - vd_min_dn) / 2 * 1e3
let f_ghz            = 40 / (t_z41 - t_z1) * 1e-9
let amp_mv           = (vd_max - vd_min) / 2 * 1e3
let p_mw             = p_avg * 1e3
let f_err_at_ready_mhz = (20 / (t_r21 - t_r1) * 1e-9 - f_ghz) * 1e3

echo "t_ready_ns = $&t_ready_ns"
echo "amp_at_ready_mv = $&amp_at_ready_mv"
echo "amp_at_release_mv = $&amp_at_release_mv"
echo "f_ghz = $&f_ghz"
echo "amp_mv = $&amp_mv"
echo "p_mw = $&p_mw"
echo "f_err_at_ready_mhz = $&f_err_at_ready_mhz"
.endc
.end
