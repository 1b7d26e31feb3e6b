# ------------------------------------------------------------------------------
# model_fit.tcl   block benches and fit of the Verilog-A model
# ------------------------------------------------------------------------------
# Sourced by the model and trim benches. Every figure is per side of the tank
# (to ground) unless it says differential, and amplitudes are differential
# peaks.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] harness.tcl]

namespace eval model_fit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi   [expr {acos(-1.0)}]

    # fit points
    variable vtune_ref       0.6
    variable vtune_points    {0.1 0.35 0.6 0.85 1.1}
    variable ac_frequency    2.6e9
    variable vdd_delta       0.06

    # The first drive's amplitude and the conductance slope and bank Q that
    # place the later drives are guesses only. Every figure of the fit comes
    # from the amplitudes actually driven.
    variable first_amplitude 1.1
    variable slope_guess     -6.8e-3
    variable q_bank_guess    30.0
    variable least_baseline  0.06

    # The drive steps at sqrt(2) x 3 ps, so that its trapezoidal rule reads
    # the capacitance with the same error as the 3 ps macro runs it is
    # compared with. Whole drive cycles are taken from 2 ns, where the macro
    # runs start their count too.
    variable drive_step      4.2e-12
    variable drive_source    0.2
    variable settle          2.0e-9
    variable drive_cycles    3
    variable harmonics       {3 5 7}
}

# ------------------------------------------------------------------------------
# Messages and runs
# ------------------------------------------------------------------------------

proc model_fit::fail {message} {
    return -code error "model_fit: $message"
}

proc model_fit::read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "$path cannot be read ($channel)"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc model_fit::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs one deck in the folder, returns its log. Any ngspice error fails.
proc model_fit::ngspice {folder name text} {
    if {[catch {run_ngspice $folder $name $text} output]} {
        fail $output
    }
    return $output
}

# Values echoed by a deck as "tag key value key value ...", one dict a line.
proc model_fit::echoed {log tag} {
    set rows {}
    foreach line [split $log "\n"] {
        if {[lindex $line 0] eq $tag} {
            set row [lrange $line 1 end]
            dict for {key value} $row {
                if {![string is double -strict $value]} {
                    fail "deck printed '$line', where $key is not a number"
                }
            }
            lappend rows $row
        }
    }
    if {[llength $rows] == 0} {
        fail "deck printed no '$tag' line"
    }
    return $rows
}

proc model_fit::header_value {header name} {
    foreach line [split [read_text $header] "\n"] {
        if {[regexp -nocase "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)" $line -> value]
                && [string is double -strict $value]} {
            return $value
        }
    }
    fail "$header sets no .param $name"
}

proc model_fit::code_bits {code} {
    lmap bit {0 1 2 3} {expr {($code >> $bit) & 1}}
}

# ------------------------------------------------------------------------------
# Records and Fourier projection
# ------------------------------------------------------------------------------

proc model_fit::read_columns {path} {
    set lines [split [read_text $path] "\n"]
    set names [lindex $lines 0]
    set width [llength $names]
    set columns [lrepeat $width {}]
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != $width} {
            fail "$path: a row has [llength $line] fields, the header $width"
        }
        for {set k 0} {$k < $width} {incr k} {
            lset columns $k end+1 [lindex $line $k]
        }
    }
    if {[llength [lindex $columns 0]] < 100} {
        fail "$path: truncated record"
    }
    set record {}
    foreach name $names column $columns {
        dict set record $name $column
    }
    return $record
}

# Phasors {re im} of the harmonics over [t0, t1], x = Re(X exp(j n w t)),
# trapezoidal over ngspice's uneven steps, as a dict by harmonic.
proc model_fit::phasors {times values t0 t1 omega orders} {
    foreach n $orders {
        set c($n) 0.0
        set s($n) 0.0
    }
    set count [llength $times]
    for {set i 0} {$i < $count - 1} {incr i} {
        set ta [lindex $times $i]
        set tb [lindex $times $i+1]
        if {$tb <= $t0 || $ta >= $t1} continue
        set xa [lindex $values $i]
        set xb [lindex $values $i+1]
        if {$ta < $t0} {
            set xa [expr {$xa + ($xb - $xa) * ($t0 - $ta) / ($tb - $ta)}]
            set ta $t0
        }
        if {$tb > $t1} {
            set xb [expr {$xa + ($xb - $xa) * ($t1 - $ta) / ($tb - $ta)}]
            set tb $t1
        }
        set half [expr {($tb - $ta) / 2.0}]
        foreach n $orders {
            set c($n) [expr {$c($n) + $half * ($xa * cos($n * $omega * $ta) + $xb * cos($n * $omega * $tb))}]
            set s($n) [expr {$s($n) + $half * ($xa * sin($n * $omega * $ta) + $xb * sin($n * $omega * $tb))}]
        }
    }
    set span [expr {$t1 - $t0}]
    set result {}
    foreach n $orders {
        dict set result $n [list [expr {2.0 * $c($n) / $span}] [expr {-2.0 * $s($n) / $span}]]
    }
    return $result
}

