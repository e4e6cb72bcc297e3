# ------------------------------------------------------------------------------
# model.test: tests of the model bench's fit and measures
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]
set cases [file join $root tests cases]

# ---- known tuning curve ----
# f = 2.43 GHz / sqrt(1 + 0.08 tanh((v - 0.58) / 0.35))
set known [dict create f_mid 2.43e9 depth 0.08 v_mid 0.58 width 0.35]
proc known_f {v} { return [fit::evaluate $::known $v] }
set fitted {0.1 0.2 0.3 0.4 0.5 0.7 0.8 0.9 1.0 1.1}

test fit-known {tanh curve recovered: centre frequency, depth sign, position and width} -body {
    set p [fit::tuning_fit $fitted [lmap v $fitted {known_f $v}] 0.6]
    list [expr {abs([dict get $p f_mid] / 2.43e9 - 1) < 1e-5}] [expr {abs([dict get $p depth] / 0.08 - 1) < 1e-3}] \
        [expr {abs([dict get $p v_mid] - 0.58) < 1e-3}] [expr {abs([dict get $p width] / 0.35 - 1) < 1e-3}]
} -result {1 1 1 1}

test fit-interpolates {fit judged at 0.6 V, which it never saw} -body {
    set p [fit::tuning_fit $fitted [lmap v $fitted {known_f $v}] 0.6]
    expr {abs([fit::evaluate $p 0.6] / [known_f 0.6] - 1) < 1e-6}
} -result 1

test fit-rising {a rising curve gives a negative depth} -body {
    set p [fit::tuning_fit $fitted [lmap v [lreverse $fitted] {known_f $v}] 0.6]
    expr {[dict get $p depth] < 0 && [fit::slope $p 0.6] > 0}
} -result 1

test fit-slope {slope of the curve against a central difference, sign kept} -body {
    set difference [expr {([known_f 0.901] - [known_f 0.899]) / 0.002}]
    list [expr {abs([fit::slope $known 0.9] / $difference - 1) < 1e-4}] [expr {$difference < 0}]
} -result {1 1}

test fit-order {points in any order give the same fit} -body {
    set forward [fit::tuning_fit $fitted [lmap v $fitted {known_f $v}] 0.6]
    set backward [fit::tuning_fit [lreverse $fitted] [lmap v [lreverse $fitted] {known_f $v}] 0.6]
    expr {abs([dict get $forward f_mid] - [dict get $backward f_mid]) < 1}
} -result 1

test fit-refuses-judged {a point at the judged voltage is refused} -body {
    fit::tuning_fit [concat $fitted 0.6] [lmap v [concat $fitted 0.6] {known_f $v}] 0.6
} -returnCodes error -match glob -result {*judged point*}

test fit-too-few {too few points fail} -body {
    fit::tuning_fit {0.1 0.5 1.1} {2.5e9 2.45e9 2.37e9} 0.6
} -returnCodes error -match glob -result {*too few*}

test fit-garbled {a non-numeric frequency fails} -body {
    fit::tuning_fit $fitted [lreplace [lmap v $fitted {known_f $v}] 3 3 nan] 0.6
} -returnCodes error -match glob -result {*non-numeric*}

test fit-missing {a missing frequency fails} -body {
    fit::tuning_fit $fitted [lrange [lmap v $fitted {known_f $v}] 0 end-1] 0.6
} -returnCodes error -match glob -result {*frequencies for*}

# ---- tuning gain ----
test gain-flat-segment {a flat segment inside a falling curve is listed} -body {
    lmap segment [fit::gain_reversals {0.1 0.2 0.3 0.4} {2.50e9 2.48e9 2.48e9 2.46e9}] {lrange $segment 0 1}
} -result {{0.2 0.3}}

test gain-reversed-segment {a rising step inside a falling curve is listed, and the reverse} -body {
    list [llength [fit::gain_reversals {0.1 0.2 0.3 0.4} {2.50e9 2.48e9 2.49e9 2.46e9}]] \
        [llength [fit::gain_reversals {0.1 0.2 0.3 0.4} {2.46e9 2.49e9 2.48e9 2.50e9}]]
} -result {1 1}

test gain-clean {a monotone curve has no reversal} -body {
    fit::gain_reversals $fitted [lmap v $fitted {known_f $v}]
} -result {}

test gain-unsorted {control voltages out of order fail} -body {
    fit::gain_reversals {0.1 0.3 0.2} {2.5e9 2.4e9 2.45e9}
} -returnCodes error -match glob -result {*not rising*}

