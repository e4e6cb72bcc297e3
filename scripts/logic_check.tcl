#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# logic_check.tcl: failed checks of the wake logic around the model
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/logic_check.tcl [FOLDER]
# Reads logic_live.txt, logic_dead.txt, logic_ramp.txt and logic_late.txt
# (time, v(vdd), the three inputs, the seven outputs and amp) from FOLDER,
# else $SIGNOFF_DIR or the current folder. Each check counts one failure for
# each interval or event that breaks it, and each combination of the inputs
# that no run visits counts one; failures is their sum.

set logic_check_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $logic_check_root scripts measure.tcl]

namespace eval logic_check {
    variable limit_v    0.400
    variable wake_s     1e-6
    # bridge, co-simulation and edge delays of the bench, about 45 ps
    variable settle_s   0.1e-9
    # two kit delay cells, 0.72 ns at typical, and the bench's edges
    variable release_s  1.0e-9
    variable inputs     {en amp_ok bias_ok}
    variable outputs    {ready pre pre_b bias_en bias_en_b det_en det_en_b}
    variable columns    {time v(vdd) v(en) v(amp_ok) v(bias_ok) v(ready) v(pre) v(pre_b)
                         v(bias_en) v(bias_en_b) v(det_en) v(det_en_b) amp}
}

# ---- trace ----
# A run is a dict of columns by short name. Levels are read at half the
# supply at the end of the run, as the bench's bridges read them, so a
# supply ramp does not move the threshold.
proc logic_check::read_run {path} {
    variable columns
    variable inputs
    variable outputs
    set table [measure::read_table $path]
    set run [dict create]
    foreach name $columns {
        dict set run [regsub {^v\((.*)\)$} $name {\1}] [measure::column $table $name]
    }
    set previous -1e300
    foreach t [dict get $run time] {
        if {$t <= $previous} { error "$path: time does not increase at $t s" }
        set previous $t
    }
    set threshold [expr {[lindex [dict get $run vdd] end] / 2.0}]
    if {$threshold <= 0} { error "$path: supply not positive at the end" }
    dict set run threshold $threshold
    foreach signal [concat $inputs $outputs] {
        set levels {}
        foreach v [dict get $run $signal] {
            lappend levels [expr {$v > $threshold}]
        }
        dict set run level_$signal $levels
    }
    foreach signal [concat $inputs $outputs] {
        dict set run edges_$signal [edges $run $signal]
    }
    dict set run near_inputs [settling $run $inputs 1]
    return $run
}

# Crossings through half the supply: list of {time rising}; read_run keeps
# them for each signal
proc logic_check::edges {run signal} {
    if {[dict exists $run edges_$signal]} { return [dict get $run edges_$signal] }
    set result {}
    set times  [dict get $run time]
    set values [dict get $run $signal]
    set threshold [dict get $run threshold]
    set levels [dict get $run level_$signal]
    for {set i 1} {$i < [llength $times]} {incr i} {
        set before [lindex $levels [expr {$i - 1}]]
        set now    [lindex $levels $i]
        if {$before == $now} continue
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set t [expr {$t0 + ($t1 - $t0) * ($threshold - $v0) / double($v1 - $v0)}]
        lappend result [list $t $now]
    }
    return $result
}

proc logic_check::edge_times {edges rising} {
    set result {}
    foreach edge $edges {
        if {[lindex $edge 1] == $rising} { lappend result [lindex $edge 0] }
    }
    return $result
}

proc logic_check::first_after {times start {stop 1e300}} {
    foreach t $times {
        if {$t >= $start && $t <= $stop} { return $t }
    }
    return ""
}

# Number of runs of consecutive samples at which flags holds 1
proc logic_check::runs {flags} {
    set count 0
    set previous 0
    foreach flag $flags {
        if {$flag && !$previous} { incr count }
        set previous $flag
    }
    return $count
}

# Sample flags: within settle_s after any edge of the given signals, or of
# the start of the run with start set, where the inputs take their values
proc logic_check::settling {run signals {start 0}} {
    variable settle_s
    set marks {}
    if {$start} { lappend marks [lindex [dict get $run time] 0] }
    foreach signal $signals {
        foreach edge [edges $run $signal] { lappend marks [lindex $edge 0] }
    }
    set marks [lsort -real $marks]
    set flags {}
    set index 0
    set count [llength $marks]
    foreach t [dict get $run time] {
        while {$index < $count && [lindex $marks $index] + $settle_s < $t} { incr index }
        set near [expr {$index < $count && [lindex $marks $index] <= $t}]
        lappend flags $near
    }
    return $flags
}

