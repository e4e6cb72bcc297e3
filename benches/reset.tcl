# ------------------------------------------------------------------------------
# reset.tcl: wake logic under reset in Icarus
# ------------------------------------------------------------------------------
# Compiles rtl/wake_ctrl.sv with the kit cells it instantiates and the reset
# testbench, runs it and counts the outputs that are X or Z. Every output
# port of the RTL must be checked at every check time. A compiler message of
# any kind, a failed run, an unparsed log line or an output left unchecked
# fails the bench.

set reset_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $reset_root scripts kit_cells.tcl]
source [file join $reset_root scripts reset_count.tcl]

namespace eval reset {
    variable root         $::reset_root
    variable kit_verilog  ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
    variable rtl          {rtl/wake_ctrl.sv}
    variable module       wake_ctrl
    variable testbench    benches/reset_tb.sv
}

proc reset::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} { error "$name is not installed" }
    return [lindex $path 0]
}

proc reset::main {} {
    variable root
    variable kit_verilog
    variable rtl
    variable testbench
    variable module
    global env

    foreach key {PDK_ROOT} {
        if {![info exists env($key)]} { error "$key is not set" }
    }
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build reset]}]
    file mkdir $dir
    set iverilog [tool iverilog]
    set vvp      [tool vvp]

    # ---- sources ----
    set sources {}
    foreach path $rtl { lappend sources [file join $root $path] }
    set handle [open [lindex $sources 0] r]
    set outputs [reset_count::outputs [read $handle] $module]
    close $handle
    set cells [file join $dir kit_cells.v]
    kit_cells::write $sources [file join $env(PDK_ROOT) $kit_verilog] $cells

    # ---- compile ----
    set binary [file join $dir reset.vvp]
    file delete $binary
    set status [catch {exec $iverilog -g2012 -Wall -s reset_tb -o $binary \
        [file join $root $testbench] {*}$sources $cells 2>@1} output]
    if {$status || [string trim $output] ne ""} {
        error "iverilog:\n$output"
    }

    # ---- run ----
    set log [file join $dir reset.log]
    if {[catch {exec $vvp -n $binary > $log 2>@1} message]} {
        error "vvp failed: $message"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set result [reset_count::count $text $outputs]

    foreach item [dict get $result names] { puts "unknown: $item" }
    puts "checks = [dict get $result checks]"
    puts "check_times = [dict get $result times]"
    puts "unknown_outputs = [dict get $result unknown]"
}

if {[catch reset::main message]} {
    puts stderr "reset: $message"
    exit 1
}
