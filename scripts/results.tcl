#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# results.tcl: results table from a sign-off run
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/results.tcl [-into FILE] VALUES.csv LIMITS.toml [CONFIG.toml ...]
# Prints a Markdown table with one line per row of the specification and of
# the project: the worst value over every run, the run that gave it and
# whether the limit is met there. With -into, the table replaces what stands
# between the results markers of FILE. signoff labels a run "schematic" when
# any block in it is; where the configuration's bench holds the drawn core
# (its cells name vco_core, or its deck or a deck it includes from the project
# instantiates vco_osc), the label says that the core is extracted. Where a
# bench's name does not say the condition it runs, the run column names it
# after the bench (bench_conditions).

source [file join [file dirname [info script]] measure.tcl]
package require csv
package require fileutil

# ---- tables from the configuration files ----
# The keys of [[KIND]] tables that the table needs, quotes trimmed; a list
# value such as cell = ["a", "b"] stays as written.
proc read_tables {paths kind keys} {
    set tables {}
    foreach path $paths {
        set current {}
        set inside 0
        foreach line [split [fileutil::cat $path] \n] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                if {$inside} { lappend tables $current }
                set inside [expr {$line eq "\[\[$kind\]\]"}]
                set current [dict create]
                continue
            }
            if {!$inside || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} continue
            if {$key ni $keys} continue
            dict set current $key [string trim $value {"}]
        }
        if {$inside} { lappend tables $current }
    }
    return $tables
}

proc read_rows {paths} {
    set rows [read_tables $paths spec {name figure min max unit stretch}]
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} { error "a \[\[spec\]\] row has no $key" }
        }
    }
    return $rows
}

# ---- benches that hold the drawn core ----
proc deck_holds_core {root path} {
    if {![file exists $path]} { error "bench deck $path is missing" }
    set text [fileutil::cat $path]
    if {[regexp {\mvco_osc\M} $text]} { return 1 }
    foreach {whole included} [regexp -all -inline -line {^\.include\s+\$ROOT/(\S+)} $text] {
        set inner [file join $root $included]
        if {[file exists $inner] && [regexp {\mvco_osc\M} [fileutil::cat $inner]]} { return 1 }
    }
    return 0
}

proc core_benches {root paths} {
    set holds {}
    foreach bench [read_tables $paths bench {name deck cell}] {
        if {![dict exists $bench name]} continue
        if {[dict exists $bench cell] && [string match {*"vco_core"*} [dict get $bench cell]]} {
            set held 1
        } elseif {[dict exists $bench deck]} {
            set held [deck_holds_core $root [file join $root [dict get $bench deck]]]
        } else {
            set held 0
        }
        if {$held} { lappend holds [dict get $bench name] }
    }
    return $holds
}

proc read_values {path} {
    if {![file exists $path]} { error "values file $path is missing" }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} { error "$path: garbled line '$line'" }
        lassign $fields row where value unit netlist
        dict lappend values $row [list $where $value $netlist]
    }
    return $values
}

# ---- conditions that a bench's name does not say ----
# The ramp bench powers the whole circuit up with EN already high, over the
# 1 us supply ramp of benches/ramp.sp; the READY rows it judges hold for that
# ramp, not for any ramp.
set bench_conditions {
    ramp {1 us supply ramp with EN high}
}

# Distance inside the limits: negative where a limit is missed
proc margin {row value} {
    set margins {}
    if {[dict exists $row min]} { lappend margins [expr {$value - [dict get $row min]}] }
    if {[dict exists $row max]} { lappend margins [expr {[dict get $row max] - $value}] }
    return [tcl::mathfunc::min {*}$margins]
}

proc limit_text {row} {
    set parts {}
    if {[dict exists $row min]} { lappend parts ">= [dict get $row min]" }
    if {[dict exists $row max]} { lappend parts "<= [dict get $row max]" }
    return [join $parts ", "]
}

set into ""
if {[lindex $argv 0] eq "-into"} {
    set into [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/results.tcl \[-into FILE\] VALUES.csv LIMITS.toml \[CONFIG.toml ...\]"
    exit 2
}
if {[catch {
    set values [read_values [lindex $argv 0]]
    set rows [read_rows [lrange $argv 1 end]]
    set root [file dirname [file dirname [file normalize [info script]]]]
    set core_benches [core_benches $root [lrange $argv 1 end]]
} message]} {
    puts stderr "results: $message"
    exit 1
}

set lines {}
lappend lines "| row | limit | worst | unit | run (bench, corner, netlist) | status |"
lappend lines "|---|---|---|---|---|---|"
foreach row $rows {
    set name [dict get $row name]
    set bench [lindex [split [dict get $row figure] .] 0]
    set run $bench
    if {[dict exists $bench_conditions $bench]} {
        append run ", [dict get $bench_conditions $bench]"
    }
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
    if {![dict exists $values $name]} {
        lappend lines "| $name | [limit_text $row] | | $unit | $run | not measured |"
        continue
    }
    set pairs {}
    foreach entry [dict get $values $name] {
        lassign $entry where value netlist
        lappend pairs [list [list $where $value $netlist] [margin $row $value]]
    }
    lassign [measure::worst $pairs min] label least
    lassign $label where value netlist
    if {$netlist eq "schematic" && $bench in $core_benches} {
        set netlist "core extracted"
    }
    set status [expr {$least >= 0 ? "met" : "missed"}]
    if {$stretch} { set status "$status (stretch)" }
    lappend lines "| $name | [limit_text $row] | $value | $unit | $run, $where, $netlist | $status |"
}
set table [join $lines \n]

if {$into eq ""} {
    puts $table
    exit 0
}
set handle [open $into r]
set text [read $handle]
close $handle
set begin "<!-- results:begin -->"
set end "<!-- results:end -->"
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    puts stderr "results: no results markers in $into"
    exit 1
}
set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$table\n[string range $text $last end]"
set handle [open $into w]
puts -nonewline $handle $text
close $handle
