# ------------------------------------------------------------------------------
# pn.tcl: phase-noise estimate from measured ISF and device noise
# ------------------------------------------------------------------------------
# An estimate, not a periodic noise analysis: ngspice devices are silent in
# transient, so the impulse sensitivity function (ISF) is measured with charge
# impulses and combined with .noise of each device at its sampled bias.
# Every transient starts from the operating point in the running state with
# its slow nodes preset and a kick to the running amplitude (no precharge
# phase), so runs of a few nanoseconds read a settled oscillator.

set pn_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $pn_root scripts measure.tcl]
source [file join $pn_root scripts netlist.tcl]

namespace eval pn {
    variable root $::pn_root

    # ---- settings ----
    # vctrl_start: the first two tuning points, either side of the tuned
    # control at every corner (0.54 to 0.59 V).
    # jump_guess: how far each slow group's cycle mean rises above its charge's
    # operating-point level once the tank swings (typ; the varactor gates' rise
    # is 105 mV at slow and 7 mV at fast); each tuning point measures it again. t_read: start of every reading, the kick's own
    # transient past; t_train: the first impulse or step follows the first
    # rising crossing after it (the state is preset, the reference shares the
    # amplitude's last 0.3 %). spacing: cycles between impulses; skip: cycles
    # after an impulse before its window is read. step_from, step_to: cycles
    # after a charge step over which its gain is read, once the stepped node
    # has shared its charge (TG with CF takes about 6 ns at slow).
    variable settings [dict create \
        target           2.44e9 \
        tolerance        2e6 \
        offset           1e6 \
        vctrl_low        0.1 \
        vctrl_high       1.1 \
        vctrl_start      {0.50 0.65} \
        searches         6 \
        jump_guess       {rb 0.055 rg 0.048 tail 0.0 vctrl 0.0} \
        preset_tolerance 3e-3 \
        amplitude_guess  1.0 \
        phases           16 \
        jobs             2 \
        t_kick           0.1e-9 \
        t_read           2.0e-9 \
        t_train          1.2e-9 \
        t_tune           4.0e-9 \
        step             2e-12 \
        max_step         4e-12 \
        charge_share     0.01 \
        impulse_width    40e-12 \
        impulse_points   16 \
        spacing          4 \
        skip             1.0 \
        step_from        8 \
        step_to          14 \
        step_charge      {rb 100e-15 rg 20e-15 tail 100e-15 vctrl 1000e-15} \
        running_state    {pre 0 pre_b 1 bias_en 1 bias_en_b 0 bias_ok 1} \
        fixtures         spice/fixtures.spice \
        wrapper          spice/vco_osc.spice \
        ngspice          ngspice]
}

proc pn::setting {key} {
    variable settings
    return [dict get $settings $key]
}

proc pn::note {text} {
    puts "# $text"
    flush stdout
}

# ==============================================================================
# Netlist roles
# ==============================================================================

# The core and its bias as one circuit: the elements of each leaf under the
# wrapper vco_osc, their nodes renamed to the wrapper's nets (a leaf's inner
# node becomes INSTANCE.NODE) and their names to INSTANCE.NAME.
proc pn::flatten {subckts wrapper} {
    set top [dict get $subckts $wrapper]
    set elements {}
    foreach instance [dict get $top elements] {
        set cell [string tolower [dict get $instance model]]
        if {![dict exists $subckts $cell]} { error "$cell, used by $wrapper, is not in the netlist" }
        set leaf [dict get $subckts $cell]
        set prefix [string toupper [dict get $instance name]]
        set map [dict create]
        foreach port [dict get $leaf ports] net [dict get $instance nodes] {
            dict set map [string toupper $port] [string toupper $net]
        }
        foreach element [dict get $leaf elements] {
            set nodes {}
            foreach node [dict get $element nodes] {
                set key [string toupper $node]
                lappend nodes [expr {[dict exists $map $key] ? [dict get $map $key] : "$prefix.$key"}]
            }
            dict set element nodes $nodes
            dict set element name "$prefix.[dict get $element name]"
            lappend elements $element
        }
    }
    return [dict create ports [dict get $top ports] elements $elements]
}

# Bench net of a node of the flattened core: ports map to top-level nets, the
# rest are reached through the instance as xcore.NODE.
proc pn::core_net {core node} {
    set ports [dict get $core ports]
    set bench {vdd 0 tankp tankn vctrl iref nbias bias_en bias_en_b pre pre_b bias_ok}
    set index [lsearch -exact -nocase $ports $node]
    if {$index >= 0} { return [lindex $bench $index] }
    return "xcore.[string tolower $node]"
}

proc pn::is_mos {element} {
    return [regexp -nocase {^sg13_(lv|hv)_(nmos|pmos)$} [dict get $element model]]
}

proc pn::mos_type {element} {
    return [expr {[string match -nocase *nmos [dict get $element model]] ? "n" : "p"}]
}

# Roles found from the topology of vco_core: the tail node (common source of
# the NMOS devices on the tank), the noisy devices that touch an ISF node, and
# the slow nodes (varactor gates, NMOS pair gates, tail gate).
proc pn::roles {core} {
    set tank {TANKP TANKN}
    set ground {VSS VDD}
    set tail {}
    foreach element [dict get $core elements] {
        if {![is_mos $element] || [mos_type $element] ne "n"} continue
        lassign [dict get $element nodes] drain gate source
        if {[string toupper $drain] in $tank && [string toupper $source] ni $ground} {
            set tail $source
        }
    }

    set isf_nodes [list TANKP TANKN]
    if {$tail ne {}} { lappend isf_nodes [string toupper $tail] }

    set devices {}
    set rb {}
    set rg {}
    set tail_gate {}
    foreach element [dict get $core elements] {
        if {![is_mos $element]} continue
        lassign [dict get $element nodes] drain gate source body
        set D [string toupper $drain]
        set S [string toupper $source]
        set G [string toupper $gate]
        if {$D eq $S && ($G in $ground || $G eq $D)} {
            # shorted dummy at an array end: no bias node and no noise source
            continue
        }
        if {$D eq $S && $D ni $tank} {
            # MOS capacitor: its gate is a varactor bias node
            if {$G ni $tank} { lappend rb $gate }
            continue
        }
        if {$D in $isf_nodes || $S in $isf_nodes} {
            if {$D in $tank || $S in $tank} {
                set group pairs
                if {[mos_type $element] eq "n" && $G ni $tank} { lappend rg $gate }
            } else {
                set group tail
                if {$G ni $tank} { lappend tail_gate $gate }
            }
            # units of one device share their bias, so one .noise serves all
            set key [list [string toupper [dict get $element nodes]] [dict get $element model] \
                [lsort -stride 2 [dict get $element params]]]
            if {[dict exists $devices $key]} {
                dict with devices $key { incr count }
            } else {
                dict set devices $key [dict create element $element group $group count 1]
            }
        }
    }
    set devices [dict values $devices]
    return [dict create tail $tail isf_nodes $isf_nodes devices $devices \
        slow [dict create rb [lsort -unique $rb] rg [lsort -unique $rg] tail [lsort -unique $tail_gate]]]
}

# ISF of a node name (upper case) at phase k, zero off the ISF nodes
proc pn::node_gamma {isf node k} {
    set node [string toupper $node]
    if {![dict exists $isf $node]} { return 0.0 }
    return [lindex [dict get $isf $node] $k]
}

# ==============================================================================
# Decks
# ==============================================================================

# Charge pulses: sin^2 shape of width impulse_width centred on each of
# centers. The pulse is smooth and spans several time steps, which delivers
# its charge whatever the step.
proc pn::pwl_source {name net centers charge {from 0}} {
    set width [setting impulse_width]
    set points [setting impulse_points]
    set height [expr {2.0 * $charge / $width}]
    set pi [expr {acos(-1.0)}]
    set pairs [list 0 0]
    foreach center [lsort -real $centers] {
        set start [expr {$center - 0.5 * $width}]
        for {set i 0} {$i <= $points} {incr i} {
            set share [expr {double($i) / $points}]
            lappend pairs [format %.6e [expr {$start + $share * $width}]] \
                [format %.6e [expr {$height * sin($pi * $share) ** 2}]]
        }
    }
    return [format "%-12s %s %-14s pwl(%s)" $name $from $net [join $pairs]]
}

