#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# flow_bench.tcl: slack and route violations of the routed wake logic
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/flow_bench.tcl            the flow bench, in $SIGNOFF_DIR
#        tclsh scripts/flow_bench.tcl netlist WORK OUT
#                                                the routed netlist of a flow run
#                                                in WORK as kit-cell SPICE

set flow_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $flow_root scripts verilog_spice.tcl]

set flow_ports   {VDD VSS EN AMP_OK BIAS_OK READY PRE PRE_B BIAS_EN BIAS_EN_B DET_EN DET_EN_B}
set flow_corners {slow fast}
set flow_derate  {early 0.9500 late 1.0500}

# The release delay is analog timing: both cells must come out as drawn.
set flow_delay_cells {u_release_1 sg13g2_dlygate4sd3_1 u_release_2 sg13g2_dlygate4sd3_1}

proc read_text {path} {
    if {![file readable $path]} { error "missing report $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ---- timing ----
# Lines "CORNER setup|hold SLACK ENDPOINT" of the flow's corner report; returns
# {setup SLACK hold SLACK}, the worst over the corners given.
proc worst_slacks {text corners} {
    set found [dict create]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {![regexp {^(\S+) (setup|hold) (-?[0-9]+\.[0-9]+) (\S+)$} $line -> corner check slack endpoint]} {
            error "corner report: unparsed line '$line'"
        }
        if {$corner ni $corners} { error "corner report: unknown corner $corner" }
        if {[dict exists $found $check $corner]} { error "corner report: $corner $check twice" }
        dict set found $check $corner $slack
    }
    set result {}
    foreach check {setup hold} {
        set worst {}
        foreach corner $corners {
            if {![dict exists $found $check $corner]} {
                error "corner report: no $check slack at $corner"
            }
            set slack [dict get $found $check $corner]
            if {$worst eq "" || $slack < $worst} { set worst $slack }
        }
        lappend result $check $worst
    }
    return $result
}

# The SDC that the last stage timed with must carry the derate.
proc check_derate {text derate} {
    dict for {edge factor} $derate {
        if {![regexp -line "^set_timing_derate -$edge $factor\\s*\$" $text]} {
            error "final SDC: no $edge derate of $factor"
        }
    }
}

# ---- routing ----
# Violations left by the detailed router (its last count, and the entries of
# its DRC report) plus the nets that break the antenna rule.
proc route_violations {log drc} {
    set counts [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.} $log]
    if {[llength $counts] == 0} { error "route log: no violation count" }
    set router [lindex $counts end]
    set antenna [regexp -all -inline {\[INFO ANT-0002\] Found ([0-9]+) net violations\.} $log]
    if {[llength $antenna] == 0} { error "route log: no antenna check" }
    set entries [regexp -all {(?n)^\s*violation type:} $drc]
    if {[string trim $drc] ne "" && $entries == 0} { error "DRC report: unparsed" }
    return [expr {max($router, $entries) + [lindex $antenna end]}]
}

# ---- netlist ----
proc routed_spice {work out} {
    global env flow_ports flow_delay_cells
    set results [file join $work results ihp-sg13g2 wake_ctrl base]
    set module [read_verilog [file join $results 6_final.v]]
    set instances [dict create]
    foreach instance [dict get $module instances] {
        dict set instances [lindex $instance 1] [lindex $instance 0]
    }
    dict for {name cell} $flow_delay_cells {
        if {![dict exists $instances $name] || [dict get $instances $name] ne $cell} {
            error "delay cell $name ($cell) did not survive the flow"
        }
    }
    set cells [read_cell_ports [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]]
    lassign [convert $module $cells $flow_ports {VDD VSS}] text count skipped
    file mkdir [file dirname $out]
    set handle [open $out w]
    puts -nonewline $handle $text
    close $handle
    return [list $count $skipped]
}

# ---- bench ----
proc flow_bench {work} {
    global flow_root flow_corners flow_derate
    set reports [file join $work reports ihp-sg13g2 wake_ctrl base]
    set logs    [file join $work logs ihp-sg13g2 wake_ctrl base]
    set results [file join $work results ihp-sg13g2 wake_ctrl base]

    set slacks [worst_slacks [read_text [file join $reports 6_corners.rpt]] $flow_corners]
    check_derate [read_text [file join $results 6_final.sdc]] $flow_derate
    set violations [route_violations [read_text [file join $logs 5_2_route.log]] \
                        [read_text [file join $reports 5_route_drc.rpt]]]

    # The whole-circuit benches simulate build/flow/wake_ctrl.spice: it must be
    # this run's netlist.
    set made [file join $work wake_ctrl.spice]
    lassign [routed_spice $work $made] count skipped
    set simulated [file join $flow_root build flow wake_ctrl.spice]
    if {[read_text $made] ne [read_text $simulated]} {
        error "the routed netlist differs from $simulated: run make flow"
    }

    puts "flow: $count cells, $skipped physical-only left out, same as build/flow/wake_ctrl.spice"
    puts "setup_slack_ns = [dict get $slacks setup]"
    puts "hold_slack_ns = [dict get $slacks hold]"
    puts "route_violations = $violations"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[lindex $argv 0] eq "netlist" && [llength $argv] == 3} {
            lassign [routed_spice [lindex $argv 1] [lindex $argv 2]] count skipped
            puts "flow: [lindex $argv 2]: $count cells, $skipped physical-only left out"
        } elseif {[llength $argv] == 0} {
            if {![info exists env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
            set work [file join $env(SIGNOFF_DIR) flow]
            file delete -force $work
            exec sh [file join $flow_root flow run.sh] $work >@ stdout 2>@ stderr
            flow_bench $work
        } else {
            error "usage: tclsh scripts/flow_bench.tcl \[netlist WORK OUT\]"
        }
    } message]} {
        puts stderr "flow_bench: $message"
        exit 1
    }
}
