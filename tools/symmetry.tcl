#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# symmetry.tcl   capacitance asymmetry of mirrored net pairs
# ------------------------------------------------------------------------------

package require Tcl 8.6

set usage {usage:
  tclsh tools/symmetry.tcl -top SUBCKT -pair LABEL=NET_A:NET_B ?-pair ...? FILE ?FILE ...?}

# The capacitance of a net is every capacitor with a terminal on it, whatever
# the other terminal, plus the kit's cparasitic wire estimates, summed through
# the ports of every subcircuit instance below it. Device capacitance (MIM,
# MOS) belongs to the models and is left out, so the figure is the wiring
# that a layout adds. A net is a path of instance names ending in a net of
# the last subcircuit (xcore.xpair_gp). The first file that defines a
# subcircuit wins, as in signoff's netlist, where the extracted cells come
# before the schematics. The asymmetry is the difference over the smaller.

source [file join [file dirname [file dirname [file normalize [info script]]]] benches harness.tcl]

proc fail {message} {
    puts stderr "symmetry.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

proc spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> mantissa suffix]} {
        fail "'$text' is no SPICE number"
    }
    set scale [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

# subcircuit -> {ports {...} caps {{a b farad} ...} instances {{name nodes model} ...}}
proc read_netlists {paths} {
    set subcircuits {}
    foreach path $paths {
        if {[catch {spice_lines $path} lines]} {
            fail $lines
        }
        set current {}
        set skip 0
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            set head [lindex $words 0]
            if {$head eq ".subckt"} {
                set current [lindex $words 1]
                set skip [dict exists $subcircuits $current]
                if {!$skip} {
                    set ports [lmap word [lrange $words 2 end] {
                        if {[string first = $word] >= 0} break
                        set word
                    }]
                    dict set subcircuits $current [dict create ports $ports caps {} instances {}]
                }
                continue
            }
            if {$head eq ".ends"} {
                set current {}
                continue
            }
            if {$current eq "" || $skip} {
                continue
            }
            switch -glob -- $head {
                c* {
                    if {[llength $words] < 4} {
                        fail "$path: capacitor line '$line' has no value"
                    }
                    lassign $words name a b value
                    dict with subcircuits $current {
                        lappend caps [list $a $b [spice_number [regsub {^c=} $value ""]]]
                    }
                }
                x* {
                    set nodes {}
                    set parameters {}
                    foreach word [lrange $words 1 end] {
                        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                            dict set parameters $key $value
                        } else {
                            lappend nodes $word
                        }
                    }
                    set model [lindex $nodes end]
                    set nodes [lrange $nodes 0 end-1]
                    if {$model eq "cparasitic"} {
                        if {![dict exists $parameters c] || [llength $nodes] != 2} {
                            fail "$path: cparasitic '$line' needs two nodes and c="
                        }
                        dict with subcircuits $current {
                            lappend caps [list {*}$nodes [spice_number [dict get $parameters c]]]
                        }
                    } else {
                        dict with subcircuits $current {
                            lappend instances [list $head $nodes $model]
                        }
                    }
                }
            }
        }
    }
    return $subcircuits
}

# ------------------------------------------------------------------------------
# Net capacitance
# ------------------------------------------------------------------------------

# {farad touched}: touched counts the elements found on the net, so that a
# net that nothing reaches fails rather than reading zero.
proc net_capacitance {subcircuits model net} {
    global memo
    if {[info exists memo($model,$net)]} {
        return $memo($model,$net)
    }
    set total 0.0
    set touched 0
    foreach cap [dict get $subcircuits $model caps] {
        lassign $cap a b value
        if {$a eq $b} continue
        if {$a eq $net || $b eq $net} {
            set total [expr {$total + $value}]
            incr touched
        }
    }
    foreach instance [dict get $subcircuits $model instances] {
        lassign $instance name nodes child
        set index [lsearch -all -exact $nodes $net]
        if {[llength $index] == 0} continue
        incr touched
        if {![dict exists $subcircuits $child]} continue
        set ports [dict get $subcircuits $child ports]
        if {[llength $ports] != [llength $nodes]} {
            fail "$model.$name: $child has [llength $ports] ports, the instance gives [llength $nodes]"
        }
        foreach position $index {
            lassign [net_capacitance $subcircuits $child [lindex $ports $position]] value
            set total [expr {$total + $value}]
        }
    }
    set memo($model,$net) [list $total $touched]
    return $memo($model,$net)
}

