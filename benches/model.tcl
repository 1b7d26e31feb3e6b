#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# model.tcl   Verilog-A model against the macro's transistors
# ------------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model_fit.tcl]
source [file join $root benches harness.tcl]

proc fail {message} {
    puts stderr "model.tcl: $message"
    exit 1
}

if {[catch {signoff_environment {HEADER NETLIST DIR CORNER}} environment]} {
    fail $environment
}
set header  [dict get $environment header]
set netlist [dict get $environment netlist]
set folder  [file normalize [dict get $environment dir]]
set corner  [dict get $environment corner]
set harness [file join $root benches harness.sp]
set measure [file join $root tools measure.tcl]

# transistor points
set codes_checked  {0 8 15}
set vtunes_checked {0.1 0.6 1.1}
set vtune_agree    0.6

# model sweep
set sweep_start 0.1
set sweep_stop  1.1
set sweep_step  0.05
set model_stop  12n
set model_from  2n

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc point_name {code vtune} {
    string map {. p} "c${code}_v$vtune"
}

# ------------------------------------------------------------------------------
# Fit and model build
# ------------------------------------------------------------------------------

if {[catch {model_fit::fit $header $netlist $folder $corner} parameters]} {
    fail $parameters
}
set vdd [model_fit::header_value $header vdd]
set osdi [file join $folder vco.osdi]
if {[catch {exec openvaf [file join $root model vco.va] -o $osdi 2>@1} message]} {
    fail "openvaf failed ($message)"
}
if {![file exists $osdi]} {
    fail "openvaf wrote no $osdi"
}

# ------------------------------------------------------------------------------
# Model: frequency against VTUNE at every code, and one transient
# ------------------------------------------------------------------------------

set lines [list "vco_model sweep" \
    ".include [file join $folder vco_fit.model]" \
    "vdd    vdd       0         $vdd" \
    "ven    en        0         $vdd" \
    "vtn    vtune     0         0.6" \
    "vb0    b0        0         0" \
    "vb1    b1        0         0" \
    "vb2    b2        0         0" \
    "vb3    b3        0         0" \
    "venq   enq       0         $vdd" \
    "ndut   vdd 0 en vtune b0 b1 b2 b3 outp outn div8 freq enq loip loin loqp loqn   vco_fit" \
    ".control" \
    "pre_osdi $osdi" \
    "set num_threads=1" \
    "set wr_singlescale" \
    "set wr_vecnames"]
for {set code 0} {$code < 16} {incr code} {
    foreach bit [model_fit::code_bits $code] k {0 1 2 3} {
        lappend lines "alter vb$k dc = [expr {$bit * $vdd}]"
    }
    lappend lines \
        "dc vtn $sweep_start $sweep_stop $sweep_step" \
        "let ghz = v(freq)" \
        "wrdata [file join $folder model_code_$code.dat] ghz" \
        "destroy"
}
# The transient starts from its initial conditions: from the operating
# point the phase integrators ring under the trapezoidal rule, and at some
# corners the step fell to a few fs.
lappend lines {*}[lmap bit {0 0 0 1} k {0 1 2 3} {string cat "alter vb$k dc = " [expr {$bit * $vdd}]}] \
    "alter vtn dc = $vtune_agree" \
    "tran 3p $model_stop 0 3p uic" \
    "let ghz = v(freq)" \
    "wrdata [file join $folder model_tran.dat] outp outn div8 ghz loip loin loqp loqn" \
    ".endc" \
    ".end"
if {[catch {run_ngspice $folder model_sweep [join $lines "\n"]} message]} {
    fail $message
}

set curves {}
set f_low Inf
set f_high -Inf
for {set code 0} {$code < 16} {incr code} {
    set path [file join $folder model_code_$code.dat]
    if {![file exists $path]} {
        fail "the model sweep wrote no $path"
    }
    set record [model_fit::read_text $path]
    set curve {}
    foreach line [lrange [split $record "\n"] 1 end] {
        if {[llength $line] != 2} continue
        lassign $line vtune ghz
        if {![string is double -strict $ghz] || $ghz <= 0} {
            fail "$path holds '$line'"
        }
        lappend curve [format %.4f $vtune] $ghz
        set f_low  [expr {min($f_low, $ghz)}]
        set f_high [expr {max($f_high, $ghz)}]
    }
    if {[dict size $curve] < 21} {
        fail "$path holds [dict size $curve] points"
    }
    dict set curves $code $curve
}

