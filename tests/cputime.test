# ------------------------------------------------------------------------------
# cputime.test: tests of the CPU table of a sign-off's simulator runs
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases cputime]
source [file join $root scripts cputime.tcl]

# ---- sums ----
test run-sums {user plus system of every process, summed into signoff's run folder} -body {
    set runs [cputime::collect [list [file join $cases run]]]
    list [dict get $runs {sign-off wake typ}] [dict get $runs {sign-off wake slow_temp_-20}] \
        [dict get $runs {sign-off pn slow}] [dict get $runs {{fault rt_width} det fast_temp_-20}]
} -result {{151.0 1} {201.0 1} {100.0 3} {18.4 1}}

test bench-largest {the largest run of a bench, whichever order the runs come in} -body {
    set text [cputime::report [cputime::collect [list [file join $cases run]]]]
    list [regexp -line {^\| sign-off \| wake \| 2 \| 352 \| 201 \|$} $text] \
        [regexp -line {^Simulator CPU, all runs: 470 s in 4 runs\.$} $text]
} -result {1 1}

test classify-orders {the last spec folder names the bench, a faults folder above it the group} -body {
    list [cputime::classify spec/det/typ_temp_85_sample_3/ngspice.cpu] \
        [cputime::classify faults/mvb_gate/a/spec/tune/fast_temp_85/x/ngspice.cpu] \
        [cputime::classify cells/vco_core/ngspice.cpu]
} -result {{sign-off det typ_temp_85_sample_3} {{fault mvb_gate} tune fast_temp_85} {sign-off other cells/vco_core}}

# ---- bad input ----
test garbled {a line that is not three times fails} -body {
    cputime::collect [list [file join $cases garbled]]
} -returnCodes error -match glob -result {unreadable line in *}

test empty {a folder with no times fails} -body {
    cputime::collect [list [file join $cases empty]]
} -returnCodes error -match glob -result {no ngspice.cpu under *}

test missing {a folder that is not there fails} -body {
    cputime::collect [list [file join $cases nothing]]
} -returnCodes error -match glob -result {no folder *}

cleanupTests
