# ------------------------------------------------------------------------------
# vco_bias.tcl   drawn bias string, tap selectors and decoupling
# ------------------------------------------------------------------------------
# Run by Magic from build/layout/vco_bias (make layout). Lengths are in um. The
# block is mirrored about x = 0: the VC1 selector on the left, VC2 on the right,
# the string and the inverters on the axis. Every MIM lies over the circuit.

# ------------------------------------------------------------------------------
# Device sizes (ip/vco_bias.sp)
# ------------------------------------------------------------------------------

set seg_w           4.0
set seg_l           2.2
set lift_l          6.4
set var_res_l       3.6
set narrow_res_w    1.0

# Every switch is one finger of its full width, so that the extracted block
# holds one device for each in the schematic.
set sel_w           10.0
set sel_n_l         0.5
set sel_p_l         0.13
set switch_p_w      20.0

set replica_w       4.0
set pull_w          4.0

set tap_cap         50.0
set bypass_cap      18.3
set var_cap         35.0

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set half_width      109.4
set block_top       205.3
set cap_gap         4.0

set tg_pitch        7.6
set tree_x0         -85.0    ;# left tree, level 0, first gate
set row_pitch       29.0
set level0_y        73.0
set string_y        73.5
set tap_line_y0     62.0     ;# tap0 line; tap k sits 1 um higher per step
set inv_y           86.0
set vss_rail_x      92.0
set vvar_rail_x     90.5
set pin_x           6.0      ;# vc1 and vc2 pins, each side of the axis

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# N-well tap strip, 0.4 um of Metal1 centred on y
proc well_tap {x1 x2 y} {
    rect nsd [expr {$x1 - 0.1}] [expr {$y - 0.3}] [expr {$x2 + 0.1}] [expr {$y + 0.3}]
    rect nsc $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Vertical Metal3 line with a via to the Metal4 line at line_y
proc drop {x y_from line_y} {
    rect m3 [expr {$x - 0.15}] [expr {min($y_from, $line_y) - 0.24}] \
        [expr {$x + 0.15}] [expr {max($y_from, $line_y) + 0.24}]
    via 3 $x $line_y
}

proc hline {layer x1 x2 y {width 0.5}} {
    rect $layer $x1 [expr {$y - $width/2.0}] $x2 [expr {$y + $width/2.0}]
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

load vco_bias
units microns

set mos_style {topc 1 botc 0 conn_gates 1 viagate 0 viasrc 100 viadrn 100 guard 0}
set res_style {bar 0 guard 0 vias 0}

set sel_n_cell    [magic::gencell_makecell sg13g2::sg13_lv_nmos w $sel_w l $sel_n_l nf 1 {*}$mos_style]
set sel_p_cell    [magic::gencell_makecell sg13g2::sg13_lv_pmos w $sel_w l $sel_p_l nf 1 {*}$mos_style]
set switch_p_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $switch_p_w l $sel_p_l nf 1 {*}$mos_style]
set pull_cell     [magic::gencell_makecell sg13g2::sg13_lv_nmos w $pull_w l 0.13 nf 1 {*}$mos_style]
set replica_cell  [magic::gencell_makecell sg13g2::sg13_lv_nmos w $replica_w l 0.13 nf 1 {*}$mos_style]
foreach width {1.0 2.0} {
    set inv_n_cell($width) [magic::gencell_makecell sg13g2::sg13_lv_nmos w $width l 0.13 nf 1 {*}$mos_style]
    set inv_p_cell($width) [magic::gencell_makecell sg13g2::sg13_lv_pmos w [expr {2 * $width}] l 0.13 nf 1 {*}$mos_style]
}

set seg_cell      [magic::gencell_makecell sg13g2::rppd w $seg_w l $seg_l {*}$res_style]
set lift_cell     [magic::gencell_makecell sg13g2::rppd w $narrow_res_w l $lift_l {*}$res_style]
set var_res_cell  [magic::gencell_makecell sg13g2::rppd w $narrow_res_w l $var_res_l {*}$res_style]

set tap_cap_cell    [magic::gencell_makecell sg13g2::cap_cmim w $tap_cap l $tap_cap]
set bypass_cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $bypass_cap l $bypass_cap]
set var_cap_cell    [magic::gencell_makecell sg13g2::cap_cmim w $var_cap l $var_cap]

load vco_bias
units microns
box values 0 0 0 0

# MIM cell side: bottom plate 0.6 beyond the dielectric
proc cap_side {size} { return [expr {$size + 1.2}] }

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

