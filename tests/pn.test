# ------------------------------------------------------------------------------
# pn.test: tests of the phase-noise bench machinery
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches pn.tcl]
set cases [file join $root tests cases]

# ---- netlist reading ----
test value-suffixes {SPICE suffixes, Meg against milli} -body {
    lmap text {2.5n 1Meg 10k 3.83 40f 1m} {format %.6g [netlist::parse_value $text]}
} -result {2.5e-09 1e+06 10000 3.83 4e-14 0.001}

test value-bad {a word is not a number} -body {
    netlist::parse_value 2.5x9
} -returnCodes error -match glob -result {*not a SPICE number*}

test netlist-missing {a missing netlist fails} -body {
    netlist::read_subckts [file join $cases no_such.spice]
} -returnCodes error -match glob -result *missing*

test netlist-included {subckts behind .include are read, the including file's own win} -setup {
    set folder [makeDirectory included]
    makeFile ".subckt logic A Y\nX1 Y A inv\n.ends\n.subckt core A B\nR1 A B 1k\n.ends\n" logic.spice $folder
    set top [makeFile ".include \"logic.spice\"\n.subckt core A B C\nR1 A B 2k\n.ends\n" top.spice $folder]
} -body {
    set subckts [netlist::read_included $top]
    list [lsort [dict keys $subckts]] [dict get $subckts core ports]
} -cleanup {
    removeDirectory included
} -result {{core logic} {A B C}}

test netlist-include-loop {a file that includes itself is read once} -setup {
    set folder [makeDirectory looped]
    set top [makeFile ".include top.spice\n.subckt one A\nR1 A 0 1\n.ends\n" top.spice $folder]
} -body {
    dict keys [netlist::read_included $top]
} -cleanup {
    removeDirectory looped
} -result one

test netlist-continuation {a + line joins its element} -body {
    set core [dict get [netlist::read_subckts [file join $cases core_example.spice]] vco_core]
    set element [lsearch -inline -index 1 [lmap e [dict get $core elements] {list $e [dict get $e name]}] XMV1]
    dict get [lindex $element 0] params
} -result {w 50u l 0.25u ng 25 m 1}

# ---- roles from the core topology ----
set core [dict get [netlist::read_subckts [file join $cases core_example.spice]] vco_core]
set roles [pn::roles $core]

test roles-tail {tail is the common source of the NMOS pair} -body {
    dict get $roles tail
} -result TAIL

test roles-devices {noisy devices on ISF nodes, grouped} -body {
    lmap device [dict get $roles devices] {
        list [dict get $device element name] [dict get $device group]
    }
} -result {{XMP1 pairs} {XMP2 pairs} {XMN1 pairs} {XMN2 pairs} {XMT tail}}

test roles-dummies {shorted dummies on a rail are neither varactors nor noise sources} -body {
    set dummies $core
    foreach {name rail model} {XD1 VDD sg13_lv_pmos XD2 VSS sg13_lv_nmos} {
        dict lappend dummies elements [dict create name $name nodes [list $rail $rail $rail $rail] \
            model $model params {w 32u l 0.13u ng 16} line ""]
    }
    set with [pn::roles $dummies]
    list [expr {[dict get $with slow] eq [dict get $roles slow]}] \
         [llength [dict get $with devices]] [llength [dict get $roles devices]]
} -result {1 5 5}

test roles-slow {slow nodes: varactor gates, NMOS gates, tail gate} -body {
    dict get $roles slow
} -result {rb {VG1 VG2} rg {GN1 GN2} tail TG}

test core-net {ports map to bench nets, inner nodes go through xcore} -body {
    list [pn::core_net $core VSS] [pn::core_net $core TANKN] [pn::core_net $core GN1]
} -result {0 tankn xcore.gn1}

test device-gamma {drain noise sees source ISF minus drain ISF} -body {
    set isf [dict create TANKP {0.5 -0.5} TANKN {-0.5 0.5} TAIL {0.1 0.1}]
    set element [lindex [dict get $roles devices] 2 1]
    lassign [dict get [lindex [dict get $roles devices] 2] element nodes] drain gate source
    list [expr {[pn::node_gamma $isf $source 0] - [pn::node_gamma $isf $drain 0]}] \
         [expr {[pn::node_gamma $isf VDD 0] - [pn::node_gamma $isf TANKP 0]}]
} -result {-0.4 -0.5}

