#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# reset_count.tcl: unknown outputs in the reset test's log
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/reset_count.tcl LOG [OUTPUT ...]
# The log holds "check TIME_NS NAME VALUE" lines and one closing "end COUNT".
# Any other line, a missing end or a count that disagrees is an error. With
# outputs named, each check time must check every one of them once and
# nothing else.

package provide reset_count 1.0

namespace eval reset_count {}

# Output ports of a module in its ANSI header, in their order; a port
# without a direction takes the one before it
proc reset_count::outputs {text module} {
    set text [regsub -all {//[^\n]*} $text {}]
    if {![regexp "\\mmodule\\s+$module\\s*\\((\[^;\]*)\\)\\s*;" $text -> header]} {
        error "no module $module"
    }
    set names {}
    set direction ""
    foreach item [split $header ,] {
        set words [regexp -all -inline {\w+} [regsub -all {\[[^\]]*\]} $item { }]]
        if {$words eq {}} { error "module $module: empty port" }
        if {[lindex $words 0] in {input output inout}} { set direction [lindex $words 0] }
        if {$direction eq ""} { error "module $module: port without a direction" }
        if {$direction eq "output"} { lappend names [lindex $words end] }
    }
    if {$names eq {}} { error "module $module has no output" }
    return $names
}

# Returns a dict: checks, unknown (count), names (unknown NAME@TIME), times
# (count of check times)
proc reset_count::count {text {outputs {}}} {
    set checks 0
    set unknown 0
    set names {}
    set closing ""
    set number 0
    set seen [dict create]
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {$closing ne ""} {
            error "line $number: '$line' after the end line"
        }
        if {[regexp {^check\s+(\d+(?:\.\d+)?)\s+([A-Za-z_]\w*)\s+([01xXzZ])$} $line -> time name value]} {
            incr checks
            if {[llength $outputs] > 0} {
                if {$name ni $outputs} { error "line $number: $name is not an output" }
                if {[dict exists $seen $time] && $name in [dict get $seen $time]} {
                    error "line $number: $name checked twice at $time ns"
                }
            }
            dict lappend seen $time $name
            if {$value in {x X z Z}} {
                incr unknown
                lappend names $name@$time
            }
        } elseif {[regexp {^end\s+(\d+)$} $line -> closing]} {
            continue
        } else {
            error "line $number: unparsed '$line'"
        }
    }
    if {$closing eq ""} { error "no end line: the test did not finish" }
    if {$closing != $checks} { error "end line counts $closing checks, the log holds $checks" }
    if {$checks == 0} { error "no checks in the log" }
    dict for {time checked} $seen {
        foreach name $outputs {
            if {$name ni $checked} { error "$name not checked at $time ns" }
        }
    }
    return [dict create checks $checks unknown $unknown names $names times [dict size $seen]]
}

if {[info exists argv0] && [file tail $argv0] eq "reset_count.tcl"} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh scripts/reset_count.tcl LOG \[OUTPUT ...\]"
        exit 2
    }
    if {[catch {
        set path [lindex $argv 0]
        if {![file exists $path]} { error "$path is missing" }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        set result [reset_count::count $text [lrange $argv 1 end]]
    } message]} {
        puts stderr "reset_count: $message"
        exit 1
    }
    foreach item [dict get $result names] { puts "unknown: $item" }
    puts "checks = [dict get $result checks]"
    puts "check_times = [dict get $result times]"
    puts "unknown_outputs = [dict get $result unknown]"
}
