# ------------------------------------------------------------------------------
# measure.test: tests of the waveform, noise and worst-case measures
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

# ---- known sinusoid pair ----
# sine_pair.txt: 2.44 GHz, 0.35 V, vb 20 ps behind va
set table [measure::read_table [file join $cases sine_pair.txt]]
set time  [measure::column $table time]
set va    [measure::column $table va]
set vb    [measure::column $table vb]

test frequency-known {frequency of the known sinusoid} -body {
    set f [measure::frequency $time $va 0 2e-9]
    expr {abs($f / 2.44e9 - 1) < 1e-3}
} -result 1

test amplitude-known {amplitude, not peak-to-peak} -body {
    set a [measure::amplitude $time $va 0 2e-9]
    expr {abs($a / 0.35 - 1) < 5e-3}
} -result 1

test delay-sign {vb lags va by 20 ps: positive, not negative or doubled} -body {
    set d [measure::delay $time $va $time $vb 0.2e-9 1.8e-9]
    expr {abs($d - 20e-12) < 0.2e-12}
} -result 1

test delay-reverse {swapping the waveforms flips the sign} -body {
    set d [measure::delay $time $vb $time $va 0.2e-9 1.8e-9]
    expr {abs($d + 20e-12) < 0.2e-12}
} -result 1

test crossings-rising-only {only rising edges are counted} -body {
    set edges [measure::crossings $time $va 0 2e-9]
    set period [expr {[lindex $edges 1] - [lindex $edges 0]}]
    expr {abs($period * 2.44e9 - 1) < 1e-3}
} -result 1

test phase-shift-sign {a late waveform has a negative phase shift} -body {
    set phi [measure::phase_shift 20e-12 2.44e9]
    expr {abs($phi + 2 * acos(-1) * 20e-12 * 2.44e9) < 1e-12 && $phi < 0}
} -result 1

test window-mean {mean of the sinusoid over whole cycles is zero} -body {
    set edges [measure::crossings $time $va 0 2e-9]
    set m [measure::window_mean $time $va [lindex $edges 0] [lindex $edges end]]
    expr {abs($m) < 1e-3}
} -result 1

# ---- phase noise arithmetic ----
# Sinusoidal ISF (rms 1/sqrt 2) with a constant white density reproduces the
# tank-loss result L = k T / (R C^2 A^2 w^2): a factor of 2 fails this.
test white-leeson {ISF sum against the parallel RLC closed form} -body {
    set pi [expr {acos(-1)}]
    set count 32
    set gammas {}
    set densities {}
    set kt [expr {1.380649e-23 * 300.0}]
    set resistance 400.0
    foreach k [lsearch -all [lrepeat $count x] x] {
        lappend gammas [expr {-sin(2 * $pi * $k / $count)}]
        lappend densities [expr {4 * $kt / $resistance}]
    }
    set capacitance 1.7e-12
    set amplitude 0.7
    set offset 1e6
    set qmax [expr {$capacitance * $amplitude}]
    set estimate [measure::ssb_dbc [measure::white_term $gammas $densities] $qmax $offset]
    set omega [expr {2 * $pi * $offset}]
    set closed [expr {10 * log10($kt / ($resistance * $capacitance ** 2 * $amplitude ** 2 * $omega ** 2))}]
    expr {abs($estimate - $closed) < 0.01}
} -result 1

test flicker-dc {flicker term keeps the ISF mean and its sign} -body {
    set a [measure::flicker_term {1 1 1 1} {4 4 4 4}]
    set b [measure::flicker_term {1 -1 1 -1} {4 4 4 4}]
    set c [measure::flicker_term {0.5 0.5 0 0} {4 4 4 4}]
    list $a $b $c
} -result {4.0 0.0 0.25}

test fm-term {FM line: 1 MHz/V and 1e-12 V^2/Hz at 1 MHz} -body {
    format %.3f [measure::fm_dbc 1e6 1e-12 1e6]
} -result -123.010

test dbc-sum {two equal terms add 3 dB} -body {
    format %.2f [measure::dbc_sum {-120 -120}]
} -result -116.99

test white-count {unequal sample counts fail} -body {
    measure::white_term {1 2} {1}
} -returnCodes error -match glob -result *count*

# ---- worst-case pick ----
test worst-max-order1 {larger is worse, worst listed last} -body {
    measure::worst {{typ -118.2} {fast -116.0} {slow -112.5}} max
} -result {slow -112.5}

test worst-max-order2 {larger is worse, worst listed first} -body {
    measure::worst {{slow -112.5} {fast -116.0} {typ -118.2}} max
} -result {slow -112.5}

