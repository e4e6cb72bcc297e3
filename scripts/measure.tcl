# ------------------------------------------------------------------------------
# measure.tcl: waveform, noise and worst-case measures
# ------------------------------------------------------------------------------

package provide measure 1.0

namespace eval measure {
    namespace export read_table column crossings frequency amplitude delay \
        window_mean phase_shift white_term flicker_term ssb_dbc fm_dbc \
        dbc_sum worst rms mean
    variable boltzmann 1.380649e-23
}

# ---- ngspice wrdata tables ----
# A table is a dict: names (list) and columns (list of lists). The file holds
# one row a line, optionally under a header of vector names (wr_vecnames).
# Anything that is not a full numeric row is an error, never a zero.
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "waveform file $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set names {}
    set rows {}
    set width 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[catch {llength $line} count]} {
            error "$path:$number: garbled line"
        }
        set fields $line
        if {$names eq {} && $rows eq {} && ![string is double -strict [lindex $fields 0]]} {
            set names $fields
            set width [llength $names]
            continue
        }
        if {$width == 0} {
            set width $count
        }
        if {$count != $width} {
            error "$path:$number: $count fields, expected $width"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "$path:$number: non-numeric field '$field'"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two data rows"
    }
    if {$names eq {}} {
        for {set i 0} {$i < $width} {incr i} { lappend names col$i }
    }
    set columns {}
    for {set i 0} {$i < $width} {incr i} {
        set column {}
        foreach row $rows { lappend column [lindex $row $i] }
        lappend columns $column
    }
    return [dict create names $names columns $columns]
}

# Column by name or index
proc measure::column {table key} {
    set names [dict get $table names]
    set index [lsearch -exact -nocase $names $key]
    if {$index < 0} {
        if {[string is integer -strict $key] && $key >= 0 && $key < [llength $names]} {
            set index $key
        } else {
            error "no column '$key' in table ($names)"
        }
    }
    return [lindex [dict get $table columns] $index]
}

