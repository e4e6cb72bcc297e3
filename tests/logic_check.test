# ------------------------------------------------------------------------------
# logic_check.test: tests of the wake logic bench's checks
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts logic_check.tcl]

# ---- synthetic runs ----
# Each logic signal is a list of high spans in ns; amp is 0.9 V inside its
# spans and 0 outside. Samples every 0.2 ns; the supply is 1.2 V, or ramps
# from 0 over ramp_ns with EN tied to it. Unless given, DET_EN follows EN,
# and PRE_B, BIAS_EN_B and DET_EN_B are the complements of PRE, BIAS_EN and
# DET_EN.
set signals {en amp_ok bias_ok ready pre pre_b bias_en bias_en_b det_en det_en_b amp}

proc high {spans ns} {
    foreach span $spans {
        if {$ns >= [lindex $span 0] - 1e-6 && $ns < [lindex $span 1] - 1e-6} { return 1 }
    }
    return 0
}

proc write_run {path spans stop {ramp_ns 0}} {
    if {![dict exists $spans det_en]} { dict set spans det_en [dict get $spans en] }
    set handle [open $path w]
    puts $handle "time v(vdd) v(en) v(amp_ok) v(bias_ok) v(ready) v(pre) v(pre_b) v(bias_en) v(bias_en_b) v(det_en) v(det_en_b) amp"
    set count [expr {int(round($stop * 5))}]
    for {set i 0} {$i <= $count} {incr i} {
        set ns [expr {$i / 5.0}]
        set supply [expr {$ramp_ns > 0 ? min(1.2, 1.2 * $ns / $ramp_ns) : 1.2}]
        set row [list [format %.4e [expr {$ns * 1e-9}]] $supply]
        foreach signal $::signals {
            if {$signal eq "en" && $ramp_ns > 0} {
                lappend row $supply
                continue
            }
            if {[dict exists $spans $signal]} {
                set level [high [dict get $spans $signal] $ns]
            } else {
                set level [expr {![high [dict get $spans [string range $signal 0 end-2]] $ns]}]
            }
            lappend row [expr {$signal eq "amp" ? 0.9 * $level : 1.2 * $level}]
        }
        puts $handle [join $row " "]
    }
    close $handle
}

# A run that the logic gets right: BIAS_OK rises 5 ns before AMP_OK and
# falls 1 ns after EN, with BIAS_EN; READY rises a delay after each EN rise
# and falls with EN, the envelope grows 10 ns before AMP_OK and lasts 3 ns
# after EN falls.
proc live_spans {enable delays} {
    set spans [dict create en $enable amp_ok {} bias_ok {} ready {} pre {} bias_en {} amp {}]
    foreach span $enable delay $delays {
        lassign $span rise fall
        set valid [expr {$rise + $delay}]
        dict lappend spans amp_ok  [list $valid $fall]
        dict lappend spans bias_ok [list [expr {$valid - 5}] [expr {$fall + 1}]]
        dict lappend spans ready   [list $valid $fall]
        dict lappend spans pre     [list $rise $valid]
        dict lappend spans bias_en [list $rise [expr {$fall + 1}]]
        dict lappend spans amp     [list [expr {$valid - 10}] [expr {$fall + 3}]]
    }
    return $spans
}

# Dead tank: the bias settles at 300 ns, AMP_OK never rises
proc dead_spans {} {
    return [dict create en {{100 800}} amp_ok {} bias_ok {{300 801}} ready {} pre {{100 800}} \
        bias_en {{100 801}} amp {}]
}

# Supply ramp over 1000 ns: the logic sees EN above 600 mV from the sample
# at 500.2 ns, and READY rises at valid_ns
proc ramp_spans {valid_ns} {
    return [dict create en {} det_en {{500.2 2000}} amp_ok [list [list $valid_ns 2000]] \
        bias_ok [list [list [expr {$valid_ns - 5}] 2000]] ready [list [list $valid_ns 2000]] \
        pre [list [list 500.2 $valid_ns]] bias_en {{500.2 2000}} amp [list [list [expr {$valid_ns - 10}] 2000]]]
}

