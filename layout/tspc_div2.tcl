# ------------------------------------------------------------------------------
# tspc_div2.tcl   drawn TSPC divide-by-2 stage
# ------------------------------------------------------------------------------
# Run by Magic from build/layout/tspc_div2 (make layout). Lengths are in um.
# layout/tspc_div2_fast.tcl sets cell_name and the widths, then sources this
# script, so both stages share one floorplan and differ only in widths.

# ------------------------------------------------------------------------------
# Device sizes (ip/tspc_div2.sp)
# ------------------------------------------------------------------------------

if {![info exists cell_name]} {
    set cell_name tspc_div2
    array set width {
        p1a 1.5   p1b 1.5   n1  0.5
        p2  1.0   n2a 1.5   n2b 1.5
        p3  1.5   n3a 1.0   n3b 1.0
        po  2.0   no  1.0
    }
}

# Series pairs share their middle diffusion, which has no contact, so both
# devices of a pair must have one width.
foreach {upper lower} {p1a p1b n2a n2b n3a n3b} {
    if {$width($upper) != $width($lower)} {
        error "$upper and $lower must have equal widths"
    }
}

set gate_l 0.13

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# pMOS row under vdd, nMOS row over vss, one vertical poly line a gate net
# wherever a pMOS and an nMOS share it. The stages stand in the order 2, 1, 3,
# output, so that x and q stay beside their devices and only y crosses the
# first stage, on Metal2. Every other net is joined on Metal1 or poly in the
# channel between the rows. clk reaches the n3a gate on Metal2 over the vss
# rail, away from the dynamic nodes.
#
# Contacted pitch 0.51, uncontacted 0.31 (series nodes st1, st2, st3).

set column(c0)  0.00      ;# p2, n2b       clk
set column(c1)  0.31      ;# n2a           x
set column(c1p) 1.02      ;# p1b           clk
set column(c2)  1.33      ;# p1a, n1       q
set column(c3)  1.93      ;# p3, n3b       y
set column(c4)  2.24      ;# n3a           clk
set column(c5)  3.43      ;# po, no        q

# name  type  column
set devices {
    p2   p  c0
    p1b  p  c1p
    p1a  p  c2
    p3   p  c3
    po   p  c5
    n2b  n  c0
    n2a  n  c1
    n1   n  c2
    n3b  n  c3
    n3a  n  c4
    no   n  c5
}

# diffusion contacts: row, x, net
set contacts {
    p -0.255 vdd    p  0.255 y    p  0.765 x    p  1.63  vdd
    p  2.185 q      p  3.175 vdd  p  3.685 out
    n -0.255 vss    n  0.565 y    n  1.075 x    n  1.63  vss
    n  2.495 q      n  3.175 vss  n  3.685 out
}

set cell_left    -1.10
set cell_right    4.40
set rail_height   0.5
set n_base        1.0      ;# nMOS diffusion bottom
set track_pitch   0.52
set line_width    0.26     ;# Metal1 in the channel
set strap_width   0.16     ;# poly straps in the channel
set contact_reach 0.405    ;# diffusion beyond the gate centre, contacted side

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# Poly contact with its poly and Metal1 pads
proc poly_contact {x y} {
    centred poly $x $y 0.30 0.30
    centred pc $x $y 0.16 0.16
    centred m1 $x $y 0.30 0.30
}

# Metal1 line along a channel track
proc line {x1 x2 y} {
    global line_width
    rect m1 [expr {$x1 - $line_width/2.0}] [expr {$y - $line_width/2.0}] \
        [expr {$x2 + $line_width/2.0}] [expr {$y + $line_width/2.0}]
}

proc strap {x1 x2 y} {
    global strap_width
    rect poly $x1 [expr {$y - $strap_width/2.0}] $x2 [expr {$y + $strap_width/2.0}]
}

# ------------------------------------------------------------------------------
# Vertical positions
# ------------------------------------------------------------------------------

set n_span 0.0
set p_span 0.0
foreach {name type col} $devices {
    if {$type eq "n"} {
        set n_span [expr {max($n_span, $width($name))}]
    } else {
        set p_span [expr {max($p_span, $width($name))}]
    }
}

