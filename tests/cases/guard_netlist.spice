* guard.test: two RF tank devices and a plain one
.subckt vco_core VDD VSS TANKP TANKN
XMP1 VDD TANKN TANKP VDD sg13_lv_pmos w=3.2e-05 l=0.13u ng=16 pre_layout=0 rfmode=1 m=6
XMP2 VDD TANKP TANKN VDD sg13_lv_pmos w=3.2e-05 l=0.13u ng=16 pre_layout=0
+ rfmode = 1 m=6
XMT TAIL NB VSS VSS sg13_lv_nmos w=66u l=1u ng=33
.ends vco_core
