# ------------------------------------------------------------------------------
# vco_core.tcl   drawn VCO core, devices placed and wired by coordinates
# ------------------------------------------------------------------------------
# Run by Magic from build/layout/vco_core (make layout). Lengths are in um. The core is
# mirrored about x = 0: outp on the left, outn on the right.

# ------------------------------------------------------------------------------
# Device sizes (ip/vco_pair.sp, ip/vco_varactor.sp, ip/vco_capbank.sp, ip/vco_core.sp)
# ------------------------------------------------------------------------------

set pair_w          14.0     ;# total width of one pair instance
set pair_l          0.13
set pair_fingers    4
set pair_instances  4        ;# instances on each side
set pair_cap        14.6
set pair_res_l      5.5

set var_w           18.0
set var_l           1.0
set var_fingers     5
set var_cap         22.7
set var_res_l       40.0

set unit_cap        5.9
set switch_w        6.0
set switch_l        0.13
set switch_fingers  3
set bias_res_l      40.0

set inv_w           0.5
set inv_l           0.13

set fixed_cap       27.5

set res_w           0.5

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set tank_x          6.5      ;# centre of each TopMetal2 tank line
set tank_width      4.0
set cap_offset      4.0      ;# coupling and varactor MIMs sit this far outside the lines
set row_pitch       8.0      ;# bank unit rows
set bank_base       22.0     ;# centre of the lowest bank row
set inv_base        2.0
set inv_pitch       4.0
set b_line_x0       -1.2     ;# bit lines on the axis between the MIM columns (Metal5)
set b_line_pitch    0.8
set bx_line_x0      45.0     ;# off-level lines at both outer edges (Metal5)
set bx_line_pitch   1.2
set vvar_line_x     11.5
set res_inner_x     3.0      ;# inner end of the bank and varactor bias resistors
set tie_x           1.6      ;# axis substrate ties, inner edge

# bit of each bank row, bottom to top (bit k has 2^k rows)
set row_bits {3 3 3 3 3 3 3 3 2 2 2 2 1 1 0}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# x of strip j (0 at the left) of an nMOS placed at x0
proc strip_x {x0 length j} {
    return [expr {$x0 + 0.15 + $j * ($length + 0.38)}]
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

load vco_core
units microns

set pair_finger_w  [expr {$pair_w / $pair_fingers}]
set var_finger_w   [expr {$var_w / $var_fingers}]
set switch_finger_w [expr {$switch_w / $switch_fingers}]

set mos_style {topc 1 botc 0 conn_gates 1 viagate 0 viasrc 100 viadrn 100 guard 0}

# The pair's sources stay on Metal1, and its contacts cover the middle half of
# each finger: full-length Metal1 and Metal2 strips side by side put about
# 0.6 fF of drain-to-source coupling on every drain strip.
set pair_cover  50
set pair_cell   [magic::gencell_makecell sg13g2::sg13_lv_nmos w $pair_finger_w l $pair_l nf $pair_fingers {*}$mos_style viasrc 0 viadrn $pair_cover diffcov $pair_cover]
set dummy_cell  [magic::gencell_makecell sg13g2::sg13_lv_nmos w $pair_finger_w l $pair_l nf 1 {*}$mos_style viasrc 0 viadrn 0]
set var_cell    [magic::gencell_makecell sg13g2::sg13_lv_nmos w $var_finger_w l $var_l nf $var_fingers {*}$mos_style]
set switch_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w $switch_finger_w l $switch_l nf $switch_fingers {*}$mos_style viasrc 0]
set invn_cell   [magic::gencell_makecell sg13g2::sg13_lv_nmos w $inv_w l $inv_l nf 1 {*}$mos_style]
set invp_cell   [magic::gencell_makecell sg13g2::sg13_lv_pmos w $inv_w l $inv_l nf 1 {*}$mos_style]

set pair_res_cell [magic::gencell_makecell sg13g2::rppd w $res_w l $pair_res_l bar 0 guard 0 vias 0]
set var_res_cell  [magic::gencell_makecell sg13g2::rppd w $res_w l $var_res_l bar 0 guard 0 vias 0]
set bias_res_cell [magic::gencell_makecell sg13g2::rppd w $res_w l $bias_res_l bar 0 guard 0 vias 0]

set pair_cap_cell  [magic::gencell_makecell sg13g2::cap_cmim w $pair_cap l $pair_cap]
set var_cap_cell   [magic::gencell_makecell sg13g2::cap_cmim w $var_cap l $var_cap]
set unit_cap_cell  [magic::gencell_makecell sg13g2::cap_cmim w $unit_cap l $unit_cap]
set fixed_cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $fixed_cap l $fixed_cap]