# Bench circuit: core, buffer, tank inductor, divider load, loop filter and
# reference, the IP's wake logic driving PRE, PRE_B, BIAS_EN and BIAS_EN_B
# from EN and AMP_OK, both high from the operating point on (the running
# state). presets: dict of net and level for .ic, which holds each net during
# the operating point and frees it at time zero. kick: differential charge
# into the tank at t_kick, 0 for none. injections: list of {name net centers
# charge}; every run has the same sources, so runs are alike up to their first
# pulse.
proc pn::bench_circuit {context vctrl injections {presets {}} {kick 0.0}} {
    set header [dict get $context header]
    set netlist [dict get $context netlist]
    set fixtures [dict get $context fixtures]
    set lines [list "* pn bench circuit" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$fixtures\"" \
        ".include \"[file join $::pn_root [setting wrapper]]\"" \
        "" \
        "* ---- supplies, reference, control ----" \
        "VDD      vdd      0  \{vdd\}" \
        "VBENCH   vbench   0  \{vdd\}" \
        "xiref    iref     vbench  iref_src" \
        "VCTL     vsrc     0  $vctrl" \
        "xlf      vctrl    vsrc    loop_filter" \
        "" \
        "* ---- EN and AMP_OK high from the operating point on ----" \
        "VEN      en_in    0  \{vdd\}" \
        "xen      en_in    en  vbench 0 en_drv" \
        "VAMP     amp_in   0  \{vdd\}" \
        "xamp     amp_ok   amp_in  vbench 0 sg13g2_buf_2" \
        "" \
        "* ---- wake logic of the IP: PRE low, BIAS_EN high once BIAS_OK is high ----" \
        "xctl     vdd 0 en amp_ok bias_ok ready pre pre_b bias_en bias_en_b det_en det_en_b wake_ctrl" \
        "" \
        "* ---- core, buffer, tank inductor, divider ----" \
        "xcore    vdd 0 tankp tankn vctrl iref nbias bias_en bias_en_b pre pre_b bias_ok amp_ok vco_osc" \
        "xbuf     vdd 0 tankp tankn outp outn nbias bias_en bias_en_b vco_buf" \
        "xtank    tankp tankn tank_l" \
        "xdiv     outp outn vbench 0 div_load"]
    if {$kick != 0.0} {
        set center [expr {[setting t_kick] + 0.5 * [setting impulse_width]}]
        lappend lines "" [format "* ---- kick to the running amplitude, %.3f pC ----" [expr {$kick * 1e12}]] \
            [pwl_source IKICK tankp $center $kick tankn]
    }
    lappend lines "" "* ---- charge injections (zero outside their own run) ----"
    foreach injection $injections {
        lappend lines [pwl_source {*}$injection]
    }
    if {[dict size $presets] > 0} {
        lappend lines "" "* ---- slow nodes preset so that their cycle means start at their running levels ----" \
            ".ic [join [lmap {net level} $presets {format "v(%s)=%.6f" $net $level}]]"
    }
    lappend lines ".end"
    return [join $lines \n]\n
}

proc pn::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc pn::read_text {path} {
    if {![file exists $path]} { error "$path is missing" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ==============================================================================
# Running ngspice
# ==============================================================================

# Runs decks, at most 'jobs' at once, each in its own folder with one thread.
# jobs: list of {folder deck}. Raises an error naming every failed run.
proc pn::run_all {runs} {
    variable pool
    set pool(pending) $runs
    set pool(running) 0
    set pool(failed) {}
    set limit [setting jobs]
    while {[llength $pool(pending)] > 0 || $pool(running) > 0} {
        while {$pool(running) < $limit && [llength $pool(pending)] > 0} {
            set pool(pending) [lassign $pool(pending) run]
            lassign $run folder deck
            set command [list sh -c "cd '$folder' && exec [setting ngspice] -b '$deck' > run.log 2>&1"]
            set channel [open |$command r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list pn::finished $channel $folder]
            incr pool(running)
        }
        vwait pn::pool(running)
    }
    if {[llength $pool(failed)] > 0} {
        error "ngspice failed in: [join $pool(failed) {, }]"
    }
}

proc pn::finished {channel folder} {
    variable pool
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    if {$status || ![log_clean [file join $folder run.log]]} {
        lappend pool(failed) $folder
    }
    incr pool(running) -1
}

# A run whose log holds a simulator error is a failed run. A singular-matrix
# warning is not one: ngspice then steps gmin and finds the operating point,
# and a run that fails there reports the abort as well.
proc pn::log_clean {path} {
    if {![file exists $path]} { return 0 }
    set text [read_text $path]
    foreach pattern {
        {simulation(s) aborted} {Simulation interrupted due to error}
        {Timestep too small} {Error on line} {could not find a valid modelname}
        {Unable to find definition} {Transient op failed}
    } {
        if {[string first [string tolower $pattern] [string tolower $text]] >= 0} { return 0 }
    }
    return 1
}

# ==============================================================================
# Operating point and presets
# ==============================================================================

# Nets preset in every transient: each slow group's nets, and the far end of
# every resistor that feeds them (a force on a gate alone would pull its bias
# node along through the resistor during the operating point).
proc pn::preset_nets {context} {
    set nets {}
    dict for {group list} [dict get $context preset_groups] { foreach net $list { lappend nets $net } }
    foreach net [dict get $context holds] { if {$net ni $nets} { lappend nets $net } }
    return $nets
}

# Running level of a preset net at VCTRL's source v: its operating-point
# level, moved with the source for the nets on the loop filter (follows).
proc pn::target {context net v} {
    set level [dict get $context targets $net]
    if {$net in [dict get $context follows]} {
        set level [expr {$level + $v - [dict get $context vctrl_op]}]
    }
    return $level
}

# Operating point in the running state: the level of every preset net and of
# the wake logic's outputs, printed as 'op_level NET VALUE'.
proc pn::op_deck {context folder} {
    file mkdir $folder
    set circuit [file join $folder circuit.sp]
    write_file $circuit [bench_circuit $context [dict get $context vctrl_op] {}]
    set nets [concat [preset_nets $context] [dict keys [setting running_state]]]
    set lines [list "* pn operating point in the running state" ".control" "set num_threads=1" \
        "source $circuit" "op"]
    foreach net $nets { lappend lines "echo \"op_level $net \$&v($net)\"" }
    lappend lines "quit" ".endc" ".end"
    write_file [file join $folder run.sp] [join $lines \n]\n
    return [list $folder run.sp]
}

# Levels from an op deck's log; a net missing or not a number fails
proc pn::op_levels {path nets} {
    set text [read_text $path]
    set levels [dict create]
    foreach {line net value} [regexp -all -inline -line {^op_level (\S+) (\S+)\s*$} $text] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$path: bad level '$value' of $net"
        }
        dict set levels $net $value
    }
    foreach net $nets {
        if {![dict exists $levels $net]} { error "$path: no operating-point level of $net" }
    }
    return $levels
}

# Presets: each slow net below its running level by its group's jump (the
# rise of its cycle mean once the tank swings), each held net at its level.
proc pn::presets {context jumps v} {
    set result [dict create]
    dict for {group nets} [dict get $context preset_groups] {
        foreach net $nets {
            dict set result $net [expr {[target $context $net $v] - [dict get $jumps $net]}]
        }
    }
    foreach net [dict get $context holds] {
        if {![dict exists $result $net]} { dict set result $net [target $context $net $v] }
    }
    return $result
}

proc pn::jump_guess {context} {
    set jumps [dict create]
    dict for {group nets} [dict get $context preset_groups] {
        set guess [expr {[dict exists [setting jump_guess] $group] ? [dict get [setting jump_guess] $group] : 0.0}]
        foreach net $nets { dict set jumps $net $guess }
    }
    return $jumps
}

# Kick charge for an amplitude: the tank's differential capacitance at the
# target frequency times the amplitude.
proc pn::kick_charge {context amplitude} {
    set omega [expr {2 * acos(-1) * [setting target]}]
    return [expr {$amplitude / ($omega * $omega * [dict get $context inductance])}]
}

# ==============================================================================
# Tuning: short kicked transients
# ==============================================================================