proc model_at {code vtune} {
    set key [format %.4f $vtune]
    if {![dict exists $::curves $code $key]} {
        fail "the model sweep has no point at code $code, $vtune V"
    }
    dict get $::curves $code $key
}

# phase against the freq monitor, whole cycles of the tank, DIV8 and I
if {[catch {exec [info nameofexecutable] $measure tone [file join $folder model_tran.dat] \
        -from $model_from 2>@1} tone]} {
    fail "measure.tcl tone failed on the model transient ($tone)"
}
if {[catch {exec [info nameofexecutable] $measure divide [file join $folder model_tran.dat] \
        -from $model_from -periods 4 2>@1} divide]} {
    fail "measure.tcl divide failed on the model transient ($divide)"
}
if {[catch {exec [info nameofexecutable] $measure divide [file join $folder model_tran.dat] \
        -div loip -from $model_from -periods 8 2>@1} quad]} {
    fail "measure.tcl divide failed on the model's I output ($quad)"
}
if {[catch {
    set model_tran_ghz [printed $tone freq_ghz]
    set model_div_ghz  [expr {8.0 * [printed $divide f_div_ghz]}]
    set model_quad_ratio [printed $quad div_ratio]
} message]} {
    fail $message
}
set model_dc_ghz   [model_at 8 $vtune_agree]

# ------------------------------------------------------------------------------
# Transistors: the macro around the netlist's cells
# ------------------------------------------------------------------------------

# The harness includes only the blocks that the netlist lacks.
if {[catch {harness_body $harness $netlist} resolved]} {
    fail $resolved
}
set body [lindex $resolved 0]

set transistor {}
set seen {}
foreach code $codes_checked {
    foreach vtune $vtunes_checked {
        set name macro_[point_name $code $vtune]
        if {[catch {macro_tone $folder $name $header $netlist $body "code=$code vtune_v=$vtune"} run]} {
            fail $run
        }
        dict set transistor $code $vtune [dict get $run freq_ghz]
        dict set transistor_amplitude $code $vtune [dict get $run amp_diff_v]
        foreach figure {seen_temp_c seen_vdd_v} {
            dict lappend seen $figure [dict get $run $figure]
        }
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set error_pct 0.0
foreach code $codes_checked {
    set t [dict get $transistor $code $vtune_agree]
    set m [model_at $code $vtune_agree]
    set error_pct [expr {max($error_pct, 100.0 * abs($m - $t) / $t)}]
}

set overlap Inf
set worst_pair {}
for {set code 0} {$code < 15} {incr code} {
    set a [dict values [dict get $curves $code]]
    set b [dict values [dict get $curves [expr {$code + 1}]]]
    set both [expr {1e3 * (min([tcl::mathfunc::max {*}$a], [tcl::mathfunc::max {*}$b])
                         - max([tcl::mathfunc::min {*}$a], [tcl::mathfunc::min {*}$b]))}]
    if {$both < $overlap} {
        set overlap $both
        set worst_pair "$code and [expr {$code + 1}]"
    }
}

# Each checked code's span on transistors against the largest model step
# at VTUNE 0.6 V between it and its neighbours.
set margin Inf
set spans {}
set steps {}
foreach code $codes_checked {
    set span [expr {1e3 * ([dict get $transistor $code [lindex $vtunes_checked end]]
                         - [dict get $transistor $code [lindex $vtunes_checked 0]])}]
    set step 0.0
    foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
        if {$neighbour < 0 || $neighbour > 15} continue
        set step [expr {max($step, 1e3 * abs([model_at $code $vtune_agree] - [model_at $neighbour $vtune_agree]))}]
    }
    dict set spans $code $span
    dict set steps $code $step
    set margin [expr {min($margin, $span - $step)}]
}

foreach figure {seen_temp_c seen_vdd_v} {
    set values [dict get $seen $figure]
    if {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values] > 0.01} {
        fail "the transistor runs saw different $figure: $values"
    }
}

