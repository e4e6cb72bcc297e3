#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# cputime.tcl: CPU time of each bench from timed signoff sim runs
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/cputime.tcl FOLDER
# FOLDER holds BENCH.log (what signoff sim printed) and BENCH.time (user CPU
# seconds from /usr/bin/time) for each bench. Prints a Markdown table: runs,
# total and per-run CPU time against the planned budget.

# Per-run budgets of the architecture (R12); the review's extra runs have none.
array set budget {
    gm 30 tune 120 wake 180 det 40 pd 60 imb 60 push 60 pn 600
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/cputime.tcl FOLDER"
    exit 2
}
set folder [lindex $argv 0]
set logs [lsort [glob -nocomplain -directory $folder *.log]]
if {$logs eq {}} {
    puts stderr "cputime: no bench logs in $folder"
    exit 1
}

puts "| bench | corner | runs | CPU s, all runs | CPU s a run | budget s a run |"
puts "|---|---|---|---|---|---|"
foreach log $logs {
    set bench [file rootname [file tail $log]]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set runs 0
    set corner ""
    foreach line [split $text \n] {
        if {[regexp "^$bench (\\w+)( temp=\\S+)?: " $line -> corner]} { incr runs }
    }
    set timefile [file rootname $log].time
    if {$runs == 0 || ![file exists $timefile]} {
        puts stderr "cputime: $bench: no runs or no time"
        exit 1
    }
    set handle [open $timefile r]
    set seconds [string trim [read $handle]]
    close $handle
    if {![string is double -strict $seconds]} {
        puts stderr "cputime: $bench: unreadable time '$seconds'"
        exit 1
    }
    set each [expr {$seconds / $runs}]
    set limit [expr {[info exists budget($bench)] ? $budget($bench) : "none set"}]
    puts [format "| %s | %s | %d | %.0f | %.0f | %s |" $bench $corner $runs $seconds $each $limit]
}
