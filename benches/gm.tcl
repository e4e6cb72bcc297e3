# ------------------------------------------------------------------------------
# gm.tcl: start-up conductance of the pairs at the tank's resonance
# ------------------------------------------------------------------------------
# The ratio is not taken from the devices' gm alone, so it cannot be flattered.
# A 1 A AC current between TANKP and TANKN gives the net differential
# admittance of everything on the tank: inductor, varactors with their RF
# model losses and bias resistors, pairs, Cn coupling, bias and precharge
# switches, buffer and wiring. It is read where its imaginary part is zero,
# since VCTRL moves the resonance away from 2.44 GHz and the inductor's loss
# grows below it. G_neg = (gm_n Re(alpha) + gm_p)/2 is the pairs' gross
# transconductance, alpha the measured Cn coupling to the NMOS gates. The loss
# is G_neg + G_net, so an overstated gm raises the loss by the same amount and
# lowers the ratio. The pair devices are found in the core's netlist by their
# connections, so the same bench reads a schematic or an extracted core. The
# IP's wake logic sets the precharge: AMP_OK low holds it closed, AMP_OK high
# opens it once BIAS_OK is high; each point prints the logic's levels, and a
# point whose levels are not its state fails.

set gm_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $gm_root scripts netlist.tcl]

namespace eval gm {
    variable root $::gm_root

    # ---- settings ----
    variable settings [dict create \
        control     {0.1 0.6 1.1} \
        sweep_start 1.8e9 \
        sweep_stop  3.2e9 \
        sweep_count 281 \
        bench_ports {vdd 0 tankp tankn vctrl iref nbias bias_en bias_en_b pre pre_b} \
        wrapper     spice/vco_osc.spice \
        fixtures    spice/fixtures.spice \
        neighbours  {vco_bias build/xschem/vco_bias.spice vco_buf build/xschem/vco_buf.spice
                     wake_ctrl build/flow/wake_ctrl.spice}]
}

proc gm::setting {key} {
    variable settings
    return [dict get $settings $key]
}

proc gm::path {relative} {
    variable root
    return [file join $root $relative]
}

# ==============================================================================
# Pair devices from the core's netlist
# ==============================================================================

# Bench net of a core node, through the wrapper's instance of vco_core
proc gm::bench_net {context node} {
    set core_ports [dict get $context core_ports]
    set index [lsearch -exact -nocase $core_ports $node]
    if {$index < 0} {
        return "[dict get $context core_path].[string tolower $node]"
    }
    set wrapper_net [lindex [dict get $context core_nodes] $index]
    set index [lsearch -exact -nocase [dict get $context wrapper_ports] $wrapper_net]
    if {$index >= 0} { return [lindex [setting bench_ports] $index] }
    return "xcore.[string tolower $wrapper_net]"
}

# Pair devices: a MOS with one of drain and source on a tank node, the other
# off it, and its gate on a signal node (dummies have theirs on a supply).
proc gm::pairs {core} {
    set tank {TANKP TANKN}
    set found {}
    foreach element [dict get $core elements] {
        set model [string tolower [dict get $element model]]
        if {![regexp {^sg13_lv_(n|p)mos$} $model -> type]} continue
        lassign [string toupper [dict get $element nodes]] drain gate source
        if {$drain eq $source || $gate in {VDD VSS}} continue
        if {$drain in $tank && $source ni $tank} {
            set side $drain
        } elseif {$source in $tank && $drain ni $tank} {
            set side $source
        } else {
            continue
        }
        lappend found [dict create name [string tolower [dict get $element name]] \
            type $type side $side gate $gate model $model]
    }
    return $found
}

# ==============================================================================
# Deck
# ==============================================================================