# ==============================================================================
# Checks
# ==============================================================================

# READY high while EN has been low for more than settle_s: one an interval
proc logic_check::ready_in_powerdown {run} {
    variable settle_s
    set en_edges [edges $run en]
    set starts [list 0.0]
    set stops {}
    if {[lindex [dict get $run level_en] 0]} { set starts {} }
    foreach edge $en_edges {
        lassign $edge t rising
        if {$rising} { lappend stops $t } else { lappend starts $t }
    }
    set failures 0
    foreach start $starts {
        set stop [first_after $stops $start]
        if {$stop eq ""} { set stop 1e300 }
        foreach t [dict get $run time] ready [dict get $run level_ready] {
            if {$t >= $start + $settle_s && $t < $stop && $ready} {
                incr failures
                break
            }
        }
    }
    return $failures
}

# READY high with the envelope under the limit: one a run of samples
proc logic_check::ready_below_limit {run} {
    variable limit_v
    set flags {}
    foreach ready [dict get $run level_ready] amp [dict get $run amp] {
        lappend flags [expr {$ready && $amp < $limit_v}]
    }
    return [runs $flags]
}

# At each EN fall with READY high, READY must fall more than settle_s before
# BIAS_EN does, or BIAS_EN stay high through the pulse; returns failures and
# the shortest lead of READY's fall over BIAS_EN's
proc logic_check::release_lead {run} {
    variable settle_s
    set en_edges [edges $run en]
    set en_rises [edge_times $en_edges 1]
    set ready_falls [edge_times [edges $run ready] 0]
    set bias_falls  [edge_times [edges $run bias_en] 0]
    set failures 0
    set lead ""
    foreach fall [edge_times $en_edges 0] {
        set high 0
        foreach t [dict get $run time] ready [dict get $run level_ready] {
            if {$t > $fall} break
            set high $ready
        }
        if {!$high} continue
        set rise [first_after $en_rises $fall]
        if {$rise eq ""} { set rise 1e300 }
        # BIAS_EN may not fall anywhere in this EN-high span before READY
        set since 0.0
        foreach t $en_rises { if {$t < $fall} { set since $t } }
        set ready_fall [first_after $ready_falls [expr {$fall - $settle_s}] $rise]
        set bias_fall  [first_after $bias_falls $since $rise]
        if {$ready_fall eq "" || ($bias_fall ne "" && $bias_fall - $ready_fall <= $settle_s)} {
            incr failures
        } elseif {$bias_fall ne "" && ($lead eq "" || $bias_fall - $ready_fall < $lead)} {
            set lead [expr {$bias_fall - $ready_fall}]
        }
    }
    return [list $failures $lead]
}

proc logic_check::release_order {run} {
    return [lindex [release_lead $run] 0]
}

# ---- every output in every state ----
# Runs of samples, away from the edges of the inputs, at which an output
# differs from the level expected of it; expected is one level a sample
proc logic_check::differs {run output expected} {
    set flags {}
    foreach level [dict get $run level_$output] want $expected near [dict get $run near_inputs] {
        lappend flags [expr {!$near && $level != $want}]
    }
    return [runs $flags]
}

# READY = EN and AMP_OK and BIAS_OK
proc logic_check::ready_function {run} {
    set expected {}
    foreach en [dict get $run level_en] ok [dict get $run level_amp_ok] bias [dict get $run level_bias_ok] {
        lappend expected [expr {$en && $ok && $bias}]
    }
    return [differs $run ready $expected]
}

# PRE = EN and not (AMP_OK and BIAS_OK)
proc logic_check::precharge {run} {
    set expected {}
    foreach en [dict get $run level_en] ok [dict get $run level_amp_ok] bias [dict get $run level_bias_ok] {
        lappend expected [expr {$en && !($ok && $bias)}]
    }
    return [differs $run pre $expected]
}

