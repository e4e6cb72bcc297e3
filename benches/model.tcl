# ------------------------------------------------------------------------------
# model.tcl: Verilog-A model fitted and judged against the transistors
# ------------------------------------------------------------------------------
# The transistor points run on the tune rig as the tune bench runs them
# (tune_run.inc: the wake logic releases PRE at 34 ns) and are read from 38 to
# 43 ns. The model is fitted on every point but the judged one, 0.6 V, and
# simulated there through OSDI.

set model_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $model_root scripts measure.tcl]
source [file join $model_root scripts fit.tcl]

namespace eval model_bench {
    variable root $::model_root

    # ---- settings ----
    variable settings [dict create \
        fitted      {0.1 0.2 0.3 0.4 0.5 0.7 0.8 0.9 1.0 1.1} \
        judged      0.6 \
        jobs        2 \
        step        4e-12 \
        stop        43e-9 \
        from        38e-9 \
        to          43e-9 \
        growth_to   34e-9 \
        enable_at   1e-9 \
        source      model/vco.va \
        fixtures    spice/fixtures.spice \
        wrapper     spice/vco_osc.spice \
        rig         benches/tune_rig.inc \
        run         benches/tune_run.inc \
        ngspice     ngspice \
        openvaf     openvaf]
}

proc model_bench::setting {key} {
    variable settings
    return [dict get $settings $key]
}

proc model_bench::path {relative} {
    variable root
    return [file join $root $relative]
}

proc model_bench::note {text} {
    puts "# $text"
    flush stdout
}

proc model_bench::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ==============================================================================
# Decks
# ==============================================================================

# Transistors at one control voltage: the tune rig as the tune bench runs it,
# its step and method from tune_run.inc; 'step' is the model deck's alone
proc model_bench::transistor_deck {context vctrl folder} {
    file mkdir $folder
    write_file [file join $folder run.sp] [join [list \
        "* model bench: transistors at VCTRL $vctrl V" \
        ".include \"[dict get $context header]\"" \
        ".include \"[dict get $context netlist]\"" \
        ".include \"[path [setting fixtures]]\"" \
        ".include \"[path [setting wrapper]]\"" \
        ".include \"[path [setting rig]]\"" \
        "" \
        ".control" \
        "set num_threads=1" \
        "save v(tankp) v(tankn) v(outp) v(outn) v(pre) v(pre_b) v(amp_ok) v(vbench)" \
        "alter VCTL dc = $vctrl" \
        [format "set tune_stop = %.6e" [setting stop]] \
        ".include \"[path [setting run]]\"" \
        "let vo = v(outp) - v(outn)" \
        "let vc = (v(outp) + v(outn)) / 2" \
        "let pre_d = v(pre_b) - v(pre)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata [file join $folder out.txt] vd vo vc pre_d" \
        "quit" \
        ".endc" \
        ".end"] \n]\n
    return $folder
}

# The model card from fitted parameters (a dict)
proc model_bench::model_card {parameters} {
    set lines [list ".model vco_fit vco_model"]
    dict for {name value} $parameters {
        lappend lines [format "+ %-10s = %.8g" $name $value]
    }
    return [join $lines \n]
}

