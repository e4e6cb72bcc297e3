# ------------------------------------------------------------------------------
# ready_guard.test: tests of the READY-against-amplitude check
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts ready_guard.tcl]

# ---- synthetic runs ----
# 2.44 GHz differential output of amplitude 0.8 V from amp_on, READY and EN
# as step levels; supply ramps from 0 to 1.2 V over ramp_ns.
proc write_case {folder args} {
    array set opt {amp_on 10 ready {{20 1e9}} enable {{0 1e9}} ramp_ns 0 stop 40}
    array set opt $args
    file mkdir $folder
    set handle [open [file join $folder guard.txt] w]
    puts $handle "time v(vdd) v(en) v(ready) vd"
    set step 20e-12
    set count [expr {int($opt(stop) * 1e-9 / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set ns [expr {$t * 1e9}]
        set supply [expr {$opt(ramp_ns) > 0 ? min(1.2, 1.2 * $ns / $opt(ramp_ns)) : 1.2}]
        set level 0.0
        foreach span $opt(ready) {
            if {$ns >= [lindex $span 0] && $ns < [lindex $span 1]} { set level $supply }
        }
        set enable 0.0
        foreach span $opt(enable) {
            if {$ns >= [lindex $span 0] && $ns < [lindex $span 1]} { set enable $supply }
        }
        set amplitude [expr {$ns >= $opt(amp_on) ? 0.8 : 0.0}]
        set diff [expr {$amplitude * sin(2 * acos(-1) * 2.44e9 * $t)}]
        puts $handle [format "%.6e %.6f %.6f %.6f %.6f" $t $supply $enable $level $diff]
    }
    close $handle
}

proc run_guard {folder mode} {
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh $::script $mode 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp "$name = (\\S+)" $output -> value]} { return "" }
    return $value
}

set work [makeDirectory ready_guard_cases]

# ---- READY against amplitude ----
test guard-clean {READY high only after the amplitude is valid} -body {
    write_case $work/clean
    lassign [run_guard $work/clean deadtank] code output
    list $code [figure $output bad_ns]
} -result {0 0.000}

test guard-early {READY high 5 ns before the amplitude: about 5 ns bad, not 10} -body {
    write_case $work/early ready {{5 1e9}}
    lassign [run_guard $work/early deadtank] code output
    set bad [figure $output bad_ns]
    list $code [expr {abs($bad - 5.0) < 0.3}]
} -result {0 1}

test guard-ready-time {READY high time of the dead-tank figure} -body {
    write_case $work/early2 ready {{5 15}}
    lassign [run_guard $work/early2 deadtank] code output
    expr {abs([figure $output ready_high_ns] - 10.0) < 0.05}
} -result 1

# ---- recovery ----
test recover-ramp {end of the supply ramp to READY rising} -body {
    write_case $work/ramp ramp_ns 10 amp_on 15 ready {{25 1e9}}
    lassign [run_guard $work/ramp ramp] code output
    list $code [expr {abs([figure $output recover_ns] - 15.0) < 0.1}]
} -result {0 1}

test recover-pulse {EN rising after a pulse to READY rising} -body {
    write_case $work/pulse amp_on 0 enable {{1 20} {21 1e9}} ready {{5 20.1} {30 1e9}}
    lassign [run_guard $work/pulse enpulse] code output
    list $code [expr {abs([figure $output recover_ns] - 9.0) < 0.1}]
} -result {0 1}

test recover-never {READY that does not return after a pulse fails} -body {
    write_case $work/never amp_on 0 enable {{1 20} {21 1e9}} ready {{5 20.1}}
    lindex [run_guard $work/never enpulse] 0
} -result 1

test recover-stuck {READY that stays high through a pulse fails} -body {
    write_case $work/stuck amp_on 0 enable {{1 20} {21 1e9}} ready {{5 1e9}}
    lindex [run_guard $work/stuck enpulse] 0
} -result 1

test recover-ramp-early {READY already high at the end of the ramp reads zero} -body {
    write_case $work/ramp_early ramp_ns 10 amp_on 3 ready {{6 1e9}}
    lassign [run_guard $work/ramp_early ramp] code output
    list $code [figure $output bad_ns] [figure $output recover_ns]
} -result {0 0.000 0.000}

test guard-low-supply {READY is judged only from VDD of 0.6 V: 5 ns bad, not 8} -body {
    write_case $work/ramp_low ramp_ns 20 amp_on 15 ready {{2 1e9}}
    lassign [run_guard $work/ramp_low ramp] code output
    list $code [expr {abs([figure $output bad_ns] - 5.0) < 0.3}]
} -result {0 1}

# ---- bad input ----
# ---- the simulator's own time points ----
# The same early READY on alternating 10 and 30 ps steps, as a run written
# without linearize gives
proc write_uneven {folder} {
    file mkdir $folder
    set handle [open [file join $folder guard.txt] w]
    puts $handle "time v(vdd) v(en) v(ready) vd"
    set t 0.0
    set i 0
    while {$t <= 40e-9} {
        set ns [expr {$t * 1e9}]
        set level [expr {$ns >= 5 ? 1.2 : 0.0}]
        set diff [expr {($ns >= 10 ? 0.8 : 0.0) * sin(2 * acos(-1) * 2.44e9 * $t)}]
        puts $handle [format "%.6e %.6f %.6f %.6f %.6f" $t 1.2 1.2 $level $diff]
        set t [expr {$t + (($i % 2) ? 30e-12 : 10e-12)}]
        incr i
    }
    close $handle
}

test guard-uneven-steps {uneven time steps: READY 5 ns early reads about 5 ns bad, 35 ns high} -body {
    write_uneven $work/uneven
    lassign [run_guard $work/uneven deadtank] code output
    list $code [expr {abs([figure $output bad_ns] - 5.0) < 0.3}] [expr {abs([figure $output ready_high_ns] - 35.0) < 0.1}]
} -result {0 1 1}

test input-backwards {time that runs backwards fails} -body {
    file mkdir $work/backwards
    set handle [open [file join $work/backwards guard.txt] w]
    puts $handle "time v(vdd) v(en) v(ready) vd"
    foreach t {0 2e-11 1e-11 3e-11} { puts $handle "$t 1.2 1.2 0 0" }
    close $handle
    lindex [run_guard $work/backwards deadtank] 0
} -result 1

test input-missing {a missing waveform fails} -body {
    file mkdir $work/missing
    lindex [run_guard $work/missing ramp] 0
} -result 1

test input-garbled {a garbled waveform fails} -body {
    file mkdir $work/garbled
    set handle [open $work/garbled/guard.txt w]
    puts $handle "time v(vdd) v(en) v(ready) vd"
    puts $handle "0 1.2 1.2 0 0"
    puts $handle "2e-11 1.2 x 0 0.1"
    close $handle
    lindex [run_guard $work/garbled ramp] 0
} -result 1

test input-mode {an unknown mode fails} -body {
    lindex [run_guard $work/clean nomode] 0
} -result 1

cleanupTests