test worst-min-order1 {smaller is worse, worst listed first} -body {
    measure::worst {{slow 2.38} {typ 2.42} {fast 2.47}} min
} -result {slow 2.38}

test worst-min-order2 {smaller is worse, worst listed last} -body {
    measure::worst {{fast 2.47} {typ 2.42} {slow 2.38}} min
} -result {slow 2.38}

test worst-bad-value {a non-numeric value fails} -body {
    measure::worst {{typ -118} {slow {}}} max
} -returnCodes error -match glob -result {*not a number*}

test worst-bad-direction {an unknown direction fails} -body {
    measure::worst {{typ 1}} worst
} -returnCodes error -match glob -result *direction*

# ---- bad input ----
test read-missing {a missing waveform file fails} -body {
    measure::read_table [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result *missing*

test read-garbled {a garbled line fails, never reads as zero} -body {
    measure::read_table [file join $cases garbled.txt]
} -returnCodes error -match glob -result *non-numeric*

test read-ragged {a short row fails} -body {
    measure::read_table [file join $cases ragged.txt]
} -returnCodes error -match glob -result *fields*

test read-empty {an empty table fails} -body {
    measure::read_table [file join $cases empty.txt]
} -returnCodes error -match glob -result {*fewer than two*}

test frequency-flat {a flat waveform has no frequency} -body {
    measure::frequency {0 1 2 3} {0.1 0.1 0.1 0.1} 0 3
} -returnCodes error -match glob -result *crossings*

# ---- exact spans ----
# A sampled offset sine on an uneven 2-3 ps grid: the answers are known in
# closed form, and the grid does not fall on the span ends or the peaks.
proc uneven_sine {offset amplitude} {
    set times {}
    set values {}
    set t 0.0
    set k 0
    while {$t < 2e-9} {
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2 * acos(-1) * 2.44e9 * $t)}]
        set t [expr {$t + ($k % 3 == 0 ? 3e-12 : 2e-12)}]
        incr k
    }
    return [list $times $values]
}

test span-mean-offset {mean over a whole cycle between odd ends is the offset} -body {
    lassign [uneven_sine 0.3 0.5] times values
    set from 0.1234e-9
    set m [measure::span_mean $times $values $from [expr {$from + 1 / 2.44e9}]]
    expr {abs($m - 0.3) < 2e-6}
} -result 1

test span-mean-half {mean over the first half cycle is 2A/pi above the offset, not A/pi} -body {
    lassign [uneven_sine 0.0 0.5] times values
    set m [measure::span_mean $times $values 0.0 [expr {0.5 / 2.44e9}]]
    expr {abs($m - 1.0 / acos(-1)) < 1e-4}
} -result 1

test span-mean-outside {a span past the waveform fails} -body {
    lassign [uneven_sine 0.0 0.5] times values
    measure::span_mean $times $values 1.9e-9 3e-9
} -returnCodes error -match glob -result *outside*

test span-amplitude-known {the refined peak reads the amplitude within 2e-5, not 2A} -body {
    lassign [uneven_sine 0.2 0.5] times values
    set a [measure::span_amplitude $times $values 0.05e-9 [expr {0.05e-9 + 1 / 2.44e9}]]
    expr {abs($a / 0.5 - 1) < 2e-5}
} -result 1

test span-amplitude-short {a span without an inner extreme fails} -body {
    lassign [uneven_sine 0.0 0.5] times values
    measure::span_amplitude $times $values 0.0 0.05e-9
} -returnCodes error -match glob -result *edge*

# ---- least squares ----
test lsq-exact {an exact line y = 2 - 3x is recovered, sign and scale} -body {
    set rows {}
    set values {}
    foreach x {0 1 2 5} {
        lappend rows [list 1.0 $x]
        lappend values [expr {2.0 - 3.0 * $x}]
    }
    lmap v [measure::least_squares $rows $values] {format %.6f $v}
} -result {2.000000 -3.000000}

test lsq-fit {an over-determined noisy set gives the mean} -body {
    lmap v [measure::least_squares {{1.0} {1.0} {1.0}} {1.0 2.0 6.0}] {format %.6f $v}
} -result 3.000000

test lsq-undetermined {an unknown that no row touches fails, never reads zero} -body {
    measure::least_squares {{1.0 0.0} {2.0 0.0} {3.0 0.0}} {1.0 2.0 3.0}
} -returnCodes error -match glob -result {*not determined*}

test lsq-ragged {a short row fails} -body {
    measure::least_squares {{1.0 2.0} {1.0}} {1.0 2.0}
} -returnCodes error -match glob -result {*expected 2*}

cleanupTests