proc pn::tune_point {context vctrl jumps amplitude label} {
    set folder [file join [dict get $context dir] tune_$label]
    file mkdir $folder
    set circuit [file join $folder circuit.sp]
    write_file $circuit [bench_circuit $context $vctrl [blank_injections $context] \
        [presets $context $jumps $vctrl] [kick_charge $context $amplitude]]
    set vectors [join [lmap net [preset_nets $context] {format "v(%s)" $net}]]
    write_file [file join $folder run.sp] [join [list \
        "* pn tuning point VCTRL = $vctrl V" \
        ".control" \
        "set num_threads=1" \
        "source $circuit" \
        "save v(tankp) v(tankn) $vectors" \
        [format "tran %.3e %.6e 0 %.3e" [setting step] [setting t_tune] [setting max_step]] \
        "let vd = v(tankp) - v(tankn)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata [file join $folder tune.txt] vd $vectors" \
        "quit" \
        ".endc" \
        ".end"] \n]\n
    return [list $folder run.sp]
}

# Frequency, amplitude and each preset net's offset from its running level,
# over whole cycles from t_read to the end. The control that the varactors
# see is corrected for the offsets: u = VCTRL's source - mean offset of the rb
# nets + offset of VCTRL (the MOS varactor responds to gate less VCTRL).
proc pn::tune_result {context folder vctrl jumps} {
    set table [measure::read_table [file join $folder tune.txt]]
    set time [measure::column $table time]
    set vd [measure::column $table vd]
    set edges [measure::crossings $time $vd [setting t_read] [lindex $time end]]
    if {[llength $edges] < 4} { error "$folder: fewer than four rising crossings to read" }
    set from [lindex $edges 0]
    set to [lindex $edges end]
    set f [expr {([llength $edges] - 1) / ($to - $from)}]
    set amplitude [measure::amplitude $time $vd $from $to]
    set offsets [dict create]
    set measured [dict create]
    dict for {group nets} [dict get $context preset_groups] {
        foreach net $nets {
            set mean [measure::span_mean $time [measure::column $table v($net)] $from $to]
            set level [target $context $net $vctrl]
            dict set offsets $net [expr {$mean - $level}]
            # the jump this run shows: its mean less its preset
            dict set measured $net [expr {$mean - ($level - [dict get $jumps $net])}]
        }
    }
    set groups [dict get $context preset_groups]
    set shift [measure::mean [lmap net [dict get $groups rb] {dict get $offsets $net}]]
    if {[dict exists $groups vctrl]} {
        set shift [expr {$shift - [measure::mean [lmap net [dict get $groups vctrl] {dict get $offsets $net}]]}]
    }
    set start [lindex [measure::crossings $time $vd [setting t_train] [lindex $time end]] 0]
    return [dict create v $vctrl u [expr {$vctrl - $shift}] f $f amplitude $amplitude \
        offsets $offsets jumps $measured folder $folder first $start]
}

proc pn::worst_offset {point} {
    return [tcl::mathfunc::max {*}[lmap {net value} [dict get $point offsets] {expr {abs($value)}}]]
}

# Linear interpolation of two points' jumps at v, clamped to their range
proc pn::blend_jumps {a b v} {
    set va [dict get $a v]
    set vb [dict get $b v]
    set w [expr {$va == $vb ? 0.5 : max(0.0, min(1.0, ($v - $va) / ($vb - $va)))}]
    set result [dict create]
    dict for {net ja} [dict get $a jumps] {
        dict set result $net [expr {(1 - $w) * $ja + $w * [dict get $b jumps $net]}]
    }
    return $result
}

# Secant on the corrected control u from the two points nearest the target,
# each new point preset with the jumps read at the points beside it. A point
# is tuned when its frequency is within tolerance and every preset net sits
# within preset_tolerance of its running level. Limited by count.
proc pn::tune {context} {
    set target [setting target]
    lassign [setting vctrl_start] v1 v2
    set guess [jump_guess $context]
    set amplitude [setting amplitude_guess]
    run_all [list [tune_point $context $v1 $guess $amplitude a] [tune_point $context $v2 $guess $amplitude b]]
    set points [list [tune_result $context [file join [dict get $context dir] tune_a] $v1 $guess] \
                     [tune_result $context [file join [dict get $context dir] tune_b] $v2 $guess]]
    foreach point $points { note [tune_text $point] }
    set tuned {}
    set i 0
    while 1 {
        set ranked [lsort -real -index 0 [lmap p $points {list [expr {abs([dict get $p f] - $target)}] $p}]]
        set a [lindex $ranked 0 1]
        set b [lindex $ranked 1 1]
        if {abs([dict get $a f] - $target) <= [setting tolerance] && [worst_offset $a] <= [setting preset_tolerance]} {
            set tuned $a
            break
        }
        if {$i >= [setting searches]} break
        set ua [dict get $a u]
        set ub [dict get $b u]
        set fa [dict get $a f]
        set fb [dict get $b f]
        if {$fa == $fb || $ua == $ub} { error "tuning points at $ua and $ub V give no slope" }
        set v [expr {$ua + ($target - $fa) * ($ub - $ua) / ($fb - $fa)}]
        set v [expr {min([setting vctrl_high], max([setting vctrl_low], $v))}]
        set jumps [blend_jumps $a $b $v]
        run_all [list [tune_point $context $v $jumps [dict get $a amplitude] search$i]]
        set point [tune_result $context [file join [dict get $context dir] tune_search$i] $v $jumps]
        note [tune_text $point]
        lappend points $point
        incr i
    }
    if {$tuned eq {}} {
        set tuned [lindex [lsort -real -index 0 [lmap p $points {list [expr {abs([dict get $p f] - $target)}] $p}]] 0 1]
        note [format "NOT TUNED: closest %.4f GHz at VCTRL %.4f V; the estimate is given there" \
            [expr {[dict get $tuned f] / 1e9}] [dict get $tuned v]]
    }
    return $tuned
}

proc pn::tune_text {point} {
    return [format "tuning point %.4f V: %.5f GHz, %.1f mV, worst preset offset %.2f mV (%s)" \
        [dict get $point v] [expr {[dict get $point f] / 1e9}] [expr {[dict get $point amplitude] * 1e3}] \
        [expr {[worst_offset $point] * 1e3}] [file tail [dict get $point folder]]]
}

proc pn::blank_injections {context} {
    set center [expr {[setting t_read] + 1e-9}]
    set result {}
    foreach {name net} [dict get $context injection_nets] {
        lappend result [list $name $net $center 0.0]
    }
    return $result
}

# ==============================================================================
# Runs from the kicked operating point
# ==============================================================================

# The kit's RF MOS model keeps non-quasi-static state that ngspice's snapshot
# does not restore, so every run starts from its own operating point; runs
# are alike up to their first charge pulse.
proc pn::full_run {context label injections outputs t_end} {
    set folder [file join [dict get $context dir] $label]
    file mkdir $folder
    set circuit [file join $folder circuit.sp]
    write_file $circuit [bench_circuit $context [dict get $context vctrl] $injections \
        [dict get $context presets] [dict get $context kick]]
    set vectors [join [lmap net $outputs {format "v(%s)" $net}]]
    write_file [file join $folder run.sp] [join [list \
        "* pn run $label" \
        ".control" \
        "set num_threads=1" \
        "source $circuit" \
        "save v(tankp) v(tankn) $vectors" \
        [format "tran %.3e %.6e 0 %.3e" [setting step] $t_end [setting max_step]] \
        "let vd = v(tankp) - v(tankn)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata [file join $folder out.txt] vd $vectors" \
        "quit" \
        ".endc" \
        ".end"] \n]\n
    return [list $folder run.sp]
}

# Saved vectors: tank, every sampled node, every slow node
proc pn::saved_nets {context} {
    set nets {tankp tankn}
    foreach net [dict get $context sampled_nets] {
        if {$net ne "0" && $net ni $nets} { lappend nets $net }
    }
    return $nets
}

# The injections with the sources matching pattern charged, the rest zero
proc pn::charged {injections pattern charge} {
    return [lmap item $injections {
        lassign $item name net centers zero
        list $name $net $centers [expr {[string match $pattern $name] ? $charge : 0.0}]
    }]
}

# Phase (cycles) of time t after the last rising crossing before it
proc pn::impulse_phase {edges t period} {
    set last {}
    foreach edge $edges { if {$edge <= $t} { set last $edge } else break }
    if {$last eq {}} { error "no rising crossing of the reference before $t" }
    return [expr {($t - $last) / $period}]
}

