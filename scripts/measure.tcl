# ------------------------------------------------------------------------------
# measure.tcl: waveform, noise and worst-case measures
# ------------------------------------------------------------------------------

package provide measure 1.0

namespace eval measure {
    namespace export read_table column crossings frequency amplitude delay \
        window_mean phase_shift white_term flicker_term ssb_dbc fm_dbc \
        dbc_sum worst rms mean span_mean span_amplitude least_squares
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

# ---- exact spans ----
# Index of the last sample at or before t (binary search); an error outside.
proc measure::sample_index {times t} {
    set n [llength $times]
    if {$n < 2 || $t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t outside the waveform"
    }
    set low 0
    set high [expr {$n - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
    }
    return $low
}

# Mean between from and to by trapezoids, both ends interpolated, so that a
# span from crossing to crossing does not depend on where the samples fall.
proc measure::span_mean {times values from to} {
    if {[llength $times] != [llength $values]} { error "times and values differ in length" }
    if {!($to > $from)} { error "empty span from $from to $to" }
    set i [sample_index $times $from]
    set j [sample_index $times $to]
    set t0 $from
    set v0 [interpolate $times $values $i $from]
    set sum 0.0
    for {set k [expr {$i + 1}]} {$k <= $j} {incr k} {
        set t1 [lindex $times $k]
        set v1 [lindex $values $k]
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set t0 $t1
        set v0 $v1
    }
    set v1 [interpolate $times $values $j $to]
    set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($to - $t0)}]
    return [expr {$sum / ($to - $from)}]
}

proc measure::interpolate {times values i t} {
    set t0 [lindex $times $i]
    set v0 [lindex $values $i]
    if {$i + 1 >= [llength $times]} { return $v0 }
    set t1 [lindex $times [expr {$i + 1}]]
    set v1 [lindex $values [expr {$i + 1}]]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Half the peak-to-peak between from and to, each extreme refined by the
# parabola through its sample and the two beside it (a 2 ps grid alone reads a
# 2.44 GHz peak up to 0.1 % low, more than the changes this is used for).
proc measure::span_amplitude {times values from to} {
    if {[llength $times] != [llength $values]} { error "times and values differ in length" }
    set i [expr {[sample_index $times $from] + 1}]
    set j [sample_index $times $to]
    if {$j - $i < 2} { error "fewer than three samples from $from to $to" }
    set high $i
    set low $i
    for {set k $i} {$k <= $j} {incr k} {
        if {[lindex $values $k] > [lindex $values $high]} { set high $k }
        if {[lindex $values $k] < [lindex $values $low]} { set low $k }
    }
    set extremes {}
    foreach k [list $high $low] {
        if {$k == $i || $k == $j} { error "extreme at the edge of the span from $from to $to" }
        lassign [lrange $times [expr {$k - 1}] [expr {$k + 1}]] t0 t1 t2
        lassign [lrange $values [expr {$k - 1}] [expr {$k + 1}]] v0 v1 v2
        set d1 [expr {($v1 - $v0) / ($t1 - $t0)}]
        set d2 [expr {($v2 - $v1) / ($t2 - $t1)}]
        set curvature [expr {($d2 - $d1) / ($t2 - $t0)}]
        if {$curvature == 0.0} { lappend extremes $v1; continue }
        set slope [expr {$d1 + $curvature * ($t1 - $t0)}]
        lappend extremes [expr {$v1 - $slope * $slope / (4.0 * $curvature)}]
    }
    return [expr {([lindex $extremes 0] - [lindex $extremes 1]) / 2.0}]
}

# ---- linear least squares ----
# rows: list of equal-length coefficient lists; values: one a row. Normal
# equations with partial pivoting; an unknown that no row determines is an
# error, never a zero.
proc measure::least_squares {rows values} {
    if {[llength $rows] != [llength $values] || [llength $rows] == 0} {
        error "rows and values differ in count"
    }
    set m [llength [lindex $rows 0]]
    if {[llength $rows] < $m} { error "[llength $rows] rows for $m unknowns" }
    for {set a 0} {$a < $m} {incr a} {
        for {set b 0} {$b <= $m} {incr b} { set N($a,$b) 0.0 }
    }
    foreach row $rows value $values {
        if {[llength $row] != $m} { error "row of [llength $row] coefficients, expected $m" }
        set used {}
        for {set a 0} {$a < $m} {incr a} { if {[lindex $row $a] != 0.0} { lappend used $a } }
        foreach a $used {
            set ra [lindex $row $a]
            foreach b $used { set N($a,$b) [expr {$N($a,$b) + $ra * [lindex $row $b]}] }
            set N($a,$m) [expr {$N($a,$m) + $ra * $value}]
        }
    }
    set scale 0.0
    for {set a 0} {$a < $m} {incr a} { set scale [expr {max($scale, abs($N($a,$a)))}] }
    for {set c 0} {$c < $m} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $m} {incr r} {
            if {abs($N($r,$c)) > abs($N($pivot,$c))} { set pivot $r }
        }
        if {abs($N($pivot,$c)) <= 1e-12 * $scale} { error "unknown $c is not determined by the rows" }
        if {$pivot != $c} {
            for {set b 0} {$b <= $m} {incr b} {
                set swap $N($c,$b); set N($c,$b) $N($pivot,$b); set N($pivot,$b) $swap
            }
        }
        for {set r 0} {$r < $m} {incr r} {
            if {$r == $c || $N($r,$c) == 0.0} continue
            set factor [expr {$N($r,$c) / $N($c,$c)}]
            for {set b $c} {$b <= $m} {incr b} { set N($r,$b) [expr {$N($r,$b) - $factor * $N($c,$b)}] }
        }
    }
    set solution {}
    for {set c 0} {$c < $m} {incr c} { lappend solution [expr {$N($c,$m) / $N($c,$c)}] }
    return $solution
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
