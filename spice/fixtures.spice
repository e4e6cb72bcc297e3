* ------------------------------------------------------------------------------
* fixtures.spice: bench parts around maize_tank
* ------------------------------------------------------------------------------
* The tank inductor, the divider input stage, the loop filter, the reference
* current and the CMOS driver and load all belong to the bench, not to the IP.
* They run from their own supply VBENCH so that the IP's supply current is
* measured alone.

* ---- tank inductor ----
* 2.5 nH with Q = 10 at 2.44 GHz: 2*pi*2.44G*2.5n / 3.83 = 10.0
.subckt tank_l P N rs=3.83
L1 P MID 2.5n
R1 MID N {rs}
.ends tank_l

* ---- CML latch (divider stage) ----
* The clock comes straight from vco_buf: 0.93 to 0.98 V peak differential about
* a common mode of 0.57 to 0.68 V, so the clock pairs switch fully but the tail
* node sits at 0.15 to 0.3 V. Hold-pair loop gain gm x (RL || ro) at balance,
* 1.62 at ss, 1.14 V, 85 C and 1.82 at tt, 27 C.
.subckt cml_latch D DB CK CKB Q QB VDD VSS NB
* clock pair: the divider input load, kept
XMTRK  TRK  CK   TAIL VSS sg13_lv_nmos w=6u   l=0.13u ng=3
* matched to XMTRK
XMHLD  HLD  CKB  TAIL VSS sg13_lv_nmos w=6u   l=0.13u ng=3
* track pair, sized as the hold pair: gain gm x RL 1.6 to 1.8
XMDP   QB   D    TRK  VSS sg13_lv_nmos w=4u   l=0.13u ng=2
* matched to XMDP
XMDN   Q    DB   TRK  VSS sg13_lv_nmos w=4u   l=0.13u ng=2
* hold pair, 1 mS at 120 uA a side at ss, 85 C
XMHP   QB   Q    HLD  VSS sg13_lv_nmos w=4u   l=0.13u ng=2
* matched to XMHP
XMHN   Q    QB   HLD  VSS sg13_lv_nmos w=4u   l=0.13u ng=2
* 300 uA at a quarter of the 8 um tail's current density, for a tail node at 0.15 V:
* at ss, 85 C the divider output is 484 mV peak against 393 mV with 8 um
XMT    TAIL NB   VSS  VSS sg13_lv_nmos w=32u  l=0.5u  ng=16
* 0.54 V swing at 300 uA; 1.2k gave a loop gain of 1.09 at ss, 85 C and no division
RLP   VDD  QB   1.8k
* matched to RLP
RLN   VDD  Q    1.8k
.ends cml_latch

* ---- divider input stage: a CML divide-by-2 ----
* The clock pairs of both latches load each input with about 30 fF of gate;
* CW adds 10 fF of wiring a side.
.subckt div_load INP INN VDD VSS
XL1 Q2B Q2  INP INN Q1 Q1B VDD VSS NB cml_latch
XL2 Q1  Q1B INN INP Q2 Q2B VDD VSS NB cml_latch
* mirror input, a quarter of each tail XMT
XMB  NB  NB  VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4
* 300 uA into each latch
IB  VDD NB  75u
CWP INP VSS 10f
CWN INN VSS 10f
.ends div_load

* ---- loop filter at VCTRL ----
* Charge-pump output modelled as a high source resistance. Its resistors are
* bench parts and noiseless, so the phase-noise estimate counts the IP alone.
.subckt loop_filter VCTRL VSRC
RCP VSRC VCTRL 1Meg noisy=0
C1  VCTRL 0    10p
R2  VCTRL LFM  10k noisy=0
C2  LFM   0    100p
.ends loop_filter

* ---- reference current ----
.subckt iref_src IREF VSUP
I1 VSUP IREF 100u
.ends iref_src

* ---- CMOS driver for EN and load for READY ----
.subckt en_drv IN EN VSUP VSS
X1 EN IN VSUP VSS sg13g2_buf_2
.ends en_drv

.subckt ready_load READY VSUP VSS
X1 RB READY VSUP VSS sg13g2_inv_1
.ends ready_load
