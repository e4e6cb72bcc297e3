# ------------------------------------------------------------------------------
# merge_units.test: tests of the unit merge of an extracted core
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts merge_units.tcl]
set cases [file join $root tests cases]
set scratch [file join [tcltest::temporaryDirectory] merge_units_[pid]]
file mkdir $scratch

proc merged {schematic} {
    global cases scratch
    set out [file join $scratch out.spice]
    file delete $out
    merge::main [file join $cases merge_extracted.spice] [file join $cases $schematic] core $out
    return [dict get [netlist::read_subckts $out] core]
}

proc devices {core} {
    return [lmap e [dict get $core elements] {expr {[merge::is_mos $e] ? $e : [continue]}}]
}

# ---- merge ----
test ports-schematic-order {ports follow the schematic, not the extraction} -body {
    dict get [merged merge_schematic.spice] ports
} -result {IN OUT TAIL BIAS VSS}

test units-stay-apart {two units of two fingers give two devices, not one or four} -body {
    set rf [lmap e [devices [merged merge_schematic.spice]] {
        expr {[dict get $e params l] eq "0.13u" ? [dict get $e params ng] : [continue]}
    }]
} -result {2 2}

test width-summed {a unit's width is the sum of its fingers} -body {
    set widths [lmap e [devices [merged merge_schematic.spice]] {
        expr {[dict get $e params l] eq "0.13u" ? [netlist::parse_value [dict get $e params w]] : [continue]}
    }]
    expr {abs([lindex $widths 0] - 4e-6) < 1e-12 && abs([lindex $widths 1] - 4e-6) < 1e-12}
} -result 1

test swapped-fingers-merge {fingers with drain and source swapped are one device} -body {
    set plain [lmap e [devices [merged merge_schematic.spice]] {
        expr {[dict get $e params l] eq "0.5u" ? [dict get $e params ng] : [continue]}
    }]
} -result {2}

test rf-flag {the RF flag comes from the schematic, pre_layout is cleared} -body {
    lsort [lmap e [devices [merged merge_schematic.spice]] {
        list [dict get $e params l] [dict get $e params rfmode] [dict get $e params pre_layout]
    }]
} -result {{0.13u 1 0} {0.13u 1 0} {0.5u 0 0}}

test capacitors-kept {every parasitic capacitor survives, inner nets apart} -body {
    set caps [lmap e [dict get [merged merge_schematic.spice] elements] {
        expr {[string match C* [dict get $e name]] ? [dict get $e nodes] : [continue]}
    }]
    list [llength $caps] [llength [lsort -unique [lmap c $caps {lindex $c 0}]]]
} -result {5 4}

# ---- equal units as one device with m ----
proc merged_parallel {schematic} {
    global cases scratch
    set out [file join $scratch parallel.spice]
    file delete $out
    merge::main [file join $cases merge_extracted.spice] [file join $cases $schematic] core $out 1
    return [dict get [netlist::read_subckts $out] core]
}

test parallel-units {two equal units on the same nets are one device of the unit's size with m=2} -body {
    lmap e [devices [merged_parallel merge_schematic.spice]] {
        expr {[dict get $e params l] eq "0.13u" ? [list [dict get $e params ng] [netlist::parse_value [dict get $e params w]] [dict get $e params m]] : [continue]}
    }
} -result {{2 4e-6 2}}

test parallel-keeps-single {a device with no equal twin gets no m} -body {
    lmap e [devices [merged_parallel merge_schematic.spice]] {
        expr {[dict get $e params l] eq "0.5u" ? [dict exists $e params m] : [continue]}
    }
} -result {0}

test parallel-nets-apart {units on different nets stay apart} -body {
    set elements [list \
        [dict create name X1 nodes {A G1 S B} model sg13_lv_pmos params {w 3e-05 l 0.25u ng 15}] \
        [dict create name X2 nodes {A G2 S B} model sg13_lv_pmos params {w 3e-05 l 0.25u ng 15}] \
        [dict create name X3 nodes {A G1 S B} model sg13_lv_pmos params {w 3e-05 l 0.25u ng 15}]]
    lmap e [merge::parallel_units $elements] { list [dict get $e name] [expr {[dict exists $e params m] ? [dict get $e params m] : 1}] }
} -result {{X1 2} {X2 1}}

test parallel-sizes-apart {units of different sizes stay apart, and an m already given adds up} -body {
    set elements [list \
        [dict create name X1 nodes {A G S B} model sg13_lv_nmos params {w 2e-06 l 0.13u ng 2 m 2}] \
        [dict create name X2 nodes {A G S B} model sg13_lv_nmos params {w 4e-06 l 0.13u ng 2}] \
        [dict create name X3 nodes {A G S B} model sg13_lv_nmos params {w 2e-06 l 0.13u ng 2}]]
    lmap e [merge::parallel_units $elements] { list [dict get $e name] [expr {[dict exists $e params m] ? [dict get $e params m] : 1}] }
} -result {{X1 3} {X2 1}}

test parallel-capacitors-kept {every parasitic capacitor survives the parallel step} -body {
    llength [lmap e [dict get [merged_parallel merge_schematic.spice] elements] {
        expr {[string match C* [dict get $e name]] ? 1 : [continue]}
    }]
} -result 5

# ---- inputs that must fail ----
test missing-schematic-device {a device with no schematic counterpart fails} -body {
    set handle [open [file join $scratch short.spice] w]
    puts $handle ".subckt core IN OUT TAIL BIAS VSS\nXM1 OUT IN TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1\n.ends"
    close $handle
    merge::main [file join $cases merge_extracted.spice] [file join $scratch short.spice] core [file join $scratch out.spice]
} -returnCodes error -match glob -result {*has no schematic device*}

test missing-extraction {a missing extraction fails} -body {
    merge::main [file join $scratch none.spice] [file join $cases merge_schematic.spice] core [file join $scratch out.spice]
} -returnCodes error -match glob -result {*missing*}

test garbled-extraction {an extraction without the cell fails} -body {
    merge::main [file join $cases garbled.txt] [file join $cases merge_schematic.spice] core [file join $scratch out.spice]
} -returnCodes error -match glob -result {*not in*}

file delete -force $scratch
cleanupTests
