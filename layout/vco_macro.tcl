# ------------------------------------------------------------------------------
# vco_macro.tcl   assembled VCO hard macro, blocks placed and wired
# ------------------------------------------------------------------------------
# Run by Magic from build/layout/vco_macro (make layout), after the leaf blocks.
# Lengths are in um, with x = 0 on the tank axis: outp and its buffer on the
# left, outn on the right. The leaf GDS files are read as they are and the
# macro adds only its own devices, wires, rings and pins.

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set half_width      128.0    ;# macro from -128 to 128
set macro_top       530.0

set ring_w          5.0      ;# VSS on TopMetal1 at the edge, VDD on TopMetal2 inside
set vss_ring        [expr {$half_width - $ring_w / 2.0}]
set vdd_ring        [expr {$half_width - 7.0 - $ring_w / 2.0}]

set bias_y          16.0
set bias_top        [expr {$bias_y + 205.3}]
set core_y          240.0
set core_top        [expr {$core_y + 237.75}]
set buffer_y        482.0
set buffer_top      [expr {$buffer_y + 13.3}]
set buffer_in_x     8.5      ;# buffer input edge, on the tank line's outer side
set row_y           499.5    ;# divider row
set tap_line_y      512.0
set pad_y           516.0

set tank_x          6.5      ;# tank lines, 4 um of TopMetal2 each
set tank_w          4.0
set pad_outer       16.5

set vc_line_x       50.5     ;# VC1 and VC2 up the core's sides
set en_line_x       52.0
set en_lane_x       112.0
set lo_x            30.63    ;# on the buffers' out lines

set decap_x         52.6     ;# inner edge of the side MIMs' bottom plates
set supply_decap_y  243.0
set tap_decap_y     432.0

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

