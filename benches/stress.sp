stress: largest voltage across each core device
* ------------------------------------------------------------------------------
* stress.sp: largest terminal voltages of the core devices
* ------------------------------------------------------------------------------
* The tune bench's stimulus at both ends of VCTRL, each its own transient
* (tune_run.inc). The wake logic releases PRE at 34 ns; every terminal pair is
* read over 38 to 46 ns, about 20 periods once the release has settled, and the
* larger of the two points is printed.
* Pairs that a device group shares by symmetry (MP1 and MP2) are read on both
* sides. Not part of the sign-off rows: make stress.

.include $ROOT/spice/fixtures.spice
.include $ROOT/spice/vco_osc.spice

.include $ROOT/benches/tune_rig.inc

.control
set num_threads=1
save v(pre) v(pre_b) v(amp_ok) v(vbench) v(vdd) v(tankp) v(tankn) v(vctrl) v(iref) v(nbias) v(xcore.gn1) v(xcore.gn2) v(xcore.vg1) v(xcore.vg2) v(xcore.tg) v(xcore.xc.tail)

* figure names, one a device group and terminal pair
set names = ( pmos_pair_gate_source_v pmos_pair_gate_drain_v pmos_pair_drain_source_v pmos_pair_gate_bulk_v nmos_pair_gate_source_v nmos_pair_gate_drain_v nmos_pair_drain_source_v nmos_pair_gate_bulk_v varactor_gate_well_v tail_gate_source_v tail_gate_drain_v tail_drain_source_v tail_gate_bulk_v reference_gate_source_v reference_gate_drain_v reference_drain_source_v reference_gate_bulk_v )
let worst = vector(17) * 0
set found = 0

set tune_stop = 46n
foreach control_v 0.1 1.1
  alter VCTL dc = $control_v
.include $ROOT/benches/tune_run.inc
  * AMP_OK at 34 ns, and the reading after the release
  let pre_ok = pre_ok * (t_amp gt 33e-9) * (t_pre lt 38e-9)
  let periods10 = 0
  meas tran periods10 trig vd val=0 td=38n rise=1 targ vd val=0 td=38n rise=11
  if pre_ok = 0
    let periods10 = 0
    echo "point vctrl=$control_v: PRE not released through the logic within 4 ns of AMP_OK (pre_fall_ns=$&pre_fall_ns)"
  end
  if periods10 > 0
    * each terminal pair as a difference, both sides of a matched pair
    let vdd_n     = v(vdd)
    let tail      = v(xcore.xc.tail)
    let p_gs_a    = abs(v(tankn) - vdd_n)
    let p_gs_b    = abs(v(tankp) - vdd_n)
    let p_gd      = abs(v(tankn) - v(tankp))
    let n_gs_a    = abs(v(xcore.gn1) - tail)
    let n_gs_b    = abs(v(xcore.gn2) - tail)
    let n_gd_a    = abs(v(xcore.gn1) - v(tankp))
    let n_gd_b    = abs(v(xcore.gn2) - v(tankn))
    let n_ds_a    = abs(v(tankp) - tail)
    let n_ds_b    = abs(v(tankn) - tail)
    let n_gb_a    = abs(v(xcore.gn1))
    let n_gb_b    = abs(v(xcore.gn2))
    let var_gw_a  = abs(v(xcore.vg1) - v(vctrl))
    let var_gw_b  = abs(v(xcore.vg2) - v(vctrl))
    let t_gs      = abs(v(xcore.tg))
    let t_gd      = abs(v(xcore.tg) - tail)
    let t_ds      = abs(tail)
    let r_gs      = abs(v(nbias))
    let r_gd      = abs(v(nbias) - v(iref))
    let r_ds      = abs(v(iref))
    meas tran m_p_gs_a   max p_gs_a   from=38n to=46n
    meas tran m_p_gs_b   max p_gs_b   from=38n to=46n
    meas tran m_p_gd     max p_gd     from=38n to=46n
    meas tran m_n_gs_a   max n_gs_a   from=38n to=46n
    meas tran m_n_gs_b   max n_gs_b   from=38n to=46n
    meas tran m_n_gd_a   max n_gd_a   from=38n to=46n
    meas tran m_n_gd_b   max n_gd_b   from=38n to=46n
    meas tran m_n_ds_a   max n_ds_a   from=38n to=46n
    meas tran m_n_ds_b   max n_ds_b   from=38n to=46n
    meas tran m_n_gb_a   max n_gb_a   from=38n to=46n
    meas tran m_n_gb_b   max n_gb_b   from=38n to=46n
    meas tran m_var_gw_a max var_gw_a from=38n to=46n
    meas tran m_var_gw_b max var_gw_b from=38n to=46n
    meas tran m_t_gs     max t_gs     from=38n to=46n
    meas tran m_t_gd     max t_gd     from=38n to=46n
    meas tran m_t_ds     max t_ds     from=38n to=46n
    meas tran m_r_gs     max r_gs     from=38n to=46n
    meas tran m_r_gd     max r_gd     from=38n to=46n
    meas tran m_r_ds     max r_ds     from=38n to=46n
    * larger side, (a + b + |a - b|) / 2
    let p_gs  = (m_p_gs_a + m_p_gs_b + abs(m_p_gs_a - m_p_gs_b)) / 2
    let n_gs  = (m_n_gs_a + m_n_gs_b + abs(m_n_gs_a - m_n_gs_b)) / 2
    let n_gd  = (m_n_gd_a + m_n_gd_b + abs(m_n_gd_a - m_n_gd_b)) / 2
    let n_ds  = (m_n_ds_a + m_n_ds_b + abs(m_n_ds_a - m_n_ds_b)) / 2
    let n_gb  = (m_n_gb_a + m_n_gb_b + abs(m_n_gb_a - m_n_gb_b)) / 2
    let v_gw  = (m_var_gw_a + m_var_gw_b + abs(m_var_gw_a - m_var_gw_b)) / 2
    * the PMOS source and bulk are both VDD, so gate-bulk equals gate-source
    let now = vector(17)
    let now[0]  = p_gs
    let now[1]  = m_p_gd
    let now[2]  = p_gs
    let now[3]  = p_gs
    let now[4]  = n_gs
    let now[5]  = n_gd
    let now[6]  = n_ds
    let now[7]  = n_gb
    let now[8]  = v_gw
    let now[9]  = m_t_gs
    let now[10] = m_t_gd
    let now[11] = m_t_ds
    let now[12] = m_t_gs
    let now[13] = m_r_gs
    let now[14] = m_r_gd
    let now[15] = m_r_ds
    let now[16] = m_r_gs
    echo "point vctrl=$control_v varactor_gate_well=$&v_gw nmos_pair_gate_drain=$&n_gd nmos_pair_drain_source=$&n_ds pmos_pair_gate_drain=$&m_p_gd"
    let worst = (worst + now + abs(worst - now)) / 2
    let found_now = $found + 1
    set found = $&found_now
  else
    echo "point vctrl=$control_v: no oscillation measured"
  end
  * worst lives in the constants plot, so it outlasts the transient's
  destroy all
end

if $found = 2
  let k = 0
  foreach name $names
    let value = worst[k]
    echo "$name = $&value"
    let k = k + 1
  end
else
  echo "stress: only $found of 2 points oscillated, no figures"
end
.endc
.end
