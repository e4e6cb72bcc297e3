# ------------------------------------------------------------------------------
# plot_data.test: tests of the plots' data files
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
package require fileutil

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts plot_data.tcl]
set cases  [file join $root tests cases]
set work   [fileutil::tempdir]/plot_data_test[pid]
file mkdir $work

proc run {args} {
    set code [catch {exec tclsh $::script {*}$args 2>@1} output]
    return [list $code $output]
}

proc case {name} { file join $::cases $name }

# ---- phase-noise terms ----
test pn-columns {each term's level at typ, slow and fast, in that order} -body {
    lassign [run pn $work/pn.dat [case plot_pn_typ.log] [case plot_pn_slow.log] [case plot_pn_fast.log]] code
    set lines [split [fileutil::cat $work/pn.dat] \n]
    list $code [lsearch -inline $lines {"tank loss"*}] [lsearch -inline $lines {"total"*}]
} -result {0 {"tank loss" -128.06 -129.65 -126.54} {"total" -115.13 -116.27 -113.74}}

test pn-order {the columns follow the logs, not the values} -body {
    lassign [run pn $work/pn2.dat [case plot_pn_fast.log] [case plot_pn_typ.log] [case plot_pn_slow.log]] code
    list $code [lsearch -inline [split [fileutil::cat $work/pn2.dat] \n] {"total"*}]
} -result {0 {"total" -113.74 -115.13 -116.27}}

test pn-missing {a log without a term fails} -body {
    lassign [run pn $work/pn3.dat [case plot_pn_typ.log] [case plot_pn_missing.log] [case plot_pn_fast.log]] code output
    list $code [string match "*no pn_tail_dbc*" $output]
} -result {1 1}

test pn-garbled {a term that is not a number fails} -body {
    lindex [run pn $work/pn4.dat [case plot_pn_garbled.log] [case plot_pn_slow.log] [case plot_pn_fast.log]] 0
} -result 1

test pn-no-file {a log that is not there fails} -body {
    lindex [run pn $work/pn5.dat [case plot_pn_typ.log] [case plot_pn_none.log] [case plot_pn_fast.log]] 0
} -result 1

# ---- wake waveform ----
test wake-step {one point in every 0.1 ns, time in ns} -body {
    lassign [run wake $work/wake.dat [case plot_wake_wave.txt]] code
    set lines [lrange [split [string trim [fileutil::cat $work/wake.dat]] \n] 1 end]
    list $code [llength $lines] [lindex $lines 1 0] [lindex $lines end 0]
} -result {0 201 0.1000 20.0000}

test wake-values {values pass through unchanged} -body {
    run wake $work/wake2.dat [case plot_wake_wave.txt]
    set lines [split [string trim [fileutil::cat $work/wake2.dat]] \n]
    lrange [lindex $lines end] 1 end
} -result {1.200000e+00 1.200000e+00 3.090170e-01 0.000000e+00}

test wake-ragged {a short line fails} -body {
    lindex [run wake $work/wake3.dat [case plot_wake_ragged.txt]] 0
} -result 1

test wake-no-header {a file without vector names fails} -body {
    lindex [run wake $work/wake4.dat [case plot_kvco.csv]] 0
} -result 1

# ---- tuning curves ----
test tune-split {one file per corner and temperature end, sorted by VCTRL} -body {
    lassign [run tune $work/tune [case plot_kvco.csv]] code output
    set typ [lrange [split [string trim [fileutil::cat $work/tune_typ_-20.dat]] \n] 1 end]
    list $code [lsort $output] $typ
} -result {0 {slow_85 typ_-20} {{0.10 2.51000 2.51020} {0.30 2.49000 2.49010}}}

test tune-column {a record without the model's column fails} -body {
    lindex [run tune $work/tune2 [case plot_kvco_nocolumn.csv]] 0
} -result 1

test tune-garbled {a line that is not a record fails} -body {
    lindex [run tune $work/tune3 [case garbled.txt]] 0
} -result 1

# ---- long-wake record ----
test longwake-error {each window's frequency less the settled one, in MHz, with its nodes} -body {
    lassign [run longwake $work/lw.dat [case plot_longwake.log]] code
    set lines [lrange [split [string trim [fileutil::cat $work/lw.dat]] \n] 1 end]
    list $code $lines
} -result {0 {{0.3 0.3000 -0.28 -0.30 -0.55 -0.13 -0.13 1.5} {0.5 0.6000 -0.31 -0.31 -0.60 -0.13 -0.13 0.4}}}

test longwake-no-reference {a log without the settled reference fails} -body {
    lindex [run longwake $work/lw2.dat [case plot_longwake_nosettled.log]] 0
} -result 1

test longwake-garbled {a window whose frequency is not a number fails} -body {
    lindex [run longwake $work/lw3.dat [case plot_longwake_garbled.log]] 0
} -result 1

file delete -force $work
cleanupTests