# Bias flag late: EN from 100 to 1300 ns, AMP_OK from 310 ns, BIAS_OK held
# low until 700 ns and from 1000 to 1100 ns; after EN falls BIAS_OK drops
# at 1300.4 ns and AMP_OK at 1301 ns
proc late_spans {} {
    return [dict create en {{100 1300}} amp_ok {{310 1301}} bias_ok {{700 1000} {1100 1300.4}} \
        ready {{700 1000} {1100 1300}} pre {{100 700} {1000 1100}} bias_en {{100 1301}} \
        amp {{300 1303}}]
}

proc write_case {folder live {dead ""} {ramp ""} {late ""}} {
    file mkdir $folder
    write_run [file join $folder logic_live.txt] $live 1700
    if {$dead eq ""} { set dead [dead_spans] }
    write_run [file join $folder logic_dead.txt] $dead 900
    if {$ramp eq ""} { set ramp [ramp_spans 530] }
    write_run [file join $folder logic_ramp.txt] $ramp 1500 1000
    if {$late eq ""} { set late [late_spans] }
    write_run [file join $folder logic_late.txt] $late 1400
}

proc run_check {folder} {
    set code [catch {exec tclsh $::script $folder 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} { return "" }
    return $value
}

# Names of the non-zero counts, before the states and figures
proc failed {output} {
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = ([0-9]+)$} $line -> name count] && $count > 0 && $name ne "failures"} {
            lappend names $name=$count
        }
    }
    return $names
}

set work [makeDirectory logic_check_cases]
set enable {{100 600} {620 1000} {1020 1500}}

# ---- clean runs ----
test clean {the logic right in every run: no failure, wake 50 ns, not 25 or 100} -body {
    write_case $work/clean [live_spans $enable {50 40 30}]
    lassign [run_check $work/clean] code output
    list $code [figure $output failures] [figure $output wake_ns] [figure $output recover_ns] \
        [figure $output release_lead_ns] [figure $output ramp_ready_ns] [figure $output unvisited]
} -result {0 0 50.000 40.000 1.000 0.000 0}

# AMP_OK high with BIAS_OK held low: 310 to 700 ns and 1000 to 1100 ns of
# the late run, less the 0.2 ns sample at each edge
test clean-waiting {READY waiting for BIAS_OK: 489.6 ns in that state} -body {
    figure [lindex [run_check $work/clean] 1] state_en1_amp_ok1_bias_ok0_ns
} -result 489.600

# After EN falls in the late run, BIAS_OK drops 0.4 ns and AMP_OK 1 ns
# later: 0.2 and 0.4 ns away from the edges
test clean-release-states {EN low with the flags high: both flags, AMP_OK alone} -body {
    set output [lindex [run_check $work/clean] 1]
    list [figure $output state_en0_amp_ok1_bias_ok1_ns] [figure $output state_en0_amp_ok1_bias_ok0_ns]
} -result {0.200 0.400}

# ---- worst pick, both orders ----
test recover-worst {longest recovery of 40 and 80 ns, in this order} -body {
    write_case $work/order_a [live_spans $enable {50 40 80}]
    figure [lindex [run_check $work/order_a] 1] recover_ns
} -result 80.000

test recover-worst-reversed {longest recovery of 80 and 40 ns, reversed} -body {
    write_case $work/order_b [live_spans $enable {50 80 40}]
    figure [lindex [run_check $work/order_b] 1] recover_ns
} -result 80.000

# READY's fall reads 0.1 ns before EN's, BIAS_EN's 0.5 or 0.9 ns after it
proc lead_spans {first second} {
    set spans [live_spans $::enable {50 40 30}]
    dict set spans bias_en [list [list 100 [expr {600 + $first}]] [list 620 [expr {1000 + $second}]] {1020 1501}]
    dict set spans bias_ok [list [list 145 [expr {600 + $first}]] [list 655 [expr {1000 + $second}]] {1045 1501}]
    return $spans
}