load vco_core
units microns
box values 0 0 0 0

# MIM cell side: bottom plate 0.6 beyond the dielectric
proc cap_side {size} { return [expr {$size + 1.2}] }

# rppd poly length: 0.43 um contact heads at each end
proc res_length {length} { return [expr {$length + 0.86}] }

# ------------------------------------------------------------------------------
# Vertical positions
# ------------------------------------------------------------------------------

set bank_rows      [llength $row_bits]
set unit_half      [expr {[cap_side $unit_cap] / 2.0}]
set bank_top       [expr {$bank_base + ($bank_rows - 1) * $row_pitch + $unit_half}]
set bank_bottom    [expr {$bank_base - $unit_half}]

set var_res_y      [expr {$bank_top + 1.2}]
set vvar_stub_y    [expr {$var_res_y - 0.6}]
set var_base       [expr {$var_res_y + 2.6}]
set vtune_y        [expr {$var_base - 1.0}]
set gv_y           [expr {$var_base + $var_finger_w + 1.3}]
set var_cap_base   [expr {$gv_y + 1.0}]
set var_cap_top    [expr {$var_cap_base + [cap_side $var_cap]}]

set pair_base      [expr {$var_cap_top + 2.8}]
set pair_tie_y     [expr {$pair_base - 1.3}]
set pair_top       [expr {$pair_base + $pair_finger_w + 0.55}]
set gate_low_y     [expr {$pair_top + 1.05}]
set gate_high_y    [expr {$pair_top + 1.85}]
set tank_low_y     [expr {$pair_top + 3.05}]
set tank_high_y    [expr {$pair_top + 5.55}]
set pair_res_base  [expr {$tank_high_y + 3.4}]
set pair_cap_base  [expr {$tank_high_y + 5.9}]
set pair_cap_centre [expr {$pair_cap_base + [cap_side $pair_cap] / 2.0}]

set fixed_base     [expr {max($pair_cap_base + [cap_side $pair_cap], $pair_res_base + [res_length $pair_res_l] + 1.0) + 2.8}]
set fixed_tie_y    [expr {$fixed_base - 1.5}]
set core_top       [expr {$fixed_base + [cap_side $fixed_cap] + 1.0}]

# ------------------------------------------------------------------------------
# Tank lines (TopMetal2) and fixed MIMs
# ------------------------------------------------------------------------------

foreach side {-1 1} {
    set x [expr {$side * $tank_x}]
    rect m7 [expr {$x - $tank_width/2.0}] $bank_bottom [expr {$x + $tank_width/2.0}] $core_top
}

# Each fixed MIM sits outside its line, which lands on the inner strip of the
# top plate, so that the two bottom plates stay clear of the axis.
set fixed_half [expr {[cap_side $fixed_cap] / 2.0}]
set fixed_x    [expr {$tank_x + $fixed_half - 3.8}]
foreach side {-1 1} {
    set x [expr {$side * $fixed_x}]
    set line_x [expr {$side * $tank_x}]
    place $fixed_cap_cell [expr {$x - $fixed_half}] $fixed_base
    centred via6 $line_x [expr {$fixed_base + $fixed_half}] [expr {$tank_width - 0.2}] [expr {$fixed_cap - 1.0}]

    # bottom plate to the tie strip below it
    rect m5 [expr {$x - $fixed_half + 1.0}] [expr {$fixed_tie_y - 0.4}] \
        [expr {$x + $fixed_half - 1.0}] [expr {$fixed_base + 0.1}]
    foreach offset {-10 -4 2 8} {
        stack [expr {$x + $side * $offset}] $fixed_tie_y 1 5
    }
}
set fixed_reach [expr {$fixed_x + $fixed_half}]
tie [expr {-$fixed_reach + 0.5}] [expr {$fixed_tie_y - 0.2}] [expr {$fixed_reach - 0.5}] [expr {$fixed_tie_y + 0.2}]

# ------------------------------------------------------------------------------
# Cross-coupled pair, ABBA BAAB with a dummy finger at each end
# ------------------------------------------------------------------------------