# Relaxation time of a step's offset: a log-linear fit of the cycle means of
# the stepped nets against the reference, from the window's start to its end.
# An offset that does not shrink within the window reads as 0 (no relaxation
# to weigh); one that changes sign is an error.
proc pn::step_decay {reference table nets from to} {
    set time_r [measure::column $reference time]
    set time [measure::column $table time]
    set edges_r [measure::crossings $time_r [measure::column $reference vd] $from $to]
    set edges [measure::crossings $time [measure::column $table vd] [expr {$from - 1e-10}] [expr {$to + 1e-10}]]
    set points {}
    foreach a [lrange $edges_r 0 end-1] b [lrange $edges_r 1 end] {
        set index [nearest $edges $a]
        if {$index + 1 >= [llength $edges]} break
        set xa [lindex $edges $index]
        set xb [lindex $edges [expr {$index + 1}]]
        set offset 0.0
        foreach net $nets {
            set offset [expr {$offset + [measure::span_mean $time [measure::column $table v($net)] $xa $xb]
                - [measure::span_mean $time_r [measure::column $reference v($net)] $a $b]}]
        }
        lappend points [list $a $offset]
    }
    if {[llength $points] < 3} { error "fewer than three cycles to read a relaxation between $from and $to" }
    set sign [expr {[lindex $points 0 1] > 0 ? 1 : -1}]
    set logs {}
    foreach point $points {
        lassign $point t offset
        if {$sign * $offset <= 0} { error "a step's offset changed sign at $t" }
        lappend logs [list $t [expr {log($sign * $offset)}]]
    }
    lassign [line_fit $logs] slope
    if {$slope >= 0} { return 0.0 }
    return [expr {-1.0 / $slope}]
}

# Index of the value in a sorted list nearest to x
proc pn::nearest {values x} {
    set low 0
    set high [expr {[llength $values] - 1}]
    if {$high < 0} { error "no crossing to match" }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $values $middle] <= $x} { set low $middle } else { set high $middle }
    }
    return [expr {abs([lindex $values $high] - $x) < abs([lindex $values $low] - $x) ? $high : $low}]
}

# Settled phase after each impulse, in seconds of crossing shift, for each of
# the impulse runs against the reference. An impulse leaves a phase step and
# two decaying offsets that keep moving the phase: the amplitude (a few
# cycles) and the charge of the NMOS gates, which relaxes through RG in about
# ten nanoseconds (short against 1 MHz, so it belongs to the phase step). For
# every reference cycle read at least skip cycles after impulse k, the crossing
# shift s is fitted as
#   s = Y_k - a dA - b e_rg
# with dA the cycle's amplitude change and e_rg the mean change of the rg nets;
# Y_k (each run, each impulse), a and b are fitted over all runs together. Y_k
# is the shift once both offsets have relaxed. VCTRL keeps the charge that an
# impulse leaves on the loop filter for about 100 ns: its mean is fitted per
# run as e_v = E_k + j dA (the second term its swing with the amplitude), and
# c_v E_k is added, c_v weighing that charge's relaxation at the offset.
proc pn::isf_fit {reference tables impulses period skip rg_nets c_v} {
    set readings {}
    set r 0
    foreach table $tables {
        foreach reading [isf_readings $reference $table $impulses $period $skip $rg_nets] {
            lappend readings [list $r {*}$reading]
        }
        incr r
    }
    return [isf_solve $readings [llength $tables] [llength $impulses] $c_v]
}

# Readings of one run: {k shift dA e_rg e_v} for every reference cycle that
# starts at least skip cycles after impulse k and ends before the next one.
proc pn::isf_readings {reference table impulses period skip rg_nets} {
    set time_r [measure::column $reference time]
    set vd_r [measure::column $reference vd]
    set edges_r [measure::crossings $time_r $vd_r]
    set rg_r [lmap net $rg_nets {measure::column $reference v($net)}]
    set v_r [measure::column $reference v(vctrl)]
    set time [measure::column $table time]
    set vd [measure::column $table vd]
    set edges [measure::crossings $time $vd]
    set rg [lmap net $rg_nets {measure::column $table v($net)}]
    set v [measure::column $table v(vctrl)]
    set t_last [expr {min([lindex $time end], [lindex $time_r end]) - 0.5 * $period}]
    set readings {}
    for {set i 1} {$i < [llength $edges_r]} {incr i} {
        set a [lindex $edges_r [expr {$i - 1}]]
        set b [lindex $edges_r $i]
        if {$b > $t_last} break
        set k -1
        foreach impulse $impulses { if {$impulse < $b} { incr k } }
        if {$k < 0 || $a - [lindex $impulses $k] < $skip * $period} continue
        set index [nearest $edges $a]
        if {abs([lindex $edges $index] - $a) > 0.25 * $period || $index + 1 >= [llength $edges]} {
            error "no crossing of the impulse run near $a"
        }
        set xa [lindex $edges $index]
        set xb [lindex $edges [expr {$index + 1}]]
        set dA [expr {[measure::span_amplitude $time $vd $xa $xb] - [measure::span_amplitude $time_r $vd_r $a $b]}]
        set e_rg 0.0
        foreach run_net $rg ref_net $rg_r {
            set e_rg [expr {$e_rg + ([measure::span_mean $time $run_net $xa $xb]
                - [measure::span_mean $time_r $ref_net $a $b]) / [llength $rg_nets]}]
        }
        set e_v [expr {[measure::span_mean $time $v $xa $xb] - [measure::span_mean $time_r $v_r $a $b]}]
        lappend readings [list $k [expr {$xb - $b}] $dA $e_rg $e_v]
    }
    return $readings
}

# Least-squares solution of the readings {run k shift dA e_rg e_v}: settled
# shifts (one list a run), a (s/V), b (s/V), the loop filter's share of each
# settled shift, rms residual (s), reading count. Fewer than two readings after
# any impulse is an error.
proc pn::isf_solve {readings runs count c_v} {
    set unknowns [expr {$runs * $count + 2}]
    set rows {}
    set values {}
    set seen [dict create]
    foreach reading $readings {
        lassign $reading r k shift dA e_rg e_v
        # fs, mV and uV keep the normal equations well scaled
        set row [lrepeat $unknowns 0.0]
        lset row [expr {$r * $count + $k}] 1.0
        lset row end-1 [expr {-$dA * 1e3}]
        lset row end [expr {-$e_rg * 1e6}]
        lappend rows $row
        lappend values [expr {$shift * 1e15}]
        dict incr seen "$r $k"
    }
    for {set r 0} {$r < $runs} {incr r} {
        for {set k 0} {$k < $count} {incr k} {
            if {![dict exists $seen "$r $k"] || [dict get $seen "$r $k"] < 2} {
                error "run [expr {$r + 1}] has fewer than two readings after impulse [expr {$k + 1}]"
            }
        }
    }
    set solution [measure::least_squares $rows $values]
    set sum 0.0
    foreach row $rows value $values {
        set model 0.0
        foreach c $row x $solution { set model [expr {$model + $c * $x}] }
        set sum [expr {$sum + ($value - $model) ** 2}]
    }
    # VCTRL's charge after each impulse, run by run
    set settled {}
    set filter {}
    for {set r 0} {$r < $runs} {incr r} {
        set v_rows {}
        set v_values {}
        foreach reading $readings {
            lassign $reading run k shift dA e_rg e_v
            if {$run != $r} continue
            set row [lrepeat [expr {$count + 1}] 0.0]
            lset row $k 1.0
            lset row end [expr {$dA * 1e3}]
            lappend v_rows $row
            lappend v_values [expr {$e_v * 1e6}]
        }
        set charges [lrange [measure::least_squares $v_rows $v_values] 0 end-1]
        set shares [lmap e $charges {expr {$c_v * $e * 1e-6}}]
        lappend filter $shares
        lappend settled [lmap y [lrange $solution [expr {$r * $count}] [expr {($r + 1) * $count - 1}]] share $shares {
            expr {$y * 1e-15 + $share}
        }]
    }
    return [dict create settled $settled filter $filter amplitude [expr {[lindex $solution end-1] * 1e-12}] \
        rg [expr {[lindex $solution end] * 1e-9}] residual [expr {sqrt($sum / [llength $rows]) * 1e-15}] \
        count [llength $rows]]
}