set level_y(0) $level0_y
set level_y(1) [expr {$level0_y + $row_pitch}]
set level_y(2) [expr {$level0_y + 2 * $row_pitch}]
set switch_y   [expr {$level0_y + 3 * $row_pitch}]

# heights in a row: nMOS at y, output bar, pMOS on the well, top bar, well tap
proc out_bar {y} { global sel_w; return [expr {$y + $sel_w + 1.0}] }
proc p_base {y} { global sel_w; return [expr {$y + $sel_w + 1.2}] }
proc top_bar {y p_h} { return [expr {[p_base $y] + $p_h + 0.95}] }
proc well_tap_y {y p_h} { return [expr {[p_base $y] + $p_h + 1.8}] }

# gate lines of a row, Metal4
proc line_a {y {p_h ""}} {
    global sel_w
    if {$p_h eq ""} { set p_h $sel_w }
    return [expr {[p_base $y] + $p_h + 3.2}]
}
proc line_b {y {p_h ""}} { return [expr {[line_a $y $p_h] + 1.0}] }

set vvar_line_y    [expr {[line_b $switch_y $switch_p_w] + 1.4}]
set tap_stack_y    [expr {$vvar_line_y + 1.7}]

proc tap_line {k} {
    global tap_line_y0
    return [expr {$tap_line_y0 + $k}]
}

# ------------------------------------------------------------------------------
# Transmission gate
# ------------------------------------------------------------------------------
# nMOS below, pMOS above on the row's well, each a single finger with its
# source strip at u < 0. Local u is x mirrored by side, so the two gates of a
# pair face each other and meet on their output bar (Metal2, out to
# u = out_end). The input joins both devices on a Metal3 line at u = -0.9.
# Gate pickups: nMOS at u = -3.0, pMOS at u = +3.0.

proc tg {cx y side wide out_end n_line p_line} {
    global sel_n_cell sel_p_cell switch_p_cell sel_w switch_p_w
    set u_x [list apply {{cx side u} {expr {$cx + $side * $u}}} $cx $side]
    set p_h [expr {$wide ? $switch_p_w : $sel_w}]
    set y_p [p_base $y]
    set y_out [out_bar $y]
    set y_top [top_bar $y $p_h]

    place $sel_n_cell [expr {$cx - 0.59}] $y
    place [expr {$wide ? $switch_p_cell : $sel_p_cell}] [expr {$cx - 0.715}] $y_p

    # nMOS: source down to the input bar, drain up to the output bar
    set x [{*}$u_x -0.44]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.9}] [expr {$x + 0.1}] [expr {$y + 0.3}]
    rect m2 [{*}$u_x -1.14] [expr {$y - 0.9}] [{*}$u_x -0.34] [expr {$y - 0.6}]
    set x [{*}$u_x 0.44]
    rect m2 [expr {$x - 0.1}] [expr {$y + $sel_w}] [expr {$x + 0.1}] [expr {$y_out + 0.15}]

    # pMOS: drain down to the output bar, source up to the top bar
    set x [{*}$u_x 0.255]
    rect m2 [expr {$x - 0.1}] [expr {$y_out - 0.15}] [expr {$x + 0.1}] [expr {$y_p + 0.4}]
    set x [{*}$u_x -0.255]
    rect m2 [expr {$x - 0.1}] [expr {$y_p + $p_h}] [expr {$x + 0.1}] [expr {$y_top + 0.15}]
    rect m2 [{*}$u_x -1.14] [expr {$y_top - 0.15}] [{*}$u_x -0.155] [expr {$y_top + 0.15}]
    rect m2 [{*}$u_x 0.155] [expr {$y_out - 0.15}] [{*}$u_x $out_end] [expr {$y_out + 0.15}]

    # input line through both bars
    set in_x [{*}$u_x -0.9]
    rect m3 [expr {$in_x - 0.15}] [expr {$y - 0.99}] [expr {$in_x + 0.15}] [expr {$y_top + 0.24}]
    via 2 $in_x [expr {$y - 0.75}] 0.48 0.3
    via 2 $in_x $y_top 0.48 0.3

    # gate pickups up to the row's lines
    set gate_y [expr {$y + $sel_w + 0.4}]
    set x [{*}$u_x -3.0]
    rect m1 [{*}$u_x -3.24] [expr {$gate_y - 0.08}] [{*}$u_x -0.2] [expr {$gate_y + 0.08}]
    via 1 $x $gate_y
    via 2 $x $gate_y
    drop $x $gate_y $n_line

    set gate_y [expr {$y_p + $p_h + 0.53}]
    set x [{*}$u_x 3.0]
    rect m1 [{*}$u_x 0.0] [expr {$gate_y - 0.08}] [{*}$u_x 3.24] [expr {$gate_y + 0.08}]
    via 1 $x $gate_y
    via 2 $x $gate_y
    drop $x $gate_y $p_line

    # The switch pMOS reaches more than 20 um below the row's well tap, so a
    # second tap runs beside it for LU.a.
    if {$wide} {
        set x [{*}$u_x -2.0]
        set y_tap [well_tap_y $y $p_h]
        rect nsd [expr {$x - 0.3}] [expr {$y_p + 0.4}] [expr {$x + 0.3}] [expr {$y_tap + 0.3}]
        rect nsc [expr {$x - 0.15}] [expr {$y_p + 0.55}] [expr {$x + 0.15}] [expr {$y_tap - 0.15}]
        rect m1 [expr {$x - 0.2}] [expr {$y_p + 0.5}] [expr {$x + 0.2}] $y_tap
    }

    return $in_x
}

