# ------------------------------------------------------------------------------
# ihp_rules.test: tests of the LU.b and wide-spacing measurement
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set wrapper [file join $root scripts ihp_rules.tcl]
set cases   [file join $root tests cases]
set rules   {LU.b M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR}

set python /opt/eda/bin/python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}
set scratch /tmp
if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} { set scratch $env(TMPDIR) }
set work [file join $scratch ihp_rules_test.[pid]]
file mkdir $work

# ---- helpers ----
# GDS of a case source, written once into the scratch folder
proc layout {name} {
    set target [file join $::work $name.gds]
    if {![file exists $target]} {
        exec $::python [file join $::cases ihp_rules_write.py] \
            [file join $::cases ihp_rules_$name.txt] $target
    }
    return $target
}

# Exit status and output of the wrapper; klayout replaced when given
proc run_rules {gds {klayout ""}} {
    if {$klayout ne ""} {
        set ::env(KLAYOUT_EXE) $klayout
    } else {
        unset -nocomplain ::env(KLAYOUT_EXE)
    }
    set code 0
    if {[catch {exec tclsh $::wrapper $gds 2>@1} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    unset -nocomplain ::env(KLAYOUT_EXE)
    return [list $code $output]
}

# Rules with markers; every rule must print its count
proc failing {output} {
    set result {}
    foreach rule $::rules {
        if {![regexp -line "^[string map {. \\.} $rule] violations = (\\d+)$" $output -> count]} {
            return "no count for $rule"
        }
        if {$count > 0} { lappend result $rule }
    }
    return $result
}

# Stand-in klayout: runs a shell body, "report" holds the report path
proc fake_klayout {name body} {
    set path [file join $::work $name.sh]
    set handle [open $path w]
    puts $handle "#!/bin/sh"
    puts $handle {for argument in "$@"; do case $argument in report=*) report=${argument#report=};; esac; done}
    puts $handle $body
    close $handle
    file attributes $path -permissions 0755
    return $path
}

# Wrapper result of a case, run once; the clean report is kept aside
proc measure {name} {
    if {![dict exists $::measured $name]} {
        dict set ::measured $name [run_rules [layout $name]]
        if {$name eq "clean"} {
            file copy -force [file join $::work clean.rules.lyrdb] [file join $::work passing.lyrdb]
        }
    }
    return [dict get $::measured $name]
}
set measured {}

# Text of a passing report of the clean layout
proc passing_report {} {
    measure clean
    set handle [open [file join $::work passing.lyrdb] r]
    set text [read $handle]
    close $handle
    return $text
}

proc text_file {name content} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts -nonewline $handle $content
    close $handle
    return $path
}

# ---- clean layouts ----
test clean-passes {legal layout passes every rule} -body {
    lassign [measure clean] code output
    list $code [failing $output]
} -result {0 {}}

test edges-pass {every limit met exactly: space, width, run} -body {
    lassign [measure edges] code output
    list $code [failing $output]
} -result {0 {}}

test lub-near-passes {farthest N+ 19 um from the tie passes} -body {
    lassign [measure lub_near] code output
    list $code [failing $output]
} -result {0 {}}

# ---- violations ----
test lub-far-fails {N+ 21 um from the nearest tie fails LU.b} -body {
    lassign [measure lub_far] code output
    list $code [failing $output]
} -result {1 LU.b}

test lub-partial-fails {N+ reaching 21 um fails LU.b though its near end is at 17 um} -body {
    lassign [measure lub_partial] code output
    list $code [failing $output]
} -result {1 LU.b}

test lub-bare-fails {P+ Activ without a contact is no tie} -body {
    lassign [measure lub_bare] code output
    list $code [failing $output]
} -result {1 LU.b}

test m1-fails {Metal1 0.21 um beside a 0.31 um line over 2 um fails M1.e} -body {
    lassign [measure m1] code output
    list $code [failing $output]
} -result {1 M1.e}

test mn-fails {0.23 um beside a 0.40 um line fails on each of Metal2 to 5} -body {
    lassign [measure mn] code output
    list $code [failing $output]
} -result {1 {M2.e M3.e M4.e M5.e}}

test wide10-fails {0.5 um beside a 10.5 um line over 11 um fails M1.f and M3.f} -body {
    lassign [measure wide10] code output
    list $code [failing $output]
} -result {1 {M1.f M3.f}}

test tm2-fails {TopMetal2 4.9 um beside a 5.1 um line over 51 um fails TM2.bR} -body {
    lassign [measure tm2] code output
    list $code [failing $output]
} -result {1 TM2.bR}

test fail-line {a violation names its rule on the verdict line} -body {
    lassign [measure m1] code output
    regexp -line {^ihp_rules: FAIL: M1\.e violated} $output
} -result 1

# ---- layouts that cannot be measured ----
test gds-missing {a missing layout fails} -body {
    lassign [run_rules [file join $work absent.gds]] code output
    list $code [string match *missing* $output]
} -result {2 1}

test gds-garbage {a garbage layout fails} -body {
    lassign [run_rules [text_file garbage.gds "not a layout\n"]] code output
    list $code [failing $output]
} -result {2 {no count for LU.b}}

test gds-truncated {a layout cut short fails} -body {
    set handle [open [layout clean] rb]
    set bytes [read $handle 300]
    close $handle
    set path [file join $work truncated.gds]
    set handle [open $path wb]
    puts -nonewline $handle $bytes
    close $handle
    lindex [run_rules $path] 0
} -result 2

test gds-empty {an empty top cell fails} -body {
    lassign [measure empty] code output
    list $code [string match *empty* $output]
} -result {2 1}

test gds-two-tops {two top cells fail} -body {
    lindex [run_rules [layout two_tops]] 0
} -result 2

# ---- klayout and its report ----
test klayout-missing {a missing klayout fails} -body {
    lassign [run_rules [layout clean] [file join $work nokit klayout]] code output
    list $code [string match *found* $output]
} -result {2 1}

test klayout-status {klayout exiting non-zero fails} -body {
    lindex [run_rules [layout clean] [fake_klayout status {exit 3}]] 0
} -result 2

test klayout-killed {klayout killed by a signal fails} -body {
    lindex [run_rules [layout clean] [fake_klayout killed {kill -SEGV $$}]] 0
} -result 2

test report-stale {no new report fails, an old passing one is not read} -body {
    set report [file join $work clean.rules.lyrdb]
    text_file clean.rules.lyrdb [passing_report]
    lassign [run_rules [layout clean] [fake_klayout silent {exit 0}]] code output
    list $code [string match *missing* $output] [file exists $report]
} -result {2 1 0}

test report-garbage {an unreadable report fails} -body {
    set fake [fake_klayout garbage {echo "no database" > "$report"}]
    lindex [run_rules [layout clean] $fake] 0
} -result 2

test report-rule-absent {a report without one rule fails} -body {
    set text [passing_report]
    set pattern {<category>\s*<name>TM2\.bR</name>\s*<description>[^<]*</description>\s*<categories>\s*</categories>\s*</category>}
    if {![regsub $pattern $text "" text]} { error "no TM2.bR category to drop" }
    text_file short.lyrdb $text
    set fake [fake_klayout short "cp [file join $work short.lyrdb] \"\$report\""]
    lassign [run_rules [layout clean] $fake] code output
    list $code [string match *TM2.bR* $output]
} -result {2 1}

test report-unknown-rule {an item of an unknown rule fails} -body {
    set text [passing_report]
    set item "<items>\n  <item>\n   <category>'XX.a'</category>\n  </item>"
    text_file odd.lyrdb [string map [list <items> $item] $text]
    set fake [fake_klayout odd "cp [file join $work odd.lyrdb] \"\$report\""]
    lindex [run_rules [layout clean] $fake] 0
} -result 2

test usage {no layout named fails} -body {
    set code 0
    if {[catch {exec tclsh $wrapper 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set code
} -result 2

file delete -force $work
cleanupTests
