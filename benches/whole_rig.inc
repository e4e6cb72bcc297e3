* ------------------------------------------------------------------------------
* whole_rig.inc: the whole IP with its bench fixtures
* ------------------------------------------------------------------------------
* The including deck defines VDD, VBENCH and the enable source ENSRC.

.include $ROOT/spice/fixtures.spice
.include $ROOT/spice/vco_osc.spice
.include $ROOT/spice/maize_tank.spice

* ---- bench around the IP ----
xiref  IREF VBENCH                 iref_src
xlf    VCTRL VTUNE                 loop_filter
VTUNE  VTUNE 0  0.6
xtank  TANKP TANKN                 tank_l
xdiv   OUTP OUTN VBENCH 0          div_load
xen    ENSRC EN VBENCH 0           en_drv
xrdy   READY VBENCH 0              ready_load

* ---- device under test ----
xdut   VDD 0 IREF VCTRL EN TANKP TANKN OUTP OUTN READY maize_tank