# Well and tie of one row side, from x_inner to x_outer; side is the sign of
# the outer edge, where the rails are
proc row_frame {y x_inner x_outer side p_h} {
    global vss_rail_x vvar_rail_x
    set vss_x  [expr {$side * $vss_rail_x}]
    set vvar_x [expr {$side * $vvar_rail_x}]
    set y_tap [well_tap_y $y $p_h]
    rect nwell $x_inner [p_base $y] $x_outer [expr {$y_tap + 0.6}]
    well_tap [expr {min($x_inner, $x_outer) + 0.4}] [expr {max($x_inner, $x_outer) - 0.4}] $y_tap
    rect m1 [expr {$x_outer - $side * 0.4}] [expr {$y_tap - 0.2}] [expr {$vvar_x + $side * 0.3}] [expr {$y_tap + 0.2}]
    stack $vvar_x $y_tap 1 3
    tie $x_inner [expr {$y - 1.9}] $x_outer [expr {$y - 1.5}]
    rect m1 $x_outer [expr {$y - 1.9}] [expr {$vss_x + $side * 0.3}] [expr {$y - 1.5}]
    stack $vss_x [expr {$y - 1.7}] 1 3
}

# ------------------------------------------------------------------------------
# Selector trees
# ------------------------------------------------------------------------------
# Left tree gate i takes tap i; its mirror on the right takes tap 8 - i.
# Gate lines: line a holds the bit, line b its complement.

set level0_gate {}
for {set i 0} {$i < 8} {incr i} {
    lappend level0_gate [expr {$tree_x0 + $tg_pitch * $i}]
}

