#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# core.tcl   pair conduction and device stress on any core netlist
# ------------------------------------------------------------------------------
# Device and net names differ between the schematic and the extracted core,
# so the devices are found by their nets. A pair device is an sg13_lv_nmos
# between a tank node and ground whose gate is not grounded; extraction may
# name its drain and source either way round, and PSP gives ids with its
# conducting sign whichever way they are named. The channel currents (the
# PSP instance's ids, not the drain terminal current, which carries the
# capacitive current) are summed a side and handed to tools/measure.tcl
# conduction with the drains, which give the cycles. Every kit MOS device of
# the core is held to its peak drain-source and gate-drain (or gate-source)
# voltage.

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "core.tcl: $message"
    exit 1
}

source [file join $root benches harness.tcl]
if {[catch {signoff_environment {HEADER NETLIST DIR}} environment]} {
    fail $environment
}
set header  [dict get $environment header]
set netlist [dict get $environment netlist]
set folder  [file normalize [dict get $environment dir]]
set harness [file join $root benches harness.sp]

# run point, as in the function bench
set parameters {code=0 vtune_v=1.1 trim=4 vsup_v={vdd} en_idle=1 en_time=1n kick_a=15m}
set stop       14n
set from       6n
set cycles     16
set mos_models {sg13_lv_nmos sg13_lv_pmos}

# ------------------------------------------------------------------------------
# Deck body: the harness with its block includes resolved
# ------------------------------------------------------------------------------

if {[catch {harness_body $harness $netlist} resolved]} {
    fail $resolved
}
lassign $resolved body known

# ------------------------------------------------------------------------------
# Pair devices by their nets
# ------------------------------------------------------------------------------

set top {}
if {[catch {spice_lines $harness} harness_lines]} {
    fail $harness_lines
}
foreach line $harness_lines {
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words end] eq "vco_macro"} {
        set top [list [lindex $words 0] [lrange $words 1 end-1]]
    }
}
if {$top eq ""} {
    fail "$harness has no vco_macro instance"
}

# Walks the hierarchy below an instance, mapping each subcircuit's nets to
# global names, and collects the kit MOS devices as
# {path model drain gate source}.
proc collect {subcircuits model path nodes} {
    set devices {}
    set ports [dict get $subcircuits $model ports]
    if {[llength $ports] != [llength $nodes]} {
        fail "$path: $model has [llength $ports] ports, the instance gives [llength $nodes]"
    }
    set map [dict create 0 0 gnd 0]
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    foreach instance [dict get $subcircuits $model instances] {
        lassign $instance name local child
        set global [lmap net $local {
            if {[dict exists $map $net]} {dict get $map $net} else {string cat $path . $net}
        }]
        if {$child in $::mos_models} {
            lassign $global drain gate source
            lappend devices [list $path.$name $child $drain $gate $source]
        } elseif {[dict exists $subcircuits $child]} {
            lappend devices {*}[collect $subcircuits $child $path.$name $global]
        }
    }
    return $devices
}

lassign $top instance nodes
set devices [collect $known vco_macro $instance $nodes]
set macro_ports [dict get $known vco_macro ports]
set ground [lindex $nodes [lsearch -exact $macro_ports vss]]

# The tank nodes are the harness nets on the macro's outp and outn pads, and
# the core is the vco_core instance where the macro has one.
set tank {}
foreach port {outp outn} {
    set index [lsearch -exact $macro_ports $port]
    if {$index < 0} {
        fail "vco_macro has no $port port to name the tank nodes"
    }
    lappend tank [lindex $nodes $index]
}
set core {}
foreach entry [dict get $known vco_macro instances] {
    lassign $entry name local child
    if {$child eq "vco_core"} {
        set core $instance.$name
    }
}
# A macro extracted whole keeps no core instance. Its netlist names the
# core's inner nets after the instance (xcore_xpair_gp) or leaves them
# unnamed (net_...), so a core device is one whose every net is such a net or
# one of the core's port nets. The core has no VDD, which keeps out the other
# blocks' devices.
if {$core ne ""} {
    set core_devices [lmap device $devices {
        if {![string match $core.* [lindex $device 0]]} continue
        set device
    }]
} else {
    set core_nets {}
    foreach net {outp outn vc1 vc2 vvar vtune b0 b1 b2 b3 vss} {
        set index [lsearch -exact $macro_ports $net]
        lappend core_nets [expr {$index < 0 ? "$instance.$net" : [lindex $nodes $index]}]
    }
    set core_devices [lmap device $devices {
        set inside 1
        foreach net [lrange $device 2 end] {
            if {$net ni $core_nets && ![string match $instance.xcore_* $net] && ![string match $instance.net_* $net]} {
                set inside 0
            }
        }
        if {!$inside} continue
        set device
    }]
    set core "the core's nets of $instance"
}
if {[llength $core_devices] == 0} {
    fail "no kit MOS device found in $core"
}

