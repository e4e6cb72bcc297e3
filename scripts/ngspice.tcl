# ------------------------------------------------------------------------------
# ngspice.tcl: one ngspice batch run and the check of its log
# ------------------------------------------------------------------------------

namespace eval ngspice {
    variable program ngspice

    # Lines that void a run. A singular-matrix warning is not one: ngspice then
    # steps gmin and finds the operating point, and a run that fails there
    # reports the abort as well.
    variable failures {
        {simulation(s) aborted} {Simulation interrupted due to error}
        {Timestep too small} {Error on line} {could not find a valid modelname}
        {Unable to find definition} {Transient op failed} {unknown subckt}
        {fatal error}
    }
}

# The first line of the log that voids the run, or "" for a clean log
proc ngspice::failure {text} {
    variable failures
    set lower [string tolower $text]
    foreach pattern $failures {
        set at [string first [string tolower $pattern] $lower]
        if {$at >= 0} {
            set start [string last \n $lower $at]
            set end [string first \n $lower $at]
            if {$end < 0} { set end [string length $text] }
            return [string trim [string range $text [expr {$start + 1}] [expr {$end - 1}]]]
        }
    }
    return ""
}

# Runs DECK in FOLDER with its log in FOLDER/run.log; raises an error when
# ngspice exits with an error or its log holds a failure
proc ngspice::run {folder deck} {
    variable program
    set log [file join $folder run.log]
    set status [catch {exec sh -c "cd '$folder' && exec $program -b '$deck' > run.log 2>&1"} message]
    if {![file exists $log]} { error "ngspice left no log in $folder" }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set line [failure $text]
    if {$line ne ""} { error "ngspice failed in $folder: $line" }
    if {$status} { error "ngspice failed in $folder: [lindex [split $message \n] 0]" }
    return $text
}