foreach tree {-1 1} {
    # tree = -1 is the left (VC1) tree; every x is mirrored for the right one
    set mirror [expr {-$tree}]
    set outward $tree
    set mid {}

    # level 0
    set y $level_y(0)
    for {set i 0} {$i < 8} {incr i} {
        set cx [expr {$mirror * [lindex $level0_gate $i]}]
        set side [expr {$i % 2 == 0 ? $mirror : -$mirror}]
        set n_line [expr {$i % 2 == 0 ? [line_b $y] : [line_a $y]}]
        set p_line [expr {$i % 2 == 0 ? [line_a $y] : [line_b $y]}]
        set in_x [tg $cx $y $side 0 [expr {$tg_pitch / 2.0}] $n_line $p_line]
        set tap [expr {$tree < 0 ? $i : 8 - $i}]
        drop $in_x [expr {$y - 0.9}] [tap_line $tap]
        if {$i % 2 == 0} {
            lappend mid [expr {$cx + $side * $tg_pitch / 2.0}]
        }
    }
    set edge [expr {$mirror * ([lindex $level0_gate 0] - 3.6)}]
    set inner [expr {$mirror * ([lindex $level0_gate 7] + 3.6)}]
    row_frame $y $inner $edge $outward $sel_w

    # levels 1 and 2, then the switch
    set nodes $mid
    foreach level {1 2} {
        set y $level_y($level)
        set below [out_bar $level_y([expr {$level - 1}])]
        set next {}
        set count [llength $nodes]
        for {set j 0} {$j < $count} {incr j 2} {
            set left_node  [lindex $nodes $j]
            set right_node [lindex $nodes [expr {$j + 1}]]
            set meet [expr {($left_node + $right_node) / 2.0}]
            foreach node [list $left_node $right_node] k {0 1} {
                set side [expr {$k == 0 ? $mirror : -$mirror}]
                set cx [expr {$node + 0.9 * $side}]
                set n_line [expr {$k == 0 ? [line_b $y] : [line_a $y]}]
                set p_line [expr {$k == 0 ? [line_a $y] : [line_b $y]}]
                set in_x [tg $cx $y $side 0 [expr {abs($meet - $cx)}] $n_line $p_line]
                rect m3 [expr {$in_x - 0.15}] [expr {$below - 0.24}] [expr {$in_x + 0.15}] [expr {$y - 0.9}]
                via 2 $in_x $below 0.48 0.3
                if {$k == 0 && $j == 0} { set first_edge [expr {$cx - $mirror * 3.6}] }
                if {$k == 1} { set last_edge [expr {$cx + $mirror * 3.6}] }
            }
            lappend next $meet
        }
        row_frame $y $last_edge $first_edge $outward $sel_w
        set nodes $next
    }

    # EN switch with the output bar out to the pull-down
    set y $switch_y
    set tap_node [lindex $nodes 0]
    set side [expr {-$mirror}]
    set cx [expr {$tap_node + 0.9 * $side}]
    set pull_x [expr {$cx + $side * 7.6}]               ;# pull-down centre
    set out_end [expr {abs($pull_x - 0.255 * $side - $cx) + 0.1}]
    set in_x [tg $cx $y $side 1 $out_end [line_b $y $switch_p_w] [line_a $y $switch_p_w]]
    set below [out_bar $level_y(2)]
    rect m3 [expr {$in_x - 0.15}] [expr {$below - 0.24}] [expr {$in_x + 0.15}] [expr {$y - 0.9}]
    via 2 $in_x $below 0.48 0.3

    # pull-down: drain across the output bar, source to the tie, gate to enb
    set pull_y [expr {[out_bar $y] - 3.5}]
    place $pull_cell [expr {$pull_x - 0.405}] $pull_y
    set source_x [expr {$pull_x + 0.255 * $side}]
    rect m1 [expr {$source_x - 0.15}] [expr {$y - 1.7}] [expr {$source_x + 0.15}] [expr {$pull_y + 0.4}]
    rect m1 [expr {$pull_x - 0.24}] [expr {$pull_y + 4.32}] [expr {$pull_x + 0.24}] [expr {$pull_y + 5.44}]
    via 1 $pull_x [expr {$pull_y + 5.2}]
    via 2 $pull_x [expr {$pull_y + 5.2}]
    drop $pull_x [expr {$pull_y + 5.2}] [line_a $y $switch_p_w]

    # switch output (VC1 or VC2) into the bypass MIM's bottom plate on its side
    set plate_x [expr {$cx + $side * 5.7}]
    stack $plate_x [out_bar $y] 2 5
    set plate_stack_x($tree) $plate_x

    # the tap node up through the MIM level to TopMetal2
    rect m3 [expr {$in_x - 0.15}] [top_bar $y $switch_p_w] [expr {$in_x + 0.15}] [expr {$tap_stack_y + 0.24}]
    stack $in_x $tap_stack_y 3 7
    set tap_stack_x($tree) $in_x

    set edge [expr {$pull_x - $mirror * 1.5}]
    set inner [expr {$cx + $mirror * 3.7}]
    row_frame $y $inner [expr {$cx - $mirror * 3.6}] $outward $switch_p_w
    tie $edge [expr {$y - 1.9}] [expr {$cx - $mirror * 3.6}] [expr {$y - 1.5}]

    # rails at the outer edge; the vss rail drops into the MIM ground plane
    set vss_x  [expr {$outward * $vss_rail_x}]
    set vvar_x [expr {$outward * $vvar_rail_x}]
    rect m3 [expr {$vss_x - 0.2}] [expr {$level_y(0) - 1.94}] [expr {$vss_x + 0.2}] [expr {$switch_y - 1.46}]
    stack $vss_x [expr {$level_y(0) - 1.7}] 3 5
    drop $vvar_x [well_tap_y $level_y(0) $sel_w] $vvar_line_y
}

