#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# crossings.tcl: shortest benches at the crossings of the ranges
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/crossings.tcl [-table] CONFIG BUILD WORK DOCUMENT
# Writes BUILD/crossings.toml, runs every case through signoff sim in WORK and
# puts the table between the crossings markers of DOCUMENT; -table only writes
# the table again from the runs in WORK. The status of each row is what
# signoff printed for it. Exits 1 when a row is missed or not measured.

# ---- crossings ----
# name, process, supply, temperature, passives (typ: the kit's typical section)
set crossings {
    slow_hot              ss  1.14   85  wcs
    fast_low_supply       ff  1.14   85  bcs
    fast_cold             ff  1.26  -20  bcs
    slow_typical_passives ss  1.14  -20  typ
    slow_best_passives    ss  1.14  -20  bcs
    fast_worst_passives   ff  1.26   85  wcs
}

# ---- cases, longest first ----
set cases {
    {slow_hot pn}
    {fast_low_supply wake}
}
foreach bench {tune gm det pd} {
    foreach {name process vdd temp passives} $crossings {
        lappend cases [list $name $bench]
    }
}

set slots 2

# Rows that the specification sets at fewer corners: process and temperature
# where they are judged, or none at a crossing.
set row_scope {
    powerdown_current    {ff 85}
    power                {}
    function_typ         {}
    phase_noise_stretch  {}
}

# ==============================================================================
# Configuration
# ==============================================================================

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The sign-off configuration with the crossings as corners. The power-down
# current is well under a nanoampere when cold, which signoff reads as a
# missing unit prefix, so the copy's pd bench lists it in as_printed.
proc write_config {source target} {
    global crossings
    set text [read_text $source]
    set pattern {(\[\[bench\]\]\s*\nname\s*=\s*"pd"\s*\ndeck\s*=\s*"[^"]*"[ \t]*\n)}
    if {[regsub $pattern $text "\\1as_printed = \[\"i_vdd_ua\"\]\n" text] != 1} {
        error "$source: no pd bench to mark as_printed"
    }
    append text "\n# ---- crossings of the ranges ----\n"
    foreach {name process vdd temp passives} $crossings {
        append text "\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
        if {$passives ne "typ"} {
            append text "res = \"$passives\"\ncap = \"$passives\"\nhbt = \"$passives\"\n"
        }
        append text "\n"
    }
    file mkdir [file dirname $target]
    write_text $target $text
}

# Figure and limit of each row, from the [[spec]] tables
proc read_rows {paths} {
    set rows {}
    foreach path $paths {
        foreach block [lrange [split [read_text $path] "\[\["] 1 end] {
            if {![regexp {^spec\]\]} $block]} continue
            if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} continue
            regexp -line {^figure\s*=\s*"([^"]+)"} $block -> figure
            set limits {}
            if {[regexp -line {^min\s*=\s*(\S+)} $block -> min]} { lappend limits "at least $min" }
            if {[regexp -line {^max\s*=\s*(\S+)} $block -> max]} { lappend limits "at most $max" }
            dict set rows $name [dict create figure $figure limit [join $limits {, }]]
        }
    }
    return $rows
}

# ==============================================================================
# Runs, at most 'slots' at once
# ==============================================================================

# The pn bench starts four ngspice of its own, so it is held to one CPU.
proc last_cpu {} {
    set text [exec taskset -cp [pid]]
    if {![regexp {:\s*(\S+)\s*$} $text -> list]} { error "unreadable affinity '$text'" }
    set last [lindex [split [lindex [split $list ,] end] -] end]
    if {![string is integer -strict $last]} { error "unreadable affinity '$text'" }
    return $last
}

proc start {case} {
    global config work running
    lassign $case crossing bench
    set temp [dict get [crossing $crossing] temp]
    set folder [file join $work ${crossing}_$bench]
    set command [list /usr/bin/time -f "%U %S" -o $folder.time]
    if {$bench eq "pn"} { lappend command taskset -c [last_cpu] }
    lappend command signoff sim $config $bench --corner $crossing --at temp=$temp \
        --samples 0 -j 1 --out $folder
    puts "start $crossing $bench"
    flush stdout
    set log [open $folder.log w]
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $channel $log $case]
    dict set running $channel $case
}

# signoff sim exits 1 on a missed row too, so the rows it printed are read
# instead of its exit status.
proc finish {channel log case} {
    global running
    puts -nonewline $log [read $channel]
    if {![eof $channel]} return
    close $log
    fconfigure $channel -blocking 1
    catch {close $channel}
    dict unset running $channel
    puts "done  [join $case { }]"
    flush stdout
    set ::changed 1
}

proc crossing {name} {
    global crossings
    foreach {key process vdd temp passives} $crossings {
        if {$key eq $name} {
            return [dict create process $process vdd $vdd temp $temp passives $passives]
        }
    }
    error "unknown crossing $name"
}

proc run_all {} {
    global cases slots running
    set running [dict create]
    set queue $cases
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $slots} {
            start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait ::changed
    }
}

# ==============================================================================
# Table
# ==============================================================================