set pair_pitch   [expr {$pair_l + 0.38}]
set pair_width   [expr {0.3 + $pair_fingers * $pair_pitch}]
set dummy_width  [expr {0.3 + $pair_pitch}]
set pair_gap     0.7
set pair_count   [expr {2 * $pair_instances}]
if {$pair_instances % 2} {
    error "pair_instances must be even for the ABBA BAAB order"
}
set pair_span    [expr {2 * ($dummy_width + $pair_gap) + $pair_count * $pair_width + ($pair_count - 1) * $pair_gap}]
set pair_left    [q [expr {-$pair_span / 2.0}]]
set pair_right   [expr {$pair_left + $pair_span}]

# substrate tie under the pair, which takes the sources on Metal1
tie [expr {$pair_left - 1.2}] [expr {$pair_tie_y - 0.15}] [expr {$pair_right + 1.2}] [expr {$pair_tie_y + 0.15}]
rect m1 [expr {$pair_left - 1.2}] [expr {$pair_tie_y - 0.3}] [expr {$pair_right + 1.2}] [expr {$pair_tie_y + 0.3}]

# dummies: drain, source and gate on vss
foreach {x0 side} [list $pair_left -1 [expr {$pair_right - $dummy_width}] 1] {
    place $dummy_cell $x0 $pair_base
    foreach j {0 1} {
        set x [strip_x $x0 $pair_l $j]
        rect m1 [expr {$x - 0.15}] $pair_tie_y [expr {$x + 0.15}] [expr {$pair_base + 0.5}]
    }
    set gate_x [expr {$x0 + 0.405}]
    set rail_x [expr {$side < 0 ? $x0 - 0.55 : $x0 + $dummy_width + 0.55}]
    rect m1 [expr {$gate_x - 0.255}] [expr {$pair_base + $pair_finger_w + 0.32}] [expr {$gate_x + 0.255}] [expr {$pair_top + 0.35}]
    rect m1 $gate_x [expr {$pair_top + 0.05}] $rail_x [expr {$pair_top + 0.35}]
    rect m1 [expr {$rail_x - 0.15}] $pair_tie_y [expr {$rail_x + 0.15}] [expr {$pair_top + 0.35}]
}

# active instances: drains up to the tank buses, gates to the gate buses,
# sources down to the tie
set strip_centre [expr {$pair_base + 0.18 + $pair_finger_w / 2.0}]
set strip_half   [expr {($pair_finger_w - 0.14) * $pair_cover / 200.0}]
set x0 [expr {$pair_left + $dummy_width + $pair_gap}]
for {set i 0} {$i < $pair_count} {incr i} {
    set is_left [expr {$i < $pair_instances}]
    set mirror  [expr {$is_left ? $i : $pair_count - 1 - $i}]
    set is_a    [expr {(($mirror % 4) == 0 || ($mirror % 4) == 3) == $is_left}]
    set drain_y [expr {$is_a == $is_left ? $tank_low_y : $tank_high_y}]
    set gate_y  [expr {$is_a == $is_left ? $gate_low_y : $gate_high_y}]
    place $pair_cell $x0 $pair_base

    for {set j 0} {$j <= $pair_fingers} {incr j} {
        set x [strip_x $x0 $pair_l $j]
        if {$j % 2 == 0} {
            rect m2 [expr {$x - 0.1}] $strip_centre [expr {$x + 0.1}] [expr {$drain_y + 0.3}]
            centred via2 $x $drain_y 0.2 0.26
        } else {
            rect m1 [expr {$x - 0.13}] $pair_tie_y [expr {$x + 0.13}] [expr {$strip_centre - $strip_half + 0.2}]
        }
    }

    set x [strip_x $x0 $pair_l 1]
    rect m1 [expr {$x - 0.15}] [expr {$pair_base + $pair_finger_w + 0.32}] [expr {$x + 0.15}] [expr {$pair_top + 0.45}]
    via 1 $x [expr {$pair_top + 0.25}] 0.3 0.4
    rect m2 [expr {$x - 0.15}] [expr {$pair_top + 0.05}] [expr {$x + 0.15}] [expr {$gate_y + 0.24}]
    via 2 $x $gate_y 0.3 0.48

    set x0 [expr {$x0 + $pair_width + $pair_gap}]
}

# buses; each gate bus runs out to the coupling MIM on its own side
set cap_x        [expr {$tank_x + $cap_offset}]
set cap_half     [expr {[cap_side $pair_cap] / 2.0}]
set island_x     [expr {$cap_x + $cap_half + 1.7}]

