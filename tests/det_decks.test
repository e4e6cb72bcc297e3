# ------------------------------------------------------------------------------
# det_decks.test: tests of the measurements in det.sp and deadtank.sp
# ------------------------------------------------------------------------------
# Each test runs a bench's own parameters, stimulus and .control block in
# ngspice around synthetic signals with a known answer, in place of the IP.

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [makeDirectory det_decks_cases]

proc deck_text {name} {
    set handle [open [file join $::root benches $name]]
    set text [read $handle]
    close $handle
    return $text
}

# lines from the one starting with $from up to, not including, the one
# starting with $to
proc section {text from to} {
    set start [string first "\n$from" $text]
    set stop  [string first "\n$to" $text [expr {$start + 1}]]
    if {$start < 0 || $stop < 0} { error "no section $from" }
    return [string range $text [expr {$start + 1}] $stop]
}

proc run_deck {folder text} {
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts $handle $text
    close $handle
    set old [pwd]
    cd $folder
    set code [catch {exec ngspice -b run.sp 2>@1} output]
    cd $old
    return $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)" $output -> value]} { return "" }
    return $value
}

# ---- det ----
# Unit buffer gain: the buffered amplitude is the source amplitude. READY is
# high from 0.3 ns into step k1 to 0.3 ns into the step after k2 (so it lags
# into that step but is low at its end), and from 0.3 ns into step k3 to 0.3 ns
# into the step after it, where k3 >= 0.
set det [deck_text det.sp]
proc det_case {folder k1 k2 {k3 -1}} {
    set text "* det measurement case\n.param vdd=1.2\n"
    append text [section $::det "* ---- staircase ----" "* ---- supplies and bench parts ----"]
    append text [section $::det "* ---- tank drive ----" "* ---- circuit under test ----"]
    append text "VDD vdd 0 {vdd}\n"
    append text "EOP outp 0 srcp 0 1\nEON outn 0 srcn 0 1\n"
    append text "BRDY ready 0 V={((time > tstart + $k1*dwell + 0.3n) && (time < tstart + ($k2+1)*dwell + 0.3n))"
    append text " || ((time > tstart + $k3*dwell + 0.3n) && (time < tstart + ($k3+1)*dwell + 0.3n) && $k3 >= 0) ? vdd : 0}\n"
    append text [section $::det ".control" ".end\n"]
    append text ".end\n"
    run_deck $folder $text
}

# step k's source amplitude in mV, from the deck's own parameters
proc det_param {name} {
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $::det -> value]} { error "no $name" }
    return [string map {n e-9} $value]
}
proc det_amp {k} {
    set nstep [det_param nstep]
    set jfall [det_param jfall]
    if {$k == $nstep - 1} { return [expr {1000 * [det_param afull]}] }
    set j [expr {$k < $nstep ? $k : max($jfall + $nstep - $k, 0)}]
    return [expr {1000 * [det_param alo] * pow([det_param ratio], $j)}]
}

# the peak is read from 20 ps samples: up to 1.2% low, never high
proc near {value expected} {
    expr {$value ne "" && $value <= 1.001 * $expected && $value >= 0.985 * $expected}
}

set nstep [det_param nstep]
set jfall [det_param jfall]
# rising step 14 and falling step 8 (j = 8), a normal hysteresis
set kfall8 [expr {$nstep + $jfall - 8}]

test det-known {trips read from a known staircase and READY} -body {
    set out [det_case $work/det_known 14 $kfall8]
    list [near [figure $out trip_rise_mv] [det_amp 14]] \
        [near [figure $out trip_fall_mv] [det_amp $kfall8]] \
        [near [figure $out ready_low_mv] [det_amp $kfall8]] \
        [near [figure $out amp_full_mv] [det_amp [expr {$nstep - 1}]]]
} -result {1 1 1 1}

test det-rise-lower {a rising trip below the falling one is the figure} -body {
    # READY rises at j = 5 and falls below j = 15
    set out [det_case $work/det_rise_lower 5 [expr {$nstep + $jfall - 15}]]
    list [near [figure $out ready_low_mv] [det_amp 5]] \
        [near [figure $out trip_fall_mv] [det_amp [expr {$nstep + $jfall - 15}]]]
} -result {1 1}