test lead-shortest {shortest release lead of 0.6 and 1.0 ns, in this order} -body {
    write_case $work/lead_a [lead_spans 0.5 0.9]
    lassign [run_check $work/lead_a] code output
    list [figure $output release_lead_ns] [figure $output failures]
} -result {0.600 0}

test lead-shortest-reversed {shortest release lead of 1.0 and 0.6 ns, reversed} -body {
    write_case $work/lead_b [lead_spans 0.9 0.5]
    lassign [run_check $work/lead_b] code output
    list [figure $output release_lead_ns] [figure $output failures]
} -result {0.600 0}

# ---- known failures ----
# READY high from 20 to 30 ns in power-down (one in power-down, one below
# the limit and one against EN and AMP_OK and BIAS_OK), READY 5 ns before
# the envelope (one below the limit), BIAS_EN falling 1 ns before READY at
# the last EN fall (one release order, and one BIAS_EN low while EN is high)
test known-failures {six failures, each under its own check} -body {
    set spans [live_spans $enable {50 40 30}]
    dict set spans ready [linsert [dict get $spans ready] 0 {20 30}]
    dict set spans amp [lreplace [dict get $spans amp] 0 0 {155 603}]
    dict set spans bias_en [lreplace [dict get $spans bias_en] end end {1020 1499}]
    write_case $work/known $spans
    lassign [run_check $work/known] code output
    list $code [failed $output] [figure $output failures]
} -result {0 {live_ready_in_powerdown=1 live_ready_below_limit=2 live_release_order=1 live_ready_function=1 live_bias_enable=1} 6}

test release-together {BIAS_EN falling with READY, not after it: one release order} -body {
    set spans [live_spans $enable {50 40 30}]
    dict set spans bias_en [lreplace [dict get $spans bias_en] 1 1 {620 1000}]
    write_case $work/together $spans
    lassign [run_check $work/together] code output
    list $code [figure $output live_release_order] [figure $output failures]
} -result {0 1 1}

test wake-late {READY 1.2 us after EN: a wake failure} -body {
    write_case $work/late [live_spans {{100 1400} {1420 1600}} {1200 50}]
    lassign [run_check $work/late] code output
    list $code [figure $output wake] [figure $output failures]
} -result {0 1 1}

test recover-stuck {READY that stays high through a pulse fails to recover} -body {
    set spans [live_spans $enable {50 40 30}]
    dict set spans ready {{150 1000} {1050 1500}}
    write_case $work/stuck $spans
    lassign [run_check $work/stuck] code output
    list $code [figure $output recover] [figure $output live_ready_in_powerdown]
} -result {0 1 1}

test precharge-late {PRE held 5 ns past AMP_OK: one precharge failure} -body {
    set spans [live_spans $enable {50 40 30}]
    dict set spans pre [lreplace [dict get $spans pre] 0 0 {100 155}]
    write_case $work/precharge $spans
    lassign [run_check $work/precharge] code output
    list $code [failed $output] [figure $output failures]
} -result {0 live_precharge=1 1}

test dead-ready {READY rising with a dead tank and PRE dropping: both counted} -body {
    set dead [dead_spans]
    dict set dead ready {{400 410}}
    dict set dead pre {{100 300} {320 800}}
    write_case $work/dead [live_spans $enable {50 40 30}] $dead
    lassign [run_check $work/dead] code output
    list $code [figure $output dead_no_ready] [figure $output dead_pre_held]
} -result {0 1 1}

# ---- READY and PRE against BIAS_OK ----
test ready-without-bias {READY and PRE on AMP_OK alone: the two holds of the late run} -body {
    set late [late_spans]
    dict set late ready {{310 1300}}
    dict set late pre {{100 310}}
    write_case $work/nobias [live_spans $enable {50 40 30}] "" "" $late
    lassign [run_check $work/nobias] code output
    list $code [failed $output]
} -result {0 {late_ready_function=2 late_precharge=2}}

