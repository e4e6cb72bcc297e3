gm: start-up negative conductance against tank, varactor and buffer loss
* ------------------------------------------------------------------------------
* gm.sp: start-up conductance of the pairs at 2.44 GHz
* ------------------------------------------------------------------------------
* The ratio is not taken from the devices' gm alone, so it cannot be flattered.
* A 1 A AC current between TANKP and TANKN gives the net differential
* conductance G_net = Re(1/Vd) of everything on the tank at 2.44 GHz: inductor,
* varactors with their series and bias resistors, pairs, Cn coupling, bias and
* precharge switches, buffer and wiring. G_neg = (gm_n Re(alpha) + gm_p)/2 is the
* pairs' gross transconductance, alpha the measured Cn coupling to the NMOS
* gates. The loss is what G_neg has to overcome, G_neg + G_net, so it also holds
* the pairs' own gds and any shortfall of the quasi-static gm at 2.44 GHz. An
* overstated gm raises the loss by the same amount and lowers the ratio.
* Worst case over VCTRL 0.1, 0.6, 1.1 V and over precharge closed (the start-up
* state) and open.

.include $ROOT/spice/fixtures.spice

* ---- supplies and reference ----
VDD     vdd     0  {vdd}
VBENCH  vbench  0  {vdd}
xiref   iref    vbench  iref_src

* ---- enable and precharge from kit buffers ----
VEN     en_in   0  {vdd}
VENB    enb_in  0  0
EPRE    pre_in  0  vbench 0 1
EPREB   preb_in 0  vbench 0 0
xdrv1   bias_en   en_in   vbench 0 sg13g2_buf_2
xdrv2   bias_en_b enb_in  vbench 0 sg13g2_buf_2
xdrv3   pre       pre_in  vbench 0 sg13g2_buf_2
xdrv4   pre_b     preb_in vbench 0 sg13g2_buf_2

* ---- control voltage through the loop filter ----
VCTL    vsrc    0  0.6
xlf     vctrl   vsrc  loop_filter

* ---- core, tank inductor, buffer and divider ----
xcore   vdd 0 tankp tankn vctrl iref nbias bias_en bias_en_b pre pre_b vco_core
xtank   tankp tankn tank_l
xbuf    vdd 0 tankp tankn outp outn nbias bias_en bias_en_b vco_buf
xdiv    outp outn vbench 0 div_load

* ---- differential test current ----
IAC     tankn   tankp  dc 0 ac 1

.control
set num_threads=1
* results persist as variables, since every analysis opens a new plot
set worst = 1e6
set found = 0
foreach control_v 0.1 0.6 1.1
  alter VCTL dc = $control_v
  foreach precharge 1 0
    alter EPRE gain = $precharge
    if $precharge = 1
      alter EPREB gain = 0
    else
      alter EPREB gain = 1
    end
    op
    let gmn_dev = (@n.xcore.xmn1.nsg13_lv_nmos[gm] + @n.xcore.xmn2.nsg13_lv_nmos[gm]) / 2
    let gmp_dev = (@n.xcore.xmp1.nsg13_lv_pmos[gm] + @n.xcore.xmp2.nsg13_lv_pmos[gm]) / 2
    set gmn_dev = $&gmn_dev
    set gmp_dev = $&gmp_dev
    set v_tail = $&v(xcore.tail)
    echo "op vcm=$&v(tankp) vtail=$&v(xcore.tail) vdsat_n=$&@n.xcore.xmn1.nsg13_lv_nmos[vdss] vdsat_t=$&@n.xcore.xmtail.nsg13_lv_nmos[vdss] vbn=$&v(xcore.vbn) vb=$&v(xcore.vb)"
    ac lin 1 2.44e9 2.44e9
    let vd = v(tankp) - v(tankn)
    let alpha = real((v(xcore.gn2) - v(xcore.gn1)) / vd)
    let g_net = real(1 / vd)
    let g_neg = ($gmn_dev * alpha + $gmp_dev) / 2
    let g_loss = g_neg + g_net
    let ratio_here = 0
    if g_loss > 0
      let ratio_here = g_neg / g_loss
      let worst_now = $worst
      if ratio_here < worst_now
        set worst = $&ratio_here
      end
      let found_now = $found + 1
      set found = $&found_now
    end
    let gneg_ms = g_neg * 1000
    let gloss_ms = g_loss * 1000
    echo "point vctrl=$control_v precharge=$precharge gneg_ms=$&gneg_ms gloss_ms=$&gloss_ms ratio=$&ratio_here"
    if $control_v = 0.6
      if $precharge = 1
        let gmn_eff = $gmn_dev * alpha
        set gmn_report = $&gmn_eff
        set gmp_report = $gmp_dev
        set vtail_report = $v_tail
      end
    end
    destroy all
  end
end
if $found = 6
  let ratio = $worst
  let gmn_ms = $gmn_report * 1000
  let gmp_ms = $gmp_report * 1000
  let gm_balance = $gmn_report / $gmp_report
  let v_tail_mv = $vtail_report * 1000
  echo "ratio = $&ratio"
  echo "gmn_ms = $&gmn_ms"
  echo "gmp_ms = $&gmp_ms"
  echo "gm_balance = $&gm_balance"
  echo "v_tail_mv = $&v_tail_mv"
else
  echo "gm: only $found of 6 points gave a positive loss, no figures"
end
.endc
.end
