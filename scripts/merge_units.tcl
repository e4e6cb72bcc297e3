#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# merge_units.tcl: drawn units of an extracted core as single devices
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/merge_units.tcl [-parallel] EXTRACTED.spice SCHEMATIC.spice CELL OUT.spice
#
# Magic extracts one device a finger. The kit's RF MOS model is fitted to a
# whole multi-finger device (its gate offset resistance and several terms
# depend on ng), and its non-quasi-static channel makes every instance costly
# in transient, so the fingers of each drawn unit are merged back into the one
# device that the layout placed. A unit is one subcell of the hierarchical
# extraction: fingers are merged only inside one subcell, never across units.
# Every parasitic capacitor is kept but those of zero value. The RF flag of a merged device is taken
# from the schematic device with the same terminals and length.
#
# With -parallel, equal units on the same four nets are then written as one
# instance of the unit with m = their count. Capacitance-only extraction puts
# every unit of a pair side or varactor on the same nets, so the circuit is the
# same: the kit's model evaluates one unit of the drawn geometry (w, ng, l) and
# multiplies its currents, charges and noise by m, and its internal nodes
# (non-quasi-static channel, gate and body resistance) are solved once instead
# of once a unit. Under the kit's mismatch the threshold and mobility draws of
# the m-device scale as 1/sqrt(m), as the mean of m independent units does; its
# width and length draws are not averaged, which is the wider spread.

set merge_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $merge_root scripts netlist.tcl]

namespace eval merge {}

proc merge::is_mos {element} {
    return [regexp -nocase {^sg13_(lv|hv)_(nmos|pmos)$} [dict get $element model]]
}

proc merge::number {text} {
    return [netlist::parse_value $text]
}