# The gate buses change height at the axis, gp low on the left and high on
# the right and gn the mirror, so that both have the same neighbours. With gp
# below gn over the whole row, gn carried 18% more wiring capacitance.
set cross_x      0.9
set cross_y      [expr {($gate_low_y + $gate_high_y) / 2.0}]
rect m3 $pair_left [expr {$gate_low_y - 0.25}] -$cross_x [expr {$gate_low_y + 0.25}]
rect m3 $cross_x [expr {$gate_high_y - 0.25}] [expr {$island_x + 0.3}] [expr {$gate_high_y + 0.25}]
rect m3 [expr {-$island_x - 0.3}] [expr {$gate_high_y - 0.25}] 0.25 [expr {$gate_high_y + 0.25}]
rect m3 -0.25 [expr {$gate_low_y - 0.25}] 0.25 [expr {$gate_high_y + 0.25}]
rect m3 -0.25 [expr {$gate_low_y - 0.25}] $pair_right [expr {$gate_low_y + 0.25}]

# gp crosses on Metal5, clear of the VTUNE line that runs up the axis on
# Metal4. outp crosses on Metal3 below, so each side has one crossing of each
# kind.
stack -$cross_x $gate_low_y 3 5
stack $cross_x $gate_high_y 3 5
rect m5 [expr {-$cross_x - 0.24}] [expr {$cross_y - 0.15}] [expr {$cross_x + 0.24}] [expr {$cross_y + 0.15}]
rect m5 [expr {-$cross_x - 0.24}] $gate_low_y [expr {-$cross_x + 0.24}] [expr {$cross_y + 0.15}]
rect m5 [expr {$cross_x - 0.24}] [expr {$cross_y - 0.15}] [expr {$cross_x + 0.24}] $gate_high_y

# The tank buses change height at the axis in the same way, outp low on the
# left, so that each half of the row is the mirror of the other with outp and
# outn exchanged. outp crosses on Metal3 between the two middle instances'
# drain strips, and outn on Metal5 with via arrays, clear of VTUNE.
set jog_x  1.1
set jog_y  [expr {($tank_low_y + $tank_high_y) / 2.0}]
rect m3 [expr {min(-$cap_x - 0.7, $pair_left)}] [expr {$tank_low_y - 0.6}] -0.05 [expr {$tank_low_y + 0.6}]
rect m3 -0.45 [expr {$tank_low_y - 0.6}] -0.05 [expr {$tank_high_y + 0.6}]
rect m3 -0.45 [expr {$tank_high_y - 0.6}] $pair_right [expr {$tank_high_y + 0.6}]
rect m3 $pair_left [expr {$tank_high_y - 0.6}] -0.85 [expr {$tank_high_y + 0.6}]
rect m3 0.35 [expr {$tank_low_y - 0.6}] [expr {max($cap_x + 0.7, $pair_right)}] [expr {$tank_low_y + 0.6}]
foreach {x y} [list -$jog_x $tank_high_y $jog_x $tank_low_y] {
    centred via3 $x $y 0.7 0.9
    centred m4 $x $y 1.0 1.2
    centred via4 $x $y 0.7 0.9
    centred m5 $x $y 1.0 1.4
}
rect m5 [expr {-$jog_x - 0.5}] [expr {$jog_y - 0.5}] [expr {$jog_x + 0.5}] [expr {$jog_y + 0.5}]
rect m5 [expr {-$jog_x - 0.5}] [expr {$jog_y - 0.5}] [expr {-$jog_x + 0.5}] $tank_high_y
rect m5 [expr {$jog_x - 0.5}] $tank_low_y [expr {$jog_x + 0.5}] [expr {$jog_y + 0.5}]

# tank buses up to TopMetal2
foreach {side y} [list -1 $tank_low_y 1 $tank_low_y] {
    set x [expr {$side * $tank_x}]
    centred via3 $x $y 1.0 0.9
    centred m4 $x $y 1.3 1.2
    centred via4 $x $y 1.0 0.9
    centred m5 $x $y 1.6 1.4
    centred via5 $x $y 1.0 1.0
    centred m6 $x $y 2.4 2.4
    centred via6 $x $y 2.0 2.0
}

