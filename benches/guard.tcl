# ------------------------------------------------------------------------------
# guard.tcl: READY guard runs with the tank devices on the default MOS model
# ------------------------------------------------------------------------------
# Usage: tclsh benches/guard.tcl enpulse|enpulse_long|ramp
#
# The deck benches/NAME.sp runs on the netlist that signoff gives, with every
# tank device's rfmode=1 set to 0: the kit's default model, without the
# non-quasi-static channel and the gate and body resistances. These rows judge
# READY against the buffered amplitude, not the frequency, and the default
# model took 2.7 times less CPU for the same figures at typ (guard-bench model
# note). Then scripts/ready_guard.tcl reads the run and prints the figures.

set guard_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $guard_root scripts ngspice.tcl]

namespace eval guard {
    variable root $::guard_root
    variable modes {enpulse enpulse ramp ramp enpulse_long enpulse}
}

proc guard::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc guard::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The netlist with the tank devices on the default model; a netlist without
# an RF device is not the one these runs were shown on, so it fails.
proc guard::default_model {text} {
    set count [regsub -all -nocase {(\s)rfmode\s*=\s*1(\s|$)} $text {\1rfmode=0\2} result]
    if {$count == 0} { error "no device with rfmode=1 in the netlist" }
    return [list $result $count]
}

# Deck: the bench's own lines after its title, on the given header and netlist
proc guard::deck {template header netlist} {
    variable root
    set lines [split [read_file $template] \n]
    set body [join [lrange $lines 1 end] \n]
    set body [string map [list {$ROOT} $root] $body]
    return "* [lindex $lines 0]\n.include \"$header\"\n.include \"$netlist\"\n$body"
}

proc guard::main {argv} {
    global env
    variable root
    variable modes
    if {[llength $argv] != 1 || ![dict exists $modes [lindex $argv 0]]} {
        error "usage: tclsh benches/guard.tcl [join [dict keys $modes] |]"
    }
    set bench [lindex $argv 0]
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($key)]} { error "$key is not set" }
    }
    set folder [file join $env(SIGNOFF_DIR) $bench]
    file delete -force $folder
    file mkdir $folder

    lassign [default_model [read_file $env(SIGNOFF_NETLIST)]] netlist count
    set netlist_path [file join $folder cells_default_model.spice]
    write_file $netlist_path $netlist
    puts "# $count tank devices on the default MOS model (rfmode=0)"

    write_file [file join $folder run.sp] \
        [deck [file join $root benches $bench.sp] $env(SIGNOFF_HEADER) $netlist_path]
    # the rig's own includes name the project as $ROOT, which ngspice reads
    # from the environment
    set env(ROOT) $root
    ngspice::run $folder run.sp

    set env(SIGNOFF_DIR) $folder
    set figures [exec tclsh [file join $root scripts ready_guard.tcl] [dict get $modes $bench]]
    puts $figures
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {guard::main $argv} message]} {
        puts stderr "guard: $message"
        exit 1
    }
}
