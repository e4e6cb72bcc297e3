* ------------------------------------------------------------------------------
* vco_osc.spice: drawn core with its slow bias
* ------------------------------------------------------------------------------

.subckt vco_osc VDD VSS TANKP TANKN VCTRL IREF NBIAS BIAS_EN BIAS_EN_B PRE PRE_B BIAS_OK AMP_OK

* pairs, varactors, tank capacitors and tail mirror (drawn)
xc VDD VSS TANKP TANKN VCTRL GN1 GN2 VG1 VG2 IREF NBIAS TG vco_core

* gate and varactor bias, tail filter, precharge and enable switches, bias flag
xb VDD VSS IREF NBIAS TG GN1 GN2 VG1 VG2 BIAS_EN BIAS_EN_B PRE PRE_B BIAS_OK AMP_OK vco_bias

.ends vco_osc