# ---- start-up constant ----
# 2.44 GHz sinusoid from 5 mV growing with tau = 2 ns, clipped at 1 V
proc growing {tau} {
    set times {}
    set values {}
    for {set i 0} {$i <= 20000} {incr i} {
        set t [expr {$i * 2e-12}]
        set envelope [expr {min(5e-3 * exp($t / $tau), 1.0)}]
        lappend times $t
        lappend values [expr {$envelope * sin(2 * acos(-1) * 2.44e9 * $t)}]
    }
    return [list $times $values]
}

test growth-known {start-up constant of a known envelope, not doubled or halved} -body {
    lassign [growing 2e-9] times values
    set tau [fit::growth_tau $times $values 40e-9]
    expr {abs($tau / 2e-9 - 1) < 0.02}
} -result 1

test growth-second {a slower envelope reads slower} -body {
    lassign [growing 4e-9] times values
    set tau [fit::growth_tau $times $values 40e-9]
    expr {abs($tau / 4e-9 - 1) < 0.02}
} -result 1

test growth-decay {a decaying envelope fails} -body {
    lassign [growing 2e-9] times values
    fit::growth_tau [lmap t $times {expr {40e-9 - $t}}] $values 40e-9
} -returnCodes error -result {envelope does not grow}

test growth-flat {a steady sinusoid has no growth to fit} -body {
    lassign [growing 1e-6] times values
    fit::growth_tau $times [lmap v $values {expr {$v * 200}}] 40e-9
} -returnCodes error -match glob -result {*fewer than four peaks*}

# ---- run results ----
test result-garbled {a garbled waveform fails} -body {
    model_bench::transistor_result [file join $cases model_garbled]
} -returnCodes error -match glob -result {*non-numeric*}

test result-missing {a missing waveform fails} -body {
    model_bench::transistor_result [file join $cases model_none]
} -returnCodes error -match glob -result {*missing*}

test result-short {a waveform without the reading window fails} -body {
    model_bench::model_result [file join $cases model_short]
} -returnCodes error -match glob -result {*rising crossings*}

test result-held {a transistor run whose PRE the logic never released fails} -setup {
    set folder [makeDirectory model_held]
    set rows [list "time vd vo vc pre_d"]
    for {set k 0} {$k <= 520} {incr k} {
        set t [expr {$k * 1e-10}]
        set v [expr {sin(2 * acos(-1) * 2.44e9 * $t)}]
        lappend rows [format "%.4e %.6f %.6f 0.65 -1.2" $t $v $v]
    }
    makeFile [join $rows \n] out.txt $folder
} -body {
    model_bench::transistor_result $folder
} -cleanup {
    removeDirectory model_held
} -returnCodes error -match glob -result {*PRE not released*}

# ---- a transistor run on the tune rig's timeline ----
# 2.43 GHz from 5 mV growing with tau = 0.4 ns to 0.9 V, PRE_B over PRE from
# 'release', 4 ps samples to the run's stop
proc rig_waveform {folder release} {
    set rows [list "time vd vo vc pre_d"]
    set stop [model_bench::setting stop]
    for {set k 0} {$k * 4e-12 <= $stop + 1e-15} {incr k} {
        set t [expr {$k * 4e-12}]
        set envelope [expr {min(5e-3 * exp($t / 0.4e-9), 0.9)}]
        set v [expr {$envelope * sin(2 * acos(-1) * 2.43e9 * $t)}]
        lappend rows [format "%.6e %.6f %.6f 0.65 %.1f" $t $v $v [expr {$t < $release ? -1.2 : 1.2}]]
    }
    makeFile [join $rows \n] out.txt $folder
}

test result-known {frequency, amplitude and start-up constant of a known run, not doubled or halved} -setup {
    set folder [makeDirectory model_known]
    rig_waveform $folder 34.36e-9
} -body {
    set r [model_bench::transistor_result $folder]
    list [expr {abs([dict get $r f] / 2.43e9 - 1) < 1e-5}] [expr {abs([dict get $r amp] / 0.9 - 1) < 0.01}] \
        [expr {abs([dict get $r tau] / 0.4e-9 - 1) < 0.05}] [expr {abs([dict get $r vcm] - 0.65) < 1e-6}]
} -cleanup {
    removeDirectory model_known
} -result {1 1 1 1}

test result-late-release {PRE released inside the reading window fails} -setup {
    set folder [makeDirectory model_late]
    rig_waveform $folder 39e-9
} -body {
    model_bench::transistor_result $folder
} -cleanup {
    removeDirectory model_late
} -returnCodes error -match glob -result {*PRE not released*}

test result-early-release {PRE released before the growth is over fails} -setup {
    set folder [makeDirectory model_early]
    rig_waveform $folder 20e-9
} -body {
    model_bench::transistor_result $folder
} -cleanup {
    removeDirectory model_early
} -returnCodes error -match glob -result {*PRE not released*}