# row lines
foreach level {0 1 2} reach {88.3 83.6 76.0} {
    hline m4 -$reach $reach [line_a $level_y($level)]
    hline m4 -$reach $reach [line_b $level_y($level)]
}
hline m4 -67.4 67.4 [line_a $switch_y $switch_p_w]
hline m4 -67.4 67.4 [line_b $switch_y $switch_p_w]
hline m4 -$vvar_rail_x $vvar_rail_x $vvar_line_y
for {set k 0} {$k <= 8} {incr k} {
    hline m4 -86.2 86.2 [tap_line $k]
}

# ------------------------------------------------------------------------------
# String: eight segments between two dummies, one row on the axis
# ------------------------------------------------------------------------------

set seg_pitch 5.2
set seg_half  [expr {$seg_w / 2.0}]
set bottom_y  [expr {$string_y + 0.33}]
set top_y     [expr {$string_y + 3.09}]
set axis_tie_y [expr {$level0_y + 4.8}]
for {set m 0} {$m < 10} {incr m} {
    set x [expr {($m - 4.5) * $seg_pitch}]
    set seg_x($m) $x
    place $seg_cell [expr {$x - $seg_half}] [expr {$string_y + 0.18}]
    rect m1 [expr {$x - 1.98}] [expr {$bottom_y - 0.15}] [expr {$x + 1.98}] [expr {$bottom_y + 0.15}]
    rect m1 [expr {$x - 1.98}] [expr {$top_y - 0.15}] [expr {$x + 1.98}] [expr {$top_y + 0.15}]
}

# dummies: both ends on vss through the axis tie
foreach m {0 9} outer {-1 1} {
    set x [expr {$seg_x($m) + $outer * 2.05}]
    rect m1 [expr {$x - 0.15}] [expr {$bottom_y - 0.15}] [expr {$x + 0.15}] [expr {$axis_tie_y + 0.2}]
    rect m1 [expr {min($x, $seg_x($m)) - 0.15}] [expr {$bottom_y - 0.15}] [expr {max($x, $seg_x($m)) + 0.15}] [expr {$bottom_y + 0.15}]
    rect m1 [expr {min($x, $seg_x($m)) - 0.15}] [expr {$top_y - 0.15}] [expr {max($x, $seg_x($m)) + 0.15}] [expr {$top_y + 0.15}]
}
tie [expr {$seg_x(0) - 2.2}] [expr {$axis_tie_y - 0.2}] [expr {$seg_x(9) + 2.2}] [expr {$axis_tie_y + 0.2}]
stack -10.4 $axis_tie_y 1 5

# straps: tap k joins segments k and k + 1, on top for odd k
for {set k 1} {$k <= 7} {incr k} {
    set y [expr {$k % 2 ? $top_y : $bottom_y}]
    rect m1 [expr {$seg_x($k) - 1.98}] [expr {$y - 0.15}] [expr {$seg_x([expr {$k + 1}]) + 1.98}] [expr {$y + 0.15}]
    set tap_x($k) [expr {($seg_x($k) + $seg_x([expr {$k + 1}])) / 2.0}]
    set tap_y($k) $y
}
set tap_x(0) $seg_x(1)
set tap_y(0) $bottom_y
set tap_x(8) $seg_x(8)
set tap_y(8) $bottom_y

# taps down to their lines; IREF goes on to the bottom edge
for {set k 0} {$k <= 8} {incr k} {
    stack $tap_x($k) $tap_y($k) 1 3
    drop $tap_x($k) $tap_y($k) [tap_line $k]
}
rect m3 [expr {$tap_x(8) - 0.25}] 0 [expr {$tap_x(8) + 0.25}] [tap_line 8]
port_label iref m3 [expr {$tap_x(8) - 0.25}] 0 [expr {$tap_x(8) + 0.25}] 0.5 1

# ------------------------------------------------------------------------------
# Replica diode, lift resistor and VVAR resistor above the string
# ------------------------------------------------------------------------------

set res_base [expr {$level0_y + 6.0}]

# tap0 up on Metal2 to the lift resistor
place $lift_cell [expr {$tap_x(0) - $narrow_res_w / 2.0}] [expr {$res_base + 0.18}]
rect m2 [expr {$tap_x(0) - 0.15}] $tap_y(0) [expr {$tap_x(0) + 0.15}] [expr {$res_base + 0.33}]
rect m1 [expr {$tap_x(0) - 0.48}] [expr {$res_base + 0.18}] [expr {$tap_x(0) + 0.48}] [expr {$res_base + 0.48}]
via 1 $tap_x(0) [expr {$res_base + 0.33}]

