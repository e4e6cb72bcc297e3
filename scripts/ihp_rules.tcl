#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# ihp_rules.tcl: runs ihp_rules.drc on a layout, judges the report
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/ihp_rules.tcl LAYOUT.gds ?REPORT.lyrdb?
# The report defaults to LAYOUT.rules.lyrdb beside the layout; klayout is
# $KLAYOUT_EXE when set, else the one on PATH. Prints one line a rule,
#   LU.b violations = N
# then "ihp_rules: pass" or "ihp_rules: FAIL ...". Exit status: 0 when every
# rule ran and found nothing, 1 on any violation, 2 when the check could not
# run or its report cannot be read (never counted as zero).

set rules {LU.b M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR}
set deck [file join [file dirname [file normalize [info script]]] ihp_rules.drc]

proc give_up {message {detail ""}} {
    puts stderr "ihp_rules: FAIL: $message"
    if {$detail ne ""} { puts stderr $detail }
    exit 2
}

# ---- report reading ----
# Counts of items a rule. Every rule must appear as a category, every item
# must name exactly one known rule, and the file must be complete.
proc read_report {path rules} {
    if {![file isfile $path]} { error "report $path is missing" }
    set handle [open $path r]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    if {![regexp {<report-database>.*</report-database>\s*$} $text]} {
        error "report $path is not a complete report database"
    }
    if {![regexp {<categories>(.*?)</categories>\s*<cells>} $text -> block]} {
        error "report $path has no category list"
    }
    set found [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $block]
    set names {}
    foreach {whole name} $found { lappend names $name }
    foreach rule $rules {
        if {[llength [lsearch -all -exact $names $rule]] != 1} {
            error "report $path does not list rule $rule once"
        }
        dict set counts $rule 0
    }
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        error "report $path has no item list"
    }
    foreach {whole body} [regexp -all -inline {<item>(.*?)</item>} $items] {
        set tags [regexp -all -inline {<category>([^<]*)</category>} $body]
        if {[llength $tags] != 2} {
            error "report $path has an item without one category"
        }
        set rule [string trim [lindex $tags 1] ']
        if {![dict exists $counts $rule]} {
            error "report $path has an item of unknown rule $rule"
        }
        dict incr counts $rule
    }
    # leftover item tags mean a block the pattern did not take whole
    set opened [regexp -all {<item>} $items]
    if {$opened != [regexp -all {</item>} $items] || $opened != [tcl::mathop::+ 0 {*}[dict values $counts]]} {
        error "report $path has malformed items"
    }
    return $counts
}

# ---- arguments ----
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh scripts/ihp_rules.tcl LAYOUT.gds ?REPORT.lyrdb?"
    exit 2
}
set layout [file normalize [lindex $argv 0]]
if {[llength $argv] == 2} {
    set report [file normalize [lindex $argv 1]]
} else {
    set report "[file rootname $layout].rules.lyrdb"
}
if {![file isfile $layout]} { give_up "layout $layout is missing" }
if {![file readable $layout]} { give_up "layout $layout is not readable" }
if {![file isfile $deck]} { give_up "rule deck $deck is missing" }

set klayout klayout
if {[info exists env(KLAYOUT_EXE)] && $env(KLAYOUT_EXE) ne ""} {
    set klayout $env(KLAYOUT_EXE)
}
if {[auto_execok $klayout] eq ""} { give_up "klayout ($klayout) not found" }

# ---- run ----
# A stale report from an earlier run must never be read as this run's.
file delete -force $report
file mkdir [file dirname $report]
set command [list $klayout -b -r $deck -rd input=$layout -rd report=$report]
if {[catch {exec {*}$command 2>@1} output options]} {
    set code [lindex [dict get $options -errorcode] 0]
    switch -- $code {
        CHILDSTATUS { set why "klayout exited with status [lindex [dict get $options -errorcode] 2]" }
        CHILDKILLED { set why "klayout killed by [lindex [dict get $options -errorcode] 2]" }
        default     { set why "klayout could not run ($code)" }
    }
    regsub {\n?child process exited abnormally$} $output "" output
    give_up "$why on $layout" $output
}

if {[catch {read_report $report $rules} counts]} {
    give_up $counts $output
}

# ---- verdict ----
set failing {}
foreach rule $rules {
    set count [dict get $counts $rule]
    puts "$rule violations = $count"
    if {$count > 0} { lappend failing $rule }
}
if {$failing ne {}} {
    puts "ihp_rules: FAIL: [join $failing {, }] violated, markers in $report"
    exit 1
}
puts "ihp_rules: pass, $layout"
exit 0
