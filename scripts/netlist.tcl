# ------------------------------------------------------------------------------
# netlist.tcl: reads subcircuits and devices from SPICE netlists
# ------------------------------------------------------------------------------

package provide netlist 1.0

namespace eval netlist {
    namespace export read_subckts read_included parse_value
}

# ---- logical lines ----
# Joins '+' continuations, drops comments and blank lines.
proc netlist::lines {text} {
    set result {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} { error "continuation with nothing to continue" }
            lset result end "[lindex $result end] [string range $line 1 end]"
            continue
        }
        lappend result $line
    }
    return $result
}

# ---- one element line ----
# Returns a dict: name, nodes, model, params (dict). For X lines the model is
# the last word before the first key=value; for R, C and L lines it is the
# value.
proc netlist::element {line} {
    regsub -all {\s*=\s*} $line = line
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set positional {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[string first = $word] > 0} {
            lassign [split $word =] key value
            dict set params [string tolower $key] $value
        } else {
            lappend positional $word
        }
    }
    set kind [string toupper [string index $name 0]]
    if {$kind eq "X"} {
        set model [lindex $positional end]
        set nodes [lrange $positional 0 end-1]
    } elseif {$kind in {R C L}} {
        set nodes [lrange $positional 0 1]
        set model [lindex $positional 2]
    } else {
        set nodes [lrange $positional 0 end-1]
        set model [lindex $positional end]
    }
    return [dict create name $name nodes $nodes model $model params $params line $line]
}

# ---- subcircuits ----
# Returns a dict: subckt name (lower case) -> {ports {...} elements {...}}.
proc netlist::read_subckts {path} {
    if {![file exists $path]} { error "netlist $path is missing" }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set result [dict create]
    set current {}
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set current [string tolower [lindex $words 1]]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} break
                lappend ports $word
            }
            dict set result $current [dict create ports $ports elements {}]
        } elseif {$head eq ".ends"} {
            set current {}
        } elseif {$current ne {} && [string index $head 0] ne "."} {
            dict with result $current {
                lappend elements [element $line]
            }
        }
    }
    return $result
}

# ---- subcircuits through .include ----
# read_subckts over the file and every file it includes, relative paths from
# the including file's folder; a subckt of the including file wins.
proc netlist::read_included {path {seen {}}} {
    set path [file normalize $path]
    if {$path in $seen} { return [dict create] }
    lappend seen $path
    set own [read_subckts $path]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set included [dict create]
    foreach line [lines $text] {
        if {![regexp -nocase {^\.include\s+(.+)$} $line -> target]} continue
        set target [string trim $target "\"' "]
        if {[file pathtype $target] ne "absolute"} { set target [file join [file dirname $path] $target] }
        set included [dict merge $included [read_included $target $seen]]
    }
    return [dict merge $included $own]
}

# ---- SPICE numbers ----
proc netlist::parse_value {text} {
    set text [string tolower [string trim $text "{}' "]]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        error "not a SPICE number: '$text'"
    }
    set scale 1.0
    foreach {prefix factor} {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} {
        if {[string match $prefix* $suffix]} { set scale $factor; break }
    }
    return [expr {$number * $scale}]
}
