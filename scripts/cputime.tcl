#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# cputime.tcl: CPU time of every simulator run of a sign-off
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/cputime.tcl FOLDER...
#
# Reads every ngspice.cpu under each FOLDER, written by scripts/cpu/ngspice
# (one "user system wall" line a simulator process), and prints Markdown: a
# table of every run (bench and run folder, with its corner, temperature and
# sample) with its CPU seconds, a table by bench, and the total. A run of a
# planted fault is named by the fault; a command bench's runs are summed into
# the run folder that signoff made for it.

namespace eval cputime {}

# Seconds of user plus system time in one ngspice.cpu; GNU time's notes on an
# exit status are skipped, any other line fails
proc cputime::seconds {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set total 0.0
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "Command exited with*" $line]} continue
        if {[string match "Command terminated by signal*" $line]} continue
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]] \
                || ![string is double -strict [lindex $line 1]]} {
            error "unreadable line in $path: $line"
        }
        set total [expr {$total + [lindex $line 0] + [lindex $line 1]}]
        incr count
    }
    if {$count == 0} { error "no time in $path" }
    return [list $total $count]
}

# Group, bench and run of a file's folder: the two names after the last
# "spec", under "fault NAME" where a "faults" folder lies above it
proc cputime::classify {relative} {
    set parts [file split [file dirname $relative]]
    set group sign-off
    set fault [lsearch -exact $parts faults]
    if {$fault >= 0 && $fault + 1 < [llength $parts]} {
        set group "fault [lindex $parts [expr {$fault + 1}]]"
    }
    set spec [lsearch -exact -all $parts spec]
    if {$spec eq {}} {
        return [list $group other [join $parts /]]
    }
    set at [lindex $spec end]
    set bench [lindex $parts [expr {$at + 1}]]
    set run [lindex $parts [expr {$at + 2}]]
    if {$bench eq ""} { set bench other }
    if {$run eq ""} { set run - }
    return [list $group $bench $run]
}

proc cputime::files {folder} {
    set result {}
    foreach entry [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $entry] && [file type $entry] ne "link"} {
            lappend result {*}[files $entry]
        } elseif {[file tail $entry] eq "ngspice.cpu"} {
            lappend result $entry
        }
    }
    return $result
}

# Dict: {group bench run} -> {seconds processes}
proc cputime::collect {folders} {
    set runs [dict create]
    foreach folder $folders {
        if {![file isdirectory $folder]} { error "no folder $folder" }
        set root [file normalize $folder]
        foreach path [files $root] {
            set relative [string range [file normalize $path] [expr {[string length $root] + 1}] end]
            lassign [seconds $path] seconds count
            set key [classify $relative]
            if {[dict exists $runs $key]} {
                lassign [dict get $runs $key] before before_count
                set seconds [expr {$seconds + $before}]
                incr count $before_count
            }
            dict set runs $key [list $seconds $count]
        }
    }
    if {[dict size $runs] == 0} { error "no ngspice.cpu under [join $folders {, }]" }
    return $runs
}

proc cputime::report {runs} {
    set lines {}
    lappend lines "| group | bench | run | ngspice processes | CPU s |" "|---|---|---|---|---|"
    set benches [dict create]
    set total 0.0
    foreach key [lsort [dict keys $runs]] {
        lassign $key group bench run
        lassign [dict get $runs $key] seconds count
        lappend lines [format "| %s | %s | %s | %d | %.1f |" $group $bench $run $count $seconds]
        set bench_key [list $group $bench]
        set entry [expr {[dict exists $benches $bench_key] ? [dict get $benches $bench_key] : {0 0.0 0.0}}]
        lassign $entry run_count sum largest
        dict set benches $bench_key [list [incr run_count] [expr {$sum + $seconds}] [expr {max($largest, $seconds)}]]
        set total [expr {$total + $seconds}]
    }
    lappend lines "" "| group | bench | runs | CPU s, all runs | largest run, CPU s |" "|---|---|---|---|---|"
    foreach key [lsort [dict keys $benches]] {
        lassign $key group bench
        lassign [dict get $benches $key] count sum largest
        lappend lines [format "| %s | %s | %d | %.0f | %.0f |" $group $bench $count $sum $largest]
    }
    lappend lines "" [format "Simulator CPU, all runs: %.0f s in %d runs." $total [dict size $runs]]
    return [join $lines \n]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh scripts/cputime.tcl FOLDER..."
        exit 2
    }
    if {[catch {puts [cputime::report [cputime::collect $argv]]} message]} {
        puts stderr "cputime: $message"
        exit 1
    }
}
