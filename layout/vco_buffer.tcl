# ------------------------------------------------------------------------------
# vco_buffer.tcl   drawn LO buffer, devices placed and wired by coordinates
# ------------------------------------------------------------------------------
# Run by Magic from build/layout/vco_buffer (make layout). Lengths are in um.
# The input lands on the left edge and the output leaves on the top edge; the
# macro places a mirrored copy for the other tank drain.

# ------------------------------------------------------------------------------
# Device sizes (ip/vco_buffer.sp)
# ------------------------------------------------------------------------------

set mos_l           0.13

set inv1_p_w        2.5      ;# per finger
set inv1_p_fingers  2
set inv1_n_w        1.75
set inv1_n_fingers  2
set footer_w        2.5
set footer_fingers  4
set hold_w          0.5
set hold_fingers    1
set inv2_p_w        2.25
set inv2_p_fingers  2
set inv2_n_w        2.8
set inv2_n_fingers  1
set inv3_p_w        3.0
set inv3_p_fingers  4
set inv3_n_w        2.8
set inv3_n_fingers  3

# The 80 um feedback resistor is drawn as two 40 um segments side by side,
# joined at their far ends, so that both of its ends lie at the first
# inverter. Drawn straight, its far end took an 80 um mid line with 9 fF.
set res_w           0.5
set res_l           40.0
set cap_size        5.5

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set res_y           0.2      ;# gate segment along the bottom edge
set res_mid_y       1.6      ;# mid segment above it
set res_x           8.05
set rail_vss_y      3.15
set nmos_y          4.3
set vdd_rail_y      12.6
set cell_top        13.3