# Parallel fingers of one subcell: same drain-source pair (either order),
# gate, body, model and length.
proc merge::merge_fingers {elements} {
    set groups [dict create]
    set order {}
    set others {}
    foreach element $elements {
        if {![is_mos $element]} {
            lappend others $element
            continue
        }
        lassign [dict get $element nodes] drain gate source body
        set params [dict get $element params]
        set key [list [lsort [list $drain $source]] $gate $body \
            [string tolower [dict get $element model]] [number [dict get $params l]]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [list]
        }
        dict lappend groups $key $element
    }
    set merged {}
    foreach key $order {
        set fingers [dict get $groups $key]
        set first [lindex $fingers 0]
        set sums [dict create w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        set count 0
        foreach finger $fingers {
            set params [dict get $finger params]
            set fingers_here [expr {[dict exists $params ng] ? int([number [dict get $params ng]]) : 1}]
            incr count $fingers_here
            foreach name [dict keys $sums] {
                if {[dict exists $params $name]} {
                    dict set sums $name [expr {[dict get $sums $name] + [number [dict get $params $name]]}]
                }
            }
        }
        set params [dict get $first params]
        dict for {name value} $sums {
            if {[dict exists $params $name]} { dict set params $name [format %.6g $value] }
        }
        dict set params ng $count
        dict set first params $params
        lappend merged $first
    }
    return [concat $merged $others]
}

# Inline every instance of a subcircuit of the file, depth first. Inner nodes
# become INSTANCE_NODE and names INSTANCE_NAME, so no two units share a net.
proc merge::flatten {subckts cell prefix map} {
    set result {}
    foreach element [dict get $subckts $cell elements] {
        set nodes {}
        foreach node [dict get $element nodes] {
            if {[dict exists $map $node]} {
                lappend nodes [dict get $map $node]
            } elseif {$node in {0 gnd GND}} {
                lappend nodes $node
            } else {
                lappend nodes "$prefix$node"
            }
        }
        set model [string tolower [dict get $element model]]
        set kind [string toupper [string index [dict get $element name] 0]]
        if {$kind eq "X" && [dict exists $subckts $model]} {
            set inner [dict create]
            foreach port [dict get $subckts $model ports] net $nodes {
                dict set inner $port $net
            }
            set name [dict get $element name]
            lappend result {*}[flatten $subckts $model "$prefix${name}_" $inner]
            continue
        }
        if {$kind eq "C" && [number [dict get $element model]] == 0} continue
        dict set element nodes $nodes
        set name [dict get $element name]
        dict set element name "[string index $name 0]$prefix[string range $name 1 end]"
        lappend result $element
    }
    return $result
}

# RF flag from the schematic device of the same terminals and length
proc merge::rf_devices {schematic cell} {
    set subckts [netlist::read_subckts $schematic]
    if {![dict exists $subckts $cell]} { error "$cell is not in $schematic" }
    set rf [dict create]
    foreach element [dict get $subckts $cell elements] {
        if {![is_mos $element]} continue
        lassign [string toupper [dict get $element nodes]] drain gate source body
        set params [dict get $element params]
        set key [list [lsort [list $drain $source]] $gate $body [number [dict get $params l]]]
        set flag [expr {[dict exists $params rfmode] && [dict get $params rfmode] == 1}]
        if {[dict exists $rf $key] && [dict get $rf $key] != $flag} {
            error "schematic devices on $key differ in their RF flag"
        }
        dict set rf $key $flag
    }
    return [list [dict get $subckts $cell ports] $rf]
}

# Equal units on the same nets as one device with m = their count. Units are
# equal when their nodes in order, model and every parameter but m agree.
proc merge::parallel_units {elements} {
    set groups [dict create]
    set order {}
    foreach element $elements {
        if {![is_mos $element]} {
            lappend order [list one $element]
            continue
        }
        set params [dict get $element params]
        set m [expr {[dict exists $params m] ? [number [dict get $params m]] : 1}]
        dict unset params m
        set key [list [string toupper [dict get $element nodes]] [string tolower [dict get $element model]] \
            [lsort -stride 2 $params]]
        if {[dict exists $groups $key]} {
            dict set groups $key m [expr {[dict get $groups $key m] + $m}]
        } else {
            lappend order [list group $key]
            dict set groups $key [dict create element $element m $m]
        }
    }
    set result {}
    foreach entry $order {
        lassign $entry kind value
        if {$kind eq "one"} {
            lappend result $value
            continue
        }
        set element [dict get $groups $value element]
        set params [dict get $element params]
        dict unset params m
        set m [dict get $groups $value m]
        if {$m != 1} { dict set params m [format %.6g $m] }
        dict set element params $params
        lappend result $element
    }
    return $result
}

proc merge::element_line {element} {
    set words [list [dict get $element name] {*}[dict get $element nodes] [dict get $element model]]
    dict for {name value} [dict get $element params] {
        lappend words "$name=$value"
    }
    return [join $words]
}

proc merge::main {extracted schematic cell out {parallel 0}} {
    set subckts [netlist::read_subckts $extracted]
    if {![dict exists $subckts $cell]} { error "$cell is not in $extracted" }
    lassign [rf_devices $schematic $cell] ports rf

    # fingers merged inside each subcell
    dict for {name subckt} $subckts {
        dict set subckts $name elements [merge_fingers [dict get $subckt elements]]
    }

    set top_ports [dict get $subckts $cell ports]
    foreach port $ports {
        if {[lsearch -exact -nocase $top_ports $port] < 0} {
            error "port $port of the schematic is not a port of the extracted $cell"
        }
    }
    set map [dict create]
    foreach port $top_ports { dict set map $port [string toupper $port] }
    set elements [flatten $subckts $cell "" $map]

    set how [expr {$parallel ? ", equal units on the same nets as one device with m" : ""}]
    set lines [list "* $cell, extracted by Magic, each drawn unit merged into one device$how" \
        "* written by scripts/merge_units.tcl" \
        ".subckt $cell $ports"]
    set units 0
    set written {}
    foreach element $elements {
        if {[is_mos $element]} {
            lassign [string toupper [dict get $element nodes]] drain gate source body
            set params [dict get $element params]
            set key [list [lsort [list $drain $source]] $gate $body [number [dict get $params l]]]
            if {$drain eq $gate && $source eq $gate} {
                # shorted dummy at an array end: kept for its capacitance
                set flag 0
            } elseif {[dict exists $rf $key]} {
                set flag [dict get $rf $key]
            } else {
                error "[dict get $element name] ($key) has no schematic device of the same terminals and length"
            }
            dict set params pre_layout 0
            dict set params rfmode $flag
            dict set element params $params
            incr units
        }
        lappend written $element
    }
    if {$parallel} { set written [parallel_units $written] }
    set mos 0
    foreach element $written {
        if {[is_mos $element]} { incr mos }
        lappend lines [element_line $element]
    }
    lappend lines ".ends $cell"
    set handle [open $out w]
    puts $handle [join $lines \n]
    close $handle
    if {$parallel} {
        puts "merge_units: $units units in $cell after merging the fingers of each, written as $mos devices with m"
    } else {
        puts "merge_units: $units devices in $cell after merging the fingers of each unit"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set parallel 0
    if {[lindex $argv 0] eq "-parallel"} {
        set parallel 1
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh scripts/merge_units.tcl \[-parallel\] EXTRACTED.spice SCHEMATIC.spice CELL OUT.spice"
        exit 2
    }
    if {[catch {merge::main {*}$argv $parallel} message]} {
        puts stderr "merge_units: $message"
        exit 1
    }
}
