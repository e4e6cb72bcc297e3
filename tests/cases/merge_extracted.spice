* two drawn units of two fingers each and a plain device, as Magic writes
* a hierarchical extraction (written for the merge_units tests)
.subckt unit_n D G S B
X0 S G D B sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u
X1 D G S B sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u
C0 G B 1.5f
C1 a_10_20# B 0.2f
.ends

.subckt core OUT VSS IN TAIL BIAS
X0 OUT IN TAIL VSS unit_n
X1 OUT IN TAIL VSS unit_n
X2 TAIL BIAS VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u
X3 VSS BIAS TAIL VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u
C0 OUT VSS 3f
.ends