# pair devices a side
set sides {}
foreach node $tank {
    set found {}
    foreach device $core_devices {
        lassign $device path model drain gate source
        if {$model ne "sg13_lv_nmos" || $gate eq $ground} {
            continue
        }
        if {[lsort [list $drain $source]] eq [lsort [list $node $ground]]} {
            lappend found $path
        }
    }
    if {[llength $found] == 0} {
        fail "no sg13_lv_nmos of $core lies between $node and ground"
    }
    lappend sides $found
}
lassign $sides side_a side_b
if {[llength $side_a] != [llength $side_b]} {
    fail "the pair is lopsided: [llength $side_a] devices on [lindex $tank 0],\
          [llength $side_b] on [lindex $tank 1]"
}

# Node pairs held to the stress limit, each once: drain to source, and gate
# to either diffusion, since extraction names them either way round.
proc voltage {node} {
    expr {$node eq "0" ? "0" : "v($node)"}
}
set stress_pairs [dict create vds {} vgd {}]
set stress_nodes {}
foreach device $core_devices {
    lassign $device path model drain gate source
    foreach {kind a b} [list vds $drain $source vgd $gate $drain vgd $gate $source] {
        if {$a eq $b} {
            continue
        }
        set key [lsort [list $a $b]]
        if {$key ni [dict get $stress_pairs $kind]} {
            dict lappend stress_pairs $kind $key
        }
        foreach node [list $a $b] {
            if {$node ne "0" && $node ni $stress_nodes} {
                lappend stress_nodes $node
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc current_sum {paths} {
    join [lmap path $paths {string cat @n. $path .nsg13_lv_nmos\[ids\]}] " + "
}

set lines {}
lappend lines "vco_macro conduction bench"
lappend lines ".include $header"
lappend lines ".include $netlist"
lappend lines ".param $parameters"
lappend lines $body
lappend lines ".save v([lindex $tank 0]) v([lindex $tank 1])"
foreach path [concat $side_a $side_b] {
    lappend lines ".save @n.$path.nsg13_lv_nmos\[ids\]"
}
foreach node $stress_nodes {
    lappend lines ".save v($node)"
}
lappend lines ".tran 3p $stop 0 3p"
lappend lines ".control"
lappend lines "set num_threads=1"
lappend lines "run"
lappend lines "let outp = v([lindex $tank 0])"
lappend lines "let outn = v([lindex $tank 1])"
lappend lines "let i1 = [current_sum $side_a]"
lappend lines "let i2 = [current_sum $side_b]"
lappend lines "set wr_singlescale"
lappend lines "set wr_vecnames"
lappend lines "wrdata conduction.dat outp outn i1 i2"
lappend lines "let window = time ge [expr {[string trimright $from n] * 1e-9}]"
foreach kind {vds vgd} {
    lappend lines "let stress_$kind = 0"
    foreach pair [dict get $stress_pairs $kind] {
        lassign $pair a b
        lappend lines "let peak = vecmax(abs([voltage $a] - [voltage $b]) * window)"
        lappend lines "if peak > stress_$kind"
        lappend lines "  let stress_$kind = peak"
        lappend lines "  echo \"note: $kind peak so far between $a and $b\""
        lappend lines "end"
    }
    lappend lines "echo \"stress_${kind}_v = \$&stress_$kind\""
}
lappend lines ".endc"
lappend lines ".end"

# ------------------------------------------------------------------------------
# Run and measure
# ------------------------------------------------------------------------------

cd $folder
file delete -force conduction.dat
if {[catch {run_ngspice $folder conduction [join $lines "\n"]} log]} {
    fail $log
}

puts "devices_per_side = [llength $side_a]"
puts "core_devices = [llength $core_devices]"
set worst {}
foreach line [split $log "\n"] {
    if {[regexp {^note: (vds|vgd) peak so far between (\S+) and (\S+)$} $line -> kind a b]} {
        dict set worst $kind "$a and $b"
    }
    if {[regexp {^(stress_vds_v|stress_vgd_v) = (\S+)$} $line -> name value]} {
        puts "$name = $value"
    }
}
dict for {kind nodes} $worst {
    puts "note: peak $kind between $nodes"
}
foreach name {stress_vds_v stress_vgd_v} {
    if {![regexp -line "^$name = " $log]} {
        fail "ngspice printed no $name"
    }
}
if {[catch {exec [info nameofexecutable] [file join $root tools measure.tcl] conduction \
        conduction.dat -from $from -cycles $cycles 2>@ stderr} figures]} {
    fail "measure.tcl conduction failed"
}
puts $figures
