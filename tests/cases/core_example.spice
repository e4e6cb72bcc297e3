* ------------------------------------------------------------------------------
* core_example.spice: small complementary core for the role tests
* ------------------------------------------------------------------------------
.subckt vco_core VDD VSS TANKP TANKN VCTRL IREF NBIAS BIAS_EN BIAS_EN_B PRE PRE_B
XMP1  TANKP TANKN VDD   VDD   sg13_lv_pmos w=20u l=0.13u ng=10 m=1
XMP2  TANKN TANKP VDD   VDD   sg13_lv_pmos w=20u l=0.13u ng=10 m=1
XMN1  TANKP GN1   TAIL  VSS   sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XMN2  TANKN GN2   TAIL  VSS   sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XCN1  TANKN GN1   cap_cmim w=10u l=10u m=1
XCN2  TANKP GN2   cap_cmim w=10u l=10u m=1
XRG1  VBN   GN1   VSS rppd w=0.5u l=50u m=1 b=0
XRG2  VBN   GN2   VSS rppd w=0.5u l=50u m=1 b=0
XMV1  VCTRL VG1   VCTRL VCTRL sg13_lv_pmos w=50u l=0.25u
+ ng=25 m=1
XMV2  VCTRL VG2   VCTRL VCTRL sg13_lv_pmos w=50u l=0.25u ng=25 m=1
XCC1  TANKP VG1   cap_cmim w=40u l=40u m=1
XCC2  TANKN VG2   cap_cmim w=40u l=40u m=1
XRB1  VB    VG1   VSS rppd w=0.5u l=1000u m=1 b=0
XRB2  VB    VG2   VSS rppd w=0.5u l=1000u m=1 b=0
XMREF IREF  NBIAS VSS   VSS   sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XRF   NBIAS TG    VSS rppd w=0.5u l=1000u m=1 b=0
XCF   TG    VSS   cap_cmim w=40u l=40u m=1
XMT   TAIL  TG    VSS   VSS   sg13_lv_nmos w=40u l=0.5u ng=8 m=1
XSB1  VG1   PRE   VB    VSS   sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1
CWT   TAIL  VSS   20f
.ends