# coupling MIMs: cc2 (gn to outp) on the left, cc1 (gp to outn) on the right.
# Each lies under its own tank line, which adds only to its own coupling.
foreach {side tank_y gate_y} [list -1 $tank_low_y $gate_high_y 1 $tank_low_y $gate_high_y] {
    set x [expr {$side * $cap_x}]
    place $pair_cap_cell [expr {$x - $cap_half}] $pair_cap_base

    # bottom plate down to its tank bus
    rect m5 [expr {$x - 0.8}] [expr {$tank_y - 0.6}] [expr {$x + 0.8}] [expr {$pair_cap_base + 0.1}]
    centred m4 $x $tank_y 1.3 1.2
    centred via3 $x $tank_y 1.0 0.9
    centred via4 $x $tank_y 1.0 0.9

    # top plate through a TopMetal1 tab to the gate bus
    set tab_x [expr {$side * $island_x}]
    rect m6 [expr {$x + $side * ($cap_half - 1.2)}] [expr {$pair_cap_centre - 1.0}] \
        [expr {$tab_x + $side * 0.8}] [expr {$pair_cap_centre + 1.0}]
    via 5 $tab_x $pair_cap_centre
    via 4 $tab_x $pair_cap_centre
    rect m4 [expr {$tab_x - 0.25}] [expr {$gate_y - 0.24}] [expr {$tab_x + 0.25}] $pair_cap_centre
    via 3 $tab_x $gate_y
}

# gate resistors: rg1 (vc1 to gp) left, rg2 (vc2 to gn) right, each with its
# VC line up the axis to the top edge
foreach {side gate_y name index} [list -1 $gate_low_y vc1 3 1 $gate_low_y vc2 4] {
    set x [expr {$side * 2.25}]
    place $pair_res_cell [expr {$x - $res_w / 2.0}] $pair_res_base
    set top [expr {$pair_res_base + [res_length $pair_res_l]}]

    rect m1 [expr {$x - 0.23}] [expr {$pair_res_base - 0.7}] [expr {$x + 0.23}] [expr {$pair_res_base + 0.23}]
    stack $x [expr {$pair_res_base - 0.5}] 1 4
    rect m4 [expr {$x - 0.25}] [expr {$gate_y - 0.24}] [expr {$x + 0.25}] [expr {$pair_res_base - 0.5}]
    via 3 $x $gate_y

    rect m1 [expr {$x - 0.23}] [expr {$top - 0.23}] [expr {$x + 0.23}] [expr {$top + 0.7}]
    stack $x [expr {$top + 0.5}] 1 4
    rect m4 [expr {$x - 0.25}] [expr {$top + 0.5}] [expr {$x + 0.25}] $core_top
    port_label $name m4 [expr {$x - 0.25}] [expr {$core_top - 0.5}] [expr {$x + 0.25}] $core_top $index
}

# tie columns from the pair tie up to the fixed MIM tie
foreach side {-1 1} {
    set x [expr {$side * ($pair_right + 2.2)}]
    tie [expr {$x - 0.2}] $pair_tie_y [expr {$x + 0.2}] $fixed_tie_y
}

# ------------------------------------------------------------------------------
# Varactors
# ------------------------------------------------------------------------------

set var_pitch    [expr {$var_l + 0.38}]
set var_width    [expr {0.3 + $var_fingers * $var_pitch}]
set var_cap_half [expr {[cap_side $var_cap] / 2.0}]
set var_x        [expr {$tank_x + $cap_offset}]
set var_cap_x    [expr {max($var_x, $var_cap_half + 2.5)}]   ;# clear of the bit lines on the axis
set var_length   [res_length $var_res_l]

# tuning line: source/drain bar, then up the axis to the top edge
rect m2 [expr {-$var_x - $var_width / 2.0}] [expr {$vtune_y - 0.3}] [expr {$var_x + $var_width / 2.0}] [expr {$vtune_y + 0.3}]
stack 0 $vtune_y 2 4
rect m4 -0.25 $vtune_y 0.25 $core_top
port_label vtune m4 -0.25 [expr {$core_top - 0.5}] 0.25 $core_top 6

# VVAR stub joining both bias resistors and the VVAR line
rect m4 [expr {-$res_inner_x - $var_length - 0.55}] [expr {$vvar_stub_y - 0.2}] \
    [expr {$res_inner_x + $var_length + 0.55}] [expr {$vvar_stub_y + 0.2}]
via 4 $vvar_line_x $vvar_stub_y 0.6 0.48