# The model at one control voltage: BIAS_EN rises at 1 ns from a kit buffer,
# VCTRL through the loop filter, the divider's input stage as the load. The
# model starts at once (t_settle 0), as the tune rig's kicked transistors do:
# its wake delay is the wake bench's, not fitted here.
proc model_bench::model_deck {context parameters vctrl folder} {
    file mkdir $folder
    write_file [file join $folder run.sp] [join [list \
        "* model bench: Verilog-A model at VCTRL $vctrl V" \
        ".include \"[dict get $context header]\"" \
        ".include \"[path [setting fixtures]]\"" \
        "" \
        "VDD      vdd      0  \{vdd\}" \
        "VBENCH   vbench   0  \{vdd\}" \
        "VCTL     vsrc     0  $vctrl" \
        "xlf      vctrl    vsrc    loop_filter" \
        [format "VEN      en_in    0  pwl(0 0 %.4e 0 %.4e \{vdd\})" [setting enable_at] [expr {[setting enable_at] + 50e-12}]] \
        "xdrv     bias_en  en_in   vbench 0 sg13g2_buf_2" \
        "NVCO     vdd 0 vctrl bias_en outp outn amp_ok bias_ok vco_fit" \
        "xdiv     outp outn vbench 0 div_load" \
        [model_card $parameters] \
        "+ t_settle   = 0" \
        "" \
        ".control" \
        "pre_osdi [dict get $context osdi]" \
        "set num_threads=1" \
        "save v(outp) v(outn) v(amp_ok)" \
        [format "tran %.3e %.6e 0 %.3e" [setting step] [setting stop] [setting step]] \
        "let vo = v(outp) - v(outn)" \
        "let vc = (v(outp) + v(outn)) / 2" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata [file join $folder out.txt] vo vc" \
        "quit" \
        ".endc" \
        ".end"] \n]\n
    return $folder
}

# ==============================================================================
# Running ngspice
# ==============================================================================

# Runs the deck run.sp of each folder, at most 'jobs' at once, one thread
# each. Raises an error naming every failed run.
proc model_bench::run_all {folders} {
    variable pool
    set pool(pending) $folders
    set pool(running) 0
    set pool(failed) {}
    while {[llength $pool(pending)] > 0 || $pool(running) > 0} {
        while {$pool(running) < [setting jobs] && [llength $pool(pending)] > 0} {
            set pool(pending) [lassign $pool(pending) folder]
            set command [list sh -c "cd '$folder' && exec [setting ngspice] -b run.sp > run.log 2>&1"]
            set channel [open |$command r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list model_bench::finished $channel $folder]
            incr pool(running)
        }
        vwait model_bench::pool(running)
    }
    if {[llength $pool(failed)] > 0} {
        error "ngspice failed in: [join $pool(failed) {, }]"
    }
}

proc model_bench::finished {channel folder} {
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

# A log with a simulator error is a failed run, whatever the exit status
proc model_bench::log_clean {path} {
    if {![file exists $path]} { return 0 }
    set handle [open $path]
    set text [string tolower [read $handle]]
    close $handle
    foreach pattern {
        {simulation(s) aborted} {simulation interrupted due to error}
        {timestep too small} {error on line} {could not find a valid modelname}
        {unable to find definition} {transient op failed} {unknown model type}
        {no such file}
    } {
        if {[string first $pattern $text] >= 0} { return 0 }
    }
    # a model library that did not load
    if {[regexp {error[^\n]*osdi|osdi[^\n]*error} $text]} { return 0 }
    return 1
}

# ==============================================================================
# Measures
# ==============================================================================

# Frequency, buffered amplitude and common mode in the reading window, and the
# start-up time constant from the tank's envelope before PRE falls. The wake
# logic must release PRE once, after the growth and before the reading.
proc model_bench::transistor_result {folder} {
    set table [measure::read_table [file join $folder out.txt]]
    set time [measure::column $table time]
    set vd [measure::column $table vd]
    set vo [measure::column $table vo]
    set from [setting from]
    set to [setting to]
    set released [measure::crossings $time [measure::column $table pre_d]]
    if {[llength $released] != 1 || [lindex $released 0] < [setting growth_to] || [lindex $released 0] > $from} {
        error "$folder: PRE not released once through the wake logic between [setting growth_to] and $from s (PRE_B over PRE at: $released)"
    }
    set edges [measure::crossings $time $vd $from $to]
    if {[llength $edges] < 10} { error "$folder: only [llength $edges] rising crossings from $from to $to s" }
    set f [measure::frequency $time $vd $from $to]
    return [dict create \
        f   $f \
        amp [measure::amplitude $time $vo $from $to] \
        vcm [measure::window_mean $time [measure::column $table vc] [lindex $edges 0] [lindex $edges end]] \
        tau [fit::growth_tau $time $vd [setting growth_to]]]
}

proc model_bench::model_result {folder} {
    set table [measure::read_table [file join $folder out.txt]]
    set time [measure::column $table time]
    set vo [measure::column $table vo]
    set from [setting from]
    set to [setting to]
    set edges [measure::crossings $time $vo $from $to]
    if {[llength $edges] < 10} { error "$folder: only [llength $edges] rising crossings from $from to $to s" }
    return [dict create \
        f   [measure::frequency $time $vo $from $to] \
        amp [measure::amplitude $time $vo $from $to] \
        tau [fit::growth_tau [lmap t $time {expr {$t - [setting enable_at]}}] $vo [setting growth_to]]]
}

# ==============================================================================
# Fit
# ==============================================================================

# Model parameters from the transistor results at the fitted points (a dict
# of vctrl to result). Amplitude, common mode and start-up constant are the
# means over the points; the supply of the runs is the model's vdd_nom.
proc model_bench::fit_parameters {results vdd} {
    set voltages [lsort -real [dict keys $results]]
    set frequencies [lmap v $voltages {dict get $results $v f}]
    set parameters [fit::tuning_fit $voltages $frequencies [setting judged]]
    set count [llength $voltages]
    dict set parameters vdd_nom $vdd
    foreach {name key} {amp_ss amp vcm vcm tau_start tau} {
        set sum 0.0
        foreach v $voltages { set sum [expr {$sum + [dict get $results $v $key]}] }
        dict set parameters $name [expr {$sum / $count}]
    }
    return $parameters
}

# Root-mean-square distance of the fitted points from the fit, Hz
proc model_bench::fit_rms {parameters results} {
    set curve [dict filter $parameters key f_mid depth v_mid width]
    set sum 0.0
    dict for {v result} $results {
        set error [expr {[fit::evaluate $curve $v] - [dict get $result f]}]
        set sum [expr {$sum + $error * $error}]
    }
    return [expr {sqrt($sum / [dict size $results])}]
}

# ==============================================================================
# Context
# ==============================================================================

# Environment, run folder and the model compiled into it, so the run always
# judges the present source.
proc model_bench::context {name} {
    global env
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists env($key)]} { error "$key is not set" }
    }
    set dir [file join $env(SIGNOFF_DIR) $name]
    file delete -force $dir
    file mkdir $dir
    set osdi [file join $dir vco.osdi]
    if {[catch {exec [setting openvaf] [path [setting source]] -o $osdi 2>@1} message] || ![file exists $osdi]} {
        error "openvaf did not compile [setting source]: $message"
    }
    return [dict create dir $dir header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) \
        vdd $env(SIGNOFF_VDD) osdi $osdi]
}

