#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# ready_guard.tcl: READY against buffered amplitude, after a run
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/ready_guard.tcl enpulse|ramp|deadtank
# Reads guard.txt (time, v(vdd), v(en), v(ready), vd, on a uniform grid or on
# the simulator's own time points) from $SIGNOFF_DIR or the current folder and
# prints:
#   bad_ns         READY high while the buffered amplitude is below 400 mV
#   recover_ns     enpulse: longest time from EN rising after a pulse to
#                  READY rising (no figure if READY does not rise before EN
#                  next falls); ramp: end of the supply ramp to READY high,
#                  zero if it is high already
#   ready_high_ns  deadtank: total time READY is high

source [file join [file dirname [info script]] measure.tcl]

set limit_v 0.400

# READY is judged only while VDD is at least half its nominal 1.2 V; below
# that the kit logic that reads it has no valid levels.
set judged_vdd 0.6

# Trailing window a little over one period at 2.4 GHz
set window_s 0.45e-9

proc envelope {times values window} {
    set result {}
    set count [llength $times]
    set start 0
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $times $i]
        while {[lindex $times $start] < $t - $window} { incr start }
        set high -1e300
        set low 1e300
        for {set j $start} {$j <= $i} {incr j} {
            set v [lindex $values $j]
            if {$v > $high} { set high $v }
            if {$v < $low}  { set low $v }
        }
        lappend result [expr {($high - $low) / 2.0}]
    }
    return $result
}

# Rising crossings of a signal through half of the supply
proc rises {times values supply} {
    set result {}
    set previous 0
    foreach t $times v $values s $supply {
        set high [expr {$v > $s / 2.0}]
        if {$high && !$previous} { lappend result $t }
        set previous $high
    }
    return $result
}

if {[llength $argv] != 1 || [lindex $argv 0] ni {enpulse ramp deadtank}} {
    puts stderr "usage: tclsh scripts/ready_guard.tcl enpulse|ramp|deadtank"
    exit 2
}
set mode [lindex $argv 0]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

if {[catch {
    set table  [measure::read_table [file join $folder guard.txt]]
    set times  [measure::column $table time]
    set supply [measure::column $table v(vdd)]
    set enable [measure::column $table v(en)]
    set ready  [measure::column $table v(ready)]
    set diff   [measure::column $table vd]
} message]} {
    puts stderr "ready_guard: $message"
    exit 1
}

set amplitude [envelope $times $diff $window_s]
# Each sample stands for the interval up to the next one
set steps {}
foreach t [lrange $times 0 end-1] next [lrange $times 1 end] {
    if {$next < $t} {
        puts stderr "ready_guard: time runs backwards at [expr {$t * 1e9}] ns"
        exit 1
    }
    lappend steps [expr {$next - $t}]
}
lappend steps 0.0

# ---- READY high below the limit ----
set bad 0.0
set high_time 0.0
foreach r $ready s $supply a $amplitude step $steps {
    if {$s >= $judged_vdd && $r > $s / 2.0} {
        set high_time [expr {$high_time + $step}]
        if {$a < $limit_v} { set bad [expr {$bad + $step}] }
    }
}
puts [format "bad_ns = %.3f" [expr {$bad * 1e9}]]

# ---- recovery ----
# READY must rise after each reference event and before the next enable fall.
set ready_rises [rises $times $ready $supply]
switch $mode {
    enpulse {
        set enable_rises [rises $times $enable $supply]
        if {[llength $enable_rises] < 2} {
            puts stderr "ready_guard: EN does not rise after a pulse"
            exit 1
        }
        set inverted {}
        foreach e $enable s $supply { lappend inverted [expr {$s - $e}] }
        set enable_falls [rises $times $inverted $supply]
        set references [lrange $enable_rises 1 end]
    }
    ramp {
        set final [lindex $supply end]
        set references {}
        foreach t $times s $supply {
            if {$s >= 0.999 * $final} { set references [list $t]; break }
        }
        set enable_falls {}
    }
    deadtank {
        puts [format "ready_high_ns = %.3f" [expr {$high_time * 1e9}]]
        exit 0
    }
}
set worst 0.0
foreach reference $references {
    set deadline [lindex $times end]
    foreach t $enable_falls {
        if {$t > $reference} { set deadline $t; break }
    }
    set after {}
    if {$mode eq "ramp"} {
        # READY may rise during the ramp once the amplitude is valid
        foreach t $times r $ready s $supply {
            if {$t >= $reference && $r > $s / 2.0} { set after $t; break }
        }
    } else {
        foreach t $ready_rises {
            if {$t >= $reference && $t <= $deadline} { set after $t; break }
        }
    }
    if {$after eq {}} {
        puts stderr [format "ready_guard: READY does not rise between %.1f and %.1f ns" \
            [expr {$reference * 1e9}] [expr {$deadline * 1e9}]]
        exit 1
    }
    set worst [expr {max($worst, $after - $reference)}]
}
puts [format "recover_ns = %.3f" [expr {$worst * 1e9}]]