foreach side {-1 1} {
    set centre [expr {$side * $var_x}]
    set x0 [expr {$centre - $var_width / 2.0}]
    place $var_cell $x0 $var_base
    for {set j 0} {$j <= $var_fingers} {incr j} {
        set x [strip_x $x0 $var_l $j]
        rect m2 [expr {$x - 0.1}] [expr {$vtune_y - 0.3}] [expr {$x + 0.1}] [expr {$var_base + 0.5}]
    }

    # gate straight up into the coupling MIM's bottom plate
    rect m1 [expr {$centre - 0.15}] [expr {$var_base + $var_finger_w + 0.32}] [expr {$centre + 0.15}] [expr {$gv_y + 0.24}]
    stack $centre $gv_y 1 5
    place $var_cap_cell [expr {$side * $var_cap_x - $var_cap_half}] $var_cap_base
    rect m5 [expr {$centre - 0.5}] [expr {$gv_y - 0.3}] [expr {$centre + 0.5}] [expr {$var_cap_base + 0.1}]
    centred via6 [expr {$side * $tank_x}] [expr {$var_cap_base + $var_cap_half}] [expr {$tank_width - 0.2}] [expr {$var_cap - 1.0}]

    # bias resistor, gate end at the axis, VVAR end outside
    set inner_end [expr {$side * $res_inner_x}]
    set outer_end [expr {$inner_end + $side * $var_length}]
    place $var_res_cell [expr {min($inner_end, $outer_end)}] $var_res_y 90
    set inner_contact [expr {$inner_end + $side * 0.15}]
    set outer_contact [expr {$outer_end - $side * 0.15}]
    rect m1 [expr {$inner_contact - 0.15}] [expr {$var_res_y + 0.02}] [expr {$inner_contact + 0.15}] [expr {$gv_y + 0.24}]
    stack $inner_contact $gv_y 1 3
    rect m3 $inner_contact [expr {$gv_y - 0.25}] $centre [expr {$gv_y + 0.25}]
    set stub_x [expr {$outer_end + $side * 0.4}]
    rect m1 $outer_contact [expr {$var_res_y + 0.02}] $stub_x [expr {$var_res_y + 0.48}]
    rect m1 [expr {$stub_x - 0.15}] [expr {$vvar_stub_y - 0.24}] [expr {$stub_x + 0.15}] [expr {$var_res_y + 0.48}]
    stack $stub_x $vvar_stub_y 1 4
}

# ------------------------------------------------------------------------------
# Switched bank, one unit per row
# ------------------------------------------------------------------------------

set switch_pitch  [expr {$switch_l + 0.38}]
set switch_width  [expr {0.3 + $switch_fingers * $switch_pitch}]
set switch_height [expr {$switch_finger_w + 0.55}]
set bias_length   [res_length $bias_res_l]

for {set row 0} {$row < $bank_rows} {incr row} {
    set bit [lindex $row_bits $row]
    set y [expr {$bank_base + $row * $row_pitch}]
    set bit_top($bit) $y
    set b_x [expr {$b_line_x0 + $bit * $b_line_pitch}]

    # switch: even strips to ip up on Metal2, odd strips to in down on Metal1,
    # so that the two sides share no Metal2 run
    set x0 [q [expr {-$switch_width / 2.0}]]
    set y0 [q [expr {$y - $switch_height / 2.0}]]
    place $switch_cell $x0 $y0
    for {set j 0} {$j <= $switch_fingers} {incr j} {
        set x [strip_x $x0 $switch_l $j]
        if {$j % 2 == 0} {
            rect m2 [expr {$x - 0.1}] [expr {$y0 + 1.0}] [expr {$x + 0.1}] [expr {$y + 2.65}]
            centred via2 $x [expr {$y + 2.4}] 0.2 0.26
        } else {
            rect m1 [expr {$x - 0.15}] [expr {$y - 2.05}] [expr {$x + 0.15}] [expr {$y0 + 0.5}]
        }
    }
    set in_x [strip_x $x0 $switch_l [expr {$switch_fingers - ($switch_fingers % 2 == 0)}]]
    rect m1 [expr {[strip_x $x0 $switch_l 1] - 0.15}] [expr {$y - 2.64}] [expr {$in_x + 0.24}] [expr {$y - 1.75}]
    stack $in_x [expr {$y - 2.4}] 1 3

    # gate up to Metal4, then to the bit line
    set gate_x [strip_x $x0 $switch_l 1]
    set gate_y [expr {$y + 1.65}]
    rect m1 [expr {$gate_x - 0.15}] [expr {$y0 + $switch_finger_w + 0.32}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.24}]
    via 1 $gate_x $gate_y 0.3 0.48
    via 2 $gate_x $gate_y 0.3 0.48
    via 3 $gate_x $gate_y 0.48 0.48
    rect m4 [expr {min($b_x, $gate_x) - 0.24}] [expr {$gate_y - 0.24}] [expr {max($b_x, $gate_x) + 0.24}] [expr {$gate_y + 0.24}]
    via 4 $b_x $gate_y 0.4 0.48

    foreach {side plate_y} [list -1 [expr {$y + 2.4}] 1 [expr {$y - 2.4}]] {
        set x [expr {$side * $tank_x}]
        place $unit_cap_cell [expr {$x - $unit_half}] [expr {$y - $unit_half}]
        centred via6 $x $y 2.6 2.6

        # inner plate: MIM bottom plate, bias resistor and switch side meet
        # on a short Metal3 line
        set cap_edge [expr {$side * ($tank_x - $unit_half)}]
        set cap_stack_x [expr {$cap_edge - $side * 0.55}]
        set switch_end [expr {$side < 0 ? [strip_x $x0 $switch_l 2] + 0.15 : $in_x - 0.24}]
        set inner_contact [expr {$side * ($res_inner_x + 0.15)}]
        rect m3 [expr {$inner_contact + $side * 0.24}] [expr {$plate_y - 0.25}] $switch_end [expr {$plate_y + 0.25}]
        rect m5 [expr {$cap_edge + $side * 0.1}] [expr {$plate_y - 0.5}] [expr {$cap_stack_x - $side * 0.45}] [expr {$plate_y + 0.5}]
        stack $cap_stack_x $plate_y 3 5

        set inner_end [expr {$side * $res_inner_x}]
        set outer_end [expr {$inner_end + $side * $bias_length}]
        place $bias_res_cell [expr {min($inner_end, $outer_end)}] [expr {$y - $res_w / 2.0}] 90
        rect m1 [expr {$inner_contact - 0.15}] [expr {min($y, $plate_y) - 0.24}] [expr {$inner_contact + 0.15}] [expr {max($y, $plate_y) + 0.24}]
        stack $inner_contact $plate_y 1 3

        # off-level end out to this side's line
        set bx_x [expr {$side * ($bx_line_x0 + $bit * $bx_line_pitch)}]
        set outer_contact [expr {$outer_end - $side * 0.15}]
        set stub_x [expr {$outer_end + $side * 0.4}]
        rect m1 $outer_contact [expr {$y - 0.23}] $stub_x [expr {$y + 0.23}]
        stack $stub_x $y 1 4
        rect m4 $stub_x [expr {$y - 0.24}] [expr {$bx_x + $side * 0.3}] [expr {$y + 0.24}]
        via 4 $bx_x $y 0.6 0.48
    }
}

