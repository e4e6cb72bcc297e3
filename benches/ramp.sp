* ramp.sp: supply ramp with enable held high
* ------------------------------------------------------------------------------
* VDD and the bench supply ramp from 0 to their corner value over 1 us with EN
* tied high. The post script checks READY against the buffered amplitude and
* times its rise from the end of the ramp.

.include $ROOT/spice/fixtures.spice
.include $ROOT/spice/maize_tank.spice

* ---- supplies ----
VDD    VDD    0  pwl(0 0 10n 0 1010n {vdd})
VBENCH VBENCH 0  pwl(0 0 10n 0 1010n {vdd})

* ---- bench around the IP ----
xiref  IREF VBENCH                 iref_src
xlf    VCTRL VTUNE                 loop_filter
VTUNE  VTUNE 0  0.6
xtank  TANKP TANKN                 tank_l
xdiv   OUTP OUTN VBENCH 0          div_load
xen    VBENCH EN VBENCH 0          en_drv
xrdy   READY VBENCH 0              ready_load

* ---- device under test ----
xdut   VDD 0 IREF VCTRL EN TANKP TANKN OUTP OUTN READY maize_tank

.control
set num_threads=1
save v(VDD) v(EN) v(READY) v(OUTP) v(OUTN)
tran 20p 2200n 0 20p
linearize v(vdd) v(en) v(ready) v(outp) v(outn)
let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata guard.txt v(vdd) v(en) v(ready) vd
.endc
.end