# replica: left strip vss, right strip drain and gate (foot)
set foot_y [expr {$res_base + $lift_l + 0.89}]
set replica_x0 -23.5
set replica_y [expr {$res_base + 1.5}]
place $replica_cell $replica_x0 $replica_y
set x [expr {$replica_x0 + 0.15}]
rect m1 [expr {$x - 0.15}] [expr {$axis_tie_y - 0.2}] [expr {$x + 0.15}] [expr {$replica_y + 0.4}]
set drain_x [expr {$replica_x0 + 0.66}]
set gate_top [expr {$replica_y + $replica_w + 0.32}]
rect m1 [expr {$drain_x - 0.24}] $gate_top [expr {$drain_x + 0.24}] [expr {$foot_y + 0.4}]
rect m2 [expr {$drain_x - 0.1}] [expr {$replica_y + $replica_w}] [expr {$drain_x + 0.1}] [expr {$foot_y + 0.3}]
via 1 $drain_x [expr {$foot_y + 0.16}]
rect m2 $drain_x [expr {$foot_y - 0.08}] $tap_x(0) [expr {$foot_y + 0.4}]
rect m1 [expr {$tap_x(0) - 0.48}] [expr {$foot_y - 0.08}] [expr {$tap_x(0) + 0.48}] [expr {$foot_y + 0.09}]
via 1 $tap_x(0) [expr {$foot_y + 0.16}]

# IREF up on Metal2 to the VVAR resistor; VVAR on Metal3 to its line
place $var_res_cell [expr {$tap_x(8) - $narrow_res_w / 2.0}] [expr {$res_base + 0.18}]
rect m2 [expr {$tap_x(8) - 0.15}] $tap_y(8) [expr {$tap_x(8) + 0.15}] [expr {$res_base + 0.33}]
rect m1 [expr {$tap_x(8) - 0.48}] [expr {$res_base + 0.18}] [expr {$tap_x(8) + 0.48}] [expr {$res_base + 0.48}]
via 1 $tap_x(8) [expr {$res_base + 0.33}]
set vvar_res_top [expr {$res_base + 4.49}]
rect m1 [expr {$tap_x(8) - 0.48}] [expr {$vvar_res_top - 0.15}] [expr {$tap_x(8) + 0.48}] [expr {$vvar_res_top + 0.15}]
stack $tap_x(8) $vvar_res_top 1 3
drop $tap_x(8) $vvar_res_top $vvar_line_y

# ------------------------------------------------------------------------------
# Inverters on the axis, on the VDD well
# ------------------------------------------------------------------------------
# name, centre, nMOS width, input line, output line, and the lines each joins
set inverters {
    t2 -6.7 1.0 t2_line t2b_line
    t0 -1.5 1.0 t0_line t0b_line
    t1  3.7 1.0 t1_line t1b_line
    en  8.9 2.0 en_line enb_line
    enb 14.1 2.0 enb_line enbuf_line
}
set rail_y [expr {$inv_y + 8.5}]
foreach {name xc wn in_line out_line} $inverters {
    set wp [expr {2 * $wn}]
    place $inv_n_cell($wn) [expr {$xc - 0.405}] $inv_y
    place $inv_p_cell($wn) [expr {$xc - 0.715}] [expr {$inv_y + 3.2}]

    # source to the tie, drains joined on Metal2, output stub to the right
    rect m1 [expr {$xc - 0.405}] [expr {$inv_y - 1.7}] [expr {$xc - 0.105}] [expr {$inv_y + 0.3}]
    rect m2 [expr {$xc + 0.155}] [expr {$inv_y + 0.21}] [expr {$xc + 0.355}] [expr {$inv_y + 3.2 + $wp + 0.28}]
    rect m2 [expr {$xc + 0.155}] [expr {$inv_y + 2.7}] [expr {$xc + 1.34}] [expr {$inv_y + 3.0}]
    via 2 [expr {$xc + 1.1}] [expr {$inv_y + 2.85}]
    rect m2 [expr {$xc - 0.355}] [expr {$inv_y + 3.2 + $wp}] [expr {$xc - 0.155}] [expr {$rail_y + 0.2}]

    # gates to the input line on the left
    set n_gate [expr {$inv_y + $wn + 0.4}]
    set p_gate [expr {$inv_y + 3.2 + $wp + 0.53}]
    foreach gate_y [list $n_gate $p_gate] {
        rect m1 [expr {$xc - 1.34}] [expr {$gate_y - 0.08}] [expr {$xc + 0.255}] [expr {$gate_y + 0.08}]
        via 1 [expr {$xc - 1.1}] $gate_y
        via 2 [expr {$xc - 1.1}] $gate_y
    }
    set inv_in($name) [expr {$xc - 1.1}]
    set inv_out($name) [expr {$xc + 1.1}]
    set top_gate($name) $p_gate
    set bottom_gate($name) $n_gate
}
rect nwell -9.0 [expr {$inv_y + 3.2}] 16.2 [expr {$inv_y + 9.1}]
well_tap -8.6 15.8 $rail_y
rect m2 -13.3 [expr {$rail_y - 0.2}] 15.8 [expr {$rail_y + 0.2}]
foreach x {-8.6 -4.1 1.1 6.3 11.5 15.6} {
    via 1 $x $rail_y 0.4 0.4
}
tie -14.0 [expr {$inv_y - 1.9}] 16.2 [expr {$inv_y - 1.5}]
stack -10.4 [expr {$inv_y - 1.7}] 1 5