# ------------------------------------------------------------------------------
# Off-level inverters on the VVAR rail, one row per bit
# ------------------------------------------------------------------------------

for {set k 0} {$k < 4} {incr k} {
    set y [expr {$inv_base + $k * $inv_pitch}]
    set b_x  [expr {$b_line_x0 + $k * $b_line_pitch}]
    set bx_x [expr {$bx_line_x0 + $k * $bx_line_pitch}]
    set xn -1.0
    set xp 1.0
    place $invn_cell $xn $y
    place $invp_cell $xp $y

    # gates
    rect m1 [expr {$xn + 0.275}] [expr {$y + 0.82}] [expr {$xn + 0.535}] [expr {$y + 1.6}]
    rect m1 [expr {$xp + 0.585}] [expr {$y + 0.95}] [expr {$xp + 0.845}] [expr {$y + 1.6}]
    rect m1 [expr {$xn + 0.275}] [expr {$y + 1.3}] [expr {$xp + 0.845}] [expr {$y + 1.6}]
    stack 0.4 [expr {$y + 1.45}] 1 4
    rect m4 [expr {min($b_x, 0.4) - 0.24}] [expr {$y + 1.21}] [expr {max($b_x, 0.4) + 0.24}] [expr {$y + 1.69}]
    via 4 $b_x [expr {$y + 1.45}] 0.4 0.48

    # output to the off-level lines on both sides
    set dn [expr {$xn + 0.15}]
    set dp [expr {$xp + 0.46}]
    rect m2 [expr {$dn - 0.1}] [expr {$y + 0.4}] [expr {$dn + 0.1}] [expr {$y + 2.45}]
    rect m2 [expr {$dp - 0.1}] [expr {$y + 0.5}] [expr {$dp + 0.1}] [expr {$y + 2.45}]
    rect m3 [expr {$dn - 0.1}] [expr {$y + 1.95}] [expr {$dp + 0.1}] [expr {$y + 2.45}]
    centred via2 $dn [expr {$y + 2.2}] 0.2 0.26
    centred via2 $dp [expr {$y + 2.2}] 0.2 0.26
    via 3 -0.3 [expr {$y + 2.2}]
    rect m4 [expr {-$bx_x - 0.3}] [expr {$y + 2.0}] [expr {$bx_x + 0.3}] [expr {$y + 2.4}]
    via 4 -$bx_x [expr {$y + 2.2}] 0.6 0.48
    via 4 $bx_x [expr {$y + 2.2}] 0.6 0.48

    # nMOS source to the tie column
    set sn [expr {$xn + 0.66}]
    rect m2 [expr {$sn - 0.1}] [expr {$y - 0.75}] [expr {$sn + 0.1}] [expr {$y + 0.4}]
    rect m2 [expr {-$tie_x - 0.4}] [expr {$y - 0.75}] [expr {$sn + 0.1}] [expr {$y - 0.45}]
    centred via1 [expr {-$tie_x - 0.2}] [expr {$y - 0.6}] 0.26 0.26

    # pMOS source and well tap to the VVAR line
    set sp [expr {$xp + 0.97}]
    set tap_x [expr {$xp + 1.85}]
    rect m2 [expr {$sp - 0.1}] [expr {$y - 0.6}] [expr {$sp + 0.1}] [expr {$y + 0.5}]
    via 2 $sp [expr {$y - 0.6}] 0.3 0.48
    rect nwell [expr {$xp - 0.1}] [expr {$y - 0.15}] [expr {$tap_x + 0.55}] [expr {$y + 1.2}]
    rect nsd [expr {$tap_x - 0.22}] [expr {$y + 0.23}] [expr {$tap_x + 0.22}] [expr {$y + 0.87}]
    rect nsc [expr {$tap_x - 0.15}] [expr {$y + 0.3}] [expr {$tap_x + 0.15}] [expr {$y + 0.8}]
    rect m1 [expr {$tap_x - 0.2}] [expr {$y - 0.84}] [expr {$tap_x + 0.2}] [expr {$y + 0.85}]
    stack $tap_x [expr {$y - 0.6}] 1 3
    rect m3 [expr {$sp - 0.25}] [expr {$y - 0.85}] [expr {$vvar_line_x + 0.3}] [expr {$y - 0.35}]
    stack $vvar_line_x [expr {$y - 0.6}] 3 5

    set bx_bottom($k) [expr {$y + 2.2}]
}

