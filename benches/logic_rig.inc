* logic_rig.inc: oscillator model and wake logic through XSPICE bridges
* ------------------------------------------------------------------------------
* The model (OSDI) and the RTL (Icarus through d_cosim) run together. Every
* bridge and the co-simulation have explicit delays: XSPICE defaults to 1 ns.
* Levels are read at half the nominal supply, as the kit cells' inputs read
* them, and the outputs swing to it whatever the supply does.

.param vdd    = 1.2
.param vctrl  = 0.6

* ---- control; the deck gives the supply ----
VCTL  VCTRL 0  {vctrl}

* ---- oscillator model ----
* The checks read the envelope state, not the carrier, so 8 steps a period
* (the model's least, a fifth of its default) are enough. BIAS_OK is the
* model's bias-settled flag; a deck may hold it low through a switch.
NVCO  VDD 0 VCTRL BIAS_EN OUTP OUTN AMP_OK BIAS_OK  vco_logic
.model vco_logic vco_model dead={dead} steps=8

* ---- enable source: 100 ps edges through 1 kohm into a kit input ----
REN   ENSRC EN  1k
CEN   EN    0   5f

* ---- analog to logic ----
ABIN  [EN AMP_OK BIAS_OK] [EN_D AMP_OK_D BIAS_OK_D]  bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p

* ---- wake logic (Icarus) ----
* 20 ps, not 5: BIAS_OK answers BIAS_EN at once, and at 5 ps the
* co-simulation ran ahead of ngspice's time (doc/notes/logic-cosim-time-reversal.md)
AWAKE [EN_D AMP_OK_D BIAS_OK_D]
+     [READY_D PRE_D PRE_B_D BIAS_EN_D BIAS_EN_B_D DET_EN_D DET_EN_B_D]  wake_logic
.model wake_logic d_cosim simulation="ivlng" sim_args=["wake_cosim.vvp"] delay=20p

* ---- logic to analog: 20 ps edges, unknown at half the supply ----
ABOUT [READY_D PRE_D PRE_B_D BIAS_EN_D BIAS_EN_B_D DET_EN_D DET_EN_B_D]
+     [READY PRE PRE_B BIAS_EN BIAS_EN_B DET_EN DET_EN_B]  bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* ---- loads: a kit cell input on READY ----
CREADY READY 0  5f