proc model_bench::cpu_seconds {} {
    if {[catch {open /proc/self/stat} handle]} { return -1 }
    set text [read $handle]
    close $handle
    # utime, stime, cutime and cstime follow the command name, in ticks
    set fields [regexp -all -inline {\S+} [string range $text [expr {[string last ")" $text] + 2}] end]]
    set ticks 0
    foreach index {11 12 13 14} { incr ticks [lindex $fields $index] }
    return [expr {$ticks / 100.0}]
}

proc model_bench::label {vctrl} {
    return [format "%.3f" $vctrl]
}

# ==============================================================================
# Main
# ==============================================================================

proc model_bench::main {} {
    set context [context model]
    set dir [dict get $context dir]
    set judged [setting judged]
    set fitted [setting fitted]
    if {[lsearch -exact -real $fitted $judged] >= 0} { error "the judged point $judged V is among the fitted points" }

    # ---- transistors ----
    set folders {}
    foreach v [concat $fitted $judged] {
        lappend folders [transistor_deck $context $v [file join $dir transistor_[label $v]]]
    }
    run_all $folders
    set results [dict create]
    foreach v $fitted {
        dict set results $v [transistor_result [file join $dir transistor_[label $v]]]
        note [format "transistors %.2f V: %.5f GHz, %.1f mV, start-up %.3f ns" $v \
            [expr {[dict get $results $v f] / 1e9}] [expr {[dict get $results $v amp] * 1e3}] \
            [expr {[dict get $results $v tau] * 1e9}]]
    }
    set reference [transistor_result [file join $dir transistor_[label $judged]]]

    # ---- fit ----
    set parameters [fit_parameters $results [dict get $context vdd]]
    write_file [file join $dir vco_fit.inc] [model_card $parameters]\n
    note "fitted parameters in [file join $dir vco_fit.inc]"

    # ---- model ----
    set folder [model_deck $context $parameters $judged [file join $dir model_[label $judged]]]
    run_all [list $folder]
    set model [model_result $folder]

    # ---- figures ----
    set f_transistor [dict get $reference f]
    set f_model [dict get $model f]
    note "model figures are from the Verilog-A model; the others from the transistors of this corner"
    puts [format "f_err_pct = %.4f" [expr {abs($f_model - $f_transistor) / $f_transistor * 100}]]
    puts [format "f_transistor_ghz = %.5f" [expr {$f_transistor / 1e9}]]
    puts [format "f_model_ghz = %.5f" [expr {$f_model / 1e9}]]
    set curve [dict filter $parameters key f_mid depth v_mid width]
    puts [format "f_fit_ghz = %.5f" [expr {[fit::evaluate $curve $judged] / 1e9}]]
    puts [format "fit_rms_mhz = %.3f" [expr {[fit_rms $parameters $results] / 1e6}]]
    puts [format "kvco_mhz_per_v = %.2f" [expr {[fit::slope $curve $judged] / 1e6}]]
    puts [format "f_mid_ghz = %.5f" [expr {[dict get $parameters f_mid] / 1e9}]]
    puts [format "depth = %.5f" [dict get $parameters depth]]
    puts [format "v_mid_v = %.4f" [dict get $parameters v_mid]]
    puts [format "width_v = %.4f" [dict get $parameters width]]
    puts [format "amp_mv = %.1f" [expr {[dict get $parameters amp_ss] * 1e3}]]
    puts [format "amp_model_mv = %.1f" [expr {[dict get $model amp] * 1e3}]]
    puts [format "vcm_mv = %.1f" [expr {[dict get $parameters vcm] * 1e3}]]
    puts [format "tau_start_ns = %.4f" [expr {[dict get $parameters tau_start] * 1e9}]]
    puts [format "tau_model_ns = %.4f" [expr {[dict get $model tau] * 1e9}]]
    puts [format "points = %d" [llength $fitted]]
    puts [format "cpu_s = %.1f" [cpu_seconds]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_bench::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