# The loop filter's nodes behind a resistor from VCTRL, as bench nets (xlf.N)
proc pn::filter_holds {fixtures_path} {
    set subckts [netlist::read_subckts $fixtures_path]
    if {![dict exists $subckts loop_filter]} { error "no loop_filter in $fixtures_path" }
    set filter [dict get $subckts loop_filter]
    set ports [lmap port [dict get $filter ports] {string toupper $port}]
    set vctrl [string toupper [lindex [dict get $filter ports] 0]]
    set holds {}
    foreach element [dict get $filter elements] {
        if {![string match -nocase R* [dict get $element name]]} continue
        lassign [lmap node [dict get $element nodes] {string toupper $node}] a b
        foreach {near far} [list $a $b $b $a] {
            if {$near eq $vctrl && $far ni $ports && $far ne "0" && "xlf.[string tolower $far]" ni $holds} {
                lappend holds xlf.[string tolower $far]
            }
        }
    }
    return $holds
}

# Far ends of the resistors at the given core nodes, rails, tank and the
# nodes themselves left out
proc pn::bias_holds {core nodes} {
    set nodes [lmap node $nodes {string toupper $node}]
    set holds {}
    foreach element [dict get $core elements] {
        set leaf [lindex [split [dict get $element name] .] end]
        set model [dict get $element model]
        if {![regexp -nocase {^(rppd|rsil|rhigh)$} $model] && ![string match -nocase R* $leaf]} continue
        lassign [dict get $element nodes] a b
        foreach {near far} [list $a $b $b $a] {
            set near [string toupper $near]
            set far [string toupper $far]
            if {$near in $nodes && $far ni $nodes && $far ni {VDD VSS TANKP TANKN} && $far ni $holds} {
                lappend holds $far
            }
        }
    }
    return $holds
}

proc pn::read_run {folder} {
    return [measure::read_table [file join $folder out.txt]]
}

# Delay of each rising crossing against the reference, in a window
proc pn::crossing_shifts {reference table from to} {
    set time_r [measure::column $reference time]
    set vd_r [measure::column $reference vd]
    set time [measure::column $table time]
    set vd [measure::column $table vd]
    set edges_r [measure::crossings $time_r $vd_r $from $to]
    set edges [measure::crossings $time $vd [expr {$from - 1e-10}] [expr {$to + 1e-10}]]
    set result {}
    foreach edge_r $edges_r {
        set best {}
        foreach edge $edges {
            if {$best eq {} || abs($edge - $edge_r) < abs($best)} { set best [expr {$edge - $edge_r}] }
        }
        lappend result [list $edge_r $best]
    }
    if {[llength $result] < 2} { error "too few crossings between $from and $to" }
    return $result
}

# Least-squares slope and mean of {x y} pairs
proc pn::line_fit {pairs} {
    set n [llength $pairs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    return [list $slope [expr {$sy / $n}]]
}

# ==============================================================================
# Noise decks
# ==============================================================================

# One MOS device alone, its terminals held at the sampled voltages; the drain
# current noise is read through a zero-volt source and a unit CCVS.
proc pn::device_deck {context device samples folder} {
    set element [dict get $device element]
    set parameters [join [lmap {key value} [dict get $element params] {format "%s=%s" $key $value}]]
    set lines [list "* pn drain noise of [dict get $element name]" \
        ".include \"[dict get $context header]\"" \
        ".include \"[dict get $context netlist]\"" \
        ".option sparse" \
        "VD   dd  0 dc 0" \
        "VG   g   0 dc 0 ac 1" \
        "VS   s   0 dc 0" \
        "VB   b   0 dc 0" \
        "VSEN dd  d  0" \
        "XDUT d g s b [dict get $element model] $parameters" \
        "HOUT out 0 VSEN 1" \
        ".control" \
        "set num_threads=1"]
    set k 0
    foreach sample $samples {
        lassign $sample vd vg vs vb
        lappend lines "alter VD dc = $vd" "alter VG dc = $vg" "alter VS dc = $vs" "alter VB dc = $vb"
        lappend lines [noise_command out VG $context]
        incr k
    }
    lappend lines {*}[noise_echo $k 1] "quit" ".endc" ".end"
    write_file [file join $folder run.sp] [join $lines \n]\n
    return [list $folder run.sp]
}

proc pn::noise_command {output input context} {
    return [format "noise v(%s) %s lin 2 %.6e %.6e" $output $input [setting offset] [dict get $context f0]]
}

# Echo lines 'noise_row INDEX low high' for count analyses of each of outputs
# per row (plots noise1, noise3, ... in order).
proc pn::noise_echo {count outputs} {
    set lines {}
    set plot 1
    for {set k 0} {$k < $count} {incr k} {
        set fields {}
        for {set o 0} {$o < $outputs} {incr o} {
            lappend lines "let lo$k$o = noise$plot.onoise_spectrum\[0\]" "let hi$k$o = noise$plot.onoise_spectrum\[1\]"
            lappend fields "\$&lo$k$o \$&hi$k$o"
            incr plot 2
        }
        lappend lines "echo \"noise_row $k [join $fields]\""
    }
    return $lines
}

# Reads noise rows: list per row of {S_low S_high ...} in A^2/Hz or V^2/Hz
proc pn::noise_rows {folder count} {
    return [parse_noise_log [file join $folder run.log] $count]
}

proc pn::parse_noise_log {path count} {
    set text [read_text $path]
    set rows [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "noise_row"} continue
        set values {}
        foreach field [lrange $words 2 end] {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                error "$path: bad noise value '$field'"
            }
            lappend values [expr {$field * $field}]
        }
        dict set rows [lindex $words 1] $values
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        if {![dict exists $rows $k]} { error "$path: noise row $k missing" }
        lappend result [dict get $rows $k]
    }
    return $result
}

# The buffer alone, tank pins held at the sampled voltages; noise current into
# each pin at the offset and at f0.
proc pn::buffer_deck {context samples means folder} {
    set lines [list "* pn buffer noise into the tank" \
        ".include \"[dict get $context header]\"" \
        ".include \"[dict get $context netlist]\"" \
        ".option sparse" \
        "VDD  vdd 0 \{vdd\} ac 1" \
        "VTP  tp  0 dc 0" \
        "VTN  tn  0 dc 0" \
        "VSP  tp  tankp 0" \
        "VSN  tn  tankn 0" \
        [format "VNB  nbias 0 dc %.6f" [dict get $means nbias]] \
        [format "VEN  bias_en 0 dc %.6f" [dict get $means bias_en]] \
        [format "VENB bias_en_b 0 dc %.6f" [dict get $means bias_en_b]] \
        "xbuf vdd 0 tankp tankn outp outn nbias bias_en bias_en_b vco_buf" \
        "HP   outp_i 0 VSP 1" \
        "HN   outn_i 0 VSN 1" \
        ".control" \
        "set num_threads=1"]
    set k 0
    foreach sample $samples {
        lassign $sample vp vn
        lappend lines "alter VTP dc = $vp" "alter VTN dc = $vn"
        lappend lines [noise_command outp_i VDD $context] [noise_command outn_i VDD $context]
        incr k
    }
    lappend lines {*}[noise_echo $k 2] "quit" ".endc" ".end"
    write_file [file join $folder run.sp] [join $lines \n]\n
    return [list $folder run.sp]
}

# The tank inductor fixture alone between two held nodes, and a lone rppd
# biased at 0.1 V whose noise must be the thermal 4kT/R (the kit's r3_cmc
# model also carries flicker parameters).
proc pn::tank_deck {context folder} {
    set lines [list "* pn tank loss noise and rppd check" \
        ".include \"[dict get $context header]\"" \
        ".include \"[dict get $context fixtures]\"" \
        ".option sparse" \
        "VTP  tp 0 dc 0.6 ac 1" \
        "VTN  tankn 0 dc 0.6" \
        "VSP  tp tankp 0" \
        "xtank tankp tankn tank_l" \
        "HP   out 0 VSP 1" \
        "VR   rp 0 dc 0.1" \
        "VSR  rp rs 0" \
        "XR   rs 0 0 rppd w=0.5u l=100u b=0" \
        "HR   outr 0 VSR 1" \
        ".control" \
        "set num_threads=1" \
        [noise_command out VTP $context] \
        [noise_command outr VTP $context] \
        "op" \
        "let resistance = 0.1 / abs(i(VSR))" \
        "echo \"rppd_ohm \$&resistance\"" \
        {*}[noise_echo 1 2] "quit" ".endc" ".end"]
    write_file [file join $folder run.sp] [join $lines \n]\n
    return [list $folder run.sp]
}