# ---- complements and copies ----
# PRE_B as not EN: wrong while EN is high and PRE low, three spans of the
# live run, one of the ramp and two of the late run
test pre-b-enable {PRE_B as not EN, PRE right: six failures} -body {
    set live [live_spans $enable {50 40 30}]
    dict set live pre_b [lmap span {{0 100} {600 620} {1000 1020} {1500 1800}} {set span}]
    set ramp [ramp_spans 530]
    dict set ramp pre_b {{0 500.2}}
    set late [late_spans]
    dict set late pre_b {{0 100} {1300 1500}}
    write_case $work/pre_b_en $live "" $ramp $late
    lassign [run_check $work/pre_b_en] code output
    list $code [failed $output]
} -result {0 {live_precharge_b=3 ramp_precharge_b=1 late_precharge_b=2}}

test pre-b-edge {PRE_B rising 0.4 ns after PRE falls: one failure; with it, none} -body {
    set late [late_spans]
    dict set late pre_b {{0 100} {700.4 1000} {1100 1500}}
    write_case $work/pre_b_slow [live_spans $enable {50 40 30}] "" "" $late
    set late [late_spans]
    dict set late pre_b {{0 100} {700 1000} {1100 1500}}
    write_case $work/pre_b_same [live_spans $enable {50 40 30}] "" "" $late
    list [failed [lindex [run_check $work/pre_b_slow] 1]] [figure [lindex [run_check $work/pre_b_same] 1] failures]
} -result {late_precharge_b=1 0}

test pre-b-equal {PRE_B equal to PRE: wrong everywhere but at the edges} -body {
    set live [live_spans $enable {50 40 30}]
    dict set live pre_b [dict get $live pre]
    write_case $work/pre_b_equal $live
    lassign [run_check $work/pre_b_equal] code output
    expr {[figure $output live_precharge_b] > 0 && [figure $output failures] == [figure $output live_precharge_b]}
} -result 1

# BIAS_EN_B as not EN: wrong for the 1 ns release after each EN fall
test bias-b-enable {BIAS_EN_B as not EN: one failure each EN fall} -body {
    set live [live_spans $enable {50 40 30}]
    dict set live bias_en_b {{0 100} {600 620} {1000 1020} {1500 1800}}
    set dead [dead_spans]
    dict set dead bias_en_b {{0 100} {800 1000}}
    write_case $work/bias_b_en $live $dead
    lassign [run_check $work/bias_b_en] code output
    list $code [failed $output]
} -result {0 {live_bias_complement=3 dead_bias_complement=1}}

# The release cells start unknown: BIAS_EN and BIAS_EN_B both low for the
# first 0.8 ns pass, for the first 1.4 ns fail
test bias-b-start {both bias enables low at the start: 0.8 ns passes, 1.4 ns fails} -body {
    set live [live_spans $enable {50 40 30}]
    dict set live bias_en_b {{0.8 100} {601 620} {1001 1020} {1501 1800}}
    write_case $work/bias_start_short $live
    dict set live bias_en_b {{1.4 100} {601 620} {1001 1020} {1501 1800}}
    write_case $work/bias_start_long $live
    list [figure [lindex [run_check $work/bias_start_short] 1] failures] \
        [failed [lindex [run_check $work/bias_start_long] 1]]
} -result {0 live_bias_complement=1}

test bias-enable-late {BIAS_EN rising 2 ns after EN: one failure} -body {
    set live [live_spans $enable {50 40 30}]
    dict set live bias_en [lreplace [dict get $live bias_en] 1 1 {622 1001}]
    write_case $work/bias_late $live
    lassign [run_check $work/bias_late] code output
    list $code [failed $output]
} -result {0 live_bias_enable=1}

