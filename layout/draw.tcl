# ------------------------------------------------------------------------------
# draw.tcl   drawing helpers shared by the layout scripts
# ------------------------------------------------------------------------------
# Lengths are in um, snapped to the 5 nm grid.

proc q {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1,$x2)}]] [q [expr {min($y1,$y2)}]] \
        [q [expr {max($x1,$x2)}]] [q [expr {max($y1,$y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width/2.0}] [expr {$y - $height/2.0}] \
        [expr {$x + $width/2.0}] [expr {$y + $height/2.0}]
}

# One via level at (x, y) with its pads, sized for the level
proc via {level x y {pad_w 0.48} {pad_h 0.48}} {
    switch $level {
        1 - 2 - 3 - 4 {
            centred m$level $x $y $pad_w $pad_h
            centred m[expr {$level + 1}] $x $y $pad_w $pad_h
            centred via$level $x $y 0.26 0.26
        }
        5 {
            centred m5 $x $y 0.9 0.9
            centred m6 $x $y 1.4 1.4
            centred via5 $x $y 0.7 0.7
        }
        6 {
            centred m6 $x $y 2.2 2.2
            centred m7 $x $y 2.2 2.2
            centred via6 $x $y 2.0 2.0
        }
    }
}

# Stacked vias from metal `bottom` up to metal `top`
proc stack {x y bottom top} {
    for {set level $bottom} {$level < $top} {incr level} {
        via $level $x $y
    }
}

# Substrate tie strip (pSD contact under Metal1)
proc tie {x1 y1 x2 y2} {
    box values [q $x1] [q $y1] [q $x2] [q $y2]
    sg13g2::subconn_draw
    rect m1 $x1 $y1 $x2 $y2
}

# Magic places a cell by its own bounding box, which for rppd is the poly
# alone: the implant and SalBlock margins appear only in the GDS.
proc place {cell x y {orient 0}} {
    box values [q $x] [q $y] [q $x] [q $y]
    return [getcell $cell $orient]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box values [q $x1] [q $y1] [q $x2] [q $y2]
    label $name c $layer
    select area label
    port make $index
    select clear
}