# Ratio of the rppd noise at the offset to 4kT/R
proc pn::rppd_ratio {folder temperature} {
    set text [read_text [file join $folder run.log]]
    if {![regexp -line {^rppd_ohm\s+(\S+)} $text -> resistance] || ![string is double -strict $resistance]} {
        error "$folder: no rppd resistance"
    }
    set density [lindex [noise_rows $folder 1] 0 2]
    set thermal [expr {4 * $measure::boltzmann * ($temperature + 273.15) / $resistance}]
    return [expr {$density / $thermal}]
}

# Slow nodes: the core, buffer and divider at their mean bias with the tank
# pins held, PRE low through the wake logic (EN and AMP_OK high), whose levels
# are printed after the noise rows. Output: the mean voltage of each slow-node
# group. With
# noisy_filter the loop filter is a noisy copy of the fixture and the output
# is VCTRL alone.
proc pn::slow_deck {context means groups folder noisy_filter} {
    set lines [list "* pn slow-node noise" \
        ".include \"[dict get $context header]\"" \
        ".include \"[dict get $context netlist]\"" \
        ".include \"[dict get $context fixtures]\"" \
        ".include \"[file join $::pn_root [setting wrapper]]\"" \
        ".option sparse"]
    if {$noisy_filter} {
        lappend lines [dict get $context noisy_filter]
        set filter loop_filter_noisy
    } else {
        set filter loop_filter
    }
    lappend lines \
        "VDD      vdd      0  \{vdd\} ac 1" \
        "VBENCH   vbench   0  \{vdd\}" \
        "xiref    iref     vbench  iref_src" \
        "VCTL     vsrc     0  [dict get $context vctrl]" \
        "xlf      vctrl    vsrc    $filter" \
        "VEN      en_in    0  \{vdd\}" \
        "xen      en_in    en  vbench 0 en_drv" \
        "VAMP     amp_in   0  \{vdd\}" \
        "xamp     amp_ok   amp_in  vbench 0 sg13g2_buf_2" \
        "xctl     vdd 0 en amp_ok bias_ok ready pre pre_b bias_en bias_en_b det_en det_en_b wake_ctrl" \
        "xcore    vdd 0 tankp tankn vctrl iref nbias bias_en bias_en_b pre pre_b bias_ok amp_ok vco_osc" \
        "xbuf     vdd 0 tankp tankn outp outn nbias bias_en bias_en_b vco_buf" \
        "xdiv     outp outn vbench 0 div_load" \
        [format "VTP      tankp    0  dc %.6f" [dict get $means tankp]] \
        [format "VTN      tankn    0  dc %.6f" [dict get $means tankn]]
    set outputs {}
    set index 0
    foreach {group nets} $groups {
        set sum [join [lmap net $nets {format "v(%s)" $net}] +]
        lappend lines "BOUT$index out$index 0 v = ($sum) / [llength $nets]"
        lappend outputs out$index
        incr index
    }
    lappend lines ".control" "set num_threads=1"
    foreach output $outputs {
        lappend lines [noise_command $output VDD $context]
    }
    # the wake logic's outputs at this operating point, after the noise rows
    set levels [join [lmap net [dict keys [setting running_state]] {format "%s=\$&v(%s)" $net $net}]]
    set lines [concat $lines [noise_echo [llength $outputs] 1] \
        [list "op" "echo \"logic_levels $levels\"" "quit" ".endc" ".end"]]
    write_file [file join $folder run.sp] [join $lines \n]\n
    return [list $folder run.sp]
}

# ==============================================================================
# Wake logic state
# ==============================================================================

# Levels of the wake logic's outputs printed by a slow deck (logic_levels line)
proc pn::logic_levels {path} {
    set text [read_text $path]
    if {![regexp -line {^logic_levels (.*)$} $text -> fields]} { error "$path: no logic_levels line" }
    set levels [dict create]
    foreach field [regexp -all -inline {\S+} $fields] {
        lassign [split $field =] net value
        if {![string is double -strict $value]} { error "$path: bad level '$field'" }
        dict set levels $net $value
    }
    return $levels
}

proc pn::logic_text {levels} {
    return [join [lmap {net value} $levels {format "%s %.4f V" [string toupper $net] $value}] ", "]
}

# The running state set by the logic with EN and AMP_OK high: PRE low, PRE_B
# high, BIAS_EN high, BIAS_EN_B low, which needs BIAS_OK high.
proc pn::check_running {levels vdd where} {
    dict for {net level} [setting running_state] {
        if {![dict exists $levels $net]} { error "no level of [string toupper $net] in $where" }
        if {([dict get $levels $net] > $vdd / 2) != $level} {
            error "the wake logic is not in the running state in $where: [logic_text $levels]"
        }
    }
}

# A noisy copy of the loop filter fixture: same elements, noisy=0 dropped.
proc pn::noisy_filter {fixtures_path} {
    set subckts [netlist::read_subckts $fixtures_path]
    if {![dict exists $subckts loop_filter]} { error "no loop_filter in $fixtures_path" }
    set filter [dict get $subckts loop_filter]
    set lines [list ".subckt loop_filter_noisy [dict get $filter ports]"]
    foreach element [dict get $filter elements] {
        set line [dict get $element line]
        regsub -nocase {\s*noisy\s*=\s*0} $line {} line
        lappend lines $line
    }
    lappend lines ".ends loop_filter_noisy"
    return [join $lines \n]
}

# Tank inductance from the fixture, for C = 1 / (w^2 L)
proc pn::tank_inductance {fixtures_path} {
    set subckts [netlist::read_subckts $fixtures_path]
    if {![dict exists $subckts tank_l]} { error "no tank_l in $fixtures_path" }
    set total 0.0
    foreach element [dict get [dict get $subckts tank_l] elements] {
        if {[string toupper [string index [dict get $element name] 0]] eq "L"} {
            set total [expr {$total + [netlist::parse_value [dict get $element model]]}]
        }
    }
    if {$total <= 0} { error "no inductor in tank_l" }
    return $total
}

# ==============================================================================
# CPU time of this process and its finished children
# ==============================================================================

proc pn::cpu_seconds {} {
    if {[catch {open /proc/self/stat} handle]} { return -1 }
    set text [read $handle]
    close $handle
    # utime, stime, cutime and cstime follow the command name, in ticks
    set fields [regexp -all -inline {\S+} [string range $text [expr {[string last ")" $text] + 2}] end]]
    set ticks 0
    foreach index {11 12 13 14} { incr ticks [lindex $fields $index] }
    return [expr {$ticks / 100.0}]
}

# ==============================================================================
# Main
# ==============================================================================