# ---- transistor deck against the tune rig ----
test deck-transistor {the transistor deck runs tune_run.inc to the model's stop, with no step of its own} -body {
    set folder [makeDirectory model_transistor]
    model_bench::transistor_deck [dict create header head.lib netlist cells.spice] 0.6 $folder
    set handle [open [file join $folder run.sp] r]
    set text [read $handle]
    close $handle
    removeDirectory model_transistor
    list [regexp -line {^\.include ".*/benches/tune_run\.inc"$} $text] \
        [regexp -line {^set tune_stop = (\S+)$} $text -> stop] [expr {abs($stop - [model_bench::setting stop]) < 1e-15}] \
        [regexp -line {^\s*tran\s} $text] [regexp -line {^alter VCTL dc = 0\.6$} $text]
} -result {1 1 1 0 1}

# The rig's AMP_OK edge, tune_run.inc's release window after it and the model
# bench's settings are written in three places and must agree
proc rig_numbers {} {
    set handle [open [file join $::root benches tune_run.inc] r]
    set run [read $handle]
    close $handle
    set handle [open [file join $::root benches tune_rig.inc] r]
    set rig [read $handle]
    close $handle
    if {![regexp {pre_ok = \(t_amp gt 0\) \* \(t_pre gt t_amp\) \* \(t_pre lt t_amp \+ (\S+)\)} $run -> window]} {
        error "no release window in tune_run.inc"
    }
    if {![regexp -line {^VAMP\s+amp_ctl\s+0\s+pwl\(0 0 (\S+)n 0} $rig -> edge]} {
        error "no AMP_OK edge in tune_rig.inc"
    }
    return [list [expr {$edge * 1e-9}] $window]
}

test window-agrees {the model bench reads after the release window that tune_run.inc checks, from the rig's AMP_OK} -body {
    lassign [rig_numbers] edge window
    list [expr {abs($edge - [model_bench::setting growth_to]) < 1e-15}] \
        [expr {abs($edge + $window - [model_bench::setting from]) < 1e-15}] \
        [expr {[model_bench::setting to] <= [model_bench::setting stop]}]
} -result {1 1 1}

test log-aborted {a log with a step failure is a failed run} -body {
    model_bench::log_clean [file join $cases model_log_aborted.txt]
} -result 0

test log-osdi {a log where the model did not load is a failed run} -body {
    model_bench::log_clean [file join $cases model_log_osdi.txt]
} -result 0

test log-clean {a clean log passes, a missing one does not} -body {
    list [model_bench::log_clean [file join $cases model_log_clean.txt]] \
        [model_bench::log_clean [file join $cases model_log_none.txt]]
} -result {1 0}

# ---- fitted parameters ----
test parameters-known {fit of known points: centre, gain and means} -body {
    set results [dict create]
    foreach v $fitted {
        dict set results $v [dict create f [known_f $v] amp 0.9 vcm 0.65 tau [expr {$v < 0.6 ? 2e-9 : 3e-9}]]
    }
    set p [model_bench::fit_parameters $results 1.14]
    list [expr {abs([dict get $p f_mid] / 2.43e9 - 1) < 1e-5}] [expr {abs([dict get $p depth] / 0.08 - 1) < 1e-3}] \
        [expr {abs([dict get $p tau_start] - 2.5e-9) < 1e-15}] [dict get $p vdd_nom] \
        [expr {[model_bench::fit_rms $p $results] < 1e3}]
} -result {1 1 1 1.14 1}

# ---- model deck ----
# The instance in the deck names one node for each port of model/vco.va, in
# its order: VDD VSS VCTRL BIAS_EN OUTP OUTN AMP_OK BIAS_OK.
test deck-ports {the model instance carries every port of the model, BIAS_OK last} -body {
    set handle [open [file join $root model vco.va] r]
    regexp {module\s+vco_model\s*\(([^)]*)\)} [read $handle] -> header
    close $handle
    set ports [regexp -all -inline {\w+} $header]
    set folder [makeDirectory model_deck]
    model_bench::model_deck [dict create header head.lib osdi vco.osdi] \
        [dict create f_mid 2.43e9 depth 0.08 v_mid 0.58 width 0.35] 0.6 $folder
    set handle [open [file join $folder run.sp] r]
    regexp -line {^NVCO\s+(.*)$} [read $handle] -> line
    close $handle
    set nodes [lrange $line 0 end-1]
    list [llength $ports] [expr {[llength $nodes] == [llength $ports]}] [lindex $ports end] [lindex $nodes end] \
        [lindex $line end]
} -result {8 1 BIAS_OK bias_ok vco_fit}

cleanupTests