puts [format "freq_error_pct = %.4f" $error_pct]
puts [format "f_low_ghz = %.5f" $f_low]
puts [format "f_high_ghz = %.5f" $f_high]
puts [format "overlap_mhz = %.2f" $overlap]
puts "note: least overlap between codes $worst_pair"
puts [format "code_range_margin_mhz = %.2f" $margin]
foreach code $codes_checked {
    puts [format "span_code%d_mhz = %.2f" $code [dict get $spans $code]]
    puts [format "step_code%d_mhz = %.2f" $code [dict get $steps $code]]
}
foreach code $codes_checked {
    foreach vtune $vtunes_checked {
        set name [point_name $code $vtune]
        puts [format "model_%s_ghz = %.5f" $name [model_at $code $vtune]]
        puts [format "transistor_%s_ghz = %.5f" $name [dict get $transistor $code $vtune]]
        puts [format "transistor_%s_amp_v = %.4f" $name [dict get $transistor_amplitude $code $vtune]]
    }
}
puts [format "model_dc_ghz = %.6f" $model_dc_ghz]
puts [format "model_tran_ghz = %.6f" $model_tran_ghz]
puts [format "model_div8_x8_ghz = %.6f" $model_div_ghz]
puts [format "model_quad_ratio = %.6f" $model_quad_ratio]
puts [format "seen_temp_c = %.2f" [lindex [dict get $seen seen_temp_c] 0]]
puts [format "seen_vdd_v = %.4f" [lindex [dict get $seen seen_vdd_v] 0]]

# fitted parameters in engineering units
set units {
    l_diff 1e9 nh  rs_diff 1 ohm  c_fix 1e15 ff  c_fix_vdd 1e15 ff_per_v
    c_bit0 1e15 ff  c_bit1 1e15 ff  c_bit2 1e15 ff  c_bit3 1e15 ff
    c_var0 1e15 ff  c_var1 1e15 ff  c_var2 1e15 ff  c_var3 1e15 ff  c_var4 1e15 ff  a_var 1 v
    c_var_low0 1e15 ff  c_var_low1 1e15 ff  c_var_low3 1e15 ff  c_var_low4 1e15 ff
    a_ref 1 v  c_amp 1e15 ff_per_v  g_harm 1e3 ms  g_harm_bank 1e3 ms  g_harm_bank2 1e3 ms
    g_neg 1e3 ms  g_neg_vtune 1e3 ms_per_v  g_neg_amp 1e3 ms_per_v  q_bank 1 none
    g_small 1e3 ms  v_head 1 v
}
foreach {name scale unit} $units {
    set suffix [expr {$unit eq "none" ? "" : "_$unit"}]
    puts [format "fit_%s%s = %.6g" $name $suffix [expr {[dict get $parameters $name] * $scale}]]
}
dict for {name value} [dict get $parameters figures] {
    puts [format "fit_%s = %.6g" $name $value]
}

# ------------------------------------------------------------------------------
# Tables for the datasheet
# ------------------------------------------------------------------------------

set channel [open [file join $folder model_curves.txt] w]
puts $channel "# Generated by benches/model.tcl, corner $corner: vco_model frequency against VTUNE"
puts $channel "# code  vtune_v  model_ghz"
dict for {code curve} $curves {
    dict for {vtune ghz} $curve {
        puts $channel [format "%4d  %7.3f  %.6f" $code $vtune $ghz]
    }
}
close $channel

set channel [open [file join $folder transistor_points.txt] w]
puts $channel "# Generated by benches/model.tcl, corner $corner: macro on the configured netlist"
puts $channel "# code  vtune_v  transistor_ghz  model_ghz  amp_diff_v"
foreach code $codes_checked {
    foreach vtune $vtunes_checked {
        puts $channel [format "%4d  %7.3f  %.6f  %.6f  %.4f" $code $vtune \
            [dict get $transistor $code $vtune] [model_at $code $vtune] \
            [dict get $transistor_amplitude $code $vtune]]
    }
}
close $channel
