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

test pulse-kick {a kick runs between the tank nodes} -body {
    regexp {^IKICK\s+tankn\s+tankp\s+pwl\(} [pn::pwl_source IKICK tankp 0.12e-9 1.7e-12 tankn]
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

# ---- operating point, presets, tuning ----
test holds-rg {the bias node behind the NMOS gate resistors is held} -body {
    pn::bias_holds $core {GN1 GN2}
} -result VBN

test holds-rb-tail {varactor gates and tail gate: their resistors' far ends, rails and MOS left out} -body {
    lsort [pn::bias_holds $core {VG1 VG2 TG}]
} -result {NBIAS VB}

set preset_context [dict create preset_groups {rb {xcore.vg1 xcore.vg2} rg {xcore.gn1}} holds {xcore.xb.vbf} \
    targets {xcore.vg1 0.187 xcore.vg2 0.187 xcore.gn1 0.897 xcore.xb.vbf 0.897} follows {} vctrl_op 0.5]

test presets-known {each slow net one jump below its level, the held net at its level} -body {
    set p [pn::presets $preset_context {xcore.vg1 0.055 xcore.vg2 0.050 xcore.gn1 0.048} 0.56]
    lmap net {xcore.vg1 xcore.vg2 xcore.gn1 xcore.xb.vbf} {format %.3f [dict get $p $net]}
} -result {0.132 0.137 0.849 0.897}

test presets-follow {VCTRL and the loop filter's node follow the source, the gates do not} -body {
    set context [dict create preset_groups {rb {xcore.vg1} vctrl {vctrl}} holds {xlf.lfm} follows {vctrl xlf.lfm} \
        vctrl_op 0.50 targets {xcore.vg1 0.187 vctrl 0.4997 xlf.lfm 0.4997}]
    set p [pn::presets $context {xcore.vg1 0.055 vctrl -0.004} 0.56]
    lmap net {xcore.vg1 vctrl xlf.lfm} {format %.4f [dict get $p $net]}
} -result {0.1320 0.5637 0.5597}

test tune-result-vctrl {VCTRL high by 2 mV reads as a control 2 mV higher, not lower} -setup {
    set folder [makeDirectory tune_vctrl]
    set rows [list "time vd v(xcore.vg1) v(vctrl)"]
    for {set k 0} {$k <= 2250} {incr k} {
        set t [expr {$k * 2e-12}]
        lappend rows [format "%.6e %.6f 0.187 0.562" $t [expr {sin(2 * acos(-1) * 2.44e9 * $t)}]]
    }
    makeFile [join $rows \n] tune.txt $folder
} -body {
    set context [dict create preset_groups {rb {xcore.vg1} vctrl {vctrl}} holds {} follows {vctrl} \
        vctrl_op 0.50 targets {xcore.vg1 0.187 vctrl 0.50}]
    format %.4f [dict get [pn::tune_result $context $folder 0.56 {xcore.vg1 0.05 vctrl 0.0}] u]
} -cleanup {
    removeDirectory tune_vctrl
} -result 0.5620

test filter-holds {the loop filter's inner node behind R2, not the source behind RCP} -body {
    pn::filter_holds $fixtures
} -result xlf.lfm

test presets-deck {the presets reach the circuit as one .ic line} -body {
    set context [dict merge $preset_context [dict create header h.spice netlist n.spice fixtures f.spice]]
    set text [pn::bench_circuit $context 0.56 {} {xcore.vg1 0.132 xcore.xb.vbf 0.897} 1.7e-12]
    list [regexp -line {^\.ic v\(xcore\.vg1\)=0\.132000 v\(xcore\.xb\.vbf\)=0\.897000$} $text] \
         [regexp -line {^IKICK\s+tankn\s+tankp\s+pwl} $text] [regexp -line {^VAMP\s+amp_in\s+0\s+\{vdd\}$} $text]
} -result {1 1 1}

test kick-charge {the kick is C A at the target: 1.70 pC for 1 V on 2.5 nH} -body {
    format %.3f [expr {[pn::kick_charge [dict create inductance 2.5e-9] 1.0] * 1e12}]
} -result 1.702

test op-levels {levels read from an op deck's log} -setup {
    set log [makeFile "op_level xcore.vg1 1.867e-01\nop_level pre 2e-08\n" op.log]
} -body {
    dict get [pn::op_levels $log {xcore.vg1 pre}] xcore.vg1
} -cleanup {
    removeFile op.log
} -result 1.867e-01

test op-levels-missing {a net without a level fails} -setup {
    set log [makeFile "op_level xcore.vg1 1.867e-01\n" op.log]
} -body {
    pn::op_levels $log {xcore.vg1 xcore.gn1}
} -cleanup {
    removeFile op.log
} -returnCodes error -match glob -result {*no operating-point level of xcore.gn1*}

test op-levels-garbled {a level that is not a number fails} -setup {
    set log [makeFile "op_level xcore.vg1 nan\n" op.log]
} -body {
    pn::op_levels $log {xcore.vg1}
} -cleanup {
    removeFile op.log
} -returnCodes error -match glob -result {*bad level*}

# A tuning run: 2.44 GHz, VG1 5 mV and VG2 3 mV above their levels, GN1 2 mV below
proc tune_table {folder {columns {vd v(xcore.vg1) v(xcore.vg2) v(xcore.gn1)}}} {
    set rows [list "time $columns"]
    for {set k 0} {$k <= 2250} {incr k} {
        set t [expr {$k * 2e-12}]
        set all [dict create vd [expr {sin(2 * acos(-1) * 2.44e9 * $t)}] v(xcore.vg1) 0.192 v(xcore.vg2) 0.190 v(xcore.gn1) 0.895]
        lappend rows [join [concat [format %.6e $t] [lmap c $columns {format %.6f [dict get $all $c]}]]]
    }
    makeFile [join $rows \n] tune.txt $folder
}

test tune-result {frequency, offsets, measured jumps and the control the varactors see} -setup {
    set folder [makeDirectory tune_point]
    tune_table $folder
} -body {
    set jumps {xcore.vg1 0.050 xcore.vg2 0.050 xcore.gn1 0.048}
    set r [pn::tune_result $preset_context $folder 0.56 $jumps]
    list [expr {abs([dict get $r f] / 2.44e9 - 1) < 1e-4}] \
         [format %.4f [dict get $r offsets xcore.vg1]] [format %.4f [dict get $r offsets xcore.gn1]] \
         [format %.4f [dict get $r jumps xcore.vg2]] [format %.4f [dict get $r u]] \
         [format %.4f [pn::worst_offset $r]]
} -cleanup {
    removeDirectory tune_point
} -result {1 0.0050 -0.0020 0.0530 0.5560 0.0050}

test tune-result-missing {a tuning run without a preset net's column fails} -setup {
    set folder [makeDirectory tune_short]
    tune_table $folder {vd v(xcore.vg1) v(xcore.vg2)}
} -body {
    pn::tune_result $preset_context $folder 0.56 {xcore.vg1 0.05 xcore.vg2 0.05 xcore.gn1 0.048}
} -cleanup {
    removeDirectory tune_short
} -returnCodes error -match glob -result {*no column*gn1*}

test tune-result-flat {a run that does not oscillate fails} -setup {
    set folder [makeDirectory tune_flat]
    makeFile "time vd v(xcore.vg1) v(xcore.vg2) v(xcore.gn1)\n0 0 0.19 0.19 0.9\n5.5e-9 0 0.19 0.19 0.9\n" tune.txt $folder
} -body {
    pn::tune_result $preset_context $folder 0.56 {xcore.vg1 0.05 xcore.vg2 0.05 xcore.gn1 0.048}
} -cleanup {
    removeDirectory tune_flat
} -returnCodes error -match glob -result {*fewer than four*}

test blend-jumps {jumps interpolated between two points, either order, clamped outside} -body {
    set a [dict create v 0.5 jumps {x 0.05}]
    set b [dict create v 0.7 jumps {x 0.07}]
    list [format %.4f [dict get [pn::blend_jumps $a $b 0.6] x]] \
         [format %.4f [dict get [pn::blend_jumps $b $a 0.65] x]] \
         [format %.4f [dict get [pn::blend_jumps $a $b 0.9] x]]
} -result {0.0600 0.0650 0.0700}

test charged-sources {only the matching sources carry the charge} -body {
    set all {{IINJP tankp {1 2} 0.0} {ISTEP_RB0 vg1 1 0.0} {ISTEP_RB1 vg2 1 0.0} {ISTEP_RG0 gn1 1 0.0}}
    lmap item [pn::charged $all ISTEP_RB* 1e-13] {lindex $item 3}
} -result {0.0 1e-13 1e-13 0.0}

test impulse-phase {phase after the last rising crossing} -body {
    list [format %.3f [pn::impulse_phase {1.0 2.0 3.0} 2.25 1.0]] [format %.3f [pn::impulse_phase {1.0 2.0 3.0} 3.9 1.0]]
} -result {0.250 0.900}

test impulse-phase-early {an impulse before the first crossing fails} -body {
    pn::impulse_phase {1.0 2.0} 0.5 1.0
} -returnCodes error -match glob -result {*no rising crossing*}

# ---- step relaxation and the ISF fit ----
# Tables on a 2 ps grid: vd a sine of amplitude (1 + grow) delayed by delay,
# each named net given by a script of t
proc wave_table {t_end delay grow nets} {
    set names [concat time vd [dict keys $nets]]
    set columns [lrepeat [llength $names] {}]
    for {set k 0} {$k * 2e-12 <= $t_end} {incr k} {
        set t [expr {$k * 2e-12}]
        set row [list $t [expr {(1.0 + $grow) * sin(2 * acos(-1) * 2.44e9 * ($t - $delay))}]]
        dict for {net script} $nets { lappend row [expr $script] }
        set i 0
        foreach value $row { lset columns $i [concat [lindex $columns $i] $value]; incr i }
    }
    return [dict create names $names columns $columns]
}

test step-decay-known {an offset relaxing with 20 ns reads 20 ns, not 10 or 40} -body {
    set ref [wave_table 5e-9 0 0 {v(n) {0.5}}]
    set run [wave_table 5e-9 0 0 {v(n) {0.5 + 0.01 * exp(-$t / 20e-9)}}]
    set tau [pn::step_decay $ref $run n 1e-9 4.5e-9]
    expr {abs($tau / 20e-9 - 1) < 0.01}
} -result 1

test step-decay-negative {a negative offset relaxes the same} -body {
    set ref [wave_table 5e-9 0 0 {v(n) {0.5}}]
    set run [wave_table 5e-9 0 0 {v(n) {0.5 - 0.01 * exp(-$t / 20e-9)}}]
    expr {abs([pn::step_decay $ref $run n 1e-9 4.5e-9] / 20e-9 - 1) < 0.01}
} -result 1

test step-decay-held {an offset that does not shrink has no relaxation to weigh} -body {
    set ref [wave_table 5e-9 0 0 {v(n) {0.5}}]
    set run [wave_table 5e-9 0 0 {v(n) {0.51 + 1e-4 * $t / 1e-9}}]
    pn::step_decay $ref $run n 1e-9 4.5e-9
} -result 0.0

test step-decay-sign {an offset that changes sign fails} -body {
    set ref [wave_table 5e-9 0 0 {v(n) {0.5}}]
    set run [wave_table 5e-9 0 0 {v(n) {0.5 + 0.01 * (1 - $t / 2.5e-9)}}]
    pn::step_decay $ref $run n 1e-9 4.5e-9
} -returnCodes error -match glob -result {*changed sign*}

test isf-readings-known {a run 2 ps late, 1 mV larger, its gates 50 uV up and VCTRL 1 uV down} -body {
    set ref [wave_table 3e-9 0 0 {v(xcore.gn1) {0.9} v(vctrl) {0.5}}]
    set run [wave_table 3e-9 2e-12 1e-3 {v(xcore.gn1) {0.90005} v(vctrl) {0.499999}}]
    set readings [pn::isf_readings $ref $run {0.3e-9} [expr {1 / 2.44e9}] 0.5 xcore.gn1]
    lassign [lindex $readings 0] k shift dA e_rg e_v
    list [llength $readings] $k [format %.3f [expr {$shift * 1e12}]] [format %.4f [expr {$dA * 1e3}]] \
         [format %.2f [expr {$e_rg * 1e6}]] [format %.2f [expr {$e_v * 1e6}]]
} -result {4 0 2.000 1.0000 50.00 -1.00}

test isf-readings-lost {a run without a crossing near the reference's fails} -body {
    set ref [wave_table 3e-9 0 0 {v(xcore.gn1) {0.9} v(vctrl) {0.5}}]
    set run [wave_table 3e-9 0 0 {v(xcore.gn1) {0.9} v(vctrl) {0.5}}]
    dict set run columns [lreplace [dict get $run columns] 1 1 [lmap t [lindex [dict get $run columns] 0] {expr {$t < 1.0e-9 ? sin(2 * acos(-1) * 2.44e9 * $t) : 0.2}}]]
    pn::isf_readings $ref $run {0.3e-9} [expr {1 / 2.44e9}] 0.5 xcore.gn1
} -returnCodes error -match glob -result {*no crossing*}

# Readings made from a known answer: settled shifts -400 and -1000 fs, 200 fs
# per mV of amplitude, 0.6 fs per uV of the gates; VCTRL keeps -1 and -2 uV,
# weighed 7 fs per uV, and swings -50 uV per mV of amplitude.
proc known_readings {} {
    set readings {}
    foreach k {0 1} y {-400e-15 -1000e-15} charge {-1e-6 -2e-6} {
        foreach dA {3e-3 1e-3 0.2e-3} e {80e-6 -30e-6 -50e-6} {
            set shift [expr {$y - 200e-15 / 1e-3 * $dA - 0.6e-15 / 1e-6 * $e}]
            lappend readings [list 0 $k $shift $dA $e [expr {$charge - 0.05 * $dA}]]
        }
    }
    return $readings
}

test isf-solve-known {settled shifts, both coefficients and the loop filter's share recovered} -body {
    set fit [pn::isf_solve [known_readings] 1 2 7e-9]
    list [lmap y [lindex [dict get $fit settled] 0] {format %.2f [expr {$y * 1e15}]}] \
         [format %.1f [expr {[dict get $fit amplitude] * 1e12}]] [format %.3f [expr {[dict get $fit rg] * 1e9}]] \
         [lmap f [lindex [dict get $fit filter] 0] {format %.2f [expr {$f * 1e15}]}] \
         [expr {[dict get $fit residual] < 1e-18}]
} -result {{-407.00 -1014.00} 200.0 0.600 {-7.00 -14.00} 1}

test isf-solve-thin {an impulse with one reading fails, never reads zero} -body {
    pn::isf_solve [lrange [known_readings] 0 3] 1 2 0.0
} -returnCodes error -match glob -result {*fewer than two readings after impulse 2*}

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
