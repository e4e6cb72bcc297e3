# ------------------------------------------------------------------------------
# vco_core.tcl: drawn core from the kit's device generators
# ------------------------------------------------------------------------------
# Run in build/layout by 'make layout':
#   magic -dnull -noconsole -rcfile <kit magicrc> ../../layout/vco_core.tcl
# Writes one .mag a cell and vco_core.gds there.
#
# Each transistor unit is one generated device in a subcell of its own, so a
# hierarchical extraction gives one subcircuit instance a unit:
#   vco_core_pu   PMOS pair unit        vco_core_pd   PMOS dummy (all on VDD)
#   vco_core_nu   NMOS pair unit        vco_core_nd   NMOS dummy (all on VSS)
#   vco_core_vu   varactor unit         vco_core_tail half of MTAIL
#   vco_core_ref  MREF                  vco_core_cn, _ct, _cc  MIM capacitors
#
# Plan (y up, mirror axis x = 0): the TANKP trunk on TopMetal1 and TopMetal2
# runs down the left, TANKN mirrored on the right. Between them, top to
# bottom: varactors, PMOS pair, NMOS pair, tail mirror. Outside the trunks
# sit the capacitors whose top plate is that side's tank net: CC1 and CN2 on
# the left, CC2 and CN1 on the right. CT1 and CT2 close the PMOS rows.
# Every pair row carries a TANKP line (TopMetal1 over Metal5) above its units
# and a TANKN line below them; each line comes from its own trunk, so the two
# tank nets interleave like two combs and never cross. Varactor gate lines
# and NMOS gate lines are combs from the capacitor bottom plates the same way.

# ---- unit counts and sizes (um) ----
set pmos_units       6
set pmos_fingers     16
set pmos_width       2
set pmos_length      0.13
set nmos_units       5
set nmos_fingers     14
set nmos_width       2
set nmos_length      0.13
set varactor_units   16
set varactor_fingers 15
set varactor_width   2
set varactor_length  0.25
set varactor_columns 8
set ref_fingers      2
set tail_fingers     60
set mirror_width     5
set mirror_length    1.0
set cn_size          27
set ct_size          10.0
set cc_size          66

# ---- plan (um) ----
set pair_pitch       9.0
set varactor_pitch   6.6
set trunk_width      8.0
set column_half      60.0
set cap_gap          2.0

# Outputs of an earlier run would be loaded instead of drawn anew.
foreach stale [glob -nocomplain *.mag *.ext vco_core.gds] { file delete $stale }