proc model_fit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc model_fit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc model_fit::cabs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

# Differential inductor admittance at harmonic n.
proc model_fit::inductor_admittance {tank omega n} {
    cdiv {1.0 0.0} [list [dict get $tank rs_diff] [expr {$n * $omega * [dict get $tank l_diff]}]]
}

# Zero-phase frequency of the inductor with its series loss across C / 2.
proc model_fit::zero_phase {tank c_side} {
    variable pi
    set l [dict get $tank l_diff]
    set r [dict get $tank rs_diff]
    set omega_sq [expr {2.0 / ($l * $c_side) - pow($r / $l, 2)}]
    if {$omega_sq <= 0} {
        fail "capacitance [format %.4g $c_side] F leaves no zero-phase frequency"
    }
    expr {sqrt($omega_sq) / (2.0 * $pi)}
}

# Inductor loss as a parallel conductance per side.
proc model_fit::inductor_loss {tank frequency} {
    variable pi
    expr {2.0 * [dict get $tank rs_diff] / pow(2.0 * $pi * $frequency * [dict get $tank l_diff], 2)}
}

# A driven record reduced to its fundamental admittance per side, harmonic
# currents, Groszkowski admittance and drain level.
proc model_fit::analyse_drive {path frequency} {
    variable pi
    variable settle
    variable drive_cycles
    variable harmonics
    set record [read_columns $path]
    set times [dict get $record time]
    set omega [expr {2.0 * $pi * $frequency}]
    set t0 $settle
    set t1 [expr {$settle + $drive_cycles / $frequency}]
    if {[lindex $times end] < $t1 * (1.0 - 1e-9)} {
        fail "$path: truncated record, ends before [format %.4g $t1] s"
    }
    set orders [list 1 {*}$harmonics]
    set voltage [phasors $times [dict get $record vd] $t0 $t1 $omega $orders]
    set current [phasors $times [dict get $record id] $t0 $t1 $omega $orders]
    set v1 [dict get $voltage 1]
    lassign [cdiv [dict get $current 1] $v1] y_real y_imag
    set swing [cabs $v1]
    set result [dict create \
        frequency $frequency \
        amplitude $swing \
        g_side    [expr {2.0 * $y_real}] \
        c_side    [expr {2.0 * $y_imag / $omega}] \
        v1        $v1]
    set sum 0.0
    foreach n $harmonics {
        dict set result i$n [dict get $current $n]
        dict set result v$n [dict get $voltage $n]
        set sum [expr {$sum + $n * $n / ($n * $n - 1.0) * pow([cabs [dict get $current $n]] / ($swing / 2.0), 2)}]
    }
    dict set result g_harm [expr {sqrt($sum)}]
    lassign [dict get [phasors $times [dict get $record vc] $t0 $t1 $omega 0] 0] level
    dict set result level [expr {$level / 2.0}]
    return $result
}

# Groszkowski pull of a point: 1/2 (g_harm / (w C))^2.
proc model_fit::groszkowski {tank c_side g_harm} {
    variable pi
    set f [zero_phase $tank $c_side]
    expr {0.5 * pow($g_harm / (2.0 * $pi * $f * $c_side), 2)}
}

# ------------------------------------------------------------------------------
# Deck fixture
# ------------------------------------------------------------------------------