# ---- charge pulse ----
proc pulse_points {line} {
    regexp {pwl\(([^)]*)\)} $line -> body
    return $body
}

test pulse-charge {the sin^2 pulse delivers exactly its charge} -body {
    set points [pulse_points [pn::pwl_source IINJP tankp 40e-9 12e-15]]
    set charge 0.0
    foreach {t0 i0} [lrange $points 0 end-2] {t1 i1} [lrange $points 2 end] {
        if {$t1 eq {}} break
        set charge [expr {$charge + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
    }
    expr {abs($charge / 12e-15 - 1) < 1e-4}
} -result 1

test pulse-centre {the pulse is centred on its time} -body {
    set points [pulse_points [pn::pwl_source IINJP tankp 40e-9 12e-15]]
    set first [lindex $points 2]
    set last [lindex $points end-1]
    expr {abs(($first + $last) / 2 - 40e-9) < 1e-15}
} -result 1

test pulse-blank {a blank pulse keeps the same points, all zero} -body {
    set active [pulse_points [pn::pwl_source IINJP tankp 40e-9 12e-15]]
    set blank [pulse_points [pn::pwl_source IINJP tankp 40e-9 0.0]]
    list [expr {[llength $active] == [llength $blank]}] \
         [expr {[tcl::mathfunc::max {*}[lmap {t i} $blank {expr {abs($i)}}]] == 0}]
} -result {1 1}

test pulse-train {pulses at several times each deliver the charge, in time order} -body {
    set points [pulse_points [pn::pwl_source IINJP tankp {50e-9 40e-9} 12e-15]]
    set charge 0.0
    set ordered 1
    foreach {t0 i0} [lrange $points 0 end-2] {t1 i1} [lrange $points 2 end] {
        if {$t1 eq {}} break
        if {$t1 < $t0} { set ordered 0 }
        set charge [expr {$charge + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
    }
    list $ordered [expr {abs($charge / 24e-15 - 1) < 1e-4}]
} -result {1 1}

# ---- phase shifts against the reference ----
proc sine_table {shift {stretch 1.0}} {
    set time {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-12}]
        lappend time $t
        lappend values [expr {sin(2 * acos(-1) * 2.44e9 * $stretch * ($t - $shift))}]
    }
    return [dict create names {time vd} columns [list $time $values]]
}

test shifts-delay {a run 2 ps late reads +2 ps at every crossing} -body {
    set shifts [pn::crossing_shifts [sine_table 0] [sine_table 2e-12] 0.5e-9 3.5e-9]
    set worst 0.0
    foreach pair $shifts {
        set worst [expr {max($worst, abs([lindex $pair 1] - 2e-12))}]
    }
    list [expr {[llength $shifts] >= 6}] [expr {$worst < 1e-14}]
} -result {1 1}

test shifts-early {an early run reads negative} -body {
    set shifts [pn::crossing_shifts [sine_table 0] [sine_table -3e-12] 0.5e-9 3.5e-9]
    expr {abs([lindex $shifts 0 1] + 3e-12) < 1e-14}
} -result 1

test fit-frequency {a 0.1% faster run gives slope -1e-3} -body {
    set shifts [pn::crossing_shifts [sine_table 0] [sine_table 0 1.001] 0.5e-9 3.5e-9]
    lassign [pn::line_fit $shifts] slope
    expr {abs($slope / -1e-3 * 1.001 - 1) < 1e-3}
} -result 1

test fit-line {least-squares slope and mean} -body {
    lmap value [pn::line_fit {{0 1} {1 3} {2 5}}] {format %.6f $value}
} -result {2.000000 3.000000}

# ---- noise logs ----
test noise-log {rows read and squared} -body {
    set rows [pn::parse_noise_log [file join $cases noise_ok.log] 2]
    lmap row $rows {lmap value $row {format %.3e $value}}
} -result {{4.000e-22 1.000e-22} {9.000e-22 1.000e-22}}

test noise-log-missing-row {a missing analysis fails} -body {
    pn::parse_noise_log [file join $cases noise_missing.log] 2
} -returnCodes error -match glob -result {*row 1 missing*}

test noise-log-garbled {a nan fails, never reads as a number} -body {
    pn::parse_noise_log [file join $cases noise_garbled.log] 2
} -returnCodes error -match glob -result {*bad noise value*}

test noise-log-file {a missing log fails} -body {
    pn::parse_noise_log [file join $cases no_such.log] 1
} -returnCodes error -match glob -result *missing*

test log-failed {a simulator error marks the run failed} -body {
    list [pn::log_clean [file join $cases ngspice_failed.log]] \
         [pn::log_clean [file join $cases noise_ok.log]] \
         [pn::log_clean [file join $cases no_such.log]]
} -result {0 1 0}

# ---- fixtures ----
set fixtures [file join $root spice fixtures.spice]

test fixture-inductance {tank inductance from the fixture} -body {
    expr {abs([pn::tank_inductance $fixtures] / 2.5e-9 - 1) < 1e-9}
} -result 1

test fixture-noisy-filter {noisy copy of the loop filter drops noisy=0 only} -body {
    set text [pn::noisy_filter $fixtures]
    set filter [dict get [netlist::read_subckts $fixtures] loop_filter]
    list [regexp -nocase {noisy\s*=} $text] \
         [expr {[llength [regexp -all -inline -line {^[RCL]\S*} $text]] == [llength [dict get $filter elements]]}] \
         [regexp {^\.subckt loop_filter_noisy} $text]
} -result {0 1 1}

# ---- wake logic state ----
test logic-running {the running state passes: PRE low, PRE_B high, BIAS_EN high, BIAS_EN_B low, BIAS_OK high} -body {
    pn::check_running {pre 0.001 pre_b 1.199 bias_en 1.2 bias_en_b 0.0 bias_ok 1.19} 1.2 here
} -result {}

test logic-bias-not-ok {PRE held high because BIAS_OK is low fails} -body {
    pn::check_running {pre 1.2 pre_b 0.0 bias_en 1.2 bias_en_b 0.0 bias_ok 0.01} 1.2 here
} -returnCodes error -match glob -result {*not in the running state in here*}

test logic-inverted-slip {PRE right and PRE_B wrong fails} -body {
    pn::check_running {pre 0.0 pre_b 0.0 bias_en 1.2 bias_en_b 0.0 bias_ok 1.2} 1.2 here
} -returnCodes error -match glob -result {*PRE_B 0.0000 V*}

test tune-held {a tuning run whose PRE the logic never released fails} -setup {
    set folder [makeDirectory tune_held]
    set rows [list "time vd pre_d"]
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 1e-10}]
        lappend rows [format "%.4e %.6f -1.2" $t [expr {sin(2 * acos(-1) * 2.44e9 * $t)}]]
    }
    makeFile [join $rows \n] tune.txt $folder
} -body {
    pn::tune_result $folder
} -cleanup {
    removeDirectory tune_held
} -returnCodes error -match glob -result {*PRE not released*}

