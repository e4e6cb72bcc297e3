* pd.sp: power-down supply current, enable low
* ------------------------------------------------------------------------------
* Taken from a transient, not from .op, so that no node is left at a false
* operating point. IREF comes from VBENCH and is not counted.

.include $ROOT/benches/whole_rig.inc

* ---- supplies ----
VDD    VDD    0  {vdd}
VBENCH VBENCH 0  {vdd}

* ---- enable ----
VENSRC ENSRC 0  0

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
