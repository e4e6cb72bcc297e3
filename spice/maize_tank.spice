* ------------------------------------------------------------------------------
* maize_tank.spice: 2.4 GHz complementary LC VCO, top level
* ------------------------------------------------------------------------------

.subckt maize_tank VDD VSS IREF VCTRL EN TANKP TANKN OUTP OUTN READY

* core: pairs, varactors and tail mirror with their slow bias
xcore VDD VSS TANKP TANKN VCTRL IREF NBIAS BIAS_EN BIAS_EN_B PRE PRE_B BIAS_OK AMP_OK vco_osc

* output buffer into the divider
xbuf  VDD VSS TANKP TANKN OUTP OUTN NBIAS BIAS_EN BIAS_EN_B vco_buf

* amplitude detector
xdet  VDD VSS OUTP OUTN NBIAS DET_EN DET_EN_B AMP_OK amp_det

* wake logic
xctl  VDD VSS EN AMP_OK BIAS_OK READY PRE PRE_B BIAS_EN BIAS_EN_B DET_EN DET_EN_B wake_ctrl

.ends maize_tank
