# ------------------------------------------------------------------------------
# logic.tcl: wake logic around the oscillator model, self-checking
# ------------------------------------------------------------------------------
# The RTL and the kit delay cells it instantiates are compiled by Icarus for
# d_cosim, the model is the compiled build/model/vco.osdi, and ngspice runs a
# live tank, a dead tank, a supply ramp and a bias flag held late.
# scripts/logic_check.tcl checks every output in every state and counts the
# failed checks. A missing tool or model, a compiler message, a simulator
# error or a missing trace fails the bench.

set logic_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $logic_root scripts kit_cells.tcl]
source [file join $logic_root scripts logic_check.tcl]

namespace eval logic {
    variable root         $::logic_root
    variable kit_verilog  ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
    variable rtl          {rtl/wake_ctrl.sv}
    variable wrapper      benches/logic_cosim.sv
    variable model        build/model/vco.osdi
    variable decks        {benches/logic_live.sp benches/logic_dead.sp benches/logic_ramp.sp benches/logic_late.sp}
    variable rig          benches/logic_rig.inc

    # Kit Liberty, typical 1.20 V and 25 C: cell_rise and cell_fall of
    # sg13g2_dlygate4sd3_1 at the smallest input slew and load, in ns
    variable release_rise 0.345
    variable release_fall 0.359
}

proc logic::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} { error "$name is not installed" }
    return [lindex $path 0]
}

# Kit timing of the two release delay cells
proc logic::write_sdf {path instances} {
    variable release_rise
    variable release_fall
    set handle [open $path w]
    puts $handle "(DELAYFILE"
    puts $handle " (SDFVERSION \"3.0\")"
    puts $handle " (DESIGN \"wake_ctrl\")"
    puts $handle " (TIMESCALE 1ns)"
    foreach instance $instances {
        puts $handle " (CELL (CELLTYPE \"sg13g2_dlygate4sd3_1\") (INSTANCE $instance)"
        puts $handle "  (DELAY (ABSOLUTE (IOPATH A X ($release_rise) ($release_fall)))))"
    }
    puts $handle ")"
    close $handle
}

# Instances of the delay cell in the RTL
proc logic::release_cells {sources} {
    set names {}
    foreach path $sources {
        set handle [open $path r]
        set text [regsub -all {//[^\n]*} [read $handle] {}]
        close $handle
        foreach {- name} [regexp -all -inline {\msg13g2_dlygate4sd3_1\s+(\w+)\s*\(} $text] {
            lappend names $name
        }
    }
    return $names
}

proc logic::simulate {ngspice dir deck} {
    set name [file rootname [file tail $deck]]
    set log [file join $dir $name.log]
    set status [catch {exec sh -c "cd '$dir' && exec '$ngspice' -b '[file tail $deck]' > '$log' 2>&1"}]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status} { error "ngspice failed on $name, see $log" }
    foreach line [split $text \n] {
        if {[regexp -nocase {error|sdf warning|time reversal|can't|cannot|not found} $line]} {
            error "$name: [string trim $line] (see $log)"
        }
    }
}

proc logic::main {} {
    variable root
    variable kit_verilog
    variable rtl
    variable wrapper
    variable model
    variable decks
    variable rig
    global env

    if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
    file mkdir $dir
    set iverilog [tool iverilog]
    set ngspice  [tool ngspice]

    # ---- model ----
    set osdi [file join $root $model]
    if {![file exists $osdi]} { error "$model is missing: run make model" }
    file copy -force $osdi [file join $dir vco.osdi]

    # ---- logic ----
    set sources {}
    foreach path $rtl { lappend sources [file join $root $path] }
    set cells [file join $dir kit_cells.v]
    kit_cells::write $sources [file join $env(PDK_ROOT) $kit_verilog] $cells
    set instances [release_cells $sources]
    if {$instances eq {}} { error "no release delay cells in $rtl" }
    write_sdf [file join $dir release.sdf] $instances

    set binary [file join $dir wake_cosim.vvp]
    file delete $binary
    set status [catch {exec $iverilog -g2012 -Wall -gspecify -s wake_cosim -o $binary \
        [file join $root $wrapper] {*}$sources $cells 2>@1} output]
    if {$status || [string trim $output] ne ""} {
        error "iverilog:\n$output"
    }

    # ---- live tank, dead tank, supply ramp, late bias flag ----
    file copy -force [file join $root $rig] $dir
    foreach deck $decks {
        file copy -force [file join $root $deck] $dir
        file delete [file join $dir [file rootname [file tail $deck]].txt]
    }
    foreach deck $decks {
        simulate $ngspice $dir $deck
    }

    # ---- checks ----
    puts [logic_check::report [logic_check::judge $dir]]
}

if {[catch logic::main message]} {
    puts stderr "logic: $message"
    exit 1
}