proc hline {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Instance with its own origin at (x, y); orient h mirrors it about its y axis
proc put {cell x y {orient 0}} {
    getcell $cell child 0 0 parent [q $x] [q $y] $orient
}

# Two via stacks side by side, their pads joined on every level, where a
# supply line meets a ring
proc ring_drop {x y bottom top} {
    foreach dx {-1.3 1.3} {
        stack [expr {$x + $dx}] $y $bottom $top
    }
    for {set level $bottom} {$level <= $top} {incr level} {
        switch $level {
            1 - 2 - 3 - 4 {lassign {3.2 0.6} width height}
            5             {lassign {3.6 0.9} width height}
            default       {lassign {4.8 2.2} width height}
        }
        centred m$level $x $y $width $height
    }
}

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

gds readonly true
gds rescale false
foreach name {vco_core vco_bias vco_buffer tspc_div2_fast tspc_div2} {
    gds read ../$name.gds
}
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

load vco_macro
units microns

set head_cell  [magic::gencell_makecell sg13g2::rppd w 10.0 l 5.37 bar 0 guard 0 vias 0]
set tap_cell   [magic::gencell_makecell sg13g2::cap_cmim w 40.0 l 40.0]
set decap_cell [magic::gencell_makecell sg13g2::cap_cmim w 60.0 l 60.0]

load vco_macro
units microns
box values 0 0 0 0

put vco_bias 0 $bias_y
put vco_core 0 $core_y
put vco_buffer [expr {-$buffer_in_x}] $buffer_y h
put vco_buffer $buffer_in_x $buffer_y

# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

# VSS: TopMetal1 along the edge, closed
rect m6 -$half_width 0 $half_width $ring_w
rect m6 -$half_width [expr {$macro_top - $ring_w}] $half_width $macro_top
rect m6 -$half_width 0 [expr {-$half_width + $ring_w}] $macro_top
rect m6 [expr {$half_width - $ring_w}] 0 $half_width $macro_top

# VDD: TopMetal2 inside it, open at the top where the tank pads cross
set vdd_outer [expr {$half_width - 7.0}]
set vdd_inner [expr {$vdd_outer - $ring_w}]
rect m7 -$vdd_outer 7.0 $vdd_outer [expr {7.0 + $ring_w}]
rect m7 -$vdd_outer 7.0 -$vdd_inner [expr {$macro_top - 7.0}]
rect m7 $vdd_inner 7.0 $vdd_outer [expr {$macro_top - 7.0}]
foreach side {-1 1} {
    rect m7 [expr {$side * ($pad_outer + 2.5)}] [expr {$macro_top - 12.0}] \
        [expr {$side * $vdd_outer}] [expr {$macro_top - 7.0}]
}

# ------------------------------------------------------------------------------
# Bias pins and supplies
# ------------------------------------------------------------------------------

# bias pin lines straight down to the bottom edge
foreach {name x width} {t2 -7.8 0.48 t0 -2.6 0.48 t1 2.6 0.48 en 7.8 0.48 iref 18.2 0.5} {
    vline m3 $x 0 [expr {$bias_y + 0.5}] $width
}

# bias supply down into the VDD ring
vline m3 -13.0 9.5 [expr {$bias_y + 0.5}] 0.5
ring_drop -13.0 9.5 3 7

# bias ground plane down into the VSS ring
foreach x {-80.0 -40.0 40.0 80.0} {
    rect m5 [expr {$x - 2.0}] 0.5 [expr {$x + 2.0}] [expr {$bias_y + 0.5}]
    foreach dx {-1.0 1.0} {
        via 5 [expr {$x + $dx}] 2.5
    }
}

# ------------------------------------------------------------------------------
# Between bias and core
# ------------------------------------------------------------------------------

# VVAR: up from the bias on the axis, across on Metal4 to the core's vvar line
vline m5 0 $bias_top [expr {$bias_top + 1.45}] 0.9
via 4 0 [expr {$bias_top + 1.2}]
hline m4 -0.24 11.74 [expr {$bias_top + 1.2}] 0.5
via 4 11.5 [expr {$bias_top + 1.2}] 0.6 0.48
vline m5 11.5 [expr {$bias_top + 0.9}] [expr {$core_y + 0.5}] 0.6

# VC1 and VC2: out to the core's sides on Metal4, up on Metal5
set vc_turn_y [expr {$bias_top + 3.2}]
foreach side {-1 1} {
    set x [expr {$side * 6.0}]
    vline m5 $x $bias_top [expr {$vc_turn_y + 0.3}] 0.6
    via 4 $x $vc_turn_y 0.6 0.48
    hline m4 [expr {min($x, $side * $vc_line_x) - 0.3}] [expr {max($x, $side * $vc_line_x) + 0.3}] $vc_turn_y 0.5
    via 4 [expr {$side * $vc_line_x}] $vc_turn_y 0.6 0.48
    vline m5 [expr {$side * $vc_line_x}] [expr {$vc_turn_y - 0.3}] [expr {$core_top + 2.05}] 0.6
}

# B[3:0]: down from the core, each turns left on Metal4 to the left edge
foreach k {0 1 2 3} turn {9.7 8.2 6.7 5.2} {
    set x [expr {-1.2 + 0.8 * $k}]
    set y [expr {$bias_top + $turn}]
    vline m5 $x [expr {$y - 0.24}] [expr {$core_y + 0.5}] 0.4
    via 4 $x $y 0.48 0.48
    hline m4 -$half_width [expr {$x + 0.24}] $y 0.5
    port_label b$k m4 -$half_width [expr {$y - 0.25}] [expr {-$half_width + 1.0}] [expr {$y + 0.25}] [expr {6 + $k}]
}

# core ground: its tie column down into a Metal2 line to the VSS ring
set core_vss_y [expr {$core_y - 7.0}]
rect m1 -2.2 [expr {$core_vss_y - 1.0}] -1.8 [expr {$core_y + 1.0}]
rect m1 -3.2 [expr {$core_vss_y - 1.0}] -1.8 [expr {$core_vss_y + 1.0}]
foreach x {-2.9 -2.1} {
    foreach dy {-0.5 0.5} {
        via 1 $x [expr {$core_vss_y + $dy}]
    }
}
rect m2 [expr {-$vss_ring - 1.0}] [expr {$core_vss_y - 1.0}] -1.8 [expr {$core_vss_y + 1.0}]
ring_drop [expr {-$vss_ring}] $core_vss_y 2 6

# ------------------------------------------------------------------------------
# Enable
# ------------------------------------------------------------------------------

# EN runs from its bottom pin round the bias on the right, up beside the core
# and across above both buffers.
set en_low_y  14.0
set en_gap_y  [expr {$core_y - 4.0}]
set en_top_y  [expr {$buffer_top + 1.7}]
via 3 7.8 $en_low_y
hline m4 7.56 [expr {$en_lane_x + 0.24}] $en_low_y 0.5
via 3 $en_lane_x $en_low_y
vline m3 $en_lane_x [expr {$en_low_y - 0.24}] [expr {$en_gap_y + 0.24}] 0.5
via 3 $en_lane_x $en_gap_y
hline m4 [expr {$en_line_x - 0.24}] [expr {$en_lane_x + 0.24}] $en_gap_y 0.5
via 3 $en_line_x $en_gap_y
vline m3 $en_line_x [expr {$en_gap_y - 0.24}] [expr {$en_top_y + 0.24}] 0.5
via 3 $en_line_x $en_top_y
set en_port_x [expr {$buffer_in_x + 14.41}]
hline m4 [expr {-$en_port_x - 0.24}] [expr {$en_line_x + 0.24}] $en_top_y 0.5
foreach side {-1 1} {
    vline m3 [expr {$side * $en_port_x}] [expr {$buffer_top - 0.5}] [expr {$en_top_y + 0.24}] 0.5
    via 3 [expr {$side * $en_port_x}] $en_top_y
}

# ------------------------------------------------------------------------------
# Above the core
# ------------------------------------------------------------------------------

# VTUNE from the left edge on Metal3; it runs on past outn so that both tank
# lines cross it alike.
set vtune_y [expr {$core_top + 0.75}]
hline m3 -$half_width 20.0 $vtune_y 0.5
vline m4 0 [expr {$core_top - 0.5}] [expr {$vtune_y + 0.24}] 0.5
via 3 0 $vtune_y
port_label vtune m3 -$half_width [expr {$vtune_y - 0.25}] [expr {-$half_width + 1.0}] [expr {$vtune_y + 0.25}] 5

# VC1 and VC2 across under the tank lines to the core's ports
set vc_top_y [expr {$core_top + 1.75}]
foreach side {-1 1} {
    via 4 [expr {$side * $vc_line_x}] $vc_top_y 0.6 0.48
    hline m4 [expr {min($side * $vc_line_x, $side * 2.25) - 0.3}] [expr {max($side * $vc_line_x, $side * 2.25) + 0.3}] $vc_top_y 0.5
    vline m4 [expr {$side * 2.25}] [expr {$core_top - 0.5}] [expr {$vc_top_y + 0.25}] 0.5
}

# tank lines up to the pads, buffer inputs abutting them
foreach side {-1 1} name {outp outn} index {16 17} {
    set x1 [expr {$side * ($tank_x - $tank_w / 2.0)}]
    set x2 [expr {$side * ($tank_x + $tank_w / 2.0)}]
    rect m7 $x1 [expr {$core_top - 1.0}] $x2 $macro_top
    port_label $name m7 [expr {$side * 4.5}] $pad_y [expr {$side * $pad_outer}] $macro_top $index
}


# ------------------------------------------------------------------------------
# Buffer supplies
# ------------------------------------------------------------------------------

# Each buffer's rails leave its outer end on Metal1 and run to the rings.
set buffer_end [expr {$buffer_in_x + 49.36}]
foreach side {-1 1} {
    set end [expr {$side * $buffer_end}]
    foreach {y ring top} [list [expr {$buffer_y + 12.6}] $vdd_ring 7 \
                               [expr {$buffer_y + 3.15}] $vss_ring 6] {
        rect m1 [expr {min($end, $end + $side * 3.0)}] [expr {$y - 0.2}] \
            [expr {max($end, $end + $side * 3.0)}] [expr {$y + 0.2}]
        hline m1 [expr {min($end + $side * 2.0, $side * ($ring + 2.5))}] \
            [expr {max($end + $side * 2.0, $side * ($ring + 2.5))}] $y 1.2
        ring_drop [expr {$side * $ring}] $y 1 $top
    }
}

# ------------------------------------------------------------------------------
# DIV8 behind its inverter on LOP, dummy behind the inverter on LON
# ------------------------------------------------------------------------------

# buffer outputs up to the top edge
foreach side {-1 1} name {lop lon} index {13 14} {
    set x [expr {$side * $lo_x}]
    vline m3 $x [expr {$buffer_top - 0.5}] $macro_top 0.5
    port_label $name m3 [expr {$x - 0.25}] [expr {$macro_top - 1.0}] [expr {$x + 0.25}] $macro_top $index
}

# Inverters mirrored about the axis with their inputs towards the LO lines.
# The left one is flipped, so its output faces the divider.
set inv_x 32.0
set inv_y [expr {$row_y + 1.4}]
put sg13g2_inv_4 [expr {-$inv_x}] $inv_y h
put sg13g2_inv_4 $inv_x $inv_y

# TSPC stages, flipped on the left so that each clock input faces the stage
# before it
set stage_gap 1.0
set stage_x(0) [expr {$inv_x + 2.88 + $stage_gap + 1.1}]
set stage_x(1) [expr {$stage_x(0) + 5.5 + $stage_gap}]
set stage_x(2) [expr {$stage_x(1) + 5.5 + $stage_gap}]
put tspc_div2_fast [expr {-$stage_x(0)}] $row_y h
put tspc_div2      [expr {-$stage_x(1)}] $row_y h
put tspc_div2      [expr {-$stage_x(2)}] $row_y h
put tspc_div2_fast $stage_x(0) $row_y

foreach side {-1 1} {
    # LO line to the inverter input
    set a_y [expr {$inv_y + 1.71}]
    set a_x [expr {$side * ($inv_x + 1.0)}]
    via 2 [expr {$side * $lo_x}] $a_y
    hline m2 [expr {min($a_x, $side * $lo_x) - 0.24}] [expr {max($a_x, $side * $lo_x) + 0.24}] $a_y 0.48
    centred via1 $a_x $a_y 0.26 0.26
    centred m1 $a_x $a_y 0.48 0.48

    # inverter output to the first stage's clock
    set clk_y [expr {$row_y + 3.09}]
    rect m1 [expr {$side * ($inv_x + 2.4)}] [expr {$clk_y - 0.19}] [expr {$side * ($stage_x(0) - 0.3)}] [expr {$clk_y + 0.19}]

    # inverter rails to the row's supply lines
    set x1 [expr {$side * ($inv_x + 0.05)}]
    set x2 [expr {$side * ($inv_x + 0.25)}]
    rect m1 $x1 [expr {$row_y - 1.0}] $x2 [expr {$inv_y + 0.1}]
    rect m1 $x1 [expr {$inv_y + 3.7}] $x2 [expr {$row_y + 9.2}]
}

# stage outputs to the next clocks, and DIV8 up to the top edge
foreach k {0 1} {
    set y [expr {$row_y + 3.39}]
    rect m1 [expr {-$stage_x([expr {$k + 1}]) + 0.3}] [expr {$y - 0.19}] [expr {-$stage_x($k) - 3.7}] [expr {$y + 0.19}]
}
set div8_x [expr {-$stage_x(2) - 5.6}]
set div8_y [expr {$row_y + 3.39}]
rect m1 [expr {$div8_x - 0.24}] [expr {$div8_y - 0.19}] [expr {-$stage_x(2) - 3.7}] [expr {$div8_y + 0.19}]
stack $div8_x $div8_y 1 3
vline m3 $div8_x [expr {$div8_y - 0.24}] $macro_top 0.6
port_label div8 m3 [expr {$div8_x - 0.3}] [expr {$macro_top - 1.0}] [expr {$div8_x + 0.3}] $macro_top 15

# row supply lines on Metal1 below and above the stages, out to the rings
set stage_spans [list \
    [expr {-$stage_x(0) - 4.4}] [expr {-$stage_x(0) + 1.1}] 8.2 \
    [expr {-$stage_x(1) - 4.4}] [expr {-$stage_x(1) + 1.1}] 7.5 \
    [expr {-$stage_x(2) - 4.4}] [expr {-$stage_x(2) + 1.1}] 7.5 \
    [expr {$stage_x(0) - 1.1}]  [expr {$stage_x(0) + 4.4}]  8.2]
foreach {x1 x2 top} $stage_spans {
    rect m1 $x1 [expr {$row_y - 0.45}] $x2 [expr {$row_y + 0.1}]
    rect m1 $x1 [expr {$row_y + $top}] $x2 [expr {$row_y + 8.65}]
}
foreach side {-1 1} {
    set inner [expr {$side * ($inv_x + 0.05)}]
    foreach {y ring top} [list [expr {$row_y - 0.7}] $vss_ring 6 [expr {$row_y + 8.9}] $vdd_ring 7] {
        hline m1 [expr {min($inner, $side * ($ring + 2.5))}] [expr {max($inner, $side * ($ring + 2.5))}] $y 0.6
        ring_drop [expr {$side * $ring}] $y 1 $top
    }
}

# ------------------------------------------------------------------------------
# Decoupling
# ------------------------------------------------------------------------------

# Supply MIMs beside the core: top plate to the VDD ring on TopMetal2,
# bottom plate to the VSS ring on Metal5.
set decap_half 30.6
set tap_half   20.6
foreach side {-1 1} {
    set x [expr {$side * ($decap_x + $decap_half)}]
    set y [expr {$supply_decap_y + $decap_half}]
    put $decap_cell $x $y
    foreach dx {-12.0 0.0 12.0} {
        centred via6 [expr {$x + $dx}] $y 3.0 3.0
    }
    rect m7 [expr {min($x - $side * 14.0, $side * $vdd_outer)}] [expr {$y - 3.0}] \
        [expr {max($x - $side * 14.0, $side * $vdd_outer)}] [expr {$y + 3.0}]
    rect m5 [expr {min($x + $side * $decap_half, $side * ($vss_ring + 2.0))}] [expr {$y - 5.0}] \
        [expr {max($x + $side * $decap_half, $side * ($vss_ring + 2.0))}] [expr {$y + 5.0}]
    foreach dy {-3.0 0.0 3.0} {
        via 5 [expr {$side * $vss_ring}] [expr {$y + $dy}]
    }
}

# Tap MIMs above them: top plate up to the tap line on TopMetal1
set tap_strap_x [expr {$decap_x + 2.0 * $decap_half - $tap_half}]
foreach side {-1 1} {
    set x [expr {$side * $tap_strap_x}]
    set y [expr {$tap_decap_y + $tap_half}]
    put $tap_cell $x $y
    rect m6 [expr {$x - 2.0}] [expr {$y + 17.0}] [expr {$x + 2.0}] [expr {$tap_line_y + 2.0}]
    rect m5 [expr {min($x + $side * $tap_half, $side * ($vss_ring + 2.0))}] [expr {$y - 5.0}] \
        [expr {max($x + $side * $tap_half, $side * ($vss_ring + 2.0))}] [expr {$y + 5.0}]
    foreach dy {-3.0 0.0 3.0} {
        via 5 [expr {$side * $vss_ring}] [expr {$y + $dy}]
    }
}

# ------------------------------------------------------------------------------
# Head resistor, tap line and pads
# ------------------------------------------------------------------------------

# 140 ohm from VDD to the tap, on the right beside the tap MIM's strap
set head_x 104.0
set head_y 490.0
put $head_cell $head_x $head_y
foreach {end y top} [list tap [expr {$head_y + 2.965}] 6 vdd [expr {$head_y - 2.965}] 7] {
    rect m1 [expr {$head_x - 4.98}] [expr {$y - 0.24}] [expr {$head_x + 4.98}] [expr {$y + 0.24}]
    foreach dx {-4.0 0.0 4.0} {
        stack [expr {$head_x + $dx}] $y 1 $top
    }
}
rect m6 [expr {$head_x - 5.2}] [expr {$head_y + 1.8}] [expr {$head_x + 5.2}] [expr {$tap_line_y + 2.0}]
rect m7 [expr {$head_x - 5.2}] [expr {$head_y - 4.1}] $vdd_outer [expr {$head_y - 1.8}]

# tap line on TopMetal1 under both tank lines, tap pad on the axis
hline m6 [expr {-$tap_strap_x - 2.0}] [expr {$head_x + 5.2}] $tap_line_y 4.0
rect m7 -2.0 [expr {$tap_line_y - 2.0}] 2.0 $macro_top
centred via6 0 $tap_line_y 2.0 2.0
port_label tap m7 -2.0 $pad_y 2.0 $macro_top 18

# ------------------------------------------------------------------------------
# Supply and bottom pins
# ------------------------------------------------------------------------------

rect m7 -60.0 0 -50.0 12.0
port_label vdd m7 -60.0 0 -50.0 1.0 1
port_label vss m6 50.0 0 60.0 1.0 2
foreach {name x index} {iref 18.2 3 en 7.8 4 t0 -2.6 10 t1 2.6 11 t2 -7.8 12} {
    port_label $name m3 [expr {$x - 0.24}] 0 [expr {$x + 0.24}] 1.0 $index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write vco_macro_magic.gds
quit -noprompt
