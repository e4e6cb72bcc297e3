# ------------------------------------------------------------------------------
# vco_core.tcl: drawn core, cross-coupled pairs, varactors, tail mirror
# ------------------------------------------------------------------------------
# Every device here is drawn in layout/vco_core.tcl. The tank devices use the
# kit's RF model (rfmode=1), one instance for each unit that the layout places,
# since the model's gate offset resistance is per instance.
block vco_core {VDD VSS TANKP TANKN VCTRL GN1 GN2 VG1 VG2 IREF NBIAS TG}

# ---- unit counts ----
set pmos_units     6
set nmos_units     5
set varactor_units 16

group "PMOS pair, DC cross-coupled"
for {set i 1} {$i <= $pmos_units} {incr i} {
    dev MP1_$i sg13_lv_rf_pmos {D TANKP G TANKN S VDD B VDD} {w=32u l=0.13u ng=16} "unit $i of $pmos_units: 192 um a side for 1.5 mA, gm within 8% of the NMOS gm through Cn; 2 um fingers"
    dev MP2_$i sg13_lv_rf_pmos {D TANKN G TANKP S VDD B VDD} {w=32u l=0.13u ng=16} "matched to MP1_$i"
}

group "NMOS pair, cross-coupled through Cn"
for {set i 1} {$i <= $nmos_units} {incr i} {
    dev MN1_$i sg13_lv_rf_nmos {D TANKP G GN1 S TAIL B VSS} {w=28u l=0.13u ng=14} "unit $i of $nmos_units: 140 um a side, gm through Cn near the PMOS gm; 2 um fingers"
    dev MN2_$i sg13_lv_rf_nmos {D TANKN G GN2 S TAIL B VSS} {w=28u l=0.13u ng=14} "matched to MN1_$i"
}
dev CN1 cap_cmim {c0 TANKN c1 GN1} {w=27u l=27u} "1.1 pF, about eight times the gate load, so 88% of the swing reaches the gate; bottom plate on the gate"
dev CN2 cap_cmim {c0 TANKP c1 GN2} {w=27u l=27u} "matched to CN1"

group "fixed tank capacitance"
dev CT1 cap_cmim {c0 TANKP c1 TANKN} {w=10u l=10u} "the trim, set on the extracted core: centres the band between the slow and fast corners"
dev CT2 cap_cmim {c0 TANKN c1 TANKP} {w=10u l=10u} "CT1 mirrored, so each tank node carries one bottom plate"

group "varactors, AC-coupled"
for {set i 1} {$i <= $varactor_units} {incr i} {
    dev MV1_$i sg13_lv_rf_pmos {D VCTRL G VG1 S VCTRL B VCTRL} {w=30u l=0.25u ng=15} "unit $i of $varactor_units: 480 um a side covers the band with about 30 MHz to spare at each edge on the extracted core, with the lowest tuning gain that does; one RF instance a drawn unit, since the gate offset resistance is per instance; L 0.25 um keeps the channel loss low with a 2.5:1 C-V ratio"
    dev MV2_$i sg13_lv_rf_pmos {D VCTRL G VG2 S VCTRL B VCTRL} {w=30u l=0.25u ng=15} "matched to MV1_$i"
}
dev CC1 cap_cmim {c0 TANKP c1 VG1} {w=66u l=66u} "6.5 pF, four times the varactor maximum; bottom plate on the varactor gate"
dev CC2 cap_cmim {c0 TANKN c1 VG2} {w=66u l=66u} "matched to CC1"

group "tail mirror"
dev MREF  sg13_lv_nmos {D IREF G NBIAS S VSS B VSS} {w=10u l=1u ng=2}    "reference diode, 10 uA per um; drawn at the centre of MTAIL"
dev MTAIL sg13_lv_nmos {D TAIL G TG S VSS B VSS}    {w=300u l=1u ng=60}   "1:30 from MREF for 3.0 mA, which the start-up margin needs with the RF losses; L 1 um for a quarter of the flicker noise that the tail ISF converts, Vdsat still 70 mV under the tail at ss, 1.14 V, -20 C; 5 um fingers as MREF"