# Path a.b.net below top, resolved to {model net}. A subcircuit extracted
# whole holds its inner nets under their schematic paths joined by
# underscores (xcore_xpair_gp), so where an instance is missing, the rest of
# the path is read as one such net.
proc resolve {subcircuits top path} {
    set model $top
    set parts [split $path .]
    for {set level 0} {$level < [llength $parts] - 1} {incr level} {
        set name [lindex $parts $level]
        set found {}
        foreach instance [dict get $subcircuits $model instances] {
            if {[lindex $instance 0] eq $name} {
                set found [lindex $instance 2]
            }
        }
        if {$found eq ""} {
            set net [join [lrange $parts $level end] _]
            if {[lindex [net_capacitance $subcircuits $model $net] 1] > 0} {
                return [list $model $net]
            }
            fail "$path: $model has no instance $name and no net $net"
        }
        if {![dict exists $subcircuits $found]} {
            fail "$path: $name is a $found, which no file defines"
        }
        set model $found
    }
    set net [lindex $parts end]
    if {$net in {0 gnd}} {
        fail "$path is ground"
    }
    return [list $model $net]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

set top   {}
set pairs {}
set files {}
for {set index 0} {$index < $argc} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -top - -pair {
            incr index
            if {$index >= $argc} {
                fail "$word needs a value\n$usage"
            }
            set value [string tolower [lindex $argv $index]]
            if {$word eq "-top"} {
                set top $value
            } elseif {[regexp {^([a-z0-9_]+)=([^:]+):([^:]+)$} $value -> label a b]} {
                lappend pairs [list $label $a $b]
            } else {
                fail "-pair takes LABEL=NET_A:NET_B, not '$value'"
            }
        }
        default {
            if {[string index $word 0] eq "-"} {
                fail "unknown option $word\n$usage"
            }
            lappend files $word
        }
    }
}
if {$top eq "" || [llength $pairs] == 0 || [llength $files] == 0} {
    fail "a top, a pair and a file are needed\n$usage"
}

set subcircuits [read_netlists $files]
if {![dict exists $subcircuits $top]} {
    fail "no file defines $top"
}

# ------------------------------------------------------------------------------
# Pairs
# ------------------------------------------------------------------------------

set worst      -1.0
set worst_pair {}
foreach pair $pairs {
    lassign $pair label path_a path_b
    set values {}
    foreach path [list $path_a $path_b] {
        lassign [net_capacitance $subcircuits {*}[resolve $subcircuits $top $path]] value touched
        if {$touched == 0} {
            fail "$path: no element of the netlist is on this net"
        }
        lappend values $value
    }
    lassign $values cap_a cap_b
    set least [expr {min($cap_a, $cap_b)}]
    if {$least <= 0.0} {
        fail "$label: $path_a or $path_b carries no capacitance"
    }
    set asymmetry [expr {100.0 * abs($cap_a - $cap_b) / $least}]
    puts [format "%s_a_ff = %.4f" $label [expr {$cap_a * 1e15}]]
    puts [format "%s_b_ff = %.4f" $label [expr {$cap_b * 1e15}]]
    puts [format "%s_pct = %.4f" $label $asymmetry]
    if {$asymmetry > $worst} {
        set worst $asymmetry
        set worst_pair $label
    }
}
puts "note: worst pair $worst_pair"
puts [format "worst_pct = %.4f" $worst]
