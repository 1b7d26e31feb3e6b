#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# buffer.tcl   self-bias settling, loop margin and input load
# ------------------------------------------------------------------------------
# The loop is opened at the feedback resistor's mid end in whatever netlist is
# simulated, schematic or extracted. A copy of vco_buffer is written with that
# end moved to a port of its own and mid brought out beside it, and the double
# injection runs between the two.

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "buffer.tcl: $message"
    exit 1
}

source [file join $root benches harness.tcl]
if {[catch {signoff_environment {HEADER NETLIST DIR CORNER}} environment]} {
    fail $environment
}
set header  [dict get $environment header]
set netlist [dict get $environment netlist]
set folder  [file normalize [dict get $environment dir]]
set corner  [dict get $environment corner]

set cell       vco_buffer
set open_cell  vco_buffer_open
set open_end   feedback_open
set mid_net    mid
set gate_net   gate

# ------------------------------------------------------------------------------
# Settling, supply current and input admittance
# ------------------------------------------------------------------------------

# These runs use the netlist's buffer as it is, so they do not lean on the
# resistor search below. The trip point is read from a buffer of its own left
# at its operating point, where the closed loop holds the input at the first
# inverter's trip point. A copy closed at DC would give the same level, but
# only where the search succeeds.
set common [list \
    ".include $header" \
    ".include $netlist" \
    "" \
    ".param vcm = {vdd - 0.3}" \
    "" \
    "* supplies, tank common level and temperature" \
    "vdd    vdd     0  {vdd}" \
    "vrun   vrun    0  {vdd}" \
    "ven    en      0  {vdd}" \
    "vcm    cm      0  {vcm}" \
    "btemp  temp_node 0  v=temper" \
    "rtemp  temp_node 0  1meg"]

set settling [join [list \
    "vco_buffer settling bench" \
    {*}$common \
    "" \
    "* settling from 0 V and from VDD, no tank signal" \
    "rzero  cm      inzero  300" \
    "xzero  inzero  outzero  en  vdd  0  $cell" \
    "xlz1   outzero 0  cparasitic  c=30f" \
    "xlz2   outzero 0  cparasitic  c=10f" \
    "rfull  cm      infull  300" \
    "xfull  infull  outfull  en  vdd  0  $cell" \
    "xlf1   outfull 0  cparasitic  c=30f" \
    "xlf2   outfull 0  cparasitic  c=10f" \
    ".ic v(xzero.$gate_net)=0 v(xfull.$gate_net)={vdd}" \
    "" \
    "* trip point reference" \
    "rtrip  cm      intrip  300" \
    "xtrip  intrip  outtrip  en  vdd  0  $cell" \
    "xlt1   outtrip 0  cparasitic  c=30f" \
    "xlt2   outtrip 0  cparasitic  c=10f" \
    "" \
    "* running from one tank drain, 0.6 V peak at 2.59 GHz" \
    "vtank  tank    0  sin({vcm} 0.6 2.59e9)" \
    "rrun   tank    inrun  300" \
    "xrun   inrun   outrun  en  vrun  0  $cell" \
    "xlr1   outrun  0  cparasitic  c=30f" \
    "xlr2   outrun  0  cparasitic  c=10f" \
    "" \
    "* input admittance" \
    "vin    inac    0  dc {vcm} ac 1" \
    "xac    inac    outac  en  vdd  0  $cell" \
    "xla1   outac   0  cparasitic  c=30f" \
    "xla2   outac   0  cparasitic  c=10f" \
    "" \
    ".control" \
    "set num_threads=1" \
    "" \
    "* settling and supply current" \
    "save v(xzero.$gate_net) v(xfull.$gate_net) v(xtrip.$gate_net) v(vdd) v(temp_node) i(vrun)" \
    "tran 3p 40n" \
    "let last      = length(time) - 1" \
    "let vtrip     = v(xtrip.$gate_net)\[last\]" \
    "let tolerance = 0.02 * v(vdd)\[0\]" \
    "let errzero   = abs(v(xzero.$gate_net) - vtrip)" \
    "let errfull   = abs(v(xfull.$gate_net) - vtrip)" \
    "let seen_temp_c = v(temp_node)\[last\]" \
    "let seen_vdd_v  = v(vdd)\[last\]" \
    "echo \"seen_temp_c = \$&seen_temp_c\"" \
    "echo \"seen_vdd_v = \$&seen_vdd_v\"" \
    "echo \"trip_v = \$&vtrip\"" \
    "" \
    "* An input still outside the band at the end has not settled, and the" \
    "* record length stands as its time." \
    "let settle = -1" \
    "if errzero\[last\] > tolerance or errfull\[last\] > tolerance" \
    "  let settle = time\[last\]" \
    "  echo \"note: the input has not settled within the record\"" \
    "else" \
    "  let tzero = -1" \
    "  let tfull = -1" \
    "  meas tran tzero when errzero=tolerance cross=last" \
    "  meas tran tfull when errfull=tolerance cross=last" \
    "  if tzero > 0 and tfull > 0" \
    "    let settle = max(tzero, tfull)" \
    "  end" \
    "end" \
    "if settle > 0" \
    "  let settle_ns = settle * 1e9" \
    "  echo \"settle_ns = \$&settle_ns\"" \
    "else" \
    "  echo \"failure: no settling time measured\"" \
    "end" \
    "" \
    "* 50 whole periods after 10 ns" \
    "let tstart = 10n" \
    "let tstop  = tstart + 50 / 2.59e9" \
    "let iavg   = 0" \
    "meas tran iavg avg i(vrun) from=\$&tstart to=\$&tstop" \
    "if iavg < 0" \
    "  let idd_ma = -iavg * 1e3" \
    "  echo \"idd_ma = \$&idd_ma\"" \
    "else" \
    "  echo \"failure: no supply current measured\"" \
    "end" \
    "" \
    "* input capacitance and parallel resistance at 2.59 GHz" \
    "delete all" \
    "save i(vin)" \
    "ac lin 1 2.59e9 2.59e9" \
    "let yin  = -i(vin)" \
    "let gin  = real(yin)" \
    "let bin  = imag(yin)" \
    "if gin > 0 and bin > 0" \
    "  let in_cap_ff   = bin / (2 * pi * 2.59e9) * 1e15" \
    "  let in_res_kohm = 1e-3 / gin" \
    "  echo \"in_cap_ff = \$&in_cap_ff\"" \
    "  echo \"in_res_kohm = \$&in_res_kohm\"" \
    "else" \
    "  echo \"failure: no input admittance measured\"" \
    "end" \
    ".endc" \
    ".end"] "\n"]