test bias-release {BIAS_EN falling 3 ns after EN fails, 0.8 ns passes} -body {
    set live [live_spans $enable {50 40 30}]
    dict set live bias_en [lreplace [dict get $live bias_en] 1 1 {620 1003}]
    dict set live bias_ok [lreplace [dict get $live bias_ok] 1 1 {655 1003}]
    write_case $work/bias_hold $live
    dict set live bias_en [lreplace [dict get $live bias_en] 1 1 {620 1000.8}]
    dict set live bias_ok [lreplace [dict get $live bias_ok] 1 1 {655 1000.8}]
    write_case $work/bias_quick $live
    list [failed [lindex [run_check $work/bias_hold] 1]] [figure [lindex [run_check $work/bias_quick] 1] failures]
} -result {live_bias_release=1 0}

test det-b-enable {DET_EN_B equal to EN: wrong in every state, under its own check} -body {
    set live [live_spans $enable {50 40 30}]
    dict set live det_en_b [dict get $live en]
    write_case $work/det_b $live
    lassign [run_check $work/det_b] code output
    list $code [llength [failed $output]] [expr {[figure $output live_detector_b] >= 7}] \
        [expr {[figure $output failures] == [figure $output live_detector_b]}]
} -result {0 1 1 1}

# BIAS_OK's fall at 1001 ns splits the gap in two
test det-b-gap {DET_EN_B low through the EN-low gap at 1000 ns: one failure each side of 1001 ns} -body {
    set live [live_spans $enable {50 40 30}]
    dict set live det_en_b {{0 100} {600 620} {1500 1800}}
    write_case $work/det_b_gap $live
    lassign [run_check $work/det_b_gap] code output
    list $code [failed $output]
} -result {0 live_detector_b=2}

test det-edge {DET_EN and DET_EN_B 0.4 ns after EN's rise: one failure each; on time: none} -body {
    set live [live_spans $enable {50 40 30}]
    dict set live det_en {{100.4 600} {620 1000} {1020 1500}}
    dict set live det_en_b {{0 100.4} {600 620} {1000 1020} {1500 1800}}
    write_case $work/det_slow $live
    dict set live det_en {{100 600} {620 1000} {1020 1500}}
    dict set live det_en_b {{0 100} {600 620} {1000 1020} {1500 1800}}
    write_case $work/det_same $live
    list [failed [lindex [run_check $work/det_slow] 1]] [figure [lindex [run_check $work/det_same] 1] failures]
} -result {{live_detector=1 live_detector_b=1} 0}

# ---- states visited ----
test unvisited-late {a late run like the live one: AMP_OK never waits for BIAS_OK} -body {
    set late [live_spans {{100 1300}} {210}]
    write_case $work/no_late [live_spans $enable {50 40 30}] "" "" $late
    lassign [run_check $work/no_late] code output
    list $code [figure $output unvisited] [figure $output state_en1_amp_ok1_bias_ok0_ns] [figure $output failures]
} -result {0 3 0.000 3}

test unvisited-one {the flags falling together after EN: EN low with AMP_OK alone unvisited} -body {
    set late [late_spans]
    dict set late bias_ok {{700 1000} {1100 1301}}
    write_case $work/one_state [live_spans $enable {50 40 30}] "" "" $late
    lassign [run_check $work/one_state] code output
    list $code [figure $output unvisited] [figure $output state_en0_amp_ok1_bias_ok0_ns]
} -result {0 1 0.000}

# ---- supply ramp ----
# The ramp ends at 99.9% of the end supply, 999 ns
test ramp-late {READY 301 ns after the end of the ramp, not 150 or 600: no failure} -body {
    write_case $work/ramp_late [live_spans $enable {50 40 30}] "" [ramp_spans 1300]
    lassign [run_check $work/ramp_late] code output
    list $code [expr {abs([figure $output ramp_ready_ns] - 301.0) < 0.3}] [figure $output failures]
} -result {0 1 0}

test ramp-never {READY not high within 1 us of the end of the ramp fails} -body {
    set ramp [ramp_spans 1300]
    dict set ramp ready {}
    write_case $work/ramp_never [live_spans $enable {50 40 30}] "" $ramp
    lassign [run_check $work/ramp_never] code output
    list $code [figure $output ramp_ready] [figure $output ramp_ready_function]
} -result {0 1 1}