# pin lines from the bottom edge to the inverter inputs and row lines
set out_stub [expr {$inv_y + 2.85}]
rect m3 [expr {$inv_in(t0) - 0.15}] 0 [expr {$inv_in(t0) + 0.15}] [expr {max($top_gate(t0), [line_a $level_y(0)]) + 0.24}]
via 3 $inv_in(t0) [line_a $level_y(0)]
drop $inv_out(t0) $out_stub [line_b $level_y(0)]

rect m3 [expr {$inv_in(t1) - 0.15}] 0 [expr {$inv_in(t1) + 0.15}] [expr {[line_a $level_y(1)] + 0.24}]
via 3 $inv_in(t1) [line_a $level_y(1)]
drop $inv_out(t1) $out_stub [line_b $level_y(1)]

rect m3 [expr {$inv_in(t2) - 0.15}] 0 [expr {$inv_in(t2) + 0.15}] [expr {[line_a $level_y(2)] + 0.24}]
via 3 $inv_in(t2) [line_a $level_y(2)]
drop $inv_out(t2) $out_stub [line_b $level_y(2)]

rect m3 [expr {$inv_in(en) - 0.15}] 0 [expr {$inv_in(en) + 0.15}] [expr {$top_gate(en) + 0.24}]
drop $inv_out(en) $out_stub [line_a $switch_y $switch_p_w]
drop $inv_in(enb) $bottom_gate(enb) [line_a $switch_y $switch_p_w]
drop $inv_out(enb) $out_stub [line_b $switch_y $switch_p_w]

set vdd_x -13.0
rect m3 [expr {$vdd_x - 0.25}] 0 [expr {$vdd_x + 0.25}] [expr {$rail_y + 0.24}]
via 2 $vdd_x $rail_y

foreach {name index} {en 2 t0 3 t1 4 t2 5} {
    port_label $name m3 [expr {$inv_in($name) - 0.15}] 0 [expr {$inv_in($name) + 0.15}] 0.5 $index
}
port_label vdd m3 [expr {$vdd_x - 0.25}] 0 [expr {$vdd_x + 0.25}] 0.5 9

# ------------------------------------------------------------------------------
# MIM array: tap decoupling in three rows, bypass and VVAR MIMs on top
# ------------------------------------------------------------------------------

set tap_side  [cap_side $tap_cap]
set tap_pitch [expr {$tap_side + $cap_gap}]
set row_d_y   [expr {1.0 + 3 * $tap_pitch}]
set column_x  {}
for {set k 0} {$k < 4} {incr k} {
    lappend column_x [expr {-$half_width + 1.0 + $tap_side / 2.0 + $k * $tap_pitch}]
}

# TopMetal2 tap networks: a line over each column, joined in the row gap
foreach column {0 1 2 3} {
    set x [lindex $column_x $column]
    for {set row 0} {$row < 3} {incr row} {
        set y0 [expr {1.0 + $row * $tap_pitch}]
        place $tap_cap_cell [expr {$x - $tap_side / 2.0}] $y0
        centred via6 $x [expr {$y0 + $tap_side / 2.0}] 3.0 3.0
    }
    set top [expr {$column == 0 || $column == 3 ? $tap_stack_y + 2.0 : $row_d_y - $cap_gap / 2.0 + 2.0}]
    rect m7 [expr {$x - 2.0}] 2.0 [expr {$x + 2.0}] $top
}
# The VC pin strips run along the top edge.
set strip_top [expr {$block_top - 1.0}]
set strip_y   [expr {$strip_top - 0.9}]
set cross_stub 5.0