cd $folder
if {[catch {run_ngspice $folder settling $settling} settling_log]} {
    fail $settling_log
}
set figures {seen_temp_c seen_vdd_v trip_v settle_ns idd_ma in_cap_ff in_res_kohm}
foreach name $figures {
    if {![catch {printed $settling_log $name} value]} {
        puts "$name = $value"
    }
}
if {[regexp -line {^failure: .*$} $settling_log line]} {
    fail $line
}
foreach name $figures {
    if {[catch {printed $settling_log $name} value]} {
        fail $value
    }
}

# ------------------------------------------------------------------------------
# Buffer subcircuit and its feedback resistor
# ------------------------------------------------------------------------------

if {[catch {spice_lines $netlist} lines]} {
    fail $lines
}
set body {}
set count 0
set inside 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
        incr count
        set inside 1
    }
    if {$inside} {
        lappend body $words
    }
    if {$inside && [lindex $words 0] eq ".ends"} {
        set inside 0
    }
}
if {$count != 1} {
    fail "$netlist defines $cell $count times"
}
if {[lindex $body end 0] ne ".ends"} {
    fail "$cell has no .ends in $netlist"
}

# nodes of an instance line: the words before the first parameter, less the model
proc instance_nodes {words} {
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend nodes $word
    }
    return $nodes
}

# The feedback resistor is the one rppd on the gate net, and its other end is
# where the loop is opened. That end is normally mid, but the search does not
# insist on it: a resistor returned from elsewhere is still measured, and its
# settling and margin say what it does.
set resistors {}
set nets {}
foreach words [lrange $body 1 end-1] {
    set nodes [instance_nodes $words]
    if {[string index [lindex $words 0] 0] eq "x"} {
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set ends [lrange $nodes 0 1]
        if {$model eq "rppd" && $gate_net in $ends && [lindex $ends 0] ne [lindex $ends 1]} {
            lappend resistors [list [lindex $words 0] [lindex $ends [expr {[lsearch -exact $ends $gate_net] == 0}]]]
        }
    }
    lappend nets {*}$nodes
}
if {[llength $resistors] != 1} {
    fail "$cell holds [llength $resistors] rppd instances on $gate_net, not one"
}
lassign [lindex $resistors 0] feedback far_net
if {$open_end in $nets} {
    fail "$cell already has a net $open_end"
}