set cap_x           0.0
set mid_y           6.72     ;# mid line (Metal4) to the second inverter
set inv1_x          9.0      ;# first inverter nMOS, lower left
set column_gap      1.2      ;# first inverter to footer

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# N-well tap under the VDD rail
proc well_tap {x y} {
    rect nsd [expr {$x - 0.22}] [expr {$y - 0.32}] [expr {$x + 0.22}] [expr {$y + 0.32}]
    rect nsc [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

proc net_label {name layer x y} {
    box values [q $x] [q $y] [q $x] [q $y]
    label $name c $layer
}

# Strip j of a device placed at x0: an nMOS's strips start 0.15 in from its
# lower-left corner and a pMOS's 0.46, because its cell carries the well.
proc nmos_strip {x0 j} {
    return [expr {$x0 + 0.15 + $j * ($::mos_l + 0.38)}]
}
proc pmos_strip {x0 j} {
    return [expr {$x0 + 0.46 + $j * ($::mos_l + 0.38)}]
}

# Middle of a device's diffusion
proc nmos_centre {y0 width} { return [expr {$y0 + 0.18 + $width / 2.0}] }
proc pmos_centre {y0 width} { return [expr {$y0 + 0.37 + $width / 2.0}] }

# Gate bars: an nMOS's above its diffusion, a pMOS's below
proc nmos_gate_bar {y0 width} { return [list [expr {$y0 + $width + 0.32}] [expr {$y0 + $width + 0.48}]] }
proc pmos_gate_bar {y0} { return [list [expr {$y0 + 0.07}] [expr {$y0 + 0.23}]] }

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

load vco_buffer
units microns

# Sources stay on Metal1, which keeps Metal2 off the strips beside each drain
# and with it about a third of the output's wiring capacitance.
set nmos_style {topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 100 guard 0}
set pmos_style {topc 0 botc 1 conn_gates 1 viagate 0 viasrc 0 viadrn 100 guard 0}

# The first inverter's contacts cover the middle half of each finger, which
# shortens the Metal1 beside its gates: the gate to mid coupling is seen at the
# tank through the inverter's gain.
set inv1_cover   50
set inv1_p_cell  [magic::gencell_makecell sg13g2::sg13_lv_pmos w $inv1_p_w l $mos_l nf $inv1_p_fingers {*}$pmos_style diffcov $inv1_cover viadrn $inv1_cover]
set inv1_n_cell  [magic::gencell_makecell sg13g2::sg13_lv_nmos w $inv1_n_w l $mos_l nf $inv1_n_fingers {*}$nmos_style diffcov $inv1_cover viadrn $inv1_cover]
set footer_cell  [magic::gencell_makecell sg13g2::sg13_lv_nmos w $footer_w l $mos_l nf $footer_fingers {*}$nmos_style]
set hold_cell    [magic::gencell_makecell sg13g2::sg13_lv_pmos w $hold_w l $mos_l nf $hold_fingers {*}$pmos_style]
set inv2_p_cell  [magic::gencell_makecell sg13g2::sg13_lv_pmos w $inv2_p_w l $mos_l nf $inv2_p_fingers {*}$pmos_style]
set inv2_n_cell  [magic::gencell_makecell sg13g2::sg13_lv_nmos w $inv2_n_w l $mos_l nf $inv2_n_fingers {*}$nmos_style]
set inv3_p_cell  [magic::gencell_makecell sg13g2::sg13_lv_pmos w $inv3_p_w l $mos_l nf $inv3_p_fingers {*}$pmos_style]
set inv3_n_cell  [magic::gencell_makecell sg13g2::sg13_lv_nmos w $inv3_n_w l $mos_l nf $inv3_n_fingers {*}$nmos_style]
set res_cell     [magic::gencell_makecell sg13g2::rppd w $res_w l $res_l bar 0 guard 0 vias 0]
set cap_cell     [magic::gencell_makecell sg13g2::cap_cmim w $cap_size l $cap_size]

load vco_buffer
units microns
box values 0 0 0 0

# cell widths
proc nmos_width {fingers} { return [expr {0.3 + $fingers * ($::mos_l + 0.38)}] }
proc pmos_width {fingers} { return [expr {0.92 + $fingers * ($::mos_l + 0.38)}] }

# ------------------------------------------------------------------------------
# Positions
# ------------------------------------------------------------------------------

# Each pMOS sits 0.8 above its nMOS, which keeps the well 0.68 from the N+
# diffusion and the poly heads 0.25 apart. The first inverter's pair is kept
# that close because every um of its gate gap is crossed by the mid links.
set inv1_pmos_y  [expr {$nmos_y + $inv1_n_w + 0.8}]
set hold_pmos_y  [expr {$nmos_y + $footer_w + 0.8}]
set right_pmos_y [expr {$nmos_y + $inv2_n_w + 0.8}]
set gate_y       [expr {([lindex [nmos_gate_bar $nmos_y $inv1_n_w] 0] + [lindex [pmos_gate_bar $inv1_pmos_y] 1]) / 2.0}]

set inv1_n_x     $inv1_x
set inv1_p_x     [expr {$inv1_n_x - 0.31}]
set footer_x     [expr {$inv1_n_x + [nmos_width $inv1_n_fingers] + $column_gap}]
set hold_x       [expr {$footer_x - 0.8}]      ;# drain strip clear of the footer's strips
set en_x         [expr {$footer_x + [nmos_width $footer_fingers] + 0.55}]
set en_y         [expr {([lindex [nmos_gate_bar $nmos_y $footer_w] 1] + [lindex [pmos_gate_bar $hold_pmos_y] 0]) / 2.0}]

set res_length   [expr {$res_l + 0.86}]
set res_centre   [expr {$res_y + $res_w / 2.0}]
set res_mid_centre [expr {$res_mid_y + $res_w / 2.0}]
set gate_x       [expr {$res_x + 0.15}]
set far_x        [expr {$res_x + $res_length - 0.15}]
set mid_end_x    [nmos_strip $inv1_x 0]

# taper beside the footer, its gates fed from stacks left of each pair
set inv2_n_x     [expr {$en_x + 1.8}]
set inv2_p_x     [expr {$inv2_n_x - 0.31}]
set inv3_n_x     [expr {$inv2_p_x + [pmos_width $inv2_p_fingers] + 1.4}]
set inv3_p_x     [expr {$inv3_n_x - 0.31}]
set out_x        [expr {[nmos_strip $inv3_n_x $inv3_p_fingers] + 0.7}]
set cell_right   [expr {max($res_x + $res_length + 0.45, $inv3_p_x + [pmos_width $inv3_p_fingers] + 0.5)}]

set cap_side     [expr {$cap_size + 1.2}]
set cap_y        [expr {$gate_y - $cap_side / 2.0}]
set pad_x        [expr {$cap_x + 1.9}]          ;# TopVia2 just inside the top plate's left edge

# ------------------------------------------------------------------------------
# Rails, substrate tie and wells
# ------------------------------------------------------------------------------

set rail_left [expr {$res_x - 0.45}]
tie [expr {$rail_left + 0.2}] [expr {$rail_vss_y - 0.2}] [expr {$cell_right - 0.2}] [expr {$rail_vss_y + 0.2}]
rect m1 $rail_left [expr {$rail_vss_y - 0.35}] $cell_right [expr {$rail_vss_y + 0.35}]
rect m1 $rail_left [expr {$vdd_rail_y - 0.3}] $cell_right [expr {$vdd_rail_y + 0.3}]

set left_well_right [expr {max($inv1_p_x + [pmos_width $inv1_p_fingers], $hold_x + [pmos_width $hold_fingers])}]
rect nwell $inv1_p_x [expr {$inv1_pmos_y + 0.06}] $hold_x $cell_top
rect nwell $hold_x [expr {$hold_pmos_y + 0.06}] $left_well_right $cell_top
rect nwell $inv2_p_x [expr {$right_pmos_y + 0.06}] [expr {$inv3_p_x + [pmos_width $inv3_p_fingers]}] $cell_top
well_tap [expr {$inv1_p_x + 1.9}] $vdd_rail_y
well_tap [expr {$inv3_p_x + 1.45}] $vdd_rail_y

# ------------------------------------------------------------------------------
# Input coupling MIM and input pad
# ------------------------------------------------------------------------------

# The top plate takes the tank line, so the bottom plate's substrate
# capacitance stays on the gate side.
place $cap_cell $cap_x $cap_y
via 6 $pad_x $gate_y
port_label in m7 0 [expr {$gate_y - 1.1}] [expr {$pad_x + 1.1}] [expr {$gate_y + 1.1}] 1

# bottom plate out to the gate stack
rect m5 [expr {$cap_x + $cap_side - 0.2}] [expr {$gate_y - 0.24}] [expr {$gate_x + 0.24}] [expr {$gate_y + 0.24}]
stack $gate_x $gate_y 1 5
net_label gate m2 $gate_x $gate_y

# ------------------------------------------------------------------------------
# Feedback resistor
# ------------------------------------------------------------------------------

place $res_cell $res_x $res_y 90
place $res_cell $res_x $res_mid_y 90

# gate end up to the gate stack
via 1 $gate_x $res_centre
rect m2 [expr {$gate_x - 0.15}] $res_centre [expr {$gate_x + 0.15}] $gate_y

# far ends joined
rect m1 [expr {$far_x - 0.15}] $res_centre [expr {$far_x + 0.15}] $res_mid_centre

# mid end over to the first inverter's outer drain strip
rect m1 [expr {$gate_x - 0.15}] [expr {$res_mid_centre - 0.15}] [expr {$mid_end_x + 0.15}] [expr {$res_mid_centre + 0.15}]
via 1 $mid_end_x $res_mid_centre 0.3 0.48
rect m2 [expr {$mid_end_x - 0.1}] $res_mid_centre [expr {$mid_end_x + 0.1}] [nmos_centre $nmos_y $inv1_n_w]

# ------------------------------------------------------------------------------
# First inverter, footer and hold device
# ------------------------------------------------------------------------------

place $inv1_n_cell $inv1_n_x $nmos_y
place $inv1_p_cell $inv1_p_x $inv1_pmos_y
place $footer_cell $footer_x $nmos_y
place $hold_cell   $hold_x   $hold_pmos_y

# gate: both bars joined, then out to the gate stack
set bar_left  [nmos_strip $inv1_n_x 0]
set bar_right [nmos_strip $inv1_n_x $inv1_n_fingers]
rect m1 $bar_left [lindex [nmos_gate_bar $nmos_y $inv1_n_w] 0] $bar_right [lindex [pmos_gate_bar $inv1_pmos_y] 1]
rect m1 [expr {$gate_x - 0.24}] [expr {$gate_y - 0.24}] $bar_left [expr {$gate_y + 0.24}]

# mid: drains joined on Metal2, gathered on Metal3 with the hold drain
set mid_links {}
for {set j 0} {$j <= $inv1_n_fingers} {incr j 2} {
    set x [nmos_strip $inv1_n_x $j]
    rect m2 [expr {$x - 0.1}] [nmos_centre $nmos_y $inv1_n_w] [expr {$x + 0.1}] [pmos_centre $inv1_pmos_y $inv1_p_w]
    centred via2 $x $mid_y 0.2 0.26
    lappend mid_links $x
}
set hold_drain [pmos_strip $hold_x 0]
rect m2 [expr {$hold_drain - 0.1}] [expr {$mid_y - 0.25}] [expr {$hold_drain + 0.1}] [expr {$hold_pmos_y + 0.5}]
centred via2 $hold_drain $mid_y 0.2 0.26
rect m3 [expr {[lindex $mid_links 0] - 0.1}] [expr {$mid_y - 0.25}] [expr {$hold_drain + 0.1}] [expr {$mid_y + 0.25}]
set mid_via_x [expr {([lindex $mid_links end] + $hold_drain) / 2.0}]
via 3 $mid_via_x $mid_y
rect m4 [expr {$mid_via_x - 0.24}] [expr {$mid_y - 0.2}] [expr {$inv2_n_x - 0.8 + 0.2}] [expr {$mid_y + 0.2}]
net_label mid m4 [expr {$mid_via_x + 2.0}] $mid_y

# foot: the first inverter's source and the footer's drains on a Metal2 bar
set foot_y [expr {$nmos_y - 0.3}]
set x [nmos_strip $inv1_n_x 1]
rect m1 [expr {$x - 0.15}] $foot_y [expr {$x + 0.15}] [nmos_centre $nmos_y $inv1_n_w]
via 1 $x $foot_y 0.3 0.48
set foot_strips [list $x]
for {set j 0} {$j <= $footer_fingers} {incr j 2} {
    set x [nmos_strip $footer_x $j]
    rect m2 [expr {$x - 0.1}] [expr {$foot_y - 0.15}] [expr {$x + 0.1}] [expr {$nmos_y + 0.5}]
    lappend foot_strips $x
}
rect m2 [expr {[lindex $foot_strips 0] - 0.1}] [expr {$foot_y - 0.15}] [expr {[lindex $foot_strips end] + 0.1}] [expr {$foot_y + 0.15}]

# footer sources down to the VSS rail
for {set j 1} {$j < $footer_fingers} {incr j 2} {
    set x [nmos_strip $footer_x $j]
    rect m1 [expr {$x - 0.15}] $rail_vss_y [expr {$x + 0.15}] [expr {$nmos_y + 0.5}]
}

# pMOS sources up to the VDD rail
set x [pmos_strip $inv1_p_x 1]
rect m1 [expr {$x - 0.15}] [pmos_centre $inv1_pmos_y $inv1_p_w] [expr {$x + 0.15}] $vdd_rail_y
set x [pmos_strip $hold_x 1]
rect m1 [expr {$x - 0.15}] [expr {$hold_pmos_y + $hold_w}] [expr {$x + 0.15}] $vdd_rail_y

# en: footer and hold gates joined, then up to the top edge
rect m1 [pmos_strip $hold_x 0] [lindex [nmos_gate_bar $nmos_y $footer_w] 0] [expr {$en_x + 0.24}] [lindex [pmos_gate_bar $hold_pmos_y] 1]
stack $en_x $en_y 1 3
rect m3 [expr {$en_x - 0.25}] $en_y [expr {$en_x + 0.25}] $cell_top
port_label en m3 [expr {$en_x - 0.25}] [expr {$cell_top - 0.5}] [expr {$en_x + 0.25}] $cell_top 3

# ------------------------------------------------------------------------------
# Output taper
# ------------------------------------------------------------------------------

# Each inverter: gate bars joined and fed from a stack at its left, drains
# joined on Metal2 and gathered on Metal3 at the gate height, sources to the
# rails. Returns the gate height.
proc inverter {n_cell p_cell n_x p_x n_w p_w n_fingers p_fingers} {
    global nmos_y right_pmos_y rail_vss_y vdd_rail_y
    place $n_cell $n_x $nmos_y
    place $p_cell $p_x $right_pmos_y
    set gate_y [expr {([lindex [nmos_gate_bar $nmos_y $n_w] 0] + [lindex [pmos_gate_bar $right_pmos_y] 1]) / 2.0}]
    set stack_x [expr {$n_x - 0.8}]
    rect m1 [expr {$stack_x - 0.24}] [lindex [nmos_gate_bar $nmos_y $n_w] 0] \
        [nmos_strip $n_x $n_fingers] [lindex [pmos_gate_bar $right_pmos_y] 1]
    for {set j 0} {$j <= $p_fingers} {incr j 2} {
        set x [nmos_strip $n_x $j]
        set bottom [expr {$j <= $n_fingers ? $nmos_y + $n_w : $gate_y - 0.25}]
        rect m2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {$right_pmos_y + 0.5}]
        centred via2 $x $gate_y 0.2 0.26
    }
    rect m3 [expr {[nmos_strip $n_x 0] - 0.1}] [expr {$gate_y - 0.25}] \
        [expr {[nmos_strip $n_x [expr {$p_fingers - $p_fingers % 2}]] + 0.1}] [expr {$gate_y + 0.25}]
    for {set j 1} {$j <= $n_fingers} {incr j 2} {
        set x [nmos_strip $n_x $j]
        rect m1 [expr {$x - 0.15}] $rail_vss_y [expr {$x + 0.15}] [expr {$nmos_y + 0.5}]
    }
    for {set j 1} {$j <= $p_fingers} {incr j 2} {
        set x [pmos_strip $p_x $j]
        rect m1 [expr {$x - 0.15}] [expr {$right_pmos_y + $p_w}] [expr {$x + 0.15}] $vdd_rail_y
    }
    return $gate_y
}

set inv2_y [inverter $inv2_n_cell $inv2_p_cell $inv2_n_x $inv2_p_x $inv2_n_w $inv2_p_w $inv2_n_fingers $inv2_p_fingers]
set inv3_y [inverter $inv3_n_cell $inv3_p_cell $inv3_n_x $inv3_p_x $inv3_n_w $inv3_p_w $inv3_n_fingers $inv3_p_fingers]

# mid down from its Metal4 line to the second inverter's gate
set x [expr {$inv2_n_x - 0.8}]
stack $x $inv2_y 1 4
rect m4 [expr {$x - 0.2}] $mid_y [expr {$x + 0.2}] $inv2_y

# drv from the second inverter's drains to the third's gate
set x [expr {$inv3_n_x - 0.8}]
stack $x $inv3_y 1 3
rect m3 [expr {[nmos_strip $inv2_n_x 0] - 0.1}] [expr {$inv2_y - 0.25}] [expr {$x + 0.24}] [expr {$inv2_y + 0.25}]
net_label drv m3 [expr {$x - 0.6}] $inv2_y

# out up to the top edge
rect m3 [nmos_strip $inv3_n_x 0] [expr {$inv3_y - 0.25}] [expr {$out_x + 0.25}] [expr {$inv3_y + 0.25}]
rect m3 [expr {$out_x - 0.25}] [expr {$inv3_y - 0.25}] [expr {$out_x + 0.25}] $cell_top
port_label out m3 [expr {$out_x - 0.25}] [expr {$cell_top - 0.5}] [expr {$out_x + 0.25}] $cell_top 2

# ------------------------------------------------------------------------------
# Supply ports
# ------------------------------------------------------------------------------

port_label vdd m1 [expr {$cell_right - 0.5}] [expr {$vdd_rail_y - 0.3}] $cell_right [expr {$vdd_rail_y + 0.3}] 4
port_label vss m1 [expr {$cell_right - 0.5}] [expr {$rail_vss_y - 0.35}] $cell_right [expr {$rail_vss_y + 0.35}] 5

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write vco_buffer_magic.gds
quit -noprompt