test tune-released {a tuning run whose PRE falls at 30.1 ns reads its frequency} -setup {
    set folder [makeDirectory tune_released]
    set rows [list "time vd pre_d"]
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 1e-11}]
        lappend rows [format "%.4e %.6f %.3f" $t [expr {sin(2 * acos(-1) * 2.44e9 * $t)}] [expr {$t < 30.1e-9 ? -1.2 : 1.2}]]
    }
    makeFile [join $rows \n] tune.txt $folder
} -body {
    expr {abs([dict get [pn::tune_result $folder] f] / 2.44e9 - 1) < 1e-3}
} -cleanup {
    removeDirectory tune_released
} -result 1

test logic-levels-line {levels read from a slow deck's log} -setup {
    set log [makeFile "noise_row 0 1e-9 1e-9\nlogic_levels pre=1.5e-05 pre_b=1.2 bias_en=1.2 bias_en_b=2e-06 bias_ok=1.19999\n" logic.log]
} -body {
    dict get [pn::logic_levels $log] bias_ok
} -cleanup {
    removeFile logic.log
} -result 1.19999

test logic-levels-missing {a log without the levels line fails} -setup {
    set log [makeFile "noise_row 0 1e-9 1e-9\n" logic.log]
} -body {
    pn::logic_levels $log
} -cleanup {
    removeFile logic.log
} -returnCodes error -match glob -result {*no logic_levels line*}

cleanupTests