proc pn::main {} {
    global env
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists env($key)]} { error "$key is not set" }
    }
    variable root
    set dir [file join $env(SIGNOFF_DIR) pn]
    file delete -force $dir
    file mkdir $dir
    set fixtures [setting fixtures]
    if {[file pathtype $fixtures] ne "absolute"} { set fixtures [file join $root $fixtures] }

    note "phase noise at 1 MHz: an ESTIMATE from measured ISF and .noise of each device, not a periodic noise analysis"

    # ---- roles from the netlist ----
    set subckts [netlist::read_included $env(SIGNOFF_NETLIST)]
    foreach cell {vco_core vco_bias vco_buf wake_ctrl} {
        if {![dict exists $subckts $cell] || [llength [dict get $subckts $cell elements]] == 0} {
            error "$cell is missing or empty in $env(SIGNOFF_NETLIST)"
        }
    }
    set wrapper [netlist::read_subckts [file join $root [setting wrapper]]]
    set core [flatten [dict merge $subckts $wrapper] vco_osc]
    set roles [roles $core]
    if {[dict get $roles tail] eq {}} { error "no tail node found under the NMOS pair" }
    set tail_net [core_net $core [dict get $roles tail]]

    set context [dict create dir $dir header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) \
        fixtures $fixtures vdd $env(SIGNOFF_VDD) noisy_filter [noisy_filter $fixtures]]

    # injection sources and their nets
    set injection_nets [list IINJP tankp IINJN tankn IINJT $tail_net]
    set slow_groups {}
    foreach group {rb rg tail} {
        set nets [lmap node [dict get $roles slow $group] {core_net $core $node}]
        if {[llength $nets] == 0} continue
        dict set slow_groups $group $nets
        set i 0
        foreach net $nets {
            lappend injection_nets ISTEP_[string toupper $group]$i $net
            incr i
        }
    }
    dict set slow_groups vctrl vctrl
    lappend injection_nets ISTEP_VCTRL0 vctrl
    dict set context injection_nets $injection_nets

    # nets sampled for device noise
    set sampled {tankp tankn nbias bias_en bias_en_b vctrl}
    foreach device [dict get $roles devices] {
        foreach node [dict get $device element nodes] {
            set net [core_net $core $node]
            if {$net ni $sampled} { lappend sampled $net }
        }
    }
    dict for {group nets} $slow_groups {
        foreach net $nets { if {$net ni $sampled} { lappend sampled $net } }
    }
    if {$tail_net ni $sampled} { lappend sampled $tail_net }
    dict set context sampled_nets $sampled

    # ---- 1. operating point in the running state: the running levels ----
    # every slow net is preset, VCTRL as well: its loop filter's inner node is
    # held, and both follow VCTRL's source from tuning point to tuning point
    set inside [dict remove $slow_groups vctrl]
    dict set context preset_groups $slow_groups
    set holds [lmap node [bias_holds $core [concat {*}[dict values [dict get $roles slow]]]] {core_net $core $node}]
    set filter_holds [filter_holds $fixtures]
    dict set context holds [concat $holds $filter_holds]
    dict set context follows [concat vctrl $filter_holds]
    dict set context inductance [tank_inductance $fixtures]
    dict set context vctrl_op [lindex [setting vctrl_start] 0]
    run_all [list [op_deck $context [file join $dir op]]]
    set levels [op_levels [file join $dir op run.log] [concat [preset_nets $context] [dict keys [setting running_state]]]]
    set logic [dict filter $levels key {*}[dict keys [setting running_state]]]
    check_running $logic $env(SIGNOFF_VDD) "the operating point"
    dict set context targets [dict filter $levels key {*}[preset_nets $context]]
    note "operating point: [logic_text $logic]; running levels [join [lmap net [preset_nets $context] {format "%s %.4f V" $net [dict get $levels $net]}] {, }]"

    # ---- 2. tune to the target ----
    set tuned [tune $context]
    dict set context vctrl [dict get $tuned v]
    dict set context presets [presets $context [dict get $tuned jumps] [dict get $tuned v]]
    dict set context kick [kick_charge $context [dict get $tuned amplitude]]
    note [format "tuned: %.5f GHz at VCTRL %.4f V; presets %s" [expr {[dict get $tuned f] / 1e9}] [dict get $tuned v] \
        [join [lmap {net level} [dict get $context presets] {format "%s %.4f" $net $level}] {, }]]

    # ---- 3. reference, impulse and step runs, alike up to their first pulse ----
    # impulse k at phase k / phases, spacing cycles after the one before, placed
    # from the tuned point's crossings; each impulse's phase in the reference is
    # read back, and the device noise is sampled at the same instants.
    set phases [setting phases]
    set spacing [setting spacing]
    set period [expr {1.0 / [dict get $tuned f]}]
    set t_first [dict get $tuned first]
    set impulses {}
    for {set k 0} {$k < $phases} {incr k} {
        lappend impulses [expr {$t_first + ($k * $spacing + double($k) / $phases) * $period}]
    }
    set t_isf [expr {[lindex $impulses end] + ($spacing + 1) * $period}]
    set t_step [expr {$t_first + ([setting step_to] + 1) * $period}]
    set charge [expr {[setting charge_share] * [kick_charge $context [dict get $tuned amplitude]]}]
    set rg_nets [dict get $inside rg]
    set trains [dict create IINJP $impulses IINJN $impulses IINJT $impulses]
    set all {}
    foreach {name net} [dict get $context injection_nets] {
        lappend all [list $name $net [expr {[dict exists $trains $name] ? [dict get $trains $name] : $t_first}] 0.0]
    }
    set saved [saved_nets $context]
    foreach net [concat [dict keys [setting running_state]] $rg_nets] { if {$net ni $saved} { lappend saved $net } }
    set runs [list [full_run $context reference $all $saved $t_isf]]
    foreach {source label} {IINJP tankp IINJN tankn IINJT tail} {
        lappend runs [full_run $context isf_$label [charged $all $source $charge] [concat $rg_nets vctrl] $t_isf]
    }
    dict for {group nets} $slow_groups {
        set step_charge [dict get [setting step_charge] $group]
        lappend runs [full_run $context step_$group [charged $all ISTEP_[string toupper $group]* $step_charge] $nets $t_step]
    }
    run_all $runs

    set reference [read_run [file join $dir reference]]
    set time [measure::column $reference time]
    set vd [measure::column $reference vd]
    set t_end [lindex $time end]
    set edges [measure::crossings $time $vd [setting t_read] $t_end]
    if {[llength $edges] < 10} { error "the reference has fewer than ten rising crossings after [setting t_read] s" }
    set f0 [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
    set period [expr {1.0 / $f0}]
    set amplitude [measure::amplitude $time $vd [lindex $edges 0] [lindex $edges end]]
    set capacitance [expr {1.0 / ((2 * acos(-1) * $f0) ** 2 * [dict get $context inductance])}]
    set qmax [expr {$capacitance * $amplitude}]
    dict set context f0 $f0
    set phase_read [lmap t $impulses {impulse_phase [measure::crossings $time $vd] $t $period}]
    note [format "reference: %.5f GHz, %.1f mV peak differential, C %.3f pF, q_max %.3f pC; impulses at phases %s" \
        [expr {$f0 / 1e9}] [expr {$amplitude * 1e3}] [expr {$capacitance * 1e12}] [expr {$qmax * 1e12}] \
        [join [lmap p $phase_read {format %.3f $p}]]]

    # means over whole cycles, for the held nodes
    set means [dict create]
    foreach net $sampled {
        if {$net eq "0"} continue
        dict set means $net [measure::span_mean $time [measure::column $reference v($net)] [lindex $edges 0] [lindex $edges end]]
    }

    # the wake logic's outputs, means over the same cycles: the running state
    set logic [dict create]
    foreach net [dict keys [setting running_state]] {
        dict set logic $net [measure::span_mean $time [measure::column $reference v($net)] [lindex $edges 0] [lindex $edges end]]
    }
    check_running $logic $env(SIGNOFF_VDD) "the reference run"
    note "wake logic in the reference run: [logic_text $logic]; the buffer deck holds BIAS_EN and BIAS_EN_B at these means"

    # slow-node gains K = df / dV from the charge steps
    set gains [dict create]
    set step_from [expr {$t_first + [setting step_from] * $period}]
    set step_to [expr {$t_first + [setting step_to] * $period}]
    set decays [dict create]
    dict for {group nets} $slow_groups {
        set table [read_run [file join $dir step_$group]]
        set shifts [crossing_shifts $reference $table $step_from $step_to]
        lassign [line_fit $shifts] slope
        set df [expr {-$f0 * $slope}]
        set dv 0.0
        foreach net $nets {
            set after [measure::span_mean [measure::column $table time] [measure::column $table v($net)] $step_from $step_to]
            set before [measure::span_mean $time [measure::column $reference v($net)] $step_from $step_to]
            set dv [expr {$dv + ($after - $before) / [llength $nets]}]
        }
        if {abs($dv) < 1e-4} { error "step of $group moved its nodes by only [expr {$dv * 1e3}] mV" }
        dict set gains $group [expr {$df / $dv}]
        dict set decays $group [step_decay $reference $table $nets $step_from $step_to]
        note [format "K %-6s %8.2f MHz/V (step %.2f mV, %s; relaxes with %.3g s)" $group [expr {$df / $dv / 1e6}] \
            [expr {$dv * 1e3}] [join $nets] [dict get $decays $group]]
    }

    # ISF: the phase that each impulse leaves once the oscillator has settled,
    # fitted over all three runs (isf_fit); the loop filter's share enters
    # through VCTRL's offset, weighed by its relaxation at the offset frequency.
    set tau_v [dict get $decays vctrl]
    set omega [expr {2 * acos(-1) * [setting offset]}]
    set c_v [expr {$tau_v <= 0 ? 0.0 : -[dict get $gains vctrl] / $f0 * $tau_v / (1 + ($omega * $tau_v) ** 2)}]
    set tables [lmap label {tankp tankn tail} {read_run [file join $dir isf_$label]}]
    set fit [isf_fit $reference $tables $impulses $period [setting skip] $rg_nets $c_v]
    set scale [expr {-2 * acos(-1) * $f0 / ($charge / $qmax)}]
    set isf [dict create]
    foreach node [list TANKP TANKN [string toupper [dict get $roles tail]]] settled [dict get $fit settled] {
        set gammas {}
        set before 0.0
        foreach y $settled {
            lappend gammas [expr {$scale * ($y - $before)}]
            set before $y
        }
        dict set isf $node $gammas
    }
    note [format "ISF fit: %d readings, residual %.2f fs; still to come %.1f fs per mV of amplitude and %.3f fs per uV of the rg nets, %.3f fs per uV of VCTRL (loop filter, %.3g s)" \
        [dict get $fit count] [expr {[dict get $fit residual] * 1e15}] [expr {[dict get $fit amplitude] * 1e12}] \
        [expr {[dict get $fit rg] * 1e9}] [expr {$c_v * 1e9}] $tau_v]
    set gamma_diff [lmap p [dict get $isf TANKP] n [dict get $isf TANKN] {expr {$p - $n}}]
    note "ISF into TANKP: [lmap g [dict get $isf TANKP] {format %.3f $g}]"
    note "ISF into TANKN: [lmap g [dict get $isf TANKN] {format %.3f $g}]"
    note "ISF into tail:  [lmap g [dict get $isf [string toupper [dict get $roles tail]]] {format %.3f $g}]"

    # ---- 4. device noise at the sampled phases ----
    set sample_times $impulses
    set runs {}
    set index 0
    foreach device [dict get $roles devices] {
        set samples {}
        foreach t $sample_times {
            set row {}
            foreach node [dict get $device element nodes] {
                set net [core_net $core $node]
                lappend row [expr {$net eq "0" ? 0.0 : [sample $reference v($net) $t]}]
            }
            lappend samples $row
        }
        set folder [file join $dir device_$index]
        file mkdir $folder
        lappend runs [device_deck $context $device $samples $folder]
        incr index
    }
    set tank_samples [lmap t $sample_times {list [sample $reference v(tankp) $t] [sample $reference v(tankn) $t]}]
    file mkdir [file join $dir buffer] [file join $dir tank] [file join $dir slow] [file join $dir filter]
    lappend runs [buffer_deck $context $tank_samples $means [file join $dir buffer]]
    lappend runs [tank_deck $context [file join $dir tank]]
    set inside [dict remove $slow_groups vctrl]
    lappend runs [slow_deck $context $means $inside [file join $dir slow] 0]
    lappend runs [slow_deck $context $means {vctrl vctrl} [file join $dir filter] 1]
    run_all $runs
    foreach folder {slow filter} {
        set logic [logic_levels [file join $dir $folder run.log]]
        check_running $logic $env(SIGNOFF_VDD) "the $folder deck's operating point"
        note "wake logic in the $folder deck's operating point: [logic_text $logic]"
    }

    # ---- 5. combine ----
    set offset [setting offset]
    set terms [dict create pairs 0.0 tail 0.0]
    set index 0
    foreach device [dict get $roles devices] {
        set rows [noise_rows [file join $dir device_$index] $phases]
        lassign [dict get $device element nodes] drain gate source
        set gammas {}
        for {set k 0} {$k < $phases} {incr k} {
            lappend gammas [expr {[node_gamma $isf $source $k] - [node_gamma $isf $drain $k]}]
        }
        set white [lmap row $rows {lindex $row 1}]
        set flicker [lmap row $rows {expr {max(0.0, [lindex $row 0] - [lindex $row 1])}}]
        set term [expr {[dict get $device count] * ([measure::white_term $gammas $white] + [measure::flicker_term $gammas $flicker])}]
        dict set terms [dict get $device group] [expr {[dict get $terms [dict get $device group]] + $term}]
        # units: instances of this bias times their m (the device deck keeps m)
        set params [dict get $device element params]
        set units [expr {[dict get $device count] * ([dict exists $params m] ? int([netlist::parse_value [dict get $params m]]) : 1)}]
        note [format "%-12s x%-3d %-5s %7.1f dBc/Hz" [dict get $device element name] $units [dict get $device group] \
            [measure::ssb_dbc $term $qmax $offset]]
        incr index
    }

    set rows [noise_rows [file join $dir buffer] $phases]
    set gp [dict get $isf TANKP]
    set gn [dict get $isf TANKN]
    set buffer_term [expr {
        [measure::white_term $gp [lmap row $rows {lindex $row 1}]]
      + [measure::white_term $gn [lmap row $rows {lindex $row 3}]]
      + [measure::flicker_term $gp [lmap row $rows {expr {max(0.0, [lindex $row 0] - [lindex $row 1])}}]]
      + [measure::flicker_term $gn [lmap row $rows {expr {max(0.0, [lindex $row 2] - [lindex $row 3])}}]]}]
    dict set terms buffer $buffer_term

    set tank_density [lindex [noise_rows [file join $dir tank] 1] 0 1]
    set rppd_ratio [rppd_ratio [file join $dir tank] $env(SIGNOFF_TEMP)]
    if {$rppd_ratio < 0.8 || $rppd_ratio > 1.25} {
        error [format "rppd noise is %.2f times 4kT/R: its .noise cannot be trusted" $rppd_ratio]
    }
    dict set terms tank [measure::white_term $gamma_diff [lrepeat $phases $tank_density]]

    set levels [dict create]
    foreach group {tank pairs tail buffer} {
        dict set levels $group [measure::ssb_dbc [dict get $terms $group] $qmax $offset]
    }
    set slow_rows [noise_rows [file join $dir slow] [dict size $inside]]
    set index 0
    dict for {group nets} $inside {
        set density [lindex $slow_rows $index 0]
        dict set levels ${group}_fm [measure::fm_dbc [dict get $gains $group] $density $offset]
        note [format "slow node %-5s S_v %.3e V^2/Hz at %.0f Hz" $group $density $offset]
        incr index
    }
    set filter_density [lindex [noise_rows [file join $dir filter] 1] 0 0]
    set lf_level [measure::fm_dbc [dict get $gains vctrl] $filter_density $offset]

    set total [measure::dbc_sum [dict values $levels]]
    set cpu [cpu_seconds]

    # ---- figures ----
    note "every pn figure below is an ESTIMATE (ISF x .noise), dBc/Hz at 1 MHz"
    puts [format "pn_1mhz_dbc = %.2f" $total]
    puts [format "f_ghz = %.5f" [expr {$f0 / 1e9}]]
    puts [format "pn_lf_dbc = %.2f" $lf_level]
    foreach {figure group} {pn_tank_dbc tank pn_pairs_dbc pairs pn_tail_dbc tail
            pn_rb_fm_dbc rb_fm pn_rg_fm_dbc rg_fm pn_tail_fm_dbc tail_fm pn_buffer_dbc buffer} {
        if {[dict exists $levels $group]} {
            puts [format "%s = %.2f" $figure [dict get $levels $group]]
        }
    }
    puts [format "vctrl_v = %.4f" [dict get $tuned v]]
    puts [format "amp_mv = %.1f" [expr {$amplitude * 1e3}]]
    puts [format "qmax_pc = %.4f" [expr {$qmax * 1e12}]]
    puts [format "isf_rms = %.4f" [measure::rms $gamma_diff]]
    puts [format "kvco_mhz_per_v = %.1f" [expr {[dict get $gains vctrl] / 1e6}]]
    puts [format "rppd_noise_ratio = %.3f" $rppd_ratio]
    puts [format "cpu_s = %.1f" $cpu]
}

# Value of a column at time t, linearly interpolated
proc pn::sample {table name t} {
    set time [measure::column $table time]
    set values [measure::column $table $name]
    set n [llength $time]
    set low 0
    set high [expr {$n - 1}]
    if {$t < [lindex $time 0] || $t > [lindex $time end]} { error "time $t outside the run" }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $time $low]
    set t1 [lindex $time $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pn::main} message]} {
        puts stderr "pn: $message"
        exit 1
    }
}
