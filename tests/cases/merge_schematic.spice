* schematic of the merge_units test core
.subckt core IN OUT TAIL BIAS VSS
XM1 OUT IN TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 rfmode=1
XM2 OUT IN TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 rfmode=1
XM3 TAIL BIAS VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
.ends