proc crossing_text {name} {
    set c [crossing $name]
    set passives [dict get $c passives]
    return "[dict get $c process], [dict get $c vdd] V, [dict get $c temp] C, res and cap $passives"
}

# Rows signoff printed for one case: name, status, value, limit, message
proc case_rows {log} {
    set rows {}
    foreach line [split [read_text $log] \n] {
        if {![regexp {^row (\S+), ([^:]+): (.*)$} $line -> name status rest]} continue
        regsub { on the \S+} $status "" status
        if {[regexp {^(\S+)(?: (\S+))? \(([^)]*)\) at } $rest -> value unit limit]} {
            lappend rows [list $name $status [string trim "$value $unit"] $limit ""]
        } else {
            lappend rows [list $name $status "none" "" $rest]
        }
    }
    return $rows
}

proc cpu_seconds {path} {
    if {![file exists $path]} { return 0 }
    set fields [lindex [split [string trim [read_text $path]] \n] end]
    if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]} { return 0 }
    return [expr {[lindex $fields 0] + [lindex $fields 1]}]
}

proc table {specs} {
    global cases work row_scope
    set lines {}
    set notes {}
    set bad 0
    set seconds 0
    lappend lines "| crossing | bench | row (figure) | limit | value | status |"
    lappend lines "|---|---|---|---|---|---|"
    foreach case $cases {
        lassign $case name bench
        set folder [file join $work ${name}_$bench]
        set seconds [expr {$seconds + [cpu_seconds $folder.time]}]
        set where [crossing_text $name]
        set rows [expr {[file exists $folder.log] ? [case_rows $folder.log] : {}}]
        if {$rows eq {}} {
            lappend lines "| $where | $bench | | | none | not run: no row printed, see $folder.log |"
            incr bad
            continue
        }
        foreach row $rows {
            lassign $row row_name status value limit message
            set figure "?"
            if {[dict exists $specs $row_name]} {
                set figure [dict get $specs $row_name figure]
                if {$limit eq ""} { set limit [dict get $specs $row_name limit] }
            }
            if {[dict exists $row_scope $row_name]} {
                set scope [dict get $row_scope $row_name]
                set c [crossing $name]
                if {$scope eq {} || [list [dict get $c process] [dict get $c temp]] ne $scope} {
                    set status "$status, outside the row's corners"
                }
            }
            if {$message ne ""} { lappend notes "$where, $row_name: $message" }
            if {![string match "met*" $status] && ![string match "*outside the row's corners" $status]} { incr bad }
            lappend lines "| $where | $bench | $row_name ($figure) | $limit | $value | $status |"
        }
    }
    return [list [join $lines \n] $notes $bad $seconds]
}

proc commit_text {} {
    set commit [exec git rev-parse --short HEAD]
    if {[string trim [exec git status --short xschem spice benches]] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# Cells that the configuration simulates from an extraction
proc extracted_cells {config} {
    set cells {}
    foreach block [lrange [split [read_text $config] "\[\["] 1 end] {
        if {[regexp {^cell\]\]\s*\nname\s*=\s*"([^"]+)"} $block -> name] && [regexp -line {^extracted\s*=} $block]} {
            lappend cells $name
        }
    }
    return $cells
}

proc replace_marked {path block} {
    set text [read_text $path]
    set begin "<!-- crossings:begin -->"
    set end "<!-- crossings:end -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} { error "no crossings markers in $path" }
    set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
    write_text $path "$head\n$block\n[string range $text $last end]"
}

# ==============================================================================
# Main
# ==============================================================================

set table_only [expr {[lindex $argv 0] eq "-table"}]
if {$table_only} { set argv [lrange $argv 1 end] }
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh scripts/crossings.tcl \[-table\] CONFIG BUILD WORK DOCUMENT"
    exit 2
}
lassign $argv source build work document
set config [file join $build crossings.toml]
set facts [file join $work run.txt]

if {[catch {
    if {!$table_only} {
        write_config $source $config
        file mkdir $work
        write_text $facts [list [clock format [clock seconds] -format %Y-%m-%d] [commit_text]]
        run_all
    }
    lassign [read_text $facts] date commit
    set specs [read_rows [list $source {*}[glob -nocomplain signoff/*.limits.toml]]]
    set extracted [extracted_cells $config]
    lassign [table $specs] text notes bad seconds
} message]} {
    puts stderr "crossings: $message"
    exit 1
}

if {$extracted eq {}} {
    set netlists "every block is simulated from its schematic"
} else {
    set netlists "[join $extracted {, }] is simulated from its extraction and the other blocks from their\
schematics (signoff labels such a figure schematic)"
}
set block "The table below is the output of `make crossings`, run on $date at commit $commit. Each case is one\
`signoff sim $config BENCH --corner CROSSING --at temp=T --samples 0 -j 1`, $netlists, and the whole run\
took [format %.0f [expr {$seconds / 60.0}]] CPU minutes.\n\n$text"
if {$notes ne {}} {
    append block "\n\nThe rows that were not measured printed the following.\n"
    foreach note $notes { append block "\n- $note" }
}
replace_marked $document $block
puts $text
exit [expr {$bad == 0 ? 0 : 1}]
