# ------------------------------------------------------------------------------
# extract_core.tcl: hierarchical capacitance extraction of the drawn core
# ------------------------------------------------------------------------------
# Run in build/layout after 'make layout':
#   magic -dnull -noconsole -rcfile <kit magicrc> ../../scripts/extract_core.tcl
# Writes vco_core.hier.spice, one subcircuit a drawn unit, for merge_units.tcl.

load vco_core
select top cell

# ---- extraction ----
extract no resistance
extract all

# ---- netlist ----
ext2spice hierarchy on
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o vco_core.hier.spice

quit -noprompt