# PRE_B = not PRE
proc logic_check::precharge_b {run} {
    return [differs $run pre_b [lmap pre [dict get $run level_pre] {expr {!$pre}}]]
}

# DET_EN = EN
proc logic_check::detector {run} {
    return [differs $run det_en [dict get $run level_en]]
}

# DET_EN_B = not EN
proc logic_check::detector_b {run} {
    return [differs $run det_en_b [lmap en [dict get $run level_en] {expr {!$en}}]]
}

# BIAS_EN high whenever EN is, away from EN's edges
proc logic_check::bias_enable {run} {
    set flags {}
    foreach en [dict get $run level_en] bias [dict get $run level_bias_en] near [settling $run en] {
        lappend flags [expr {!$near && $en && !$bias}]
    }
    return [runs $flags]
}

# BIAS_EN_B = not BIAS_EN, away from the edges of EN and BIAS_EN and from
# the first release_s of the run, while the release cells start unknown
# (the reset test judges power-up)
proc logic_check::bias_complement {run} {
    variable release_s
    set start [expr {[lindex [dict get $run time] 0] + $release_s}]
    set flags {}
    foreach t [dict get $run time] bias [dict get $run level_bias_en] bias_b [dict get $run level_bias_en_b] \
            near [settling $run {en bias_en} 1] {
        lappend flags [expr {!$near && $t > $start && $bias == $bias_b}]
    }
    return [runs $flags]
}

# BIAS_EN low once EN has been low for release_s
proc logic_check::bias_release {run} {
    variable release_s
    set since 0.0
    set flags {}
    foreach t [dict get $run time] en [dict get $run level_en] bias [dict get $run level_bias_en] {
        if {$en} { set since "" } elseif {$since eq ""} { set since $t }
        lappend flags [expr {!$en && $t - $since > $release_s && $bias}]
    }
    return [runs $flags]
}

# ---- states ----
# Time spent in each combination of EN, AMP_OK and BIAS_OK (key "EAB", one
# digit each) away from the edges of the inputs, in seconds
proc logic_check::states {run} {
    variable inputs
    set result [dict create]
    foreach key {000 001 010 011 100 101 110 111} { dict set result $key 0.0 }
    set times [dict get $run time]
    set near [dict get $run near_inputs]
    set count [llength $times]
    for {set i 0} {$i < $count - 1} {incr i} {
        if {[lindex $near $i]} continue
        set key ""
        foreach signal $inputs { append key [lindex [dict get $run level_$signal] $i] }
        dict set result $key [expr {[dict get $result $key] + [lindex $times [expr {$i + 1}]] - [lindex $times $i]}]
    }
    return $result
}

# READY rising after each EN rise within wake_s and before EN next falls;
# returns failures and the longest delay found
proc logic_check::rise_delays {run rises} {
    variable wake_s
    set en_falls [edge_times [edges $run en] 0]
    set ready_rises [edge_times [edges $run ready] 1]
    set failures 0
    set worst ""
    foreach rise $rises {
        set deadline [expr {$rise + $wake_s}]
        set fall [first_after $en_falls $rise]
        if {$fall ne "" && $fall < $deadline} { set deadline $fall }
        set ready [first_after $ready_rises $rise $deadline]
        if {$ready eq ""} {
            incr failures
            continue
        }
        set delay [expr {$ready - $rise}]
        if {$worst eq "" || $delay > $worst} { set worst $delay }
    }
    return [list $failures $worst]
}

# Supply ramp with EN high: READY high within wake_s of the supply's end
# value (99.9%), or already high then; returns failures and the delay
proc logic_check::ramp_ready {run} {
    variable wake_s
    set final [lindex [dict get $run vdd] end]
    set reference ""
    set high 0
    foreach t [dict get $run time] s [dict get $run vdd] level [dict get $run level_ready] {
        if {$s >= 0.999 * $final} {
            set reference $t
            set high $level
            break
        }
    }
    if {$reference eq ""} { error "ramp run: the supply never settles" }
    if {$high} { return [list 0 0.0] }
    set rise [first_after [edge_times [edges $run ready] 1] $reference [expr {$reference + $wake_s}]]
    if {$rise eq ""} { return [list 1 ""] }
    return [list 0 [expr {$rise - $reference}]]
}

# Dead tank: READY never high
proc logic_check::dead_no_ready {run} {
    return [runs [dict get $run level_ready]]
}