# The core with its bias, head resistor, decoupling, inductor, both buffers
# and their loads, as the macro holds them. The drains are reached through
# 0 V sources so that the measured current excludes the inductor, which the
# model holds apart. bias is "real" for vco_bias from IREF, or a dict of
# held levels {vc1 vc2 vvar}. The leaves come extracted, and the macro's own
# wiring is typed in: each net's capacitance in the macro extracted whole less
# that of its leaves, as tools/symmetry.tcl sums them (outp 76.0 less 68.8 fF,
# lop 9.75 less 5.56 fF, divclk 4.02 less 2.22 fF, div8 3.24 less 0.64 fF).
proc model_fit::fixture {header netlist vdd bias divider} {
    variable root
    set lines [list \
        ".include $header" \
        ".include $netlist"]
    if {![regexp -nocase -line {^\s*\.subckt\s+vco_div8\s} [read_text $netlist]]} {
        lappend lines ".include [file join $root ip vco_div8.sp]"
    }
    lappend lines \
        "" \
        "* supply and pins" \
        "vsup   vsup_src  0         $vdd" \
        "rsup   vsup_src  vdd       0.5" \
        "ven    en_src    0         $vdd" \
        "ren    en_src    en        1k" \
        "vb0    b0        0         0" \
        "vb1    b1        0         0" \
        "vb2    b2        0         0" \
        "vb3    b3        0         0" \
        "vtn    vtune_src 0         0.6" \
        "rtn    vtune_src vtune     1k" \
        "ctn    vtune     0         10p" \
        ""
    if {$bias eq "real"} {
        lappend lines \
            "* bias string from IREF, neutral trim" \
            "iiref  0         iref      {iref}" \
            "riref  iref      0         100meg" \
            ".nodeset v(iref)=0.8 v(vc1)=0.75 v(vc2)=0.75 v(vvar)=0.72" \
            "vt0    t0        0         0" \
            "vt1    t1        0         0" \
            "vt2    t2        0         $vdd" \
            "xbias  iref en t0 t1 t2 vc1 vc2 vvar vdd 0   vco_bias"
    } else {
        lappend lines \
            "* bias levels held at the operating point of the AC bench" \
            "vvc1   vc1_src   0         [dict get $bias vc1]" \
            "rvc1   vc1_src   vc1       30" \
            "vvc2   vc2_src   0         [dict get $bias vc2]" \
            "rvc2   vc2_src   vc2       30" \
            "vvvar  vvar_src  0         [dict get $bias vvar]" \
            "rvvar  vvar_src  vvar      30"
    }
    lappend lines \
        "" \
        "* head resistor, decoupling and inductor" \
        "xrhd   vdd       tap       0  rppd  w=10u l=5.37u b=0" \
        "xcta   tap       0         cap_cmim  w=40u l=40u" \
        "xctb   tap       0         cap_cmim  w=40u l=40u" \
        "xcda   vdd       0         cap_cmim  w=60u l=60u" \
        "xcdb   vdd       0         cap_cmim  w=60u l=60u" \
        "xind   dp        dn        tap   vco_inductor" \
        "" \
        "* core and buffers behind the ammeters, with the macro's top-level" \
        "* wiring, extracted (tank lines, pads and buffer inputs, LO lines)" \
        "vmp    dp        cp        0" \
        "vmn    dn        cn        0" \
        "xcore  cp cn vc1 vc2 vvar vtune b0 b1 b2 b3 0   vco_core" \
        "xwtp   cp        0         cparasitic  c=7.2f" \
        "xwtn   cn        0         cparasitic  c=7.2f" \
        "xbufp  cp        lop       en  vdd  0   vco_buffer" \
        "xbufn  cn        lon       en  vdd  0   vco_buffer" \
        "xwlp   lop       0         cparasitic  c=4.2f" \
        "xwln   lon       0         cparasitic  c=4.3f" \
        "xllp   lop       0         cparasitic  c=30f" \
        "xlln   lon       0         cparasitic  c=30f"
    if {$divider eq "real"} {
        lappend lines \
            "* DIV8 and its dummy behind the isolation inverters, as in vco_macro" \
            "vmdv   lop       lop_div   0" \
            "xisop  divclk    lop_div   vdd  0   sg13g2_inv_4" \
            "xwdc   divclk    0         cparasitic  c=1.8f" \
            "xdiv   divclk    div8      vdd  0   vco_div8" \
            "xwdv   div8      0         cparasitic  c=2.6f" \
            "xldv   div8_load div8      vdd  0   sg13g2_inv_1" \
            "xison  dumclk    lon       vdd  0   sg13g2_inv_4" \
            "xwdm   dumclk    0         cparasitic  c=1.8f" \
            "xdum   dumclk    dumout    vdd  0   tspc_div2_fast"
    } else {
        lappend lines \
            "* isolation inverters as their AC-bench capacitance" \
            "cdiv   lop       0         [format %.4g $divider]" \
            "cdum   lon       0         [format %.4g $divider]"
    }
    return [join $lines "\n"]
}

