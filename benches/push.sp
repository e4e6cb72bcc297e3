push: supply pushing at 2.44 GHz
* ------------------------------------------------------------------------------
* push.sp: frequency change with the core supply, VDD +- 30 mV
* ------------------------------------------------------------------------------
* Two transients at VCTRL 0.6 V (2.43 GHz at typical), the supply 30 mV above
* and below its corner value; the bench fixtures stay on VBENCH, the IP's wake
* logic moves with the core. Both run as the tune bench does (tune_run.inc), so
* the step's dispersion cancels, but hold PRE to 50 ns and read the 10 periods
* from 54 ns: the varactor and NMOS gates' settling during the hold depends on
* the supply, and at typ a 36 ns hold read 56.0 MHz/V, 40 ns 58.5, 50 ns 59.8
* and 150 ns 61.3 (tune-point CPU note).

.include $ROOT/spice/fixtures.spice
.include $ROOT/spice/vco_osc.spice

* ---- supplies and reference ----
VBENCH  vbench  0  {vdd}
EBASE   vbase   0  vbench 0 1
VSTEP   vdd     vbase  0
xiref   iref    vbench  iref_src

* ---- enable from the bench driver, detector verdict from a kit buffer ----
* AMP_OK rises at 50 ns, and the logic releases PRE.
EEN     en_in   0  vbench 0 1
xen     en_in   en  vbench 0 en_drv
VAMP    amp_ctl 0  pwl(0 0 50n 0 50.05n 1)
EAMP    amp_in  0  vol = 'v(amp_ctl) * v(vbench)'
xamp    amp_ok  amp_in  vbench 0 sg13g2_buf_2

* ---- wake logic of the IP, on the stepped supply ----
xctl    vdd 0 en amp_ok bias_ok ready pre pre_b bias_en bias_en_b det_en det_en_b wake_ctrl

* ---- control voltage through the loop filter ----
VCTL    vsrc    0  0.6
xlf     vctrl   vsrc  loop_filter

* ---- core, tank inductor, buffer and divider ----
xcore   vdd 0 tankp tankn vctrl iref nbias bias_en bias_en_b pre pre_b bias_ok amp_ok vco_osc
xtank   tankp tankn tank_l
xbuf    vdd 0 tankp tankn outp outn nbias bias_en bias_en_b vco_buf
xdiv    outp outn vbench 0 div_load

* ---- start-up kick: 10 fC into the tank ----
IKICK   tankn   tankp  pulse(0 50u 0.1n 20p 20p 0.18n 1)

.control
set num_threads=1
save v(tankp) v(tankn) v(pre) v(pre_b) v(amp_ok) v(vbench)
* 10 periods from 54 ns end by 59 ns down to 2.2 GHz
set tune_stop = 59n
set found = 0
foreach supply_step 0.03 -0.03
  alter VSTEP dc = $supply_step
.include $ROOT/benches/tune_run.inc
  * AMP_OK at 50 ns, and the reading after the release
  let pre_ok = pre_ok * (t_amp gt 49e-9) * (t_pre lt 54e-9)
  let periods10 = 0
  meas tran periods10 trig vd val=0 td=54n rise=1 targ vd val=0 td=54n rise=11
  if pre_ok = 0
    echo "point step=$supply_step: PRE not released through the logic within 4 ns of AMP_OK (pre_fall_ns=$&pre_fall_ns)"
  else
    if periods10 > 0
      let f_mhz = 10 / periods10 / 1e6
      echo "point step=$supply_step f_mhz=$&f_mhz pre_fall_ns=$&pre_fall_ns"
      * kept as kHz above 2 GHz, since a variable holds six digits
      let f_khz = (f_mhz - 2000) * 1000
      if $supply_step = 0.03
        set f_up = $&f_khz
      else
        set f_down = $&f_khz
      end
      let found_now = $found + 1
      set found = $&found_now
    else
      echo "point step=$supply_step: no oscillation measured"
    end
  end
  destroy all
end
if $found = 2
  let mhz_per_v = abs($f_up - $f_down) / 1000 / 0.06
  echo "mhz_per_v = $&mhz_per_v"
else
  echo "push: only $found of 2 supplies oscillated with PRE released, no figure"
end
.endc
.end