# ---- crossings ----
# Rising crossings of level (default 0) between from and to, linearly
# interpolated between samples.
proc measure::crossings {times values {from -1e300} {to 1e300} {level 0.0}} {
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    set result {}
    set previous_t [lindex $times 0]
    set previous_v [expr {[lindex $values 0] - $level}]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set v [expr {$v - $level}]
        if {$previous_v < 0.0 && $v >= 0.0} {
            set crossing [expr {$previous_t + ($t - $previous_t) * (-$previous_v) / ($v - $previous_v)}]
            if {$crossing >= $from && $crossing <= $to} {
                lappend result $crossing
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# Frequency from the rising crossings in a window
proc measure::frequency {times values from to} {
    set edges [crossings $times $values $from $to]
    if {[llength $edges] < 3} {
        error "fewer than three rising crossings between $from and $to"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# Amplitude: peak-to-peak over two, over whole cycles in the window
proc measure::amplitude {times values from to} {
    set edges [crossings $times $values $from $to]
    if {[llength $edges] < 2} {
        error "no whole cycle between $from and $to"
    }
    set start [lindex $edges 0]
    set stop [lindex $edges end]
    set high -1e300
    set low 1e300
    foreach t $times v $values {
        if {$t < $start || $t > $stop} continue
        if {$v > $high} { set high $v }
        if {$v < $low} { set low $v }
    }
    return [expr {($high - $low) / 2.0}]
}

# Delay of b against a: each rising crossing of a is matched with the nearest
# rising crossing of b, so the sign is kept within half a period.
proc measure::delay {times_a values_a times_b values_b from to} {
    set edges_a [crossings $times_a $values_a $from $to]
    set edges_b [crossings $times_b $values_b [expr {$from - ($to - $from)}] [expr {$to + ($to - $from)}]]
    if {[llength $edges_a] < 1 || [llength $edges_b] < 1} {
        error "no crossing to compare between $from and $to"
    }
    set sum 0.0
    foreach ta $edges_a {
        set best 1e300
        foreach tb $edges_b {
            if {abs($tb - $ta) < abs($best)} { set best [expr {$tb - $ta}] }
        }
        set sum [expr {$sum + $best}]
    }
    return [expr {$sum / [llength $edges_a]}]
}

# Mean over whole cycles of a reference waveform
proc measure::window_mean {times values from to} {
    set sum 0.0
    set span 0.0
    set previous_t {}
    foreach t $times v $values {
        if {$t < $from || $t > $to} { set previous_t {}; continue }
        if {$previous_t ne {}} {
            set sum [expr {$sum + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
            set span [expr {$span + $t - $previous_t}]
        }
        set previous_t $t
        set previous_v $v
    }
    if {$span <= 0.0} {
        error "no samples between $from and $to"
    }
    return [expr {$sum / $span}]
}

# Phase shift (rad) of a waveform delayed by delay at frequency
proc measure::phase_shift {delay frequency} {
    return [expr {-2.0 * acos(-1.0) * $delay * $frequency}]
}

# ---- statistics ----
proc measure::mean {values} {
    if {[llength $values] == 0} { error "mean of an empty list" }
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v}] }
    return [expr {$sum / [llength $values]}]
}

proc measure::rms {values} {
    if {[llength $values] == 0} { error "rms of an empty list" }
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v * $v}] }
    return [expr {sqrt($sum / [llength $values])}]
}

# ---- phase noise ----
# ISF samples gamma (normalised to q_max) at equally spaced phases with the
# noise density at each phase. White: the mean of gamma^2 S, which equals
# Gamma_eff,rms^2 S_max. Flicker: the square of the mean of gamma sqrt(S),
# which equals Gamma_eff,dc^2 S_max.
proc measure::white_term {gammas densities} {
    if {[llength $gammas] != [llength $densities] || [llength $gammas] == 0} {
        error "ISF and noise samples differ in count"
    }
    set sum 0.0
    foreach g $gammas s $densities {
        if {$s < 0} { error "negative noise density $s" }
        set sum [expr {$sum + $g * $g * $s}]
    }
    return [expr {$sum / [llength $gammas]}]
}

proc measure::flicker_term {gammas densities} {
    if {[llength $gammas] != [llength $densities] || [llength $gammas] == 0} {
        error "ISF and noise samples differ in count"
    }
    set sum 0.0
    foreach g $gammas s $densities {
        if {$s < 0} { error "negative noise density $s" }
        set sum [expr {$sum + $g * sqrt($s)}]
    }
    set dc [expr {$sum / [llength $gammas]}]
    return [expr {$dc * $dc}]
}

# L(df) = term / (2 q_max^2 (2 pi df)^2), in dBc/Hz
proc measure::ssb_dbc {term qmax offset} {
    set omega [expr {2.0 * acos(-1.0) * $offset}]
    set value [expr {$term / (2.0 * $qmax * $qmax * $omega * $omega)}]
    if {$value <= 0.0} { return -1000.0 }
    return [expr {10.0 * log10($value)}]
}

# FM of a slow node: L(df) = K^2 S_v / (2 df^2), K in Hz/V, in dBc/Hz
proc measure::fm_dbc {gain density offset} {
    set value [expr {$gain * $gain * $density / (2.0 * $offset * $offset)}]
    if {$value <= 0.0} { return -1000.0 }
    return [expr {10.0 * log10($value)}]
}

# Power sum of terms in dBc/Hz
proc measure::dbc_sum {levels} {
    set sum 0.0
    foreach level $levels { set sum [expr {$sum + pow(10.0, $level / 10.0)}] }
    if {$sum <= 0.0} { error "no power to sum" }
    return [expr {10.0 * log10($sum)}]
}

# ---- worst case ----
# pairs: list of {label value}; worse: max (a larger value is worse) or min.
# Returns the worst {label value}; the first one wins a tie.
proc measure::worst {pairs worse} {
    if {$worse ni {min max}} {
        error "direction must be min or max, not '$worse'"
    }
    if {[llength $pairs] == 0} {
        error "no values to pick from"
    }
    set best {}
    foreach pair $pairs {
        if {[llength $pair] != 2} { error "not a {label value} pair: $pair" }
        lassign $pair label value
        if {![string is double -strict $value]} {
            error "value of $label is not a number: '$value'"
        }
        if {$best eq {}
                || ($worse eq "max" && $value > [lindex $best 1])
                || ($worse eq "min" && $value < [lindex $best 1])} {
            set best [list $label $value]
        }
    }
    return $best
}