# Control lines that set the bank code.
proc model_fit::code_lines {code vdd} {
    set lines {}
    foreach bit [code_bits $code] k {0 1 2 3} {
        lappend lines "alter vb$k dc = [expr {$bit * $vdd}]"
    }
    return $lines
}

# ------------------------------------------------------------------------------
# AC bench: bank, fixed capacitance, supply slope, inductor
# ------------------------------------------------------------------------------

proc model_fit::ac_bench {header netlist folder vdd} {
    variable ac_frequency
    variable vtune_ref
    variable vdd_delta
    variable pi
    set f $ac_frequency
    set omega [format %.10g [expr {2.0 * $pi * $f}]]
    set lines [list "vco_core tank and bank AC bench" [fixture $header $netlist $vdd real real]]
    lappend lines \
        "" \
        "* inductor alone, differential, centre tap open" \
        "vlac   lx_p      lx_n      dc 0 ac 1" \
        "xlchk  lx_p      lx_n      lx_tap   vco_inductor" \
        "rlgnd  lx_n      0         1" \
        "" \
        "vdrv   xd        dn        dc 0 ac 1" \
        "rdrv   xd        dp        1" \
        "" \
        ".control" \
        "set num_threads=1" \
        "alter vtn dc = $vtune_ref" \
        "op" \
        "let level_vc1 = v(vc1)" \
        "let level_vc2 = v(vc2)" \
        "let level_vvar = v(vvar)" \
        "let level_tap = v(tap)" \
        "echo \"bias vc1 \$&level_vc1 vc2 \$&level_vc2 vvar \$&level_vvar tap \$&level_tap\""
    foreach code {0 1 2 4 8} {
        lappend lines {*}[code_lines $code $vdd] \
            "ac lin 1 $f $f" \
            "let y = (i(vmp)-i(vmn))/(v(cp)-v(cn))" \
            "let g = real(y)" \
            "let c = imag(y)/$omega" \
            "echo \"ac code $code vdd $vdd g \$&g c \$&c\""
        if {$code == 0} {
            lappend lines \
                "let z = (v(lx_p)-v(lx_n))/i(vlac)" \
                "let rl = -real(z)" \
                "let ll = -imag(z)/$omega" \
                "let cd = imag(i(vmdv)/v(lop_div))/$omega" \
                "echo \"inductor rs_diff \$&rl l_diff \$&ll\"" \
                "echo \"divider c_in \$&cd\""
        }
    }
    set high [expr {$vdd + $vdd_delta}]
    lappend lines {*}[code_lines 0 $vdd] \
        "alter vsup dc = $high" \
        "alter ven dc = $high" \
        "ac lin 1 $f $f" \
        "let y = (i(vmp)-i(vmn))/(v(cp)-v(cn))" \
        "let g = real(y)" \
        "let c = imag(y)/$omega" \
        "echo \"ac code 0 vdd $high g \$&g c \$&c\"" \
        ".endc" \
        ".end"
    set log [ngspice $folder fit_ac [join $lines "\n"]]

    set result [dict create]
    dict set result bias [lindex [echoed $log bias] 0]
    dict set result tank [lindex [echoed $log inductor] 0]
    dict set result c_divider [dict get [lindex [echoed $log divider] 0] c_in]
    foreach row [echoed $log ac] {
        dict set result point [dict get $row code] [dict get $row vdd] $row
    }
    return $result
}

# ------------------------------------------------------------------------------
# Driven core bench
# ------------------------------------------------------------------------------