# three tracks; a via pad on track 1 clears the nMOS contact strips
set n_top     [expr {$n_base + $n_span}]
set track(1)  [expr {$n_top + 0.37}]
set track(2)  [expr {$track(1) + $track_pitch}]
set track(3)  [expr {$track(2) + $track_pitch}]
set p_bottom  [expr {$track(3) + 0.30}]
set p_top     [expr {$p_bottom + $p_span}]
set tap_y     [expr {$p_top + 0.75}]
set cell_top  [expr {$tap_y + 0.6}]

# ------------------------------------------------------------------------------
# Diffusion and gates
# ------------------------------------------------------------------------------

load $cell_name
units microns
box values 0 0 0 0

set well_bottom [expr {$p_bottom - 0.31}]
rect nwell $cell_left $well_bottom $cell_right $cell_top

foreach {name type col} $devices {
    set x $column($col)
    set w $width($name)
    if {$type eq "n"} {
        rect ndiff [expr {$x - $contact_reach}] $n_base [expr {$x + $contact_reach}] [expr {$n_base + $w}]
    } else {
        rect pdiff [expr {$x - $contact_reach}] [expr {$p_top - $w}] [expr {$x + $contact_reach}] $p_top
    }
}

# vertical gate lines: both rows, or one row out to its strap track
set gate_span(c0)  [list [expr {$n_base - 0.18}] [expr {$p_top + 0.18}]]
set gate_span(c2)  $gate_span(c0)
set gate_span(c3)  $gate_span(c0)
set gate_span(c5)  $gate_span(c0)
set gate_span(c1)  [list [expr {$n_base - 0.18}] [expr {$n_top + 0.16 + $strap_width/2.0}]]
set gate_span(c4)  [list [expr {$n_base - 0.18}] [expr {$track(1) + $strap_width/2.0}]]
set gate_span(c1p) [list [expr {$track(3) - $strap_width/2.0}] [expr {$p_top + 0.18}]]
foreach col [array names gate_span] {
    lassign $gate_span($col) y1 y2
    set x $column($col)
    rect poly [expr {$x - $gate_l/2.0}] $y1 [expr {$x + $gate_l/2.0}] $y2
}

# ------------------------------------------------------------------------------
# Diffusion contacts
# ------------------------------------------------------------------------------
# A contact spans the narrowest device whose diffusion reaches it. Rail nets
# drop to their rail; the others reach the track on which they are joined.
# Contacts of the other nets cover only the half of the diffusion next to the
# channel, because the Metal1 strip beside the gate carries most of a dynamic
# node's wiring capacitance; the silicided diffusion carries the rest.

set dynamic_cover 0.5

set join_track(y) 1
set join_track(x) 2
set join_track(q) 2

