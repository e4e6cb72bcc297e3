# ------------------------------------------------------------------------------
# pn.tcl: phase-noise estimate from measured ISF and device noise
# ------------------------------------------------------------------------------
# An estimate, not a periodic noise analysis: ngspice devices are silent in
# transient, so the impulse sensitivity function (ISF) is measured with charge
# impulses and combined with .noise of each device at its sampled bias.

set pn_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $pn_root scripts measure.tcl]
source [file join $pn_root scripts netlist.tcl]

namespace eval pn {
    variable root $::pn_root

    # ---- settings ----
    variable settings [dict create \
        target           2.44e9 \
        tolerance        2e6 \
        offset           1e6 \
        vctrl_low        0.1 \
        vctrl_high       1.1 \
        searches         6 \
        phases           16 \
        jobs             4 \
        t_precharge      30e-9 \
        t_settled        40e-9 \
        window           5e-9 \
        periods_after    24 \
        step             2e-12 \
        max_step         4e-12 \
        charge_share     0.01 \
        impulse_width    40e-12 \
        impulse_points   16 \
        settle_cycles    10 \
        measure_cycles   4 \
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
proc pn::pwl_source {name net centers charge} {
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
    return [format "%-12s 0 %-14s pwl(%s)" $name $net [join $pairs]]
}

# Bench circuit: core, buffer, tank inductor, divider load, loop filter and
# reference, the IP's wake logic driving PRE, PRE_B, BIAS_EN and BIAS_EN_B
# from EN and a bench AMP_OK. injections: list of {name net centers charge};
# every run has the same sources, so runs are alike up to their first pulse.
proc pn::bench_circuit {context vctrl injections} {
    set header [dict get $context header]
    set netlist [dict get $context netlist]
    set fixtures [dict get $context fixtures]
    set vdd [dict get $context vdd]
    set t_pre [setting t_precharge]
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
        "* ---- EN high from the start; AMP_OK, for the detector, rises at [expr {$t_pre * 1e9}] ns ----" \
        "VEN      en_in    0  \{vdd\}" \
        "xen      en_in    en  vbench 0 en_drv" \
        [format "VAMP     amp_in   0  pwl(0 0 %.6e 0 %.6e \{vdd\})" $t_pre [expr {$t_pre + 50e-12}]] \
        "xamp     amp_ok   amp_in  vbench 0 sg13g2_buf_2" \
        "" \
        "* ---- wake logic of the IP: PRE falls as AMP_OK rises, once BIAS_OK is high ----" \
        "xctl     vdd 0 en amp_ok bias_ok ready pre pre_b bias_en bias_en_b det_en det_en_b wake_ctrl" \
        "" \
        "* ---- core, buffer, tank inductor, divider ----" \
        "xcore    vdd 0 tankp tankn vctrl iref nbias bias_en bias_en_b pre pre_b bias_ok amp_ok vco_osc" \
        "xbuf     vdd 0 tankp tankn outp outn nbias bias_en bias_en_b vco_buf" \
        "xtank    tankp tankn tank_l" \
        "xdiv     outp outn vbench 0 div_load" \
        "" \
        "* ---- start-up kick, 10 fC ----" \
        "IKICK    tankn tankp pulse(0 50u 0.1n 20p 20p 0.18n 1)" \
        "" \
        "* ---- charge injections (zero outside their own run) ----"]
    foreach injection $injections {
        lappend lines [pwl_source {*}$injection]
    }
    lappend lines ".end"
    return [join $lines \n]\n
}

proc pn::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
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
    set handle [open $path]
    set text [read $handle]
    close $handle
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
# Tuning: one transient a point from power-up
# ==============================================================================

proc pn::blank_injections {context} {
    set center [expr {[setting t_settled] + 1e-9}]
    set result {}
    foreach {name net} [dict get $context injection_nets] {
        lappend result [list $name $net $center 0.0]
    }
    return $result
}

# Saved vectors: tank, every sampled node, every slow node
proc pn::saved_nets {context} {
    set nets {tankp tankn}
    foreach net [dict get $context sampled_nets] {
        if {$net ne "0" && $net ni $nets} { lappend nets $net }
    }
    return $nets
}

proc pn::tune_point {context vctrl label} {
    set folder [file join [dict get $context dir] tune_$label]
    file mkdir $folder
    set circuit [file join $folder circuit.sp]
    write_file $circuit [bench_circuit $context $vctrl [blank_injections $context]]
    write_file [file join $folder run.sp] [join [list \
        "* pn tuning point VCTRL = $vctrl V" \
        ".control" \
        "set num_threads=1" \
        "source $circuit" \
        "save v(tankp) v(tankn) v(pre) v(pre_b)" \
        [format "tran %.3e %.6e 0 %.3e" [setting step] [setting t_settled] [setting max_step]] \
        "let vd = v(tankp) - v(tankn)" \
        "let pre_d = v(pre_b) - v(pre)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata [file join $folder tune.txt] vd pre_d" \
        "quit" \
        ".endc" \
        ".end"] \n]\n
    return [list $folder run.sp]
}

proc pn::tune_result {folder} {
    set table [measure::read_table [file join $folder tune.txt]]
    set time [measure::column $table time]
    set vd [measure::column $table vd]
    set to [lindex $time end]
    set from [expr {$to - [setting window]}]
    # the wake logic releases PRE once, after AMP_OK rises and before the reading
    set released [measure::crossings $time [measure::column $table pre_d]]
    if {[llength $released] != 1 || [lindex $released 0] < [setting t_precharge] || [lindex $released 0] > $from} {
        error "$folder: PRE not released once through the wake logic between [setting t_precharge] and $from s (PRE_B over PRE at: $released)"
    }
    set f [measure::frequency $time $vd $from $to]
    set amplitude [measure::amplitude $time $vd $from $to]
    return [dict create f $f amplitude $amplitude folder $folder]
}

# Bracket the target with the ends of the control range, then false position
# (Illinois) limited by count. Returns the run closest to the target.
proc pn::tune {context} {
    set target [setting target]
    set low [setting vctrl_low]
    set high [setting vctrl_high]
    run_all [list [tune_point $context $low low] [tune_point $context $high high]]
    set a [dict merge [tune_result [file join [dict get $context dir] tune_low]] [dict create v $low]]
    set b [dict merge [tune_result [file join [dict get $context dir] tune_high]] [dict create v $high]]
    set points [list $a $b]
    note [format "tuning ends: %.4f GHz at %.2f V, %.4f GHz at %.2f V" \
        [expr {[dict get $a f] / 1e9}] $low [expr {[dict get $b f] / 1e9}] $high]

    set fa [expr {[dict get $a f] - $target}]
    set fb [expr {[dict get $b f] - $target}]
    set tuned 0
    if {$fa * $fb <= 0} {
        set side 0
        for {set i 0} {$i < [setting searches]} {incr i} {
            set va [dict get $a v]
            set vb [dict get $b v]
            set v [expr {$vb - $fb * ($vb - $va) / ($fb - $fa)}]
            run_all [list [tune_point $context $v search$i]]
            set c [dict merge [tune_result [file join [dict get $context dir] tune_search$i]] [dict create v $v]]
            lappend points $c
            set fc [expr {[dict get $c f] - $target}]
            note [format "search %d: %.5f GHz at %.4f V" $i [expr {[dict get $c f] / 1e9}] $v]
            if {abs($fc) <= [setting tolerance]} { set tuned 1; break }
            if {$fc * $fb < 0} {
                set a $b
                set fa $fb
                if {$side == -1} { set fb [expr {$fb / 2.0}] }
                set side -1
            } else {
                set fa [expr {$fa / 2.0}]
                if {$side == 1} { set fa [expr {$fa / 2.0}] }
                set side 1
            }
            set b $c
            set fb $fc
        }
    }
    set best [lindex [lsort -real -index 1 [lmap point $points {
        list $point [expr {abs([dict get $point f] - $target)}]
    }]] 0 0]
    if {abs([dict get $best f] - $target) > [setting tolerance]} {
        note [format "NOT TUNED: closest %.4f GHz at VCTRL %.3f V; the estimate is given there" \
            [expr {[dict get $best f] / 1e9}] [dict get $best v]]
    }
    set f_values [lmap point $points {dict get $point f}]
    dict set best f_min [tcl::mathfunc::min {*}$f_values]
    dict set best f_max [tcl::mathfunc::max {*}$f_values]
    return $best
}

# ==============================================================================
# Runs from power-up
# ==============================================================================

# The kit's RF MOS model keeps non-quasi-static state that ngspice's snapshot
# does not restore (a resumed run stops with a time step too small), so every
# run starts from power-up; runs are alike up to their first charge pulse.
proc pn::full_run {context label injections outputs t_end} {
    set folder [file join [dict get $context dir] $label]
    file mkdir $folder
    set circuit [file join $folder circuit.sp]
    write_file $circuit [bench_circuit $context [dict get $context vctrl] $injections]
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
    if {![file exists $path]} { error "$path is missing" }
    set handle [open $path]
    set text [read $handle]
    close $handle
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
    set handle [open [file join $folder run.log]]
    set text [read $handle]
    close $handle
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
    set handle [open $path]
    set text [read $handle]
    close $handle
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

    # ---- 1. tune to the target ----
    set tuned [tune $context]
    set f_tuned [dict get $tuned f]
    dict set context vctrl [dict get $tuned v]
    dict set context f0 $f_tuned
    note [format "tuned: %.5f GHz at VCTRL %.4f V" [expr {$f_tuned / 1e9}] [dict get $tuned v]]

    # ---- 2. reference run, long enough for every impulse ----
    set phases [setting phases]
    set spacing [expr {[setting settle_cycles] + [setting measure_cycles] + 1}]
    set t_s [setting t_settled]
    set t_reference [expr {$t_s + (3 + $phases * $spacing + $spacing) / $f_tuned}]
    set blank [blank_injections $context]
    set saved [saved_nets $context]
    foreach net [dict keys [setting running_state]] { if {$net ni $saved} { lappend saved $net } }
    run_all [list [full_run $context reference $blank $saved $t_reference]]
    set reference [read_run [file join $dir reference]]
    set time [measure::column $reference time]
    set vd [measure::column $reference vd]
    set t_end [lindex $time end]
    set f0 [measure::frequency $time $vd $t_s $t_end]
    set period [expr {1.0 / $f0}]
    set amplitude [measure::amplitude $time $vd $t_s $t_end]
    set t_first [lindex [measure::crossings $time $vd [expr {$t_s + 1.5 * $period}] $t_end] 0]
    set inductance [tank_inductance $fixtures]
    set capacitance [expr {1.0 / ((2 * acos(-1) * $f0) ** 2 * $inductance)}]
    set qmax [expr {$capacitance * $amplitude}]
    set charge [expr {[setting charge_share] * $qmax}]
    dict set context f0 $f0
    # impulse k of a run at phase k / phases, spacing cycles after the one before
    set impulses {}
    for {set k 0} {$k < $phases} {incr k} {
        lappend impulses [expr {$t_first + ($k * $spacing + double($k) / $phases) * $period}]
    }
    set t_isf [expr {[lindex $impulses end] + $spacing * $period}]
    if {$t_isf > $t_end} { error "reference run too short for the last impulse's window" }
    note [format "reference: %.5f GHz, %.1f mV peak differential, C %.3f pF, q_max %.3f pC" \
        [expr {$f0 / 1e9}] [expr {$amplitude * 1e3}] [expr {$capacitance * 1e12}] [expr {$qmax * 1e12}]]

    # means over whole cycles, for the held nodes
    set edges [measure::crossings $time $vd $t_s $t_end]
    set means [dict create]
    foreach net $sampled {
        if {$net eq "0"} continue
        dict set means $net [measure::window_mean $time [measure::column $reference v($net)] [lindex $edges 0] [lindex $edges end]]
    }

    # the wake logic's outputs, means over the same cycles: the running state
    set logic [dict create]
    foreach net [dict keys [setting running_state]] {
        dict set logic $net [measure::window_mean $time [measure::column $reference v($net)] [lindex $edges 0] [lindex $edges end]]
    }
    check_running $logic $env(SIGNOFF_VDD) "the reference run"
    note "wake logic in the reference run: [logic_text $logic]; the buffer deck holds BIAS_EN and BIAS_EN_B at these means"

    # ---- 3. charge impulses at every phase, one run a node, and slow-node steps ----
    set runs {}
    foreach {source net} {IINJP tankp IINJN tankn IINJT tail} {
        set injections {}
        foreach item $blank {
            lassign $item name item_net center zero
            if {$name eq $source} {
                lappend injections [list $name $item_net $impulses $charge]
            } else {
                lappend injections $item
            }
        }
        lappend runs [full_run $context isf_$net $injections {} $t_isf]
    }
    set t_step [expr {$t_s + [setting periods_after] * $period}]
    dict for {group nets} $slow_groups {
        set step_charge [dict get [setting step_charge] $group]
        set injections {}
        foreach item $blank {
            lassign $item name item_net center zero
            if {[string match ISTEP_[string toupper $group]* $name]} {
                lappend injections [list $name $item_net $t_first $step_charge]
            } else {
                lappend injections $item
            }
        }
        lappend runs [full_run $context step_$group $injections $nets $t_step]
    }
    run_all $runs

    # ISF from the settled phase shift that each impulse adds
    set isf [dict create]
    foreach {net node} [list tankp TANKP tankn TANKN tail [string toupper [dict get $roles tail]]] {
        set table [read_run [file join $dir isf_$net]]
        set gammas {}
        set before 0.0
        foreach impulse $impulses {
            set from [expr {$impulse + [setting settle_cycles] * $period}]
            set to [expr {$from + [setting measure_cycles] * $period + 0.5 * $period}]
            set shifts [crossing_shifts $reference $table $from $to]
            set delay [measure::mean [lmap pair $shifts {lindex $pair 1}]]
            set phase [measure::phase_shift [expr {$delay - $before}] $f0]
            lappend gammas [expr {$phase / ($charge / $qmax)}]
            set before $delay
        }
        dict set isf $node $gammas
    }
    set gamma_diff [lmap p [dict get $isf TANKP] n [dict get $isf TANKN] {expr {$p - $n}}]
    note "ISF into TANKP: [lmap g [dict get $isf TANKP] {format %.3f $g}]"
    note "ISF into TANKN: [lmap g [dict get $isf TANKN] {format %.3f $g}]"
    note "ISF into tail:  [lmap g [dict get $isf [string toupper [dict get $roles tail]]] {format %.3f $g}]"

    # slow-node gains K = df / dV from the charge steps
    set gains [dict create]
    set step_from [expr {$t_first + 4 * $period}]
    set step_to [expr {$t_step - 0.5 * $period}]
    dict for {group nets} $slow_groups {
        set table [read_run [file join $dir step_$group]]
        set shifts [crossing_shifts $reference $table $step_from $step_to]
        lassign [line_fit $shifts] slope
        set df [expr {-$f0 * $slope}]
        set dv 0.0
        foreach net $nets {
            set after [measure::window_mean [measure::column $table time] [measure::column $table v($net)] $step_from $step_to]
            set before [measure::window_mean $time [measure::column $reference v($net)] $step_from $step_to]
            set dv [expr {$dv + ($after - $before) / [llength $nets]}]
        }
        if {abs($dv) < 1e-4} { error "step of $group moved its nodes by only [expr {$dv * 1e3}] mV" }
        dict set gains $group [expr {$df / $dv}]
        note [format "K %-6s %8.2f MHz/V (step %.2f mV, %s)" $group [expr {$df / $dv / 1e6}] [expr {$dv * 1e3}] [join $nets]]
    }

    # ---- 4. device noise at the sampled phases ----
    set sample_times {}
    for {set k 0} {$k < $phases} {incr k} { lappend sample_times [expr {$t_first + $k * $period / $phases}] }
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
