# ------------------------------------------------------------------------------
# results.test: tests of the results table
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts results.tcl]
set cases  [file join $root tests cases]

proc table {values} {
    set code [catch {exec tclsh $::script [file join $::cases $values] \
        [file join $::cases results_limits.toml] 2>@1} output]
    return [list $code $output]
}

proc line_of {output row} {
    foreach line [split $output \n] {
        if {[string match "| $row |*" $line]} { return $line }
    }
    return ""
}

foreach values {results_values.csv results_values_reversed.csv} {
    test worst-max-$values {largest power is the worst, whatever the order} -body {
        lassign [table $values] code output
        list $code [string match "*| 5.4 |*typ temp=85*| met |" [line_of $output power]]
    } -result {0 1}

    test worst-min-$values {lowest top of the band is the worst} -body {
        lassign [table $values] code output
        string match "*| 2.5258 |*slow temp=85*| met |" [line_of $output tuning_high]
    } -result 1

    test worst-window-$values {nearest either bound of a window is the worst} -body {
        lassign [table $values] code output
        string match "*| 2.479 |*typ, schematic | met |" [line_of $output function_typ]
    } -result 1
}

test ramp-condition {the ramp bench's run names its supply ramp with EN high} -body {
    lassign [table results_values.csv] code output
    list $code [string match "*| ramp, 1 us supply ramp with EN high, typ, schematic | met |" \
        [line_of $output ready_guard_ramp]] [string match "*| wake, typ temp=85, schematic |*" \
        [line_of $output power]]
} -result {0 1 1}

test not-measured {a row with no value is said to be not measured} -body {
    lassign [table results_values.csv] code output
    string match "*not measured |" [line_of $output pushing]
} -result 1

test garbled {a garbled values file fails} -body {
    lindex [table results_garbled.csv] 0
} -result 1

test missing {a missing values file fails} -body {
    lindex [table no_such_values.csv] 0
} -result 1

# ---- the label of runs that hold the drawn core ----
proc labelled {benches} {
    catch {exec tclsh $::script [file join $::cases results_values.csv] \
        [file join $::cases results_limits.toml] [file join $::cases $benches] 2>@1} output
    return [list [line_of $output power] [line_of $output tuning_high]]
}

test label-core {a deck that instantiates the core and a command whose cells name it say so} -body {
    lmap line [labelled results_benches.toml] { string match "*, core extracted | met |" $line }
} -result {1 1}

test label-plain {benches without the core keep signoff's label} -body {
    lmap line [labelled results_benches_plain.toml] { string match "*, schematic | met |" $line }
} -result {1 1}

test label-missing-deck {a bench deck that is missing fails} -body {
    set bad [file join [tcltest::temporaryDirectory] results_bad_benches.toml]
    set handle [open $bad w]
    puts $handle "\[\[bench\]\]\nname = \"wake\"\ndeck = \"tests/cases/none.sp\""
    close $handle
    set code [catch {exec tclsh $::script [file join $::cases results_values.csv] \
        [file join $::cases results_limits.toml] $bad 2>@1}]
    file delete $bad
    set code
} -result 1

cleanupTests
