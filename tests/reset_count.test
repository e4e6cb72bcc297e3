# ------------------------------------------------------------------------------
# reset_count.test: tests of the reset test's unknown-output count
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts reset_count.tcl]
set cases  [file join $root tests cases]

proc run_count {name {outputs {}}} {
    set code [catch {exec tclsh $::script [file join $::cases $name] {*}$outputs 2>@1} output]
    return [list $code $output]
}

source $script

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} { return "" }
    return $value
}

# ---- counts ----
test count-known {no unknown output among six checks} -body {
    lassign [run_count reset_known.log] code output
    list $code [figure $output checks] [figure $output unknown_outputs]
} -result {0 6 0}

test count-unknown {x, z and X each count once: three of six} -body {
    lassign [run_count reset_unknown.log] code output
    list $code [figure $output unknown_outputs] [regexp {unknown: BIAS_EN@2.000} $output]
} -result {0 3 1}

# ---- every output at every check time ----
test outputs-all {three outputs named, each checked at both times} -body {
    lassign [run_count reset_known.log {READY PRE PRE_B}] code output
    list $code [figure $output checks] [figure $output check_times]
} -result {0 6 2}

test outputs-unchecked {an output never checked fails} -body {
    lassign [run_count reset_known.log {READY PRE PRE_B DET_EN}] code output
    list $code [regexp {DET_EN not checked} $output]
} -result {1 1}

test outputs-gap {an output left out at one check time fails} -body {
    lassign [run_count reset_gap.log {READY PRE PRE_B}] code output
    list $code [regexp {PRE_B not checked at 22.000} $output]
} -result {1 1}

test outputs-gap-unnamed {the same log passes when no outputs are named} -body {
    lindex [run_count reset_gap.log] 0
} -result 0

test outputs-twice {an output checked twice at one time fails} -body {
    lassign [run_count reset_twice.log {READY PRE PRE_B}] code output
    list $code [regexp {PRE checked twice} $output]
} -result {1 1}

test outputs-foreign {a checked name that is not an output fails} -body {
    lassign [run_count reset_unknown.log {READY PRE PRE_B}] code output
    list $code [regexp {BIAS_EN is not an output} $output]
} -result {1 1}

# ---- output ports of the RTL ----
proc ports_text {} {
    set handle [open [file join $::cases reset_ports.sv] r]
    set text [read $handle]
    close $handle
    return $text
}

test ports-header {outputs in order: shared and vector declarations, not a commented one or another module's} -body {
    reset_count::outputs [ports_text] ports
} -result {READY PRE PRE_B DONE}

test ports-other {the first module's own output} -body {
    reset_count::outputs [ports_text] other
} -result {Z}

test ports-none {a module without outputs fails} -body {
    reset_count::outputs [ports_text] quiet
} -returnCodes error -result {module quiet has no output}

test ports-missing {a module that is not there fails} -body {
    reset_count::outputs [ports_text] wake_ctrl
} -returnCodes error -result {no module wake_ctrl}

# ---- bad logs ----
test log-garbled {a line the testbench does not print fails} -body {
    lindex [run_count reset_garbled.log] 0
} -result 1

test log-unfinished {a log without its end line fails} -body {
    lindex [run_count reset_unfinished.log] 0
} -result 1

test log-short {an end line counting more checks than the log holds fails} -body {
    lindex [run_count reset_short.log] 0
} -result 1

test log-empty {an empty log fails} -body {
    lindex [run_count empty.txt] 0
} -result 1

test log-missing {a missing log fails} -body {
    lindex [run_count no_such_reset.log] 0
} -result 1

cleanupTests
