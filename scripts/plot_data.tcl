#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# plot_data.tcl: data files for the datasheet's plots
# ------------------------------------------------------------------------------
# Usage:
#   tclsh scripts/plot_data.tcl pn   OUT.dat LOG_TYP LOG_SLOW LOG_FAST
#   tclsh scripts/plot_data.tcl wake OUT.dat WAVE.txt
#   tclsh scripts/plot_data.tcl tune OUT_PREFIX RECORD.csv
#   tclsh scripts/plot_data.tcl longwake OUT.dat LOG
# pn: one line per phase-noise term, its level at 1 MHz at each corner, from
# the pn bench's logs. wake: time in ns and the waveform, one point in every
# STEP of 0.1 ns. tune: one file per corner and temperature end, VCTRL against
# the transistors' and the model's frequency. longwake: each window of the
# long-wake bench's log, time after EN in us, its frequency less the settled
# reference in MHz and the slow nodes against their sources in mV. Every value
# that a plot needs must be found, or the script stops with an error.

package require fileutil

# ---- phase-noise terms ----
# Figure printed by the pn bench, and the label of its bar
set pn_terms {
    pn_tank_dbc      "tank loss"
    pn_pairs_dbc     "pairs"
    pn_tail_dbc      "tail"
    pn_tail_fm_dbc   "tail FM"
    pn_rg_fm_dbc     "RG FM"
    pn_rb_fm_dbc     "RB FM"
    pn_buffer_dbc    "buffer"
    pn_1mhz_dbc      "total"
    pn_lf_dbc        "loop filter (bench)"
}

# A plain decimal number; Tcl's own test also takes NaN and Inf
proc is_number {value} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value
}

proc figures_of {path} {
    set figures [dict create]
    foreach line [split [fileutil::cat $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {![is_number $value]} {
                error "$path: '$name' is not a number: $value"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc pn_table {out logs} {
    set columns [lmap log $logs {figures_of $log}]
    set lines [list "# term typ slow fast (dBc/Hz at 1 MHz, estimate)"]
    foreach {figure label} $::pn_terms {
        set row [list "\"$label\""]
        foreach figures $columns log $logs {
            if {![dict exists $figures $figure]} {
                error "$log: no $figure"
            }
            lappend row [dict get $figures $figure]
        }
        lappend lines [join $row " "]
    }
    fileutil::writeFile $out [join $lines \n]\n
}

# ---- wake waveform ----
# wrdata with one scale and vector names: a header line, then time and values
proc wake_table {out wave {step 1e-10}} {
    set lines [split [string trim [fileutil::cat $wave]] \n]
    set header [lindex $lines 0]
    if {![string match "time *" [string trim $header]]} {
        error "$wave: no header of vector names"
    }
    set width [llength $header]
    set kept [list "# [string trim $header] (time in ns)"]
    set last -1
    set count 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $width} { error "$wave: ragged line: $line" }
        foreach value $line {
            if {![is_number $value]} { error "$wave: not a number: $value" }
        }
        set time [lindex $line 0]
        set slot [expr {int(floor($time / $step + 1e-6))}]
        if {$slot <= $last} continue
        set last $slot
        lappend kept [join [concat [format %.4f [expr {$time * 1e9}]] [lrange $line 1 end]] " "]
        incr count
    }
    if {$count < 100} { error "$wave: only $count points" }
    fileutil::writeFile $out [join $kept \n]\n
}

# ---- tuning curves ----
# The record's CSV: corner,temp_c,vctrl_v,f_transistor_ghz,f_model_ghz,...
proc tune_tables {prefix record} {
    set lines [split [string trim [fileutil::cat $record]] \n]
    set header [split [lindex $lines 0] ,]
    foreach name {corner temp_c vctrl_v f_transistor_ghz f_model_ghz} {
        set index($name) [lsearch -exact $header $name]
        if {$index($name) < 0} { error "$record: no column $name" }
    }
    set curves [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} { error "$record: ragged line: $line" }
        set key "[lindex $fields $index(corner)]_[lindex $fields $index(temp_c)]"
        set row {}
        foreach name {vctrl_v f_transistor_ghz f_model_ghz} {
            set value [lindex $fields $index($name)]
            if {![is_number $value]} { error "$record: not a number: $value" }
            lappend row $value
        }
        dict lappend curves $key [join $row " "]
    }
    if {[dict size $curves] == 0} { error "$record: no points" }
    dict for {key rows} $curves {
        set sorted [lsort -real -index 0 $rows]
        fileutil::writeFile ${prefix}_$key.dat "# vctrl_v f_transistor_ghz f_model_ghz\n[join $sorted \n]\n"
    }
    return [dict keys $curves]
}

# ---- long-wake record ----
# Lines "window from_us=T f_ghz=F NAME_mv=V ..." and "f_settled_ghz = F"
set longwake_nodes {vbf_mv gn1_mv vg_mv cfn_mv tg_mv vctrl_mv}

proc longwake_table {out log} {
    set text [fileutil::cat $log]
    set settled ""
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^f_settled_ghz = (\S+)$} $line -> value]} {
            if {![is_number $value]} { error "$log: settled frequency is not a number: $value" }
            set settled $value
        }
        if {![string match "window *" $line]} continue
        set fields [dict create]
        foreach pair [lrange $line 1 end] {
            if {![regexp {^(\w+)=(\S+)$} $pair -> name value] || ![is_number $value]} {
                error "$log: unparsed window field '$pair'"
            }
            dict set fields $name $value
        }
        set row {}
        foreach name [concat from_us f_ghz $::longwake_nodes] {
            if {![dict exists $fields $name]} { error "$log: window without $name" }
            lappend row [dict get $fields $name]
        }
        lappend rows $row
    }
    if {$settled eq ""} { error "$log: no settled reference" }
    if {[llength $rows] < 2} { error "$log: fewer than two windows" }
    set lines [list "# from_us f_less_settled_mhz [join $::longwake_nodes { }] (settled [format %.5f $settled] GHz)"]
    foreach row $rows {
        set error_mhz [expr {([lindex $row 1] - $settled) * 1e3}]
        lappend lines [join [concat [lindex $row 0] [format %.4f $error_mhz] [lrange $row 2 end]] " "]
    }
    fileutil::writeFile $out [join $lines \n]\n
}

# ---- main ----
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        lassign $argv kind out
        switch -- $kind {
            pn {
                if {[llength $argv] != 5} { error "pn needs OUT and three logs" }
                pn_table $out [lrange $argv 2 4]
            }
            wake {
                if {[llength $argv] != 3} { error "wake needs OUT and WAVE" }
                wake_table $out [lindex $argv 2]
            }
            tune {
                if {[llength $argv] != 3} { error "tune needs OUT_PREFIX and RECORD" }
                puts [tune_tables $out [lindex $argv 2]]
            }
            longwake {
                if {[llength $argv] != 3} { error "longwake needs OUT and LOG" }
                longwake_table $out [lindex $argv 2]
            }
            default { error "usage: plot_data.tcl pn|wake|tune|longwake OUT ..." }
        }
    } message]} {
        puts stderr "plot_data: $message"
        exit 1
    }
}