# copy with the resistor's far end on a port of its own, and the far net
# brought out unless it is a port already
set bench_nodes {in inloop out outloop en en vdd vdd vss 0}
set ports [lrange [instance_nodes [lindex $body 0]] 1 end]
foreach port $ports {
    if {![dict exists $bench_nodes $port]} {
        fail "$cell has a port $port that the bench does not drive"
    }
}
set open_ports $ports
if {$far_net in $ports} {
    set injection_node [dict get $bench_nodes $far_net]
} else {
    set injection_node mloop
    dict set bench_nodes $far_net $injection_node
    lappend open_ports $far_net
}
dict set bench_nodes $open_end floop
lappend open_ports $open_end
set loop_nodes [lmap port $open_ports {dict get $bench_nodes $port}]

set copy {}
foreach words $body {
    if {[lindex $words 0] eq ".subckt"} {
        set parameters [lrange $words [expr {[llength $ports] + 2}] end]
        set words [concat .subckt $open_cell $open_ports $parameters]
    } elseif {[lindex $words 0] eq $feedback} {
        set index [lsearch -exact [lrange [instance_nodes $words] 0 1] $far_net]
        lset words [expr {$index + 1}] $open_end
    }
    lappend copy [join $words]
}

# ------------------------------------------------------------------------------
# Loop gain, Middlebrook double injection
# ------------------------------------------------------------------------------

# A plain voltage injection would lose the resistor's load on the inverter
# output, so a voltage run and a current run are combined.
set loop [join [list \
    "vco_buffer self-bias loop bench" \
    {*}$common \
    {*}$copy \
    "" \
    "rloop  cm      inloop  300" \
    "xloop  $loop_nodes  $open_cell" \
    "vinj   floop   $injection_node  dc 0 ac 0" \
    "iinj   0       $injection_node  dc 0 ac 0" \
    "xll1   outloop 0  cparasitic  c=30f" \
    "xll2   outloop 0  cparasitic  c=10f" \
    "" \
    ".control" \
    "set num_threads=1" \
    "save v($injection_node) v(floop) i(vinj)" \
    "alter @vinj\[acmag\]=1" \
    "ac dec 40 100k 100g" \
    "alter @vinj\[acmag\]=0" \
    "alter @iinj\[acmag\]=1" \
    "ac dec 40 100k 100g" \
    "let tvoltage = -ac1.v($injection_node) / ac1.v(floop)" \
    "let tcurrent = (1 + ac2.i(vinj)) / (-ac2.i(vinj))" \
    "let loop     = (tvoltage * tcurrent - 1) / (tvoltage + tcurrent + 2)" \
    "let mag      = abs(loop)" \
    "let phase    = cph(loop) * 180 / pi" \
    "* A loop that regenerates at DC starts at -180 deg and has no margin." \
    "if phase\[0\] > 90" \
    "  let phase = phase - 360" \
    "end" \
    "let margin = -1000" \
    "if mag\[0\] > 1" \
    "  let funity = -1" \
    "  meas ac funity when mag=1 fall=1" \
    "  if funity > 0" \
    "    meas ac margin find phase at=\$&funity" \
    "    let margin = margin + 180" \
    "    let unity_mhz = funity / 1e6" \
    "    echo \"unity_mhz = \$&unity_mhz\"" \
    "  end" \
    "else" \
    "  let peak  = 0" \
    "  let index = 0" \
    "  while index < length(mag)" \
    "    if mag\[index\] > mag\[peak\]" \
    "      let peak = index" \
    "    end" \
    "    let index = index + 1" \
    "  end" \
    "  let margin = phase\[peak\] + 180" \
    "  echo \"note: loop gain stays below one, margin taken at its peak\"" \
    "end" \
    "let dc_gain = mag\[0\]" \
    "echo \"loop_dc_gain = \$&dc_gain\"" \
    "if margin > -1000" \
    "  let phase_margin_deg = margin" \
    "  echo \"phase_margin_deg = \$&phase_margin_deg\"" \
    "else" \
    "  echo \"failure: no unity-gain crossing measured\"" \
    "end" \
    ".endc" \
    ".end"] "\n"]

if {[catch {run_ngspice $folder loop $loop} loop_log]} {
    fail $loop_log
}
if {[regexp -line {^failure: .*$} $loop_log line]} {
    fail $line
}
foreach name {loop_dc_gain phase_margin_deg} {
    if {[catch {printed $loop_log $name} value]} {
        fail $value
    }
    puts "$name = $value"
}
if {![catch {printed $loop_log unity_mhz} value]} {
    puts "unity_mhz = $value"
}
puts "note: corner $corner, loop opened at $feedback between $gate_net and $far_net"
if {$far_net ne $mid_net} {
    puts "note: the feedback resistor returns from $far_net, not $mid_net"
}
foreach line [split "$settling_log\n$loop_log" "\n"] {
    if {[string match "note: *" $line]} {
        puts $line
    }
}