# ==============================================================================
# Drawing helpers
# ==============================================================================

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [snap $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Port label at the centre of a rectangle
proc port_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

proc net_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# Via between metal n and n+1 (n 1 to 4) over an area, with 0.05 um of
# metal beyond the area on every side for the end-of-line enclosures.
proc via {n x1 y1 x2 y2} {
    set lower metal$n
    set upper metal[expr {$n + 1}]
    rect $lower [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $upper [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via$n $x1 $y1 $x2 $y2
}

# TopVia1 over an area of at least 0.62 um: Metal5 is the area itself and
# TopMetal1 reaches 0.32 um beyond it (0.42 um beyond the cut).
proc topvia1 {x1 y1 x2 y2} {
    rect metal5 $x1 $y1 $x2 $y2
    rect metal6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
    rect via5 $x1 $y1 $x2 $y2
}

# TopVia2 over an area of at least 1.9 um, inside both top metals.
proc topvia2 {x1 y1 x2 y2} {
    rect metal6 $x1 $y1 $x2 $y2
    rect metal7 $x1 $y1 $x2 $y2
    rect via6 $x1 $y1 $x2 $y2
}

# Stack from Metal3 at a point up to a line on TopMetal1, through a Metal4
# strap from y_from to y_to (a 0.6 um wide column centred on x).
proc strap_to_top {x y_from y_to} {
    set half 0.3
    via 3 [expr {$x - 0.25}] [expr {$y_from - 0.1}] [expr {$x + 0.25}] [expr {$y_from + 0.1}]
    rect metal4 [expr {$x - $half}] [expr {min($y_from, $y_to) - 0.36}] \
        [expr {$x + $half}] [expr {max($y_from, $y_to) + 0.36}]
    via 4 [expr {$x - 0.25}] [expr {$y_to - 0.25}] [expr {$x + 0.25}] [expr {$y_to + 0.25}]
    topvia1 [expr {$x - 0.31}] [expr {$y_to - 0.31}] [expr {$x + 0.31}] [expr {$y_to + 0.31}]
}

# ==============================================================================
# Unit cells: one generated device each, with Metal3 bands on its terminals
# ==============================================================================
# Bands, in the unit's own coordinates (w the finger width):
#   gate bands  Metal3 over the generator's Metal2 gate bars, top and bottom
#   D band      Metal3 over the drain stripes, upper half
#   S band      Metal3 over the source stripes, lower half
#   body band   Metal3 over the guard ring's lower side (RF units only)
# The generator puts the drain on stripe 0 and alternates; stripe k lies at
# x = (k - nf/2) (l + 0.38).
#
# Roles: pair (NMOS), pair_tied (PMOS, source tied to the body band),
# dummy (every band tied to the body band), varactor (drain and source on one
# band, tied to the body band), mirror (no guard ring, no body band).

proc unit_cell {name draw defaults params role} {
    load $name -silent
    box values 0 0 0 0
    set params [dict merge [sg13g2::$defaults] $params [dict create doports 0]]
    sg13g2::$draw $params
    select top cell
    lassign [box values] left bottom right top
    select clear
    set half [expr {($right - $left) / 2.0}]

    set w  [dict get $params w]
    set l  [dict get $params l]
    set nf [dict get $params nf]
    set pitch [expr {$l + 0.38}]
    set x0 [expr {-$nf / 2.0 * $pitch}]
    set xn [expr {$nf / 2.0 * $pitch}]
    # Metal2 stripe half height: the generator shortens the vias below L 0.42.
    set stripe [expr {$l >= 0.42 ? ($w - 0.15) / 2.0 + 0.045 : ($w - 0.36) / 2.0 + 0.045}]
    set gate_low  [expr {$w / 2.0 + 0.07}]
    set gate_high [expr {$w / 2.0 + 0.37}]
    set d_top     [expr {min($stripe - 0.05, $gate_low - 0.26)}]
    set d_bottom  0.13
    set body_low  [expr {-($w / 2.0 + 0.9)}]
    set body_high [expr {-($w / 2.0 + 0.6)}]
    set jog       [expr {$xn + 0.27}]
    set tied      [expr {$role in {pair_tied dummy varactor}}]
    set band_left  [expr {$tied ? -$jog - 0.3 : $x0 - 0.1}]
    set band_right [expr {$tied ?  $jog + 0.3 : $xn + 0.1}]

    # gate bands, both bars
    foreach sign {1 -1} {
        set y1 [expr {$sign * $gate_low}]
        set y2 [expr {$sign * $gate_high}]
        if {$role eq "dummy"} {
            rect metal3 $band_left $y1 $band_right $y2
        } else {
            rect metal3 [expr {$x0 + 0.05}] $y1 [expr {$xn - 0.05}] $y2
        }
        set v1 [expr {min($y1, $y2) + 0.05}]
        set v2 [expr {max($y1, $y2) - 0.05}]
        if {$role eq "mirror"} {
            # One Metal2 pad a finger (conn_gates 0); the generator's pads
            # are under the minimum Metal2 area, so each grows outward.
            for {set k 0} {$k < $nf} {incr k} {
                set x [expr {$x0 + ($k + 0.5) * $pitch}]
                rect metal2 [expr {$x - 0.14}] [expr {$sign * ($w / 2.0 + 0.075)}] \
                    [expr {$x + 0.14}] [expr {$sign * ($w / 2.0 + 0.6)}]
                rect via2 [expr {$x - 0.1}] $v1 [expr {$x + 0.1}] $v2
            }
        } else {
            rect via2 [expr {$x0 + 0.1}] $v1 [expr {$xn - 0.1}] $v2
        }
    }

    # source and drain bands
    if {$role eq "varactor"} {
        rect metal3 $band_left [expr {-$d_top}] $band_right $d_top
    } else {
        rect metal3 $band_left $d_bottom $band_right $d_top
        rect metal3 $band_left [expr {-$d_top}] $band_right [expr {-$d_bottom}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        if {$role eq "varactor"} {
            rect via2 [expr {$x - 0.1}] [expr {-$d_top + 0.05}] [expr {$x + 0.1}] [expr {$d_top - 0.05}]
        } elseif {$k % 2 == 0} {
            rect via2 [expr {$x - 0.1}] [expr {$d_bottom + 0.05}] [expr {$x + 0.1}] [expr {$d_top - 0.05}]
        } else {
            rect via2 [expr {$x - 0.1}] [expr {-$d_top + 0.05}] [expr {$x + 0.1}] [expr {-$d_bottom - 0.05}]
        }
    }

    # body band over the guard ring's lower side, the cell's whole width
    # Metal1 pads under the vias stay short: a Metal1 line over 1 um long
    # would need 0.22 um to the gate ring, which the generator draws 0.185 away.
    if {$role ne "mirror"} {
        rect metal2 $x0 $body_low $xn $body_high
        rect metal3 [expr {-$half}] $body_low $half $body_high
        for {set x [expr {$x0 + 0.3}]} {$x < $xn - 0.3} {set x [expr {$x + 1.0}]} {
            rect metal1 [expr {$x - 0.25}] $body_low [expr {$x + 0.25}] [expr {-($w / 2.0 + 0.51)}]
            rect via1 [expr {$x - 0.2}] [expr {$body_low + 0.05}] [expr {$x + 0.2}] [expr {$body_high - 0.05}]
        }
        rect via2 [expr {$x0 + 0.05}] [expr {$body_low + 0.05}] [expr {$xn - 0.05}] [expr {$body_high - 0.05}]
    }

    # ties to the body band at both ends
    if {$tied} {
        set jog_top [expr {$role eq "dummy" ? $gate_high : -$d_bottom}]
        foreach sign {1 -1} {
            rect metal3 [expr {$sign * $jog}] $body_low [expr {$sign * ($jog + 0.3)}] $jog_top
        }
    }

    # ports
    set mid_d [expr {($d_top + $d_bottom) / 2.0}]
    if {$role in {pair pair_tied mirror}} {
        port_label D metal3 -0.1 [expr {$mid_d - 0.1}] 0.1 [expr {$mid_d + 0.1}]
        port_label S metal3 -0.1 [expr {-$mid_d - 0.1}] 0.1 [expr {-$mid_d + 0.1}]
    }
    if {$role ne "dummy"} {
        port_label G metal3 -0.1 $gate_low 0.1 $gate_high
    }
    if {$role in {pair dummy varactor}} {
        port_label B metal3 -0.1 $body_low 0.1 $body_high
    }
    save $name
    return [dict create half $half x0 $x0 xn $xn d_top $d_top d_bottom $d_bottom \
        gate_low $gate_low gate_high $gate_high body_low $body_low body_high $body_high]
}

# MIM capacitor: top plate (C1) on TopMetal1, bottom plate (C2) on Metal5.
# Returns the half sizes of the bottom plate and of the top plate.
proc cap_cell {name size} {
    load $name -silent
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
        [dict create w $size l $size doports 0]]
    save $name
    return [dict create bottom [expr {$size / 2.0 + 0.6}] top [expr {$size / 2.0 - 0.2}]]
}

# Instance of a cell in the top cell, its origin at (x, y)
proc place {cell x y} {
    load vco_core
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# ==============================================================================
# Cells
# ==============================================================================

set pmos_params     [dict create w $pmos_width l $pmos_length nf $pmos_fingers]
set nmos_params     [dict create w $nmos_width l $nmos_length nf $nmos_fingers]
set varactor_params [dict create w $varactor_width l $varactor_length nf $varactor_fingers]
set tail_params     [dict create w $mirror_width l $mirror_length nf [expr {$tail_fingers / 2}]]
set ref_params      [dict create w $mirror_width l $mirror_length nf $ref_fingers]

set pu [unit_cell vco_core_pu sg13_lv_rfpmos_draw sg13_lv_rfpmos_defaults $pmos_params pair_tied]
unit_cell vco_core_pd sg13_lv_rfpmos_draw sg13_lv_rfpmos_defaults $pmos_params dummy
set nu [unit_cell vco_core_nu sg13_lv_rfnmos_draw sg13_lv_rfnmos_defaults $nmos_params pair]
unit_cell vco_core_nd sg13_lv_rfnmos_draw sg13_lv_rfnmos_defaults $nmos_params dummy
set vu [unit_cell vco_core_vu sg13_lv_rfpmos_draw sg13_lv_rfpmos_defaults $varactor_params varactor]
set tu [unit_cell vco_core_tail sg13_lv_nmos_draw sg13_lv_nmos_defaults $tail_params mirror]
set ru [unit_cell vco_core_ref sg13_lv_nmos_draw sg13_lv_nmos_defaults $ref_params mirror]
set cn [cap_cell vco_core_cn $cn_size]
set ct [cap_cell vco_core_ct $ct_size]
set cc [cap_cell vco_core_cc $cc_size]

load vco_core -silent

# ==============================================================================
# Plan
# ==============================================================================

# Row centres (y): tail mirror, NMOS rows, PMOS rows, varactor rows
set tail_y        0.0
set nmos_rows     [list 21.0 [expr {21.0 - $pair_pitch}]]
set pmos_rows     [list 40.0 [expr {40.0 - $pair_pitch}]]
set varactor_rows [expr {2 * $varactor_units / $varactor_columns}]
set varactor_ys   {}
for {set r 0} {$r < $varactor_rows} {incr r} {
    lappend varactor_ys [expr {[lindex $pmos_rows 0] + 10.0 + ($varactor_rows - 1 - $r) * $varactor_pitch}]
}

# Lines of a pair row, relative to its centre: TANKP above, TANKN below
set tank_level    2.4
set tank_metal5   0.31
set tank_top      {1.45 3.65}
set gate_line     {0.95 1.55}
set strap_reach   3.6
set channel_near  3.3

set trunk_inner   $column_half
set trunk_outer   [expr {$column_half + $trunk_width}]

# ==============================================================================
# Pair rows
# ==============================================================================
# Row r, column c holds side A when r + c is odd (c = 0 is the dummy). Side A
# is MP1 or MN1, drain on TANKP; side B is MP2 or MN2, drain on TANKN. A
# unit has two drain straps and two gate straps, its source strap between.

proc pair_rows {cell dummy unit units rows kind} {
    global tank_level tank_metal5 tank_top gate_line strap_reach channel_near pair_pitch
    set width       [expr {2.0 * [dict get $unit half]}]
    set columns     [expr {$units + 2}]
    set row_half    [expr {$columns * $width / 2.0}]
    set active_half [expr {$units * $width / 2.0}]
    set d_mid [expr {([dict get $unit d_top] + [dict get $unit d_bottom]) / 2.0}]
    set g_mid [expr {([dict get $unit gate_low] + [dict get $unit gate_high]) / 2.0}]
    foreach y $rows r {0 1} {
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {-$row_half + ($c + 0.5) * $width}]
            if {$c == 0 || $c == $columns - 1} {
                place $dummy $x $y
                continue
            }
            place $cell $x $y
            set drain_up [expr {($r + $c) % 2 == 1}]
            set up [expr {$drain_up ? 1 : -1}]
            # drains
            foreach dx {-3.0 1.0} {
                strap_to_top [expr {$x + $dx}] [expr {$y + $d_mid}] [expr {$y + $up * $tank_level}]
            }
            # gates: PMOS to the other tank line; NMOS to GN1 above, GN2 below
            foreach dx {-1.0 3.0} {
                set gx [expr {$x + $dx}]
                if {$kind eq "pmos"} {
                    strap_to_top $gx [expr {$y - $up * $g_mid}] [expr {$y - $up * $tank_level}]
                } else {
                    set gy [expr {$y + $up * $g_mid}]
                    via 3 [expr {$gx - 0.25}] [expr {$gy - 0.1}] [expr {$gx + 0.25}] [expr {$gy + 0.1}]
                    via 4 [expr {$gx - 0.25}] [expr {$gy - 0.1}] [expr {$gx + 0.25}] [expr {$gy + 0.1}]
                }
            }
            # source strap to the channel between the two rows
            set sy [expr {$y - $d_mid}]
            via 3 [expr {$x - 0.25}] [expr {$sy - 0.1}] [expr {$x + 0.25}] [expr {$sy + 0.1}]
            set toward [expr {$r == 0 ? -1 : 1}]
            rect metal4 [expr {$x - 0.3}] [expr {$sy - $toward * 0.15}] \
                [expr {$x + 0.3}] [expr {$y + $toward * $strap_reach}]
        }
        # source line over the active units
        rect metal3 [expr {-$active_half}] [expr {$y - [dict get $unit d_top]}] \
            $active_half [expr {$y - [dict get $unit d_bottom]}]
        # tank lines on Metal5 along the row
        foreach sign {1 -1} {
            rect metal5 [expr {-$row_half}] [expr {$y + $sign * ($tank_level - $tank_metal5)}] \
                $row_half [expr {$y + $sign * ($tank_level + $tank_metal5)}]
        }
        # NMOS gate lines on Metal5: GN1 above, GN2 below
        if {$kind eq "nmos"} {
            foreach sign {1 -1} {
                rect metal5 [expr {-$row_half}] [expr {$y + $sign * [lindex $gate_line 0]}] \
                    $row_half [expr {$y + $sign * [lindex $gate_line 1]}]
            }
        }
    }
    # source channel on Metal4 between the rows
    set upper [lindex $rows 0]
    rect metal4 [expr {-$active_half}] [expr {$upper - $pair_pitch + $channel_near}] \
        $active_half [expr {$upper - $channel_near}]
    return [dict create row_half $row_half active_half $active_half width $width]
}

set pmos [pair_rows vco_core_pu vco_core_pd $pu $pmos_units $pmos_rows pmos]
set nmos [pair_rows vco_core_nu vco_core_nd $nu $nmos_units $nmos_rows nmos]
set pmos_half [dict get $pmos row_half]
set nmos_half [dict get $nmos row_half]

# ---- tank lines on TopMetal1 ----
# TANKP from the left trunk to the far end of the row; TANKN mirrored.
# The far ends stop 1.64 um short of the other side's capacitor or trunk.
set ct_half     [dict get $ct bottom]
set ct_x        [expr {$pmos_half + $cap_gap + $ct_half}]
set pmos_reach  [expr {$ct_x - [dict get $ct top] - 1.64}]
set nmos_reach  [expr {$nmos_half + 0.5}]
foreach {rows reach} [list $pmos_rows $pmos_reach $nmos_rows $nmos_reach] {
    foreach y $rows {
        foreach sign {1 -1} {
            # sign 1: TANKP above the row, from the left trunk
            rect metal6 [expr {-$sign * $trunk_inner}] [expr {$y + $sign * [lindex $tank_top 0]}] \
                [expr {$sign * $reach}] [expr {$y + $sign * [lindex $tank_top 1]}]
        }
    }
}

# ---- CT1 and CT2 at the ends of the PMOS rows ----
# CT1 (top TANKP, bottom TANKN) on the left: its top plate joins the TANKP
# trunk, and the TANKN Metal5 line of each row that reaches its bottom plate
# runs into it. CT2 mirrored.
set ct_top [dict get $ct top]
foreach side {-1 1} {
    # CT1 on the left encloses the lower row's TANKP line and keeps 1.7 um
    # (TopMetal1 space) from the upper one; CT2 on the right the same with
    # the TANKN lines, turned 180 degrees about the centre of the PMOS array
    # as the tank lines are.
    if {$side < 0} {
        set cy [expr {[lindex $pmos_rows 0] + [lindex $tank_top 0] - 1.7 - $ct_top}]
        set other -1
    } else {
        set cy [expr {[lindex $pmos_rows 1] - [lindex $tank_top 0] + 1.7 + $ct_top}]
        set other 1
    }
    set cx [expr {$side * $ct_x}]
    place vco_core_ct $cx $cy
    # A small CT leaves a notch under 1.64 um to the same net's line of the
    # other row: the strap then reaches that line.
    set strap_low  [expr {$cy - $ct_top}]
    set strap_high [expr {$cy + $ct_top}]
    if {$side < 0} {
        set line_edge [expr {[lindex $pmos_rows 1] + [lindex $tank_top 1]}]
        if {$strap_low > $line_edge && $strap_low - $line_edge < 1.64} { set strap_low $line_edge }
    } else {
        set line_edge [expr {[lindex $pmos_rows 0] - [lindex $tank_top 1]}]
        if {$strap_high < $line_edge && $line_edge - $strap_high < 1.64} { set strap_high $line_edge }
    }
    rect metal6 [expr {$side * $trunk_inner}] $strap_low [expr {$cx - $side * $ct_top}] $strap_high
    # the other net's Metal5 line into the bottom plate
    foreach y $pmos_rows {
        set line_y [expr {$y + $other * $tank_level}]
        if {abs($line_y - $cy) < $ct_half - 0.6} {
            rect metal5 [expr {$side * $pmos_half}] [expr {$line_y - $tank_metal5}] \
                [expr {$cx - $side * ($ct_half - 0.5)}] [expr {$line_y + $tank_metal5}]
        }
    }
}

# ==============================================================================
# Varactor rows
# ==============================================================================
# Row r, column c holds MV1 (gate line VG1 above the row) when r + c is even,
# else MV2 (VG2 below). The gate lines run on Metal4 and Metal5 together.

set vu_width       [expr {2.0 * [dict get $vu half]}]
set varactor_half  [expr {$varactor_columns * $vu_width / 2.0}]
set vg_line        {1.07 2.9}
set vg_mid         [expr {([dict get $vu gate_low] + [dict get $vu gate_high]) / 2.0}]
set spine_left     [expr {$varactor_half + 1.0}]
set spine_right    [expr {$varactor_half + 2.0}]
set cc_half        [dict get $cc bottom]
set cc_top_half    [dict get $cc top]
set r -1
foreach y $varactor_ys {
    incr r
    for {set c 0} {$c < $varactor_columns} {incr c} {
        set x [expr {-$varactor_half + ($c + 0.5) * $vu_width}]
        place vco_core_vu $x $y
        set up [expr {($r + $c) % 2 == 0 ? 1 : -1}]
        set gy [expr {$y + $up * $vg_mid}]
        foreach dx {-3.0 0.0 3.0} {
            via 3 [expr {$x + $dx - 0.25}] [expr {$gy - 0.1}] [expr {$x + $dx + 0.25}] [expr {$gy + 0.1}]
        }
        foreach sign {1 -1} {
            rect via4 [expr {$x - 4.0}] [expr {$y + $sign * 1.3}] [expr {$x + 4.0}] [expr {$y + $sign * 2.65}]
        }
    }
    # VG1 above toward CC1 on the left, VG2 below toward CC2 on the right
    foreach sign {1 -1} {
        set y1 [expr {$y + $sign * [lindex $vg_line 0]}]
        set y2 [expr {$y + $sign * [lindex $vg_line 1]}]
        rect metal4 [expr {-$varactor_half}] $y1 $varactor_half $y2
        rect metal5 [expr {-$sign * ($trunk_outer + 0.5)}] $y1 [expr {$sign * $varactor_half}] $y2
    }
    # VCTRL line to the spines at both ends
    rect metal3 [expr {-$spine_right}] [expr {$y - [dict get $vu d_top]}] \
        $spine_right [expr {$y + [dict get $vu d_top]}]
}
set varactor_top    [expr {[lindex $varactor_ys 0] + [lindex $vg_line 1]}]
set varactor_bottom [expr {[lindex $varactor_ys end] - [lindex $vg_line 1]}]
foreach sign {-1 1} {
    rect metal3 [expr {$sign * $spine_left}] [expr {[lindex $varactor_ys end] - 0.81}] \
        [expr {$sign * $spine_right}] [expr {[lindex $varactor_ys 0] + 0.81}]
}

# ==============================================================================
# Capacitors outside the trunks: CC and CN
# ==============================================================================

set cn_half     [dict get $cn bottom]
set cn_top_half [dict get $cn top]
set cc_y        [expr {$varactor_top - $cc_half}]
set cn_y        [expr {$cc_y - $cc_half - $cap_gap - $cn_half}]
foreach side {-1 1} {
    set ccx [expr {$side * ($trunk_outer + $cc_half)}]
    set cnx [expr {$side * ($trunk_outer + $cn_half)}]
    place vco_core_cc $ccx $cc_y
    place vco_core_cn $cnx $cn_y
    # top plates to the trunk
    rect metal6 [expr {$side * ($trunk_outer + $cc_half - $cc_top_half + 0.2)}] [expr {$cc_y - $cc_top_half}] \
        [expr {$side * $trunk_inner}] [expr {$cc_y + $cc_top_half}]
    rect metal6 [expr {$side * ($trunk_outer + $cn_half - $cn_top_half + 0.2)}] [expr {$cn_y - $cn_top_half}] \
        [expr {$side * $trunk_inner}] [expr {$cn_y + $cn_top_half}]
}

# ---- NMOS gate lines to the CN bottom plates ----
# GN2 (below each NMOS row) to CN2 on the left, GN1 (above) to CN1 on the
# right, through a Metal5 spine under the trunk.
set gn_spine_near [expr {$trunk_inner + 1.0}]
set gn_spine_far  [expr {$trunk_outer - 1.0}]
foreach side {-1 1} sign {-1 1} {
    set ys {}
    foreach y $nmos_rows {
        set y1 [expr {$y + $sign * [lindex $gate_line 0]}]
        set y2 [expr {$y + $sign * [lindex $gate_line 1]}]
        rect metal5 [expr {$side * $nmos_half}] $y1 [expr {$side * $gn_spine_far}] $y2
        lappend ys $y1 $y2
    }
    set joint_high [expr {$cn_y + $cn_half - 2.0}]
    set joint_low  [expr {$joint_high - 4.0}]
    rect metal5 [expr {$side * $gn_spine_near}] [expr {min($joint_low, [tcl::mathfunc::min {*}$ys])}] \
        [expr {$side * $gn_spine_far}] [tcl::mathfunc::max {*}$ys]
    rect metal5 [expr {$side * $gn_spine_near}] $joint_low [expr {$side * ($trunk_outer + 0.5)}] $joint_high
}

# ==============================================================================
# Tank trunks
# ==============================================================================

set trunk_low  [expr {$cn_y - $cn_half}]
set trunk_high $varactor_top
foreach side {-1 1} {
    rect metal6 [expr {$side * $trunk_inner}] $trunk_low [expr {$side * $trunk_outer}] $trunk_high
    topvia2 [expr {$side * ($trunk_inner + 0.5)}] [expr {$trunk_low + 0.5}] \
        [expr {$side * ($trunk_outer - 0.5)}] [expr {$trunk_high - 0.5}]
}

# ==============================================================================
# Tail mirror: MTAIL in two halves, MREF between them
# ==============================================================================

set tail_half   [dict get $tu half]
set ref_half    [dict get $ru half]
set tail_x      [expr {$ref_half + 1.0 + $tail_half}]
set mirror_half [expr {$tail_x + $tail_half}]
set t_gate      [expr {([dict get $tu gate_low] + [dict get $tu gate_high]) / 2.0}]
set t_d_top     [dict get $tu d_top]
set t_d_bottom  [dict get $tu d_bottom]
place vco_core_ref 0 $tail_y
foreach side {-1 1} {
    set x [expr {$side * $tail_x}]
    place vco_core_tail $x $tail_y
    for {set k -3} {$k <= 3} {incr k} {
        set vx [expr {$x + $k * 4.0}]
        # drain to the TAIL line
        via 3 [expr {$vx - 0.25}] [expr {$tail_y + $t_d_bottom + 0.3}] [expr {$vx + 0.25}] [expr {$tail_y + $t_d_top - 0.3}]
        via 4 [expr {$vx - 0.25}] [expr {$tail_y + $t_d_bottom + 0.3}] [expr {$vx + 0.25}] [expr {$tail_y + $t_d_top - 0.3}]
        # gate to the TG line
        via 3 [expr {$vx - 0.25}] [expr {$tail_y - $t_gate - 0.1}] [expr {$vx + 0.25}] [expr {$tail_y - $t_gate + 0.1}]
        via 4 [expr {$vx - 0.25}] [expr {$tail_y - $t_gate - 0.1}] [expr {$vx + 0.25}] [expr {$tail_y - $t_gate + 0.1}]
    }
}
set tail_line_x [expr {$nmos_half + 2.3}]
rect metal5 [expr {-$tail_line_x}] [expr {$tail_y + $t_d_bottom}] $tail_line_x [expr {$tail_y + $t_d_top}]
set tg_low  [expr {$tail_y - $t_gate - 0.6}]
set tg_high [expr {$tail_y - $t_gate + 0.2}]
rect metal5 [expr {-$mirror_half - 3.0}] $tg_low $mirror_half $tg_high

# sources joined across the three cells (Kelvin), one line to the ring
rect metal3 [expr {-$mirror_half - 1.4}] [expr {$tail_y - $t_d_top}] $mirror_half [expr {$tail_y - $t_d_bottom}]

# MREF: IREF from its drain, NBIAS from its lower gate bar, both down
set strap_bottom [expr {$tail_y - 6.5}]
set r_gate [expr {$tail_y - $t_gate}]
set r_drain [expr {$tail_y + ($t_d_top + $t_d_bottom) / 2.0}]
via 3 -0.78 [expr {$r_drain - 0.1}] -0.28 [expr {$r_drain + 0.1}]
rect metal4 -0.83 $strap_bottom -0.23 [expr {$r_drain + 0.15}]
via 3 0.28 [expr {$r_gate - 0.1}] 0.78 [expr {$r_gate + 0.1}]
rect metal4 0.23 $strap_bottom 0.83 [expr {$r_gate + 0.15}]

# substrate ring around the mirror
set ring_x [expr {$mirror_half + 0.8}]
set ring_y [expr {[dict get $tu gate_high] + 0.8}]
set ring_w 0.6
foreach {x1 y1 x2 y2} [list \
    [expr {-$ring_x - $ring_w}] [expr {$tail_y - $ring_y - $ring_w}] [expr {$ring_x + $ring_w}] [expr {$tail_y - $ring_y}] \
    [expr {-$ring_x - $ring_w}] [expr {$tail_y + $ring_y}] [expr {$ring_x + $ring_w}] [expr {$tail_y + $ring_y + $ring_w}] \
    [expr {-$ring_x - $ring_w}] [expr {$tail_y - $ring_y - $ring_w}] [expr {-$ring_x}] [expr {$tail_y + $ring_y + $ring_w}] \
    [expr {$ring_x}] [expr {$tail_y - $ring_y - $ring_w}] [expr {$ring_x + $ring_w}] [expr {$tail_y + $ring_y + $ring_w}]] {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect psc [expr {$x1 + 0.22}] [expr {$cy - 0.08}] [expr {$x2 - 0.22}] [expr {$cy + 0.08}]
    } else {
        rect psc [expr {$cx - 0.08}] [expr {$y1 + 0.22}] [expr {$cx + 0.08}] [expr {$y2 - 0.22}]
    }
}
# the one source line down to the ring's left side
set ring_mid [expr {-$ring_x - $ring_w / 2.0}]
via 1 [expr {$ring_mid - 0.2}] [expr {$tail_y - $t_d_top + 0.1}] [expr {$ring_mid + 0.2}] [expr {$tail_y - $t_d_bottom - 0.1}]
via 2 [expr {$ring_mid - 0.2}] [expr {$tail_y - $t_d_top + 0.1}] [expr {$ring_mid + 0.2}] [expr {$tail_y - $t_d_bottom - 0.1}]

# ---- VSS spines: NMOS body bands to the ring's upper corners ----
set vss_near [expr {$nmos_half + 0.6}]
set vss_far  [expr {$nmos_half + 1.2}]
set body_low  [dict get $nu body_low]
set body_high [dict get $nu body_high]
foreach side {-1 1} {
    foreach y $nmos_rows {
        rect metal3 [expr {$side * $nmos_half}] [expr {$y + $body_low}] [expr {$side * $vss_far}] [expr {$y + $body_high}]
    }
    rect metal3 [expr {$side * $vss_near}] [expr {$tail_y + $ring_y}] \
        [expr {$side * $vss_far}] [expr {[lindex $nmos_rows 0] + $body_high}]
    rect metal3 [expr {$side * ($ring_x + 0.05)}] [expr {$tail_y + $ring_y}] \
        [expr {$side * $vss_far}] [expr {$tail_y + $ring_y + $ring_w}]
    set corner [expr {$side * ($ring_x + $ring_w / 2.0)}]
    via 1 [expr {$corner - 0.2}] [expr {$tail_y + $ring_y + 0.1}] [expr {$corner + 0.2}] [expr {$tail_y + $ring_y + $ring_w - 0.1}]
    via 2 [expr {$corner - 0.2}] [expr {$tail_y + $ring_y + 0.1}] [expr {$corner + 0.2}] [expr {$tail_y + $ring_y + $ring_w - 0.1}]
}

# ---- TAIL: NMOS source channel down to the TAIL line ----
set channel_low  [expr {[lindex $nmos_rows 0] - $pair_pitch + $channel_near}]
set channel_high [expr {[lindex $nmos_rows 0] - $channel_near}]
foreach side {-1 1} {
    rect metal4 [expr {$side * [dict get $nmos active_half]}] $channel_low [expr {$side * $tail_line_x}] $channel_high
    rect metal4 [expr {$side * ($tail_line_x - 0.6)}] [expr {$tail_y + $t_d_bottom}] [expr {$side * $tail_line_x}] $channel_high
    set vx [expr {$side * ($tail_line_x - 0.3)}]
    via 4 [expr {$vx - 0.25}] [expr {$tail_y + $t_d_bottom + 0.3}] [expr {$vx + 0.25}] [expr {$tail_y + $t_d_top - 0.3}]
}

# ==============================================================================
# Labels
# ==============================================================================

set top_label [expr {$trunk_high - 2.0}]
port_label TANKP metal6 [expr {-$trunk_outer + 1.0}] [expr {$top_label - 1.0}] [expr {-$trunk_inner - 1.0}] $top_label
port_label TANKN metal6 [expr {$trunk_inner + 1.0}] [expr {$top_label - 1.0}] [expr {$trunk_outer - 1.0}] $top_label
set vdd_y [expr {[lindex $pmos_rows 0] - $pair_pitch / 2.0}]
port_label VDD metal4 -0.5 [expr {$vdd_y - 0.5}] 0.5 [expr {$vdd_y + 0.5}]
port_label VSS metal3 [expr {-$vss_far}] [expr {$tail_y + $ring_y + 2.0}] [expr {-$vss_near}] [expr {$tail_y + $ring_y + 2.5}]
set vctrl_y [expr {([lindex $varactor_ys 0] + [lindex $varactor_ys end]) / 2.0}]
port_label VCTRL metal3 [expr {-$spine_right}] [expr {$vctrl_y - 0.3}] [expr {-$spine_left}] [expr {$vctrl_y + 0.3}]
set vg_x [expr {($varactor_half + $trunk_inner) / 2.0}]
set vg_y [expr {[lindex $varactor_ys 0] + 2.0}]
port_label VG1 metal5 [expr {-$vg_x - 0.5}] [expr {$vg_y - 0.5}] [expr {-$vg_x + 0.5}] [expr {$vg_y + 0.5}]
set vg_y [expr {[lindex $varactor_ys 0] - 2.0}]
port_label VG2 metal5 [expr {$vg_x - 0.5}] [expr {$vg_y - 0.5}] [expr {$vg_x + 0.5}] [expr {$vg_y + 0.5}]
set gn_x [expr {($gn_spine_near + $gn_spine_far) / 2.0}]
set gn_y [expr {[lindex $nmos_rows 1]}]
port_label GN1 metal5 [expr {$gn_x - 0.5}] [expr {$gn_y - 0.5}] [expr {$gn_x + 0.5}] [expr {$gn_y + 0.5}]
port_label GN2 metal5 [expr {-$gn_x - 0.5}] [expr {$gn_y - 0.5}] [expr {-$gn_x + 0.5}] [expr {$gn_y + 0.5}]
port_label IREF metal4 -0.83 [expr {$strap_bottom}] -0.23 [expr {$strap_bottom + 0.5}]
port_label NBIAS metal4 0.23 [expr {$strap_bottom}] 0.83 [expr {$strap_bottom + 0.5}]
port_label TG metal5 [expr {-$mirror_half - 2.9}] $tg_low [expr {-$mirror_half - 2.3}] $tg_high
net_label TAIL metal5 -0.5 [expr {$tail_y + $t_d_bottom + 0.5}] 0.5 [expr {$tail_y + $t_d_top - 0.5}]

# ==============================================================================
# Output
# ==============================================================================

load vco_core
select top cell
puts "vco_core: [box values] um"
writeall force
gds write vco_core.gds
quit -noprompt