# Runs a batch of drives in one ngspice process. Each drive is a dict with
# name, code, vtune, amplitude, frequency and optionally v3_source
# {magnitude phase}.
proc model_fit::drive_batch {header netlist folder vdd bias c_divider name drives} {
    variable drive_step
    variable drive_source
    variable settle
    variable drive_cycles
    set lines [list "vco_core driven bench" [fixture $header $netlist $vdd $bias $c_divider]]
    lappend lines \
        "" \
        "* differential drive through its source resistance, the drain level left free" \
        "vdrv   xd        xe        sin(0 1 2.6e9 0 0 0)" \
        "vdrv3  xe        dn        sin(0 0 7.8e9 0 0 0)" \
        "rdrv   xd        dp        $drive_source" \
        "" \
        ".save v(cp) v(cn) i(vmp) i(vmn)" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames"
    foreach drive $drives {
        set f [dict get $drive frequency]
        set stop [expr {$settle + $drive_cycles / $f + 4 * $drive_step}]
        set v3 {0 0}
        if {[dict exists $drive v3_source]} {
            set v3 [dict get $drive v3_source]
        }
        lassign $v3 v3_magnitude v3_phase

        # An operating point found after a transient in the same session
        # came out false (the drains 1.3 V from the tap across the inductor),
        # so every drive starts from a reset circuit.
        lappend lines "reset" {*}[code_lines [dict get $drive code] $vdd] \
            "alter vtn dc = [dict get $drive vtune]" \
            "alter @vdrv\[sin\] = \[ 0 [dict get $drive amplitude] $f 0 0 0 \]" \
            "alter @vdrv3\[sin\] = \[ 0 $v3_magnitude [expr {3 * $f}] 0 0 $v3_phase \]" \
            "tran $drive_step $stop 0 $drive_step" \
            "let vd = v(cp)-v(cn)" \
            "let id = (i(vmp)-i(vmn))/2" \
            "let vc = (v(cp)+v(cn))/2" \
            "wrdata [file join $folder [dict get $drive name].dat] vd id vc" \
            "destroy"
    }
    lappend lines ".endc" ".end"
    foreach drive $drives {
        file delete [file join $folder [dict get $drive name].dat]
    }
    ngspice $folder $name [join $lines "\n"]
    set results {}
    foreach drive $drives {
        set path [file join $folder [dict get $drive name].dat]
        if {![file exists $path]} {
            fail "drive [dict get $drive name] wrote no record"
        }
        dict set results [dict get $drive name] \
            [dict merge $drive [analyse_drive $path [dict get $drive frequency]]]
    }
    return $results
}

# Drain third-harmonic voltage that the inductor would develop from the
# drive's short-circuit current, as {magnitude phase_deg} for a SIN source.
proc model_fit::third_harmonic_drive {tank point} {
    variable pi
    set omega [expr {2.0 * $pi * [dict get $point frequency]}]
    set load [inductor_admittance $tank $omega 3]
    lset load 1 [expr {[lindex $load 1] + 3.0 * $omega * [dict get $point c_side] / 2.0}]
    set v3 [cdiv [dict get $point i3] $load]
    set v3 [list [expr {-[lindex $v3 0]}] [expr {-[lindex $v3 1]}]]
    list [cabs $v3] [expr {atan2([lindex $v3 1], [lindex $v3 0]) * 180.0 / $pi + 90.0}]
}

# ------------------------------------------------------------------------------
# Small fits
# ------------------------------------------------------------------------------

# Amplitude at which the device side's conductance cancels the inductor
# loss, from two drives at one point, with the slopes of conductance and
# capacitance against amplitude.
proc model_fit::balance {tank low high} {
    set a0 [dict get $low amplitude]
    set a1 [dict get $high amplitude]
    if {abs($a1 - $a0) < 1e-3} {
        fail "the two drives of a point have the same amplitude"
    }
    set g0 [expr {-[dict get $low g_side]}]
    set g1 [expr {-[dict get $high g_side]}]
    set slope [expr {($g1 - $g0) / ($a1 - $a0)}]
    if {$slope >= 0} {
        fail "the pair's conductance does not fall with amplitude ($g0 S at $a0 V, $g1 S at $a1 V)"
    }
    dict create \
        a_ss    [steady_amplitude $tank $high $slope] \
        g_slope $slope \
        c_slope [expr {([dict get $high c_side] - [dict get $low c_side]) / ($a1 - $a0)}]
}

# Steady amplitude of one drive along a conductance slope.
proc model_fit::steady_amplitude {tank point slope} {
    set loss [inductor_loss $tank [zero_phase $tank [dict get $point c_side]]]
    expr {[dict get $point amplitude] + ($loss + [dict get $point g_side]) / $slope}
}

# Capacitance and negative conductance of a drive moved to amplitude a.
proc model_fit::at_amplitude {point slopes a} {
    set da [expr {$a - [dict get $point amplitude]}]
    dict create \
        c_side [expr {[dict get $point c_side] + [dict get $slopes c_slope] * $da}] \
        g_neg  [expr {-[dict get $point g_side] + [dict get $slopes g_slope] * $da}]
}