# Dead tank: PRE high whenever EN is, away from EN's edges
proc logic_check::dead_pre_held {run} {
    set flags {}
    foreach en [dict get $run level_en] pre [dict get $run level_pre] near [settling $run en] {
        lappend flags [expr {!$near && $en && !$pre}]
    }
    return [runs $flags]
}

# ==============================================================================
# Both runs
# ==============================================================================

# Returns a dict: counts (check -> failures), failures, the live run's
# wake_ns, recover_ns (worst) and release_lead_ns (shortest), the ramp run's
# ramp_ready_ns, each empty if none, and states (key "EAB" -> ns over the
# runs)
proc logic_check::judge {folder} {
    set live [read_run [file join $folder logic_live.txt]]
    set dead [read_run [file join $folder logic_dead.txt]]
    set ramp [read_run [file join $folder logic_ramp.txt]]
    set late [read_run [file join $folder logic_late.txt]]

    set live_rises [edge_times [edges $live en] 1]
    if {[llength $live_rises] < 2} { error "live run: EN rises [llength $live_rises] times, a wake and a pulse needed" }
    if {[llength [edge_times [edges $dead en] 1]] < 1} { error "dead run: EN never rises" }
    if {[llength [edge_times [edges $late en] 1]] < 1} { error "late run: EN never rises" }
    if {[lindex [dict get $ramp vdd] 0] >= 0.5 * [lindex [dict get $ramp vdd] end]} {
        error "ramp run: the supply starts above half its end value"
    }

    set counts [dict create]
    set runs [dict create live $live dead $dead ramp $ramp late $late]
    foreach name {ready_in_powerdown ready_below_limit release_order ready_function precharge precharge_b
            bias_enable bias_complement bias_release detector detector_b} {
        dict for {label run} $runs {
            dict set counts ${label}_$name [$name $run]
        }
    }
    lassign [rise_delays $live [lrange $live_rises 0 0]] failures wake
    dict set counts wake $failures
    lassign [rise_delays $live [lrange $live_rises 1 end]] failures recover
    dict set counts recover $failures
    set lead [lindex [release_lead $live] 1]
    dict set counts dead_no_ready [dead_no_ready $dead]
    dict set counts dead_pre_held [dead_pre_held $dead]
    lassign [ramp_ready $ramp] failures ramp_delay
    dict set counts ramp_ready $failures

    # every combination of the inputs visited by some run
    set states [dict create]
    dict for {label run} $runs {
        dict for {key seconds} [states $run] {
            if {![dict exists $states $key]} { dict set states $key 0.0 }
            dict set states $key [expr {[dict get $states $key] + $seconds}]
        }
    }
    set unvisited 0
    dict for {key seconds} $states {
        if {$seconds <= 0} { incr unvisited }
        dict set states $key [expr {$seconds * 1e9}]
    }
    dict set counts unvisited $unvisited

    set total 0
    dict for {name count} $counts { incr total $count }
    set result [dict create counts $counts failures $total states $states]
    foreach {name value} [list wake_ns $wake recover_ns $recover release_lead_ns $lead \
            ramp_ready_ns $ramp_delay] {
        dict set result $name [expr {$value eq "" ? "" : $value * 1e9}]
    }
    return $result
}

# Lines "name = value" of a result, failures last
proc logic_check::report {result} {
    set lines {}
    dict for {name count} [dict get $result counts] { lappend lines "$name = $count" }
    dict for {key ns} [dict get $result states] {
        lassign [split $key ""] en ok bias
        lappend lines [format "state_en%s_amp_ok%s_bias_ok%s_ns = %.3f" $en $ok $bias $ns]
    }
    foreach name {wake_ns recover_ns release_lead_ns ramp_ready_ns} {
        if {[dict get $result $name] ne ""} { lappend lines [format "%s = %.3f" $name [dict get $result $name]] }
    }
    lappend lines "failures = [dict get $result failures]"
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "logic_check.tcl"} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh scripts/logic_check.tcl \[FOLDER\]"
        exit 2
    }
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } else {
        set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    }
    if {[catch {logic_check::judge $folder} result]} {
        puts stderr "logic_check: $result"
        exit 1
    }
    puts [logic_check::report $result]
}