# EN tied to the ramp is high at half the ramping supply from the start, but
# the logic reads it at 600 mV (500 ns): PRE from 500 ns is right.
test ramp-threshold {levels read at half the end supply, not the ramping one} -body {
    write_case $work/ramp_right [live_spans $enable {50 40 30}]
    set ramp [ramp_spans 530]
    dict set ramp pre {{100 530}}
    dict set ramp pre_b {{0 100} {530 2000}}
    write_case $work/ramp_pre [live_spans $enable {50 40 30}] "" $ramp
    list [figure [lindex [run_check $work/ramp_right] 1] ramp_precharge] \
        [figure [lindex [run_check $work/ramp_pre] 1] ramp_precharge]
} -result {0 1}

# ---- bad input ----
test input-missing {a missing dead run fails} -body {
    write_case $work/missing [live_spans $enable {50 40 30}]
    file delete $work/missing/logic_dead.txt
    lindex [run_check $work/missing] 0
} -result 1

test input-no-late {a missing late run fails} -body {
    write_case $work/nolate [live_spans $enable {50 40 30}]
    file delete $work/nolate/logic_late.txt
    lindex [run_check $work/nolate] 0
} -result 1

test input-garbled {a garbled row fails} -body {
    write_case $work/garbled [live_spans $enable {50 40 30}]
    set handle [open $work/garbled/logic_live.txt a]
    puts $handle "1.7001e-06 1.2 x 0 0 0 0 1.2 0 1.2 0 1.2 0"
    close $handle
    lindex [run_check $work/garbled] 0
} -result 1

test input-column {a trace without the envelope fails} -body {
    file mkdir $work/column
    set handle [open $work/column/logic_live.txt w]
    puts $handle "time v(vdd) v(en) v(amp_ok) v(bias_ok) v(ready) v(pre) v(pre_b) v(bias_en) v(bias_en_b) v(det_en) v(det_en_b)"
    puts $handle "0 1.2 0 0 0 0 0 1.2 0 1.2 0 1.2"
    puts $handle "1e-10 1.2 0 0 0 0 0 1.2 0 1.2 0 1.2"
    close $handle
    write_run $work/column/logic_dead.txt [dead_spans] 900
    write_run $work/column/logic_ramp.txt [ramp_spans 530] 1500 1000
    write_run $work/column/logic_late.txt [late_spans] 1400
    lindex [run_check $work/column] 0
} -result 1

# Each output and BIAS_OK left out of the late run in turn
test input-no-output {a late run without one of its signals fails, each in turn} -body {
    set codes {}
    foreach name {bias_ok ready pre pre_b bias_en bias_en_b det_en det_en_b} {
        write_case $work/no_$name [live_spans $enable {50 40 30}]
        set path $work/no_$name/logic_late.txt
        set handle [open $path r]
        set lines [split [string trim [read $handle]] \n]
        close $handle
        set index [lsearch -exact [lindex $lines 0] v($name)]
        set handle [open $path w]
        foreach line $lines { puts $handle [join [lreplace $line $index $index] " "] }
        close $handle
        lappend codes [lindex [run_check $work/no_$name] 0]
    }
    set codes
} -result {1 1 1 1 1 1 1 1}

test input-no-ramp {a missing ramp run fails} -body {
    write_case $work/noramp [live_spans $enable {50 40 30}]
    file delete $work/noramp/logic_ramp.txt
    lindex [run_check $work/noramp] 0
} -result 1

test input-no-pulse {a live run without a pulse cannot be judged} -body {
    write_case $work/nopulse [live_spans {{100 1500}} {50}]
    lindex [run_check $work/nopulse] 0
} -result 1

test input-late-no-enable {a late run where EN never rises cannot be judged} -body {
    set late [late_spans]
    dict set late en {}
    write_case $work/late_off [live_spans $enable {50 40 30}] "" "" $late
    lindex [run_check $work/late_off] 0
} -result 1

cleanupTests