# Pull of the harmonic currents at one point, from its pure drive and one
# drive with the third harmonic put back. The capacitance moves with the
# reactive power that the third harmonic exchanges, Im(V3 conj(I3)). The
# loaded drive gives that rate and the device's own third-harmonic
# admittance, so the V3 that balances the inductor is solved for without a
# further drive.
proc model_fit::harmonic_pull {tank pure loaded} {
    variable pi
    set omega [expr {2.0 * $pi * [dict get $pure frequency]}]
    set i3_short [dict get $pure i3]
    set i3_loaded [dict get $loaded i3]
    set v3_applied [dict get $loaded v3]
    set y33 [cdiv [list [expr {[lindex $i3_loaded 0] - [lindex $i3_short 0]}] \
                        [expr {[lindex $i3_loaded 1] - [lindex $i3_short 1]}]] $v3_applied]
    set load [inductor_admittance $tank $omega 3]
    set v3 [cdiv $i3_short [list [expr {[lindex $y33 0] + [lindex $load 0]}] \
                                 [expr {[lindex $y33 1] + [lindex $load 1]}]]]
    set v3 [list [expr {-[lindex $v3 0]}] [expr {-[lindex $v3 1]}]]
    set conjugate [list [lindex $i3_short 0] [expr {-[lindex $i3_short 1]}]]
    set applied [lindex [cmul $v3_applied $conjugate] 1]
    if {$applied == 0} {
        fail "the loaded drive exchanged no third-harmonic power"
    }
    set shift [expr {([dict get $loaded c_side] - [dict get $pure c_side])
                     * [lindex [cmul $v3 $conjugate] 1] / $applied}]
    set c_pure [dict get $pure c_side]
    set pull [expr {1.0 - [zero_phase $tank [expr {$c_pure + $shift}]] / [zero_phase $tank $c_pure]}]
    # harmonic admittance that gives this pull in 1/2 (g / (w C))^2
    set g_harm [expr {2.0 * $pi * [zero_phase $tank $c_pure] * $c_pure * sqrt(2.0 * max($pull, 0.0))}]
    dict create pull $pull g_harm $g_harm v3 [cabs $v3] \
        groszkowski [groszkowski $tank $c_pure [dict get $pure g_harm]]
}

# Quadratic through three points {x y}.
proc model_fit::quadratic {points} {
    lassign $points p0 p1 p2
    lassign $p0 x0 y0
    lassign $p1 x1 y1
    lassign $p2 x2 y2
    set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set a2 [expr {($d12 - $d01) / ($x2 - $x0)}]
    set a1 [expr {$d01 - $a2 * ($x0 + $x1)}]
    set a0 [expr {$y0 - $a1 * $x0 - $a2 * $x0 * $x0}]
    list $a0 $a1 $a2
}

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