proc gm::deck {context} {
    set core_path [dict get $context core_path]
    set lines [list "gm: start-up conductance of the pairs at resonance" \
        ".include \"[dict get $context header]\"" \
        ".include \"[dict get $context netlist]\""]
    foreach extra [dict get $context extra_includes] {
        lappend lines ".include \"$extra\""
    }
    lappend lines \
        ".include \"[path [setting fixtures]]\"" \
        ".include \"[path [setting wrapper]]\"" \
        "" \
        "* ---- supplies and reference ----" \
        "VDD     vdd     0  \{vdd\}" \
        "VBENCH  vbench  0  \{vdd\}" \
        "xiref   iref    vbench  iref_src" \
        "" \
        "* ---- enable from the bench driver, detector verdict from a bench source ----" \
        "VEN     en_in   0  \{vdd\}" \
        "xen     en_in   en  vbench 0 en_drv" \
        "EAMP    amp_in  0  vbench 0 0" \
        "xamp    amp_ok  amp_in  vbench 0 sg13g2_buf_2" \
        "" \
        "* ---- wake logic of the IP, on its supply ----" \
        "xctl    vdd 0 en amp_ok bias_ok ready pre pre_b bias_en bias_en_b det_en det_en_b wake_ctrl" \
        "" \
        "* ---- control voltage through the loop filter ----" \
        "VCTL    vsrc    0  0.6" \
        "xlf     vctrl   vsrc  loop_filter" \
        "" \
        "* ---- core with its bias, tank inductor, buffer and divider ----" \
        "xcore   vdd 0 tankp tankn vctrl iref nbias bias_en bias_en_b pre pre_b bias_ok amp_ok vco_osc" \
        "xtank   tankp tankn tank_l" \
        "xbuf    vdd 0 tankp tankn outp outn nbias bias_en bias_en_b vco_buf" \
        "xdiv    outp outn vbench 0 div_load" \
        "" \
        "* ---- differential test current ----" \
        "IAC     tankn   tankp  dc 0 ac 1" \
        "" \
        ".control" \
        "set num_threads=1" \
        "* a tera-ohm from every node to ground: with the wake logic in the operating" \
        "* point some mismatch samples left the AC matrix singular (slow, -20 C)" \
        "option rshunt=1e12" \
        "foreach control_v [setting control]" \
        "  alter VCTL dc = \$control_v" \
        "  foreach precharge 1 0" \
        "    if \$precharge = 1" \
        "      alter EAMP gain = 0" \
        "    else" \
        "      alter EAMP gain = 1" \
        "    end" \
        "    op" \
        "    set logic = \"pre_v=\$&v(pre) pre_b_v=\$&v(pre_b) bias_en_v=\$&v(bias_en) bias_en_b_v=\$&v(bias_en_b) bias_ok_v=\$&v(bias_ok)\""
    foreach type {n p} {
        foreach side {TANKP TANKN} {
            lappend lines "    let gm_${type}_[string tolower $side] = 0"
        }
    }
    foreach device [dict get $context pairs] {
        set type [dict get $device type]
        set side [string tolower [dict get $device side]]
        lappend lines "    let gm_${type}_$side = gm_${type}_$side + @n.$core_path.[dict get $device name].n[dict get $device model]\[gm\]"
    }
    lappend lines \
        "    let gmn_dev = (gm_n_tankp + gm_n_tankn) / 2" \
        "    let gmp_dev = (gm_p_tankp + gm_p_tankn) / 2" \
        "    echo \"op vctrl=\$control_v precharge=\$precharge gmn_p=\$&gm_n_tankp gmn_n=\$&gm_n_tankn gmp_p=\$&gm_p_tankp gmp_n=\$&gm_p_tankn vcm=\$&v(tankp) vtail=\$&v([dict get $context tail_net]) \$logic\"" \
        "    set gmn_dev = \$&gmn_dev" \
        "    set gmp_dev = \$&gmp_dev" \
        "    set v_tail = \$&v([dict get $context tail_net])" \
        [format "    ac lin %d %.6e %.6e" [setting sweep_count] [setting sweep_start] [setting sweep_stop]] \
        "    let y = 1 / (v(tankp) - v(tankn))" \
        "    let yi = imag(y)" \
        "    let f_res = 0" \
        "    meas ac f_res when yi=0 cross=1" \
        "    set f_res = \$&f_res" \
        "    destroy all" \
        "    ac lin 1 \$f_res \$f_res" \
        "    let vd = v(tankp) - v(tankn)" \
        "    let alpha = real((v([dict get $context gate_tankn]) - v([dict get $context gate_tankp])) / vd)" \
        "    let g_net = real(1 / vd)" \
        "    let g_neg = (\$gmn_dev * alpha + \$gmp_dev) / 2" \
        "    let g_loss = g_neg + g_net" \
        "    let gneg_ms = g_neg * 1000" \
        "    let gloss_ms = g_loss * 1000" \
        "    let f_ghz = \$f_res / 1e9" \
        "    let gmn_eff = \$gmn_dev * alpha" \
        "    echo \"point vctrl=\$control_v precharge=\$precharge f_res_ghz=\$&f_ghz alpha=\$&alpha gneg_ms=\$&gneg_ms gloss_ms=\$&gloss_ms gmn_eff=\$&gmn_eff gmp=\$gmp_dev v_tail=\$v_tail \$logic\"" \
        "    destroy all" \
        "  end" \
        "end" \
        "quit" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# ==============================================================================
# Figures
# ==============================================================================

# The wake logic's outputs at an operating point against the state that the
# point stands for: AMP_OK low holds the precharge (PRE high), AMP_OK high with
# BIAS_OK high releases it; BIAS_EN is high in both.
proc gm::logic_check {point vdd} {
    set precharge [dict get $point precharge]
    set expected [dict create]
    if {!$precharge} { dict set expected bias_ok_v 1 }
    dict set expected pre_v $precharge
    dict set expected pre_b_v [expr {!$precharge}]
    dict set expected bias_en_v 1
    dict set expected bias_en_b_v 0
    dict for {key level} $expected {
        if {![dict exists $point $key]} { error "no $key at: $point" }
        if {([dict get $point $key] > $vdd / 2) != $level} {
            error "wake logic not in the state of precharge=$precharge ($key [dict get $point $key] V) at: $point"
        }
    }
}

proc gm::figures {log_text count vdd} {
    set points {}
    foreach line [split $log_text \n] {
        if {![string match "point *" $line]} continue
        set point [dict create]
        foreach word [lrange $line 1 end] {
            lassign [split $word =] key value
            if {![string is double -strict $value]} {
                error "unparsed value '$word' in: $line"
            }
            dict set point $key $value
        }
        logic_check $point $vdd
        lappend points $point
    }
    if {[llength $points] != $count} {
        error "[llength $points] of $count control points were measured"
    }
    set worst {}
    foreach point $points {
        set loss [dict get $point gloss_ms]
        if {$loss <= 0} { error "non-positive loss at: $point" }
        set ratio [expr {[dict get $point gneg_ms] / $loss}]
        if {$worst eq {} || $ratio < $worst} { set worst $ratio }
        if {[dict get $point vctrl] == 0.6 && [dict get $point precharge] == 1} {
            set report $point
        }
    }
    if {![info exists report]} { error "no point at VCTRL 0.6 V, precharge closed" }
    set gmn [dict get $report gmn_eff]
    set gmp [dict get $report gmp]
    return [list ratio $worst gmn_ms [expr {$gmn * 1e3}] gmp_ms [expr {$gmp * 1e3}] \
        gm_balance [expr {$gmn / $gmp}] v_tail_mv [expr {[dict get $report v_tail] * 1e3}]]
}

# ==============================================================================

proc gm::main {} {
    global env
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($key)]} { error "$key is not set" }
    }
    set subckts [netlist::read_included $env(SIGNOFF_NETLIST)]
    if {![dict exists $subckts vco_core]} { error "vco_core is missing in $env(SIGNOFF_NETLIST)" }
    set core [dict get $subckts vco_core]

    # bias and buffer schematics where the netlist holds the core alone
    set extra {}
    foreach {cell relative} [setting neighbours] {
        if {[dict exists $subckts $cell]} continue
        set extra_path [path $relative]
        if {![file exists $extra_path]} { error "$cell is neither in the netlist nor at $relative" }
        lappend extra $extra_path
    }

    set wrapper [dict get [netlist::read_subckts [path [setting wrapper]]] vco_osc]
    set instance {}
    foreach element [dict get $wrapper elements] {
        if {[string tolower [dict get $element model]] eq "vco_core"} { set instance $element }
    }
    if {$instance eq {}} { error "the wrapper has no vco_core instance" }
    set context [dict create header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) \
        extra_includes $extra core_ports [dict get $core ports] core_nodes [dict get $instance nodes] \
        wrapper_ports [dict get $wrapper ports] \
        core_path "xcore.[string tolower [dict get $instance name]]"]

    set pairs [pairs $core]
    foreach type {n p} {
        foreach side {TANKP TANKN} {
            set count [llength [lsearch -all [lmap d $pairs {expr {"[dict get $d type][dict get $d side]"}}] $type$side]]
            if {$count == 0} { error "no $type-type pair device on $side in vco_core" }
        }
    }
    dict set context pairs $pairs
    foreach device $pairs {
        if {[dict get $device type] ne "n"} continue
        dict set context gate_[string tolower [dict get $device side]] [bench_net $context [dict get $device gate]]
    }
    dict set context tail_net [bench_net $context TAIL]
    puts "# [llength $pairs] pair devices found in vco_core"

    set folder [file join $env(SIGNOFF_DIR) gm]
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle [deck $context]
    close $handle
    # The simulator's notes go to their own file: written unbuffered, they
    # landed inside the echoed lines when both streams shared one.
    set status [catch {exec sh -c "cd '$folder' && exec ngspice -b run.sp > run.log 2> run.err"}]
    set handle [open [file join $folder run.log]]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[string match "point *" $line] || [string match "op *" $line]} { puts $line }
    }
    if {$status} { error "ngspice failed, see $folder/run.log" }
    set figures [figures $text [expr {2 * [llength [setting control]]}] $env(SIGNOFF_VDD)]
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[catch {gm::main} message]} {
    puts stderr "gm: $message"
    exit 1
}