foreach {type x net} $contacts {
    set h 1e9
    foreach {name device_type col} $devices {
        if {$device_type eq $type && abs($column($col) - $x) < $contact_reach} {
            set h [expr {min($h, $width($name))}]
        }
    }
    set cover [expr {$net in {vdd vss} ? $h - 0.14 : max(0.3, $dynamic_cover * $h - 0.07)}]
    if {$type eq "n"} {
        set y2 [expr {$n_base + $h - 0.07}]
        set y1 [expr {$y2 - $cover}]
        rect ndc [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
    } else {
        set y1 [expr {$p_top - $h + 0.07}]
        set y2 [expr {$y1 + $cover}]
        rect pdc [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
    }
    set y1 [expr {$y1 - 0.05}]
    set y2 [expr {$y2 + 0.05}]
    if {$net eq "vss"} {
        set y1 0
    } elseif {$net eq "vdd"} {
        set y2 $cell_top
    } elseif {$net eq "out"} {
        set y1 [expr {min($y1, $n_top)}]
        set y2 [expr {max($y2, $p_bottom)}]
    } elseif {$type eq "n"} {
        set y2 [expr {$track($join_track($net)) + $line_width/2.0}]
    } else {
        set y1 [expr {$track($join_track($net)) - $line_width/2.0}]
    }
    rect m1 [expr {$x - 0.10}] $y1 [expr {$x + 0.10}] $y2
}

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

# clk: pin on Metal1, contact left of c0, poly strap to p1b
set clk_x -0.45
poly_contact $clk_x $track(2)
strap $clk_x $column(c0) $track(2)
strap $column(c0) $column(c1p) $track(3)

# clk to n3a: Metal2 down the left edge, along the vss rail, up in the gap
# between the nMOS diffusions
set clk_via_x  -0.85
set n3a_x       3.00
via 1 $clk_via_x $track(2) 0.38 0.38
rect m2 [expr {$clk_via_x - 0.1}] 0.15 [expr {$clk_via_x + 0.1}] $track(2)
rect m2 [expr {$clk_via_x - 0.1}] 0.15 [expr {$n3a_x + 0.1}] 0.35
rect m2 [expr {$n3a_x - 0.1}] 0.15 [expr {$n3a_x + 0.1}] $track(1)
strap $column(c4) $n3a_x $track(1)
poly_contact $n3a_x $track(1)
via 1 $n3a_x $track(1) 0.38 0.38

# x: the n2a gate turns right just above the diffusion and rises to the join
# of both drains, so that it runs under no part of y
set x_gate_x  0.92
set x_turn_y  [expr {$n_top + 0.16}]
rect m1 0.635 [expr {$track(2) - $line_width/2.0}] 1.175 [expr {$track(2) + $line_width/2.0}]
strap $column(c1) $x_gate_x $x_turn_y
rect poly [expr {$x_gate_x - $strap_width/2.0}] [expr {$x_turn_y - $strap_width/2.0}] \
    [expr {$x_gate_x + $strap_width/2.0}] $track(2)
poly_contact $x_gate_x $track(2)

# y: drains joined on track 1, then Metal2 to the p3 and n3b gate
set y_via_x     0.41
set y_gate_x    [expr {$column(c3) - 0.20}]
line 0.255 0.565 $track(1)
via 1 $y_via_x $track(1) 0.38 0.38
rect m2 $y_via_x [expr {$track(1) - 0.1}] $y_gate_x [expr {$track(1) + 0.1}]
strap $y_gate_x $column(c3) $track(1)
poly_contact $y_gate_x $track(1)
via 1 $y_gate_x $track(1) 0.38 0.38

# q: one line on track 2 from the p1a and n1 gate past both drains to the
# output gate
set q_left_x    [expr {$column(c2) + 0.20}]
set q_right_x   [expr {$column(c5) - 0.20}]
strap $column(c2) $q_left_x $track(2)
poly_contact $q_left_x $track(2)
strap $q_right_x $column(c5) $track(2)
poly_contact $q_right_x $track(2)
line $q_left_x $q_right_x $track(2)

# ------------------------------------------------------------------------------
# Pins, rails, substrate tie and n-well tap
# ------------------------------------------------------------------------------

set y $track(2)
port_label clk m1 $cell_left [expr {$y - 0.19}] $clk_x [expr {$y + 0.19}] 1
port_label out m1 3.685 [expr {$y - 0.13}] $cell_right [expr {$y + 0.13}] 2

rect m1 $cell_left 0 $cell_right $rail_height
box values [q [expr {$cell_left + 0.3}]] 0.1 [q [expr {$cell_right - 0.3}]] 0.4
sg13g2::subconn_draw

rect nsd [expr {$cell_left + 0.5}] [expr {$tap_y - 0.3}] [expr {$cell_right - 0.5}] [expr {$tap_y + 0.3}]
rect nsc [expr {$cell_left + 0.6}] [expr {$tap_y - 0.15}] [expr {$cell_right - 0.6}] [expr {$tap_y + 0.15}]
rect m1 $cell_left [expr {$tap_y - 0.25}] $cell_right $cell_top

port_label vdd m1 $cell_left [expr {$cell_top - $rail_height}] $cell_right $cell_top 3
port_label vss m1 $cell_left 0 $cell_right $rail_height 4

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write ${cell_name}_magic.gds
quit -noprompt