# Runs the block benches at the corner that the header sets and returns the
# model parameters as a dict, with the bench's own figures under "figures".
# Writes FOLDER/vco_fit.model.
proc model_fit::fit {header netlist folder corner} {
    variable pi
    variable vtune_ref
    variable vtune_points
    variable first_amplitude
    variable slope_guess
    variable q_bank_guess
    variable least_baseline
    variable vdd_delta
    file mkdir $folder
    set vdd [header_value $header vdd]

    # tank and bank, small signal
    set ac [ac_bench $header $netlist $folder $vdd]
    set tank [dict get $ac tank]
    set bias [dict get $ac bias]
    set c_divider [dict get $ac c_divider]
    set base [dict get $ac point 0 $vdd]
    set c_small {}
    foreach code {1 2 4 8} {
        lappend c_small [expr {[dict get $ac point $code $vdd c] - [dict get $base c]}]
    }
    set high [expr {$vdd + $vdd_delta}]
    set c_fix_vdd [expr {([dict get $ac point 0 $high c] - [dict get $base c]) / $vdd_delta}]
    set g_small [expr {-[dict get $base g]}]
    set f_guess [zero_phase $tank [dict get $base c]]
    set run [list $header $netlist $folder $vdd $bias $c_divider]

    # first drive at the reference point
    set first [dict get [drive_batch {*}$run fit_drive_1 [list [dict create name drive_low \
        code 0 vtune $vtune_ref amplitude $first_amplitude frequency $f_guess]]] drive_low]

    # second drive at the guessed balance, and codes 8 and 15 near theirs
    set drives {}
    set a [steady_amplitude $tank $first $slope_guess]
    if {abs($a - $first_amplitude) < $least_baseline} {
        set a [expr {$first_amplitude + ($a < $first_amplitude ? -1 : 1) * $least_baseline}]
    }
    lappend drives [dict create name drive_ref code 0 vtune $vtune_ref \
        amplitude [expr {min(max($a, 0.5), 1.6)}] \
        frequency [zero_phase $tank [dict get $first c_side]]]
    foreach code {8 15} {
        set c_on [tcl::mathop::+ {*}[lmap c $c_small bit [code_bits $code] {expr {$c * $bit}}]]
        set c [expr {[dict get $first c_side] + $c_on}]
        set f [zero_phase $tank $c]
        set loss [expr {[inductor_loss $tank $f] + 2.0 * $pi * $f * $c_on / $q_bank_guess}]
        set a [expr {$first_amplitude + ($loss + [dict get $first g_side]) / $slope_guess}]
        lappend drives [dict create name drive_code_$code code $code vtune $vtune_ref \
            amplitude [expr {min(max($a, 0.5), 1.6)}] frequency $f]
    }
    set second [drive_batch {*}$run fit_drive_2 $drives]
    set reference [dict get $second drive_ref]
    set slopes [balance $tank $first $reference]
    set a_ref [dict get $slopes a_ss]

    # varactor nodes at the reference amplitude, and the pull at three codes
    set drives {}
    foreach vtune $vtune_points {
        if {$vtune == $vtune_ref} continue
        lappend drives [dict create name drive_vtune_$vtune code 0 vtune $vtune \
            amplitude $a_ref frequency [dict get $reference frequency]]
    }
    set pure [dict create 0 $reference 8 [dict get $second drive_code_8] 15 [dict get $second drive_code_15]]
    set full [dict get $pure 15]
    foreach vtune [list [lindex $vtune_points 0] [lindex $vtune_points end]] {
        lappend drives [dict create name drive_full_$vtune code 15 vtune $vtune \
            amplitude [dict get $full amplitude] frequency [dict get $full frequency]]
    }
    dict for {code point} $pure {
        lappend drives [dict create name drive_loaded_$code code $code vtune $vtune_ref \
            amplitude [dict get $point amplitude] frequency [dict get $point frequency] \
            v3_source [third_harmonic_drive $tank $point]]
    }
    set third [drive_batch {*}$run fit_drive_3 $drives]

    # varactor
    set c_ref [dict get [at_amplitude $reference $slopes $a_ref] c_side]
    set g_ref [dict get [at_amplitude $reference $slopes $a_ref] g_neg]
    set c_var {}
    set g_var {}
    foreach vtune $vtune_points {
        if {$vtune == $vtune_ref} {
            lappend c_var 0.0
            lappend g_var $g_ref
            continue
        }
        set point [at_amplitude [dict get $third drive_vtune_$vtune] $slopes $a_ref]
        lappend c_var [expr {[dict get $point c_side] - $c_ref}]
        lappend g_var [dict get $point g_neg]
    }
    set g_neg_vtune [expr {([lindex $g_var end] - [lindex $g_var 0])
                           / ([lindex $vtune_points end] - [lindex $vtune_points 0])}]

    # The varactor again at the full bank's smaller swing, at the end nodes.
    # The inner nodes take half the change of their end node, and the
    # reference node none, since c_amp moves it.
    set a_var [dict get $full amplitude]
    if {abs($a_var - $a_ref) < 0.02} {
        fail "the full bank swings as far as code 0 ([format %.3f $a_var] V), so the varactor's amplitude law is not defined"
    }
    set shift_low [expr {[dict get $third drive_full_[lindex $vtune_points 0] c_side]
                         - [dict get $full c_side] - [lindex $c_var 0]}]
    set shift_high [expr {[dict get $third drive_full_[lindex $vtune_points end] c_side]
                          - [dict get $full c_side] - [lindex $c_var end]}]
    set c_var_low [list \
        [expr {[lindex $c_var 0] + $shift_low}] \
        [expr {[lindex $c_var 1] + $shift_low / 2.0}] \
        0.0 \
        [expr {[lindex $c_var 3] + $shift_high / 2.0}] \
        [expr {[lindex $c_var 4] + $shift_high}]]

    # Bank at large signal: bit 3 from code 8, bits 0 to 2 from code 15 less
    # code 8, each split as the AC bench splits it. Q from code 15's loss.
    set bank {}
    foreach code {8 15} {
        set point [dict get $pure $code]
        set a_ss [steady_amplitude $tank $point [dict get $slopes g_slope]]
        dict set bank $code a_ss $a_ss
        dict set bank $code at_ref [at_amplitude $point $slopes $a_ref]
    }
    set c_8  [expr {[dict get $bank 8 at_ref c_side] - $c_ref}]
    set c_15 [expr {[dict get $bank 15 at_ref c_side] - $c_ref}]
    set low_small [expr {[lindex $c_small 0] + [lindex $c_small 1] + [lindex $c_small 2]}]
    set scale_low  [expr {($c_15 - $c_8) / $low_small}]
    set scale_high [expr {$c_8 / [lindex $c_small 3]}]
    set c_bits [list \
        [expr {[lindex $c_small 0] * $scale_low}] \
        [expr {[lindex $c_small 1] * $scale_low}] \
        [expr {[lindex $c_small 2] * $scale_low}] \
        [expr {[lindex $c_small 3] * $scale_high}]]
    set g_bank [expr {$g_ref - [dict get $bank 15 at_ref g_neg]}]
    set f_15 [zero_phase $tank [dict get $bank 15 at_ref c_side]]
    set q_bank [expr {$g_bank > 0 ? 2.0 * $pi * $f_15 * $c_15 / $g_bank : 1e6}]

    # harmonic pull against the share of the bank that is on
    set pulls {}
    set points {}
    dict for {code point} $pure {
        set pull [harmonic_pull $tank $point [dict get $third drive_loaded_$code]]
        dict set pulls $code $pull
        set share [expr {$code == 0 ? 0.0 : ($code == 8 ? $c_8 / $c_15 : 1.0)}]
        lappend points [list $share [dict get $pull g_harm]]
    }
    lassign [quadratic $points] g_harm g_harm_bank g_harm_bank2

    set parameters [dict create \
        l_diff       [dict get $tank l_diff] \
        rs_diff      [dict get $tank rs_diff] \
        vdd_ref      $vdd \
        c_fix        $c_ref \
        c_fix_vdd    $c_fix_vdd \
        c_bit0       [lindex $c_bits 0] \
        c_bit1       [lindex $c_bits 1] \
        c_bit2       [lindex $c_bits 2] \
        c_bit3       [lindex $c_bits 3] \
        vtune_ref    $vtune_ref]
    foreach vtune $vtune_points value $c_var k {0 1 2 3 4} {
        dict set parameters vtune$k $vtune
        dict set parameters c_var$k $value
    }
    dict set parameters a_var $a_var
    foreach value $c_var_low k {0 1 2 3 4} {
        dict set parameters c_var_low$k $value
    }
    set parameters [dict merge $parameters [dict create \
        a_ref        $a_ref \
        c_amp        [dict get $slopes c_slope] \
        g_harm       $g_harm \
        g_harm_bank  $g_harm_bank \
        g_harm_bank2 $g_harm_bank2 \
        g_neg        $g_ref \
        g_neg_vtune  $g_neg_vtune \
        g_neg_amp    [dict get $slopes g_slope] \
        q_bank       $q_bank \
        g_small      $g_small \
        v_head       [expr {$vdd - [dict get $reference level]}]]]

    set figures [dict create \
        a_ss_code0_v       $a_ref \
        a_ss_code8_v       [dict get $bank 8 a_ss] \
        a_ss_code15_v      [dict get $bank 15 a_ss] \
        bank_scale_low     $scale_low \
        bank_scale_high    $scale_high \
        c_divider_ff       [expr {1e15 * $c_divider}] \
        vc1_v              [dict get $bias vc1] \
        vvar_v             [dict get $bias vvar]]
    dict for {code pull} $pulls {
        dict set figures pull_code${code}_pct [expr {100.0 * [dict get $pull pull]}]
        dict set figures groszkowski_code${code}_pct [expr {100.0 * [dict get $pull groszkowski]}]
        dict set figures v3_code${code}_mv [expr {1e3 * [dict get $pull v3]}]
    }

    write_model [file join $folder vco_fit.model] $corner $parameters
    dict set parameters figures $figures
    return $parameters
}

proc model_fit::write_model {path corner parameters} {
    set lines [list \
        "* vco_fit.model   fitted vco_model parameters, corner $corner" \
        "* Generated by benches/model_fit.tcl from the block benches at this corner." \
        ".model vco_fit vco_model ("]
    dict for {name value} $parameters {
        lappend lines [format "+ %-12s = %.10g" $name $value]
    }
    lappend lines "+ )"
    write_text $path "[join $lines "\n"]\n"
}
