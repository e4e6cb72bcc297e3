* pd.sp: power-down supply current, enable low
* ------------------------------------------------------------------------------
* Taken from a transient, not from .op, so that no node is left at a false
* operating point. IREF comes from VBENCH and is not counted.

.include $ROOT/spice/fixtures.spice
.include $ROOT/spice/maize_tank.spice

* ---- supplies ----
VDD    VDD    0  {vdd}
VBENCH VBENCH 0  {vdd}

* ---- bench around the IP ----
xiref  IREF VBENCH                 iref_src
xlf    VCTRL VTUNE                 loop_filter
VTUNE  VTUNE 0  0.6
xtank  TANKP TANKN                 tank_l
xdiv   OUTP OUTN VBENCH 0          div_load
VENSRC ENSRC 0  0
xen    ENSRC EN VBENCH 0           en_drv
xrdy   READY VBENCH 0              ready_load

* ---- device under test ----
xdut   VDD 0 IREF VCTRL EN TANKP TANKN OUTP OUTN READY maize_tank

.control
set num_threads=1
save i(VDD) v(READY)
tran 1n 2u 0 10n
meas tran i_avg avg i(VDD) from=1u to=2u
meas tran ready_max max v(ready) from=1u to=2u
let i_vdd_ua = -i_avg * 1e6
let ready_pd_mv = ready_max * 1e3
echo "i_vdd_ua = $&i_vdd_ua"
echo "ready_pd_mv = $&ready_pd_mv"
.endc
.end
