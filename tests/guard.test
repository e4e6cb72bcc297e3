# ------------------------------------------------------------------------------
# guard.test: tests of the guard benches' runner and the ngspice log check
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches guard.tcl]

proc case_text {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# ---- default model ----
test default-model-count {every RF device, continued lines too, and no other} -body {
    lassign [guard::default_model [case_text guard_netlist.spice]] text count
    list $count [regexp -all {rfmode=0} $text] [regexp -all {rfmode\s*=\s*1} $text] \
        [string match "*XMT TAIL NB VSS VSS sg13_lv_nmos w=66u l=1u ng=33*" $text]
} -result {2 2 0 1}

test default-model-none {a netlist without an RF device fails} -body {
    guard::default_model "XM1 D G S B sg13_lv_nmos w=1u l=0.13u rfmode=10\n"
} -returnCodes error -match glob -result {no device with rfmode=1*}

# ---- deck ----
test deck-root {the title becomes a comment, the header and netlist come first, $ROOT is the project} -body {
    set text [guard::deck [file join $cases guard_deck.sp] /h/header.spice /n/cells.spice]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] \
        [expr {[lsearch -exact $lines ".include $root/benches/whole_rig.inc"] > 0}]
} -result {{* guard.test: a deck template} {.include "/h/header.spice"} {.include "/n/cells.spice"} 1}

test usage {an unknown bench fails} -body {
    guard::main {wake}
} -returnCodes error -match glob -result {usage:*}

# ---- ngspice log ----
test log-clean {a clean log has no failure} -body {
    ngspice::failure [case_text model_log_clean.txt]
} -result {}

test log-timestep {a time-step failure is named by its line} -body {
    ngspice::failure [case_text ngspice_failed.log]
} -result {Error: Timestep too small; initial timepoint: trouble with node xcore.tail}

test log-subckt {an unknown subcircuit voids the run, whatever its case} -body {
    ngspice::failure "Circuit: x\nERROR: Unknown subckt: xctl vdd 0 wake_ctrl\nmore"
} -result {ERROR: Unknown subckt: xctl vdd 0 wake_ctrl}

test run-missing-deck {a deck that is not there fails} -setup {
    set folder [makeDirectory guard_run]
} -body {
    ngspice::run $folder nodeck.sp
} -cleanup {
    removeDirectory guard_run
} -returnCodes error -match glob -result {ngspice failed in *}

cleanupTests