test det-extra-low-step {READY high at one low rising step reads that step} -body {
    set out [det_case $work/det_extra 14 $kfall8 2]
    list [near [figure $out ready_low_mv] [det_amp 2]] [near [figure $out trip_rise_mv] [det_amp 2]]
} -result {1 1}

test det-never {READY that never rises prints no figure} -body {
    set out [det_case $work/det_never 1000 1000]
    list [figure $out ready_low_mv] [figure $out trip_rise_mv]
} -result {{} {}}

# ---- deadtank ----
# A synthetic IP: the detector's hold falls at trel, BIAS_OK rises at tbok,
# RK sits at 0.5 V and SIGL follows a PWL given in ns and mV below RK.
set dead [deck_text deadtank.sp]
proc dead_case {folder trel tbok margin_points} {
    set pwl {}
    foreach {t m} $margin_points { append pwl " ${t}n [expr {0.5 - $m / 1000.0}]" }
    set text "* deadtank measurement case\n.param vdd=1.2\n"
    append text ".subckt det vss\nVRK rk vss 0.5\nVSG sigl vss pwl($pwl)\n"
    append text "VHD hold vss pwl(0 1.2 ${trel}n 1.2 [expr {$trel + 0.1}]n 0)\n.ends det\n"
    append text ".subckt dut vss\nxdet vss det\nVBK bias_ok vss pwl(0 0 ${tbok}n 0 [expr {$tbok + 0.1}]n 1.2)\n.ends dut\n"
    append text "xdut 0 dut\nEEN EN 0 ENSRC 0 1\nVRD READY 0 0\nVOP OUTP 0 0.6\nVON OUTN 0 0.6\n"
    append text "RTP TANKP 0 1k\nRTN TANKN 0 1k\n"
    append text [section $::dead "* ---- run ----" ".control"]
    append text [section $::dead ".control" ".end\n"]
    append text ".end\n"
    run_deck $folder $text
}

test dead-known {closest approach after the release, a deeper dip before it ignored} -body {
    set out [dead_case $work/dead_known 70 340 {0 0 60 20 70 140 200 100 300 130 600 130}]
    list [expr {abs([figure $out margin_mv] - 100.0) < 0.5}] [file exists $work/dead_known/guard.txt]
} -result {1 1}

test dead-order-a {the deeper of two later dips, the first deeper} -body {
    set out [dead_case $work/dead_a 70 340 {0 0 70 140 200 80 300 130 400 100 600 130}]
    expr {abs([figure $out margin_mv] - 80.0) < 0.5}
} -result 1

test dead-order-b {the deeper of two later dips, the second deeper} -body {
    set out [dead_case $work/dead_b 70 340 {0 0 70 140 200 100 300 130 400 80 600 130}]
    expr {abs([figure $out margin_mv] - 80.0) < 0.5}
} -result 1

test dead-sign {a comparator past its trip reads negative} -body {
    set out [dead_case $work/dead_sign 70 340 {0 0 70 140 200 -30 300 130 600 130}]
    expr {abs([figure $out margin_mv] + 30.0) < 0.5}
} -result 1

test dead-flag-late {BIAS_OK 30 ns before the end: no figure and no waveform file} -body {
    regexp -line {^\.param tstop\s*=\s*(\S+)n} $dead -> stop
    set out [dead_case $work/dead_late 70 [expr {$stop - 30}] {0 0 70 140 600 140}]
    list [figure $out margin_mv] [file exists $work/dead_late/guard.txt]
} -result {{} 0}

test dead-flag-missing {BIAS_OK that never rises: no figure and no waveform file} -body {
    set out [dead_case $work/dead_missing 70 100000 {0 0 70 140 600 140}]
    list [figure $out margin_mv] [file exists $work/dead_missing/guard.txt]
} -result {{} 0}

test dead-release-missing {a detector never released: no figure and no waveform file} -body {
    set out [dead_case $work/dead_norel 100000 340 {0 0 70 140 600 140}]
    list [figure $out margin_mv] [file exists $work/dead_norel/guard.txt]
} -result {{} 0}

cleanupTests