foreach side {-1 1} {
    set outer [expr {$side * abs([lindex $column_x 0])}]
    set inner [expr {$side * abs([lindex $column_x 1])}]
    set gap_y [expr {$row_d_y - $cap_gap / 2.0}]
    rect m7 [expr {$outer + 2.0 * $side}] [expr {$gap_y - 2.0}] [expr {$inner - 2.0 * $side}] [expr {$gap_y + 2.0}]

    # bypass MIM: its bottom plate is this side's VC output, under the
    # switch output's stack, and its top plate is the other side's VC
    set bypass_side [cap_side $bypass_cap]
    set bypass_inner [expr {$plate_stack_x($side) - $side * 1.05}]
    set bypass_x0 [expr {$side < 0 ? $bypass_inner - $bypass_side : $bypass_inner}]
    place $bypass_cap_cell $bypass_x0 $row_d_y
    set bypass_cy [expr {$row_d_y + $bypass_side / 2.0}]

    # tap stack joins the network on a TopMetal2 tab
    set stack_x $tap_stack_x($side)
    rect m7 [expr {$outer + 2.0 * $side}] [expr {$tap_stack_y - 2.0}] [expr {$stack_x - 1.1 * $side}] [expr {$tap_stack_y + 2.0}]

    # VC pin: a Metal5 line from the bypass plate up to the top edge, then
    # along it
    set riser [expr {$bypass_inner - $side * 1.5}]
    rect m5 [expr {min($riser, $bypass_inner)}] [expr {$row_d_y + $bypass_side - 1.0}] \
        [expr {max($riser, $bypass_inner)}] $strip_top
    rect m5 $riser $strip_y [expr {$side * ($pin_x - 0.3)}] $strip_top
    set name [expr {$side < 0 ? "vc1" : "vc2"}]
    set index [expr {$side < 0 ? 6 : 7}]
    port_label $name m5 [expr {$side * $pin_x - 0.3}] $strip_y [expr {$side * $pin_x + 0.3}] $block_top $index

    # crossing lines: this side's VC (a Metal5 stub inward of the plate)
    # up to TopMetal2 and across to the other MIM's top plate; VC1's line
    # runs lower than VC2's
    set cross_y [expr {$side < 0 ? $bypass_cy - 4.0 : $bypass_cy + 4.0}]
    set stub_x [expr {$bypass_inner - $side * $cross_stub}]
    rect m5 [expr {min($stub_x, $bypass_inner) - 0.45}] [expr {$cross_y - 0.45}] \
        [expr {max($stub_x, $bypass_inner) + 0.45}] [expr {$cross_y + 0.45}]
    stack $stub_x $cross_y 5 7
    set far_x [expr {-$side * (abs($bypass_inner) + $bypass_side / 2.0)}]
    rect m7 [expr {min($stub_x, $far_x) - 1.1}] [expr {$cross_y - 1.1}] \
        [expr {max($stub_x, $far_x) + 1.1}] [expr {$cross_y + 1.1}]
    centred via6 $far_x $cross_y 2.0 2.0

    # VVAR MIM, bottom plate bridged to the ground plane
    set var_half [expr {[cap_side $var_cap] / 2.0}]
    set x [lindex $column_x [expr {$side < 0 ? 1 : 2}]]
    place $var_cap_cell [expr {$x - $var_half}] $row_d_y
    centred via6 $x $vvar_line_y 3.0 3.0
    rect m5 [expr {$x - $var_half}] [expr {$row_d_y - 0.7}] [expr {$x + $var_half}] [expr {$row_d_y + 0.4}]
}

# VVAR: line up through the MIM level to the strap over both VVAR MIMs, pin on the axis
stack 0 $vvar_line_y 4 7
set var_x [lindex $column_x 2]
rect m7 [expr {-$var_x - 2.0}] [expr {$vvar_line_y - 2.0}] [expr {$var_x + 2.0}] [expr {$vvar_line_y + 2.0}]
rect m5 -0.3 $vvar_line_y 0.3 $block_top
port_label vvar m5 -0.3 [expr {$block_top - 1.0}] 0.3 $block_top 8

# ground plane under the tap MIMs, vss pin along the bottom edge
rect m5 -$half_width 0 $half_width [expr {$row_d_y - 0.6}]
port_label vss m5 -$half_width 0 $half_width 1.0 10

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write vco_bias_magic.gds
quit -noprompt