# bit lines (Metal5); the b lines and the VVAR line run down to the bottom edge as ports
for {set k 0} {$k < 4} {incr k} {
    set b_x [expr {$b_line_x0 + $k * $b_line_pitch}]
    rect m5 [expr {$b_x - 0.2}] 0 [expr {$b_x + 0.2}] [expr {$bit_top($k) + 1.9}]
    port_label b$k m5 [expr {$b_x - 0.2}] 0 [expr {$b_x + 0.2}] 0.5 [expr {7 + $k}]
    foreach side {-1 1} {
        set bx_x [expr {$side * ($bx_line_x0 + $k * $bx_line_pitch)}]
        rect m5 [expr {$bx_x - 0.3}] [expr {$bx_bottom($k) - 0.24}] [expr {$bx_x + 0.3}] [expr {$bit_top($k) + 0.3}]
    }
}
rect m5 [expr {$vvar_line_x - 0.3}] 0 [expr {$vvar_line_x + 0.3}] [expr {$vvar_stub_y + 0.3}]

# A mirror of the VVAR line hangs from the stub on the left, so that both
# sides of the bank see the same quiet line beside their plates.
rect m5 [expr {-$vvar_line_x - 0.3}] 0 [expr {-$vvar_line_x + 0.3}] [expr {$vvar_stub_y + 0.3}]
via 4 -$vvar_line_x $vvar_stub_y 0.6 0.48
port_label vvar m5 [expr {$vvar_line_x - 0.3}] 0 [expr {$vvar_line_x + 0.3}] 0.5 5

# axis tie columns: the left one runs down past the inverters
tie [expr {-$tie_x - 0.4}] 0.6 [expr {-$tie_x}] $pair_tie_y
tie $tie_x [expr {$bank_bottom - 1.0}] [expr {$tie_x + 0.4}] $pair_tie_y
port_label vss m1 [expr {-$tie_x - 0.4}] 0.6 [expr {-$tie_x}] 1.2 11

# tank ports at the top edge
port_label outp m7 [expr {-$tank_x - $tank_width/2.0}] [expr {$core_top - 2.0}] [expr {-$tank_x + $tank_width/2.0}] $core_top 1
port_label outn m7 [expr {$tank_x - $tank_width/2.0}] [expr {$core_top - 2.0}] [expr {$tank_x + $tank_width/2.0}] $core_top 2

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write vco_core_magic.gds
quit -noprompt
