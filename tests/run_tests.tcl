#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# run_tests.tcl   tests of the record extractor and symmetry measure
# ------------------------------------------------------------------------------

package require Tcl 8.6

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   tests/cases
set measure tools/measure.tcl
cd $root
file mkdir $cases

set pi          [expr {acos(-1.0)}]
set f_tank      2.59e9
set step        10e-12
set vcm         1.2

set passed 0
set failed 0
set misses {}

# ------------------------------------------------------------------------------
# Record writers
# ------------------------------------------------------------------------------

# Uneven steps, as ngspice takes them, from 0.6 to 1.4 times step. With a
# frequency given, the steps range from 0.4 to 1.6 times step and are
# shortest at the peaks of that tone, so a plain average of the samples is
# biased where a time-weighted one is not.
proc time_grid {stop {frequency {}}} {
    set times {}
    set time 0.0
    set k 0
    while {$time <= $stop} {
        lappend times $time
        if {$frequency eq ""} {
            set scale [expr {1.0 + 0.4 * sin(0.7 * $k)}]
        } else {
            set scale [expr {0.4 + 1.2 * abs(cos(2.0 * $::pi * $frequency * $time + 0.3))}]
        }
        set time [expr {$time + $::step * $scale}]
        incr k
    }
    return $times
}

# Same layout as wrdata with wr_singlescale and wr_vecnames.
proc write_record {name names rows} {
    set path [file join $::cases $name]
    set channel [open $path w]
    set header " "
    foreach vector $names {
        append header [format %-16s $vector]
    }
    puts $channel $header
    foreach row $rows {
        set line ""
        foreach value $row {
            append line [format " %.8e " $value]
        }
        puts $channel $line
    }
    close $channel
    return $path
}

# Drains about vcm with amplitudes amp_p and amp_n, an even harmonic
# common to both and an odd one of opposite sign. Until switch_time the
# phase grows at frequency and the amplitudes are scaled by scale_before,
# from then on the phase grows at frequency_after.
proc tone_rows {stop frequency amp_p amp_n args} {
    set options [dict merge {harmonic 0.0 ripple 0.0 switch_time {} frequency_after {}
                             scale_before 1.0 extra 0 grid {}} $args]
    set ripple          [dict get $options ripple]
    set harmonic        [dict get $options harmonic]
    set switch_time     [dict get $options switch_time]
    set frequency_after [dict get $options frequency_after]
    set rows {}
    foreach time [time_grid $stop [dict get $options grid]] {
        set scale 1.0
        if {$switch_time ne "" && $time > $switch_time} {
            set cycles [expr {$frequency * $switch_time + $frequency_after * ($time - $switch_time)}]
        } else {
            set cycles [expr {$frequency * $time}]
            set scale [dict get $options scale_before]
        }
        set phase [expr {2.0 * $::pi * $cycles + 0.3}]
        set even  [expr {$scale * $harmonic * cos(2.0 * $phase)}]
        set odd   [expr {$scale * $ripple * sin(5.0 * $phase)}]
        set p [expr {$::vcm + $scale * $amp_p * sin($phase) + $odd + $even}]
        set n [expr {$::vcm - $scale * $amp_n * sin($phase) - $odd + $even}]
        if {[dict get $options extra]} {
            lappend rows [list $time $p 0.6 $n [expr {-1e-3 - 1e-4 * sin($phase)}]]
        } else {
            lappend rows [list $time $p $n]
        }
    }
    return $rows
}

proc tone_record {name stop frequency amp_p amp_n args} {
    write_record $name {time v(outp) v(outn)} [tone_rows $stop $frequency $amp_p $amp_n {*}$args]
}

# ------------------------------------------------------------------------------
# Runner and checks
# ------------------------------------------------------------------------------

proc run_measure {arguments} {
    lassign [chan pipe] error_read error_write
    set code 0
    if {[catch {exec [info nameofexecutable] $::measure {*}$arguments 2>@ $error_write} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code -1
            set output ""
        }
    }
    close $error_write
    set errors [read $error_read]
    close $error_read
    list $code $output $errors
}

proc figures_of {output} {
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc record_result {name problems} {
    if {[llength $problems] == 0} {
        incr ::passed
        puts "pass  $name"
    } else {
        incr ::failed
        lappend ::misses $name
        puts "FAIL  $name"
        foreach problem $problems {
            puts "      $problem"
        }
    }
}

# Each expectation is {figure value relative_tolerance}, {figure below limit}
# or {figure absent}.
proc expect_figures {name arguments expectations} {
    lassign [run_measure $arguments] code output errors
    set problems {}
    if {$code != 0} {
        lappend problems "exit code $code: [string trim $errors]"
    } else {
        set figures [figures_of $output]
        foreach expectation $expectations {
            lassign $expectation figure value tolerance
            if {$value eq "absent"} {
                if {[dict exists $figures $figure]} {
                    lappend problems "$figure printed, should be absent"
                }
                continue
            }
            if {![dict exists $figures $figure]} {
                lappend problems "$figure not printed"
                continue
            }
            set measured [dict get $figures $figure]
            if {![string is double -strict $measured]} {
                lappend problems "$figure = $measured is not a number"
                continue
            }
            if {$value eq "below"} {
                if {!($measured < $tolerance)} {
                    lappend problems "$figure = $measured, expected below $tolerance"
                }
                continue
            }
            set limit [expr {abs($value) * $tolerance}]
            if {abs($measured - $value) > $limit} {
                lappend problems "$figure = $measured, expected $value within [expr {100.0 * $tolerance}]%"
            }
        }
    }
    record_result $name $problems
}

# A failure exits non-zero, says why on stderr and prints no figure.
proc expect_failure {name arguments {pattern {}}} {
    lassign [run_measure $arguments] code output errors
    set problems {}
    if {$code == 0} {
        lappend problems "exit code 0, output: [string trim $output]"
    }
    if {$code < 0} {
        lappend problems "$::measure could not be run"
    }
    if {[string trim $errors] eq ""} {
        lappend problems "no message on stderr"
    } elseif {$pattern ne "" && ![regexp -nocase $pattern $errors]} {
        lappend problems "message does not match '$pattern': [string trim $errors]"
    }
    if {[dict size [figures_of $output]] > 0} {
        lappend problems "figures printed: [string trim $output]"
    }
    record_result $name $problems
}

# ------------------------------------------------------------------------------
# Tone
# ------------------------------------------------------------------------------

set period [expr {1.0 / $f_tank}]
set f_ghz  [expr {$f_tank * 1e-9}]

set sine [tone_record tone_sine.txt [expr {40 * $period}] $f_tank 0.5 0.5]
expect_figures tone_sine [list tone $sine] [list \
    [list freq_ghz      $f_ghz  1e-4] \
    [list amp_p_v       0.5     5e-3] \
    [list amp_n_v       0.5     5e-3] \
    [list amp_diff_v    1.0     5e-3] \
    [list vmax_p_v      1.7     5e-3] \
    [list vmax_n_v      1.7     5e-3] \
    [list imbalance_pct below   0.1]]

# bare names and extra columns
set rows [tone_rows [expr {30 * $period}] $f_tank 0.4 0.4 extra 1]
set bare [write_record tone_bare.txt {time outp vtune outn i(vdd)} $rows]
expect_figures tone_bare_names [list tone $bare] [list \
    [list freq_ghz    $f_ghz  1e-4] \
    [list amp_p_v     0.4     5e-3] \
    [list amp_diff_v  0.8     5e-3]]

# unequal drains in both orders
set imbalance [expr {100.0 * 0.05 / 0.475}]
set p_larger [tone_record tone_p_larger.txt [expr {40 * $period}] $f_tank 0.5 0.45]
expect_figures tone_p_larger [list tone $p_larger] [list \
    [list amp_p_v        0.5         5e-3] \
    [list amp_n_v        0.45        5e-3] \
    [list amp_diff_v     0.95        5e-3] \
    [list imbalance_pct  $imbalance  1e-2]]
set n_larger [tone_record tone_n_larger.txt [expr {40 * $period}] $f_tank 0.45 0.5]
expect_figures tone_n_larger [list tone $n_larger] [list \
    [list amp_p_v        0.45        5e-3] \
    [list amp_n_v        0.5         5e-3] \
    [list amp_diff_v     0.95        5e-3] \
    [list imbalance_pct  $imbalance  1e-2]]

# An even harmonic moves the drain peak about its mean (0.5 - 0.08) away
# from half the drain's peak-to-peak (0.5), and leaves the difference alone.
set distorted [tone_record tone_distorted.txt [expr {40 * $period}] $f_tank 0.5 0.5 harmonic 0.08 \
    grid $f_tank]
expect_figures tone_distorted [list tone $distorted] [list \
    [list freq_ghz    $f_ghz  1e-4] \
    [list amp_p_v     0.42    5e-3] \
    [list amp_n_v     0.42    5e-3] \
    [list amp_diff_v  1.0     5e-3] \
    [list vmax_p_v    1.62    5e-3]]

# A strong fifth harmonic folds the difference back across zero next to
# each crossing, which must not count as extra cycles. The tolerance is
# 0.1% because the counted crossing lies where the slope is shallow.
set ripple [tone_record tone_ripple.txt [expr {40 * $period}] $f_tank 0.5 0.5 ripple -0.12]
expect_figures tone_ripple [list tone $ripple] [list [list freq_ghz $f_ghz 1e-3]]

# last cycles of the window, after a step in frequency and amplitude
set switch_time [expr {30 / 2.5e9}]
set stepped [tone_record tone_stepped.txt [expr {$switch_time + 30 * $period}] 2.5e9 0.5 0.5 \
    switch_time $switch_time frequency_after $f_tank scale_before 1.2]
expect_figures tone_last_cycles [list tone $stepped] [list \
    [list freq_ghz  $f_ghz  1e-4] \
    [list amp_p_v   0.5     5e-3] \
    [list vmax_p_v  1.8     5e-3]]
expect_figures tone_window_to [list tone $stepped -to [expr {$switch_time * 1e9}]n] [list \
    [list freq_ghz  2.5     1e-4] \
    [list amp_p_v   0.6     5e-3]]
expect_figures tone_window_from [list tone $stepped -from [expr {($switch_time + 2 * $period) * 1e9}]n \
    -cycles 25] [list [list freq_ghz $f_ghz 1e-4]]
expect_failure tone_window_outside [list tone $stepped -to 1u] truncated

# fewer cycles than the default, still at least five
set eight [tone_record tone_eight_cycles.txt [expr {8.5 * $period}] $f_tank 0.5 0.5]
expect_figures tone_eight_cycles [list tone $eight] [list \
    [list freq_ghz  $f_ghz  1e-4] \
    [list amp_p_v   0.5     5e-3]]
expect_failure tone_cycles_not_number [list tone $eight -cycles 9x] number
expect_failure tone_unknown_option [list tone $eight -cycle 5] "unknown option"

# renamed figures
expect_figures tone_renamed [list tone $sine -as {freq_ghz f_ghz amp_diff_v swing_v}] [list \
    [list f_ghz     $f_ghz  1e-4] \
    [list swing_v   1.0     5e-3] \
    [list amp_p_v   0.5     5e-3] \
    [list freq_ghz  absent] \
    [list amp_diff_v absent]]
expect_figures tone_renamed_split [list tone $sine -as "{freq_ghz" "f_ghz}"] [list \
    [list f_ghz     $f_ghz  1e-4] \
    [list freq_ghz  absent]]
expect_failure tone_renamed_unknown [list tone $sine -as {freq_mhz f_mhz}] "not one of"

# found in the run folder
set env(SIGNOFF_DIR) $cases
expect_figures tone_run_folder [list tone tone_sine.txt] [list [list freq_ghz $f_ghz 1e-4]]
unset env(SIGNOFF_DIR)

# ------------------------------------------------------------------------------
# Broken records
# ------------------------------------------------------------------------------

proc copy_text {name text} {
    set path [file join $::cases $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set channel [open $sine r]
set sine_text [read $channel]
close $channel
set sine_lines [split [string trimright $sine_text "\n"] "\n"]

# cut mid-number in the last field, which still reads as a number
set cut_mid [copy_text tone_cut_mid_line.txt [string range $sine_text 0 end-5]]
expect_failure tone_cut_mid_line [list tone $cut_mid] truncated

# cut between fields
set cut_field [copy_text tone_cut_field.txt [string range $sine_text 0 end-22]]
expect_failure tone_cut_between_fields [list tone $cut_field] truncated

# cut at a row end after about three cycles
set short [copy_text tone_cut_short.txt "[join [lrange $sine_lines 0 120] \n]\n"]
expect_failure tone_cut_short [list tone $short] truncated
expect_failure pushing_cut_short [list pushing $sine 1.2 $short 1.32] truncated

set flat_rows {}
foreach time [time_grid [expr {40 * $period}]] {
    lappend flat_rows [list $time 1.2 1.2]
}
set flat [write_record tone_flat.txt {time v(outp) v(outn)} $flat_rows]
expect_failure tone_flat [list tone $flat] flat
expect_failure startup_flat [list startup $flat -enable 1n] flat
expect_failure pushing_flat [list pushing $sine 1.2 $flat 1.32] flat

# common mode only, each drain moving and the difference still
set common_rows {}
foreach time [time_grid [expr {40 * $period}]] {
    set v [expr {1.2 + 0.3 * sin(2.0 * $pi * $f_tank * $time)}]
    lappend common_rows [list $time $v $v]
}
set common [write_record tone_common.txt {time v(outp) v(outn)} $common_rows]
expect_failure tone_common_mode [list tone $common] flat

# one drain stuck
set stuck_rows {}
foreach row [tone_rows [expr {40 * $period}] $f_tank 0.5 0.5] {
    lappend stuck_rows [lreplace $row 2 2 1.2]
}
set stuck [write_record tone_stuck_drain.txt {time v(outp) v(outn)} $stuck_rows]
expect_failure tone_stuck_drain [list tone $stuck] flat

expect_failure tone_missing [list tone [file join $cases no_such_record.txt]] "no such file"

set garbled_lines $sine_lines
set line [lindex $garbled_lines 500]
lset garbled_lines 500 [string replace $line 20 20 O]
set garbled [copy_text tone_garbled.txt "[join $garbled_lines \n]\n"]
expect_failure tone_garbled [list tone $garbled] non-numeric

set nan_lines $sine_lines
lset nan_lines 300 [regsub {\S+\s*$} [lindex $nan_lines 300] nan]
set nan_record [copy_text tone_nan.txt "[join $nan_lines \n]\n"]
expect_failure tone_nan [list tone $nan_record] non-numeric

set huge_lines $sine_lines
lset huge_lines 250 [regsub {\S+\s*$} [lindex $huge_lines 250] 1.0e+999]
set huge [copy_text tone_overflow.txt "[join $huge_lines \n]\n"]
expect_failure tone_overflow [list tone $huge] non-numeric

set short_row_lines $sine_lines
lset short_row_lines 200 [regsub {\S+\s*$} [lindex $short_row_lines 200] ""]
set short_row [copy_text tone_short_row.txt "[join $short_row_lines \n]\n"]
expect_failure tone_missing_field [list tone $short_row] fields

set empty [copy_text tone_empty.txt ""]
expect_failure tone_empty [list tone $empty] empty

set header_only [copy_text tone_header_only.txt "[lindex $sine_lines 0]\n"]
expect_failure tone_header_only [list tone $header_only] "no data"

set no_header [copy_text tone_no_header.txt "[join [lrange $sine_lines 1 end] \n]\n"]
expect_failure tone_no_header [list tone $no_header] header

set backwards_lines $sine_lines
set swapped [lindex $backwards_lines 400]
lset backwards_lines 400 [lindex $backwards_lines 401]
lset backwards_lines 401 $swapped
set backwards [copy_text tone_backwards.txt "[join $backwards_lines \n]\n"]
expect_failure tone_time_backwards [list tone $backwards] backwards

expect_failure no_subcommand {} subcommand
expect_failure unknown_subcommand [list phase $sine] subcommand
expect_failure tone_missing_column [list tone $sine -p lo_p] "no column"
expect_failure tone_no_file [list tone] "one FILE"

# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

# DIV8 as a smoothed square wave from 0 to vcm, its rising edge at an
# arbitrary phase of the tank. Sharp corners are avoided because linear
# interpolation across an unresolved corner misplaces the crossing.
proc divide_rows {stop ratio} {
    set f_div [expr {$::f_tank / $ratio}]
    set rows {}
    foreach row [tone_rows $stop $::f_tank 0.5 0.5] {
        set phase [expr {2.0 * $::pi * $f_div * [lindex $row 0] + 1.1}]
        lappend rows [list {*}$row [expr {$::vcm * (0.5 + 0.5 * tanh(6.0 * sin($phase)))}]]
    }
    return $rows
}

set divide8 [write_record divide_ratio8.txt {time v(outp) v(outn) v(div8)} \
    [divide_rows [expr {24 * 8 * $period}] 8]]
expect_figures divide_ratio8 [list divide $divide8] [list \
    [list f_tank_ghz  $f_ghz                  1e-4] \
    [list f_div_ghz   [expr {$f_ghz / 8.0}]   1e-4] \
    [list div_ratio   8.0                     1e-4]]
expect_figures divide_ratio8_level [list divide $divide8 -level 0.3 -periods 4] [list \
    [list div_ratio   8.0  1e-4]]

set divide9 [write_record divide_ratio9.txt {time outp outn div8} \
    [divide_rows [expr {6 * 9 * $period}] 9]]
expect_figures divide_ratio9 [list divide $divide9 -periods 5] [list \
    [list div_ratio   9.0  1e-4]]

set stuck_rows {}
foreach row [tone_rows [expr {40 * $period}] $f_tank 0.5 0.5] {
    lappend stuck_rows [list {*}$row 1.2]
}
set divide_stuck [write_record divide_stuck.txt {time v(outp) v(outn) v(div8)} $stuck_rows]
expect_failure divide_flat [list divide $divide_stuck] flat

set divide_short [write_record divide_short.txt {time v(outp) v(outn) v(div8)} \
    [divide_rows [expr {1.5 * 8 * $period}] 8]]
expect_failure divide_one_period [list divide $divide_short] truncated

# cut at a row end after about one and a half DIV8 periods
set channel [open $divide8 r]
set divide_lines [split [read $channel] "\n"]
close $channel
set divide_cut [copy_text divide_cut_short.txt "[join [lrange $divide_lines 0 470] \n]\n"]
expect_failure divide_cut_short [list divide $divide_cut] truncated

# ------------------------------------------------------------------------------
# Quadrature divider
# ------------------------------------------------------------------------------

set f_lo              2.6e9
set f_quadrature      1.3e9
set quadrature_period [expr {1.0 / $f_quadrature}]
set supply            1.2

# A rail-to-rail output as a tanh of a sine, lagging by lag degrees and high
# for duty percent of each period. The edges stay smooth so that the
# interpolated crossings land where the formula puts them.
proc quadrature_output {time lag duty} {
    set phase [expr {2.0 * $::pi * $::f_quadrature * $time + 0.7 - $lag * $::pi / 180.0}]
    set offset [expr {sin((0.5 - $duty / 100.0) * $::pi)}]
    expr {$::supply * (0.5 + 0.5 * tanh(6.0 * (sin($phase) - $offset)))}
}

# Tank drains at f_lo, I and Q each as a complementary pair whose positive
# output is high for duty_i (duty_q) percent, and a steady supply.
proc quadrature_rows {stop lag args} {
    set options [dict merge {duty_i 50.0 duty_q 50.0 q_ratio 1.0} $args]
    set duty_i [dict get $options duty_i]
    set duty_q [dict get $options duty_q]
    set rows {}
    foreach time [time_grid $stop] {
        set tank [expr {0.5 * sin(2.0 * $::pi * $::f_lo * $time + 0.3)}]
        set ip [quadrature_output $time 0.0 $duty_i]
        set q_time [expr {$time * [dict get $options q_ratio]}]
        set qp [quadrature_output $q_time $lag $duty_q]
        lappend rows [list $time [expr {$::vcm + $tank}] [expr {$::vcm - $tank}] \
            $ip [expr {$::supply - $ip}] $qp [expr {$::supply - $qp}] $::supply]
    }
    return $rows
}

proc quadrature_record {name lag args} {
    write_record $name {time v(outp) v(outn) v(ip) v(in) v(qp) v(qn) v(vdd)} \
        [quadrature_rows [expr {25 * $::quadrature_period}] $lag {*}$args]
}

# Q lagging I by 88, 90 and 92 deg
set f_out_ghz  [expr {$f_quadrature * 1e-9}]
set f_lo_ghz   [expr {$f_lo * 1e-9}]
foreach lag {88 90 92} {
    set lagging [quadrature_record quadrature_lag$lag.txt $lag]
    expect_figures quadrature_lag_$lag [list quadrature $lagging] [list \
        [list phase_deg    $lag        [expr {0.05 / $lag}]] \
        [list div_ratio    2.0         5e-4] \
        [list f_out_ghz    $f_out_ghz  1e-4] \
        [list f_tank_ghz   $f_lo_ghz   1e-4] \
        [list duty_ip_pct  50.0        2e-3] \
        [list duty_qn_pct  50.0        2e-3] \
        [list periods      20          1e-9]]
}
set quadrature_good $lagging

# Q leading I reads negative
set leading [quadrature_record quadrature_lead90.txt -90]
expect_figures quadrature_lead_90 [list quadrature $leading -periods 10] [list \
    [list phase_deg  -90.0  [expr {0.05 / 90.0}]] \
    [list div_ratio  2.0    5e-4] \
    [list periods    10     1e-9]]

# unequal duties in both orders
set duty_low [quadrature_record quadrature_duty48.txt 90 duty_i 48 duty_q 52]
expect_figures quadrature_duty_ip_low [list quadrature $duty_low] [list \
    [list duty_ip_pct  48.0  [expr {0.1 / 48.0}]] \
    [list duty_in_pct  52.0  [expr {0.1 / 52.0}]] \
    [list duty_qp_pct  52.0  [expr {0.1 / 52.0}]] \
    [list duty_qn_pct  48.0  [expr {0.1 / 48.0}]]]
set duty_high [quadrature_record quadrature_duty52.txt 90 duty_i 52 duty_q 48]
expect_figures quadrature_duty_ip_high [list quadrature $duty_high] [list \
    [list duty_ip_pct  52.0  [expr {0.1 / 52.0}]] \
    [list duty_in_pct  48.0  [expr {0.1 / 48.0}]] \
    [list duty_qp_pct  48.0  [expr {0.1 / 48.0}]] \
    [list duty_qn_pct  52.0  [expr {0.1 / 52.0}]]]

# bare names and renamed figures
set rows [quadrature_rows [expr {10 * $quadrature_period}] 90]
set bare [write_record quadrature_bare.txt {time lo_p lo_n i_p i_n q_p q_n avdd} $rows]
expect_figures quadrature_bare_names [list quadrature $bare -p lo_p -n lo_n -ip i_p -in i_n \
    -qp q_p -qn q_n -supply avdd -as {phase_deg iq_phase_deg}] [list \
    [list iq_phase_deg  90.0  [expr {0.05 / 90.0}]] \
    [list phase_deg     absent]]

# broken records
set channel [open $quadrature_good r]
set quadrature_lines [split [string trimright [read $channel] "\n"] "\n"]
close $channel

# cut at a row end after two whole periods of I, one short of the least
set last_row [lsearch -bisect -real [time_grid [expr {25 * $quadrature_period}]] \
    [expr {3.5 * $quadrature_period}]]
set quadrature_cut [copy_text quadrature_cut_short.txt \
    "[join [lrange $quadrature_lines 0 [expr {$last_row + 1}]] \n]\n"]
expect_failure quadrature_cut_short [list quadrature $quadrature_cut] truncated

set garbled_lines $quadrature_lines
lset garbled_lines 700 [regsub {^(\s*(?:\S+\s+){3})\S+} [lindex $garbled_lines 700] {\1high}]
set quadrature_garbled [copy_text quadrature_garbled.txt "[join $garbled_lines \n]\n"]
expect_failure quadrature_garbled [list quadrature $quadrature_garbled] non-numeric

expect_failure quadrature_missing_column [list quadrature $quadrature_good -qn qb] "no column"
expect_failure quadrature_missing_supply [list quadrature $quadrature_good -supply avdd] "no column"
expect_failure quadrature_two_periods [list quadrature $quadrature_good -periods 2] "at least 3"

set stuck_rows {}
foreach row [quadrature_rows [expr {25 * $quadrature_period}] 90] {
    lappend stuck_rows [lreplace $row 5 5 $supply]
}
set quadrature_stuck [write_record quadrature_stuck.txt \
    {time v(outp) v(outn) v(ip) v(in) v(qp) v(qn) v(vdd)} $stuck_rows]
expect_failure quadrature_flat_output [list quadrature $quadrature_stuck] flat

# Q at the tank frequency
set doubled [quadrature_record quadrature_q_doubled.txt 90 q_ratio 2.0]
expect_failure quadrature_q_doubled [list quadrature $doubled] "one frequency"

# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

# Drains grow as 1 - exp(-(t - enable) / tau) after enable, so t90 is
# tau ln 10. A little deterministic noise sits on both drains throughout.
proc startup_rows {stop enable tau amplitude} {
    set seed 12345
    set rows {}
    foreach time [time_grid $stop] {
        set grown 0.0
        if {$time > $enable} {
            set grown [expr {$amplitude * (1.0 - exp(-($time - $enable) / $tau))}]
        }
        set phase [expr {2.0 * $::pi * $::f_tank * $time}]
        set noise {}
        foreach drain {p n} {
            set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
            lappend noise [expr {1e-3 * ($seed / 2147483648.0 - 0.5)}]
        }
        lappend rows [list $time \
            [expr {$::vcm + $grown * sin($phase) + [lindex $noise 0]}] \
            [expr {$::vcm - $grown * sin($phase) + [lindex $noise 1]}]]
    }
    return $rows
}

set tau    3e-9
set enable 2e-9
set t90    [expr {$tau * log(10.0) * 1e9}]
set startup [write_record startup_exponential.txt {time v(outp) v(outn)} \
    [startup_rows 30e-9 $enable $tau 0.5]]
expect_figures startup_exponential [list startup $startup -enable 2n] [list \
    [list t90_ns      $t90  5e-3] \
    [list amp_diff_v  1.0   5e-3]]

# At 25 ps steps (15 samples a cycle) each cycle's peak needs refining
# between samples, or the envelope reads about 0.7% low.
set step 25e-12
set coarse [write_record startup_coarse.txt {time v(outp) v(outn)} \
    [startup_rows 30e-9 $enable $tau 0.5]]
set step 10e-12
expect_figures startup_coarse [list startup $coarse -enable 2n] [list \
    [list t90_ns      $t90  5e-3] \
    [list amp_diff_v  1.0   5e-3]]

set unsettled [write_record startup_unsettled.txt {time v(outp) v(outn)} \
    [startup_rows 10e-9 $enable $tau 0.5]]
expect_failure startup_unsettled [list startup $unsettled -enable 2n] settled
expect_failure startup_late_enable [list startup $startup -enable 20n] "before enable"
expect_failure startup_no_enable [list startup $startup] "-enable"
expect_failure startup_enable_outside [list startup $startup -enable 40n] outside

# ------------------------------------------------------------------------------
# Growth from the noise floor
# ------------------------------------------------------------------------------

# The envelope of each drain follows dA/dt = (A/tau)(1 - (A/A_ss)^2) from
# initial after enable. Its 90% time is (tau/2) ln((A_ss^2/initial^2 - 1)
# / (1/0.81 - 1)) and it enters the 2% band (tau/2) ln(0.2346/0.0412)
# after that. The fit band's own curvature reads tau about 0.7% long.
proc growth_rows {stop enable tau amplitude initial} {
    set ratio [expr {($amplitude / $initial) ** 2 - 1.0}]
    set rows {}
    foreach time [time_grid $stop] {
        set grown $initial
        if {$time > $enable} {
            set grown [expr {$amplitude / sqrt(1.0 + $ratio * exp(-2.0 * ($time - $enable) / $tau))}]
        }
        set phase [expr {2.0 * $::pi * $::f_tank * $time + 0.4}]
        lappend rows [list $time [expr {$::vcm + $grown * sin($phase)}] \
            [expr {$::vcm - $grown * sin($phase)}]]
    }
    return $rows
}

set growth_tau 2e-9
set growth [write_record growth_van_der_pol.txt {time v(outp) v(outn)} \
    [growth_rows 40e-9 $enable $growth_tau 0.5 1e-4]]
set growth_t90 [expr {$growth_tau / 2.0 * log((0.5 / 1e-4) ** 2 / (1.0 / 0.81 - 1.0)) * 1e9}]
set growth_approach [expr {$growth_tau / 2.0 * log((1.0 / 0.81 - 1.0) / (1.0 / 0.98 ** 2 - 1.0)) * 1e9}]
expect_figures startup_van_der_pol [list startup $growth -enable 2n] [list \
    [list t90_ns      $growth_t90  5e-3] \
    [list amp_diff_v  1.0          5e-3]]
expect_figures growth_van_der_pol [list growth $growth -enable 2n] [list \
    [list growth_tau_ns  2.0               1.5e-2] \
    [list approach_ns    $growth_approach  0.25] \
    [list t90_ns         absent]]

set growth_slow [write_record growth_slow.txt {time v(outp) v(outn)} \
    [growth_rows 80e-9 $enable 4e-9 0.5 1e-4]]
expect_figures growth_slow [list growth $growth_slow -enable 2n] [list \
    [list growth_tau_ns  4.0  1.5e-2]]

# A rise with no exponential part leaves too few points in the fit band.
expect_failure growth_no_exponential [list growth $startup -enable 2n] "cannot be timed"
expect_failure growth_flat [list growth $flat -enable 1n] flat
expect_failure growth_unsettled [list growth $unsettled -enable 2n] settled
expect_failure growth_no_enable [list growth $growth] "-enable"

# a restart: an earlier burst (rows of its own) followed from time `after` by
# a growth to amplitude
proc restart_rows {before after amplitude} {
    set rows $before
    foreach row [growth_rows 40e-9 $::enable $::growth_tau $amplitude 1e-4] {
        lassign $row time p n
        lappend rows [list [expr {$time + $after + $::step}] $p $n]
    }
    return $rows
}

# an earlier burst before the window is left out
set restart_rows [restart_rows [tone_rows 4e-9 $f_tank 0.5 0.5] 4e-9 0.5]
set restart [write_record growth_restart.txt {time v(outp) v(outn)} $restart_rows]
expect_figures startup_restart [list startup $restart -enable 6n -from 4.1n] [list \
    [list t90_ns  $growth_t90  5e-3]]
expect_figures growth_restart [list growth $restart -enable 6n -from 4.1n] [list \
    [list growth_tau_ns  2.0  1.5e-2]]
expect_failure startup_restart_whole [list startup $restart -enable 6n] "before enable"

# The same restart timed to 90% of the amplitude held before EN fell at 4 ns,
# here equal to the final one; cut 1 ns after its 90% time it still reads.
expect_figures startup_held [list startup $restart -enable 6n -held 4n -from 4.1n] [list \
    [list t90_ns      $growth_t90  5e-3] \
    [list amp_diff_v  1.0          5e-3]]
set held_cut [expr {(6.0 + $growth_t90 + 1.0) * 1e-9}]
expect_figures startup_held_cut [list startup $restart -enable 6n -held 4n -from 4.1n -to $held_cut] [list \
    [list t90_ns      $growth_t90  5e-3]]
expect_failure startup_held_short [list startup $restart -enable 6n -held 4n -from 4.1n \
    -to [expr {(6.0 + $growth_t90 - 1.0) * 1e-9}]] "cannot be timed"
expect_failure startup_held_inside [list startup $restart -enable 6n -held 5n -from 4.1n] "not before"

# A restart that settles at 85% of the held amplitude never reaches 90% of it.
set restart_low [write_record growth_restart_low.txt {time v(outp) v(outn)} \
    [restart_rows [tone_rows 4e-9 $f_tank 0.5 0.5] 4e-9 0.425]]
expect_failure startup_held_low [list startup $restart_low -enable 6n -held 4n -from 4.1n] "cannot be timed"

# A held amplitude still growing when EN falls is refused.
set restart_growing [write_record growth_restart_growing.txt {time v(outp) v(outn)} \
    [restart_rows [growth_rows 8e-9 $enable $growth_tau 0.5 1e-4] 8e-9 0.5]]
expect_failure startup_held_growing [list startup $restart_growing -enable 10n -held 8n -from 8.1n] settled

# ------------------------------------------------------------------------------
# Conduction angle
# ------------------------------------------------------------------------------

# Channel currents of two devices in antiphase, each a pulse of angle
# degrees per cycle about its own centre: a cosine top (the current of a
# linear device driven past cut-off) or a flat one. Flat edges get samples
# 0.05 ps either side, as ngspice's breakpoints would give them.
proc pulse_current {phase angle shape peak} {
    set half [expr {$angle / 360.0 * $::pi}]
    set wrapped [expr {atan2(sin($phase), cos($phase))}]
    if {abs($wrapped) >= $half} {
        return 0.0
    }
    if {$shape eq "flat"} {
        return $peak
    }
    expr {$peak * (cos($wrapped) - cos($half)) / (1.0 - cos($half))}
}

# Drains about vcm in step with the pulses: device a conducts while outn
# peaks. A dent takes a zero gap of dent degrees out of the middle of each
# pulse, as the drain's fall into deep triode does.
proc conduction_rows {cycles angle_a shape_a angle_b shape_b {dent 0.0}} {
    set stop [expr {$cycles / $::f_tank}]
    set times [time_grid $stop]
    for {set k 0} {$k <= $cycles} {incr k} {
        foreach angle [list $angle_a $angle_b $dent $dent] centre {0.0 0.5 0.0 0.5} {
            foreach side {-1 1} {
                set edge [expr {($k + $centre + $side * $angle / 720.0) / $::f_tank}]
                if {$edge > 0.1e-12 && $edge < $stop - 0.1e-12} {
                    lappend times [expr {$edge - 0.05e-12}] [expr {$edge + 0.05e-12}]
                }
            }
        }
    }
    set rows {}
    foreach time [lsort -real -unique $times] {
        set phase [expr {2.0 * $::pi * $::f_tank * $time}]
        set a [pulse_current $phase $angle_a $shape_a 4e-3]
        set b [pulse_current [expr {$phase - $::pi}] $angle_b $shape_b 4e-3]
        if {$dent > 0} {
            if {[pulse_current $phase $dent flat 1.0] > 0} {set a 0.0}
            if {[pulse_current [expr {$phase - $::pi}] $dent flat 1.0] > 0} {set b 0.0}
        }
        lappend rows [list $time [expr {$::vcm - 0.5 * cos($phase)}] [expr {$::vcm + 0.5 * cos($phase)}] $a $b]
    }
    return $rows
}

# 1% and 5% angles of a cosine pulse, and its fundamental over its mean
proc cosine_angle {angle fraction} {
    set c [expr {cos($angle / 360.0 * $::pi)}]
    expr {2.0 * acos($c + $fraction * (1.0 - $c)) * 180.0 / $::pi}
}
proc cosine_ratio {angle {dent 0.0}} {
    set theta [expr {$angle / 360.0 * $::pi}]
    set delta [expr {$dent / 360.0 * $::pi}]
    set c [expr {cos($theta)}]
    set mean [expr {sin($theta) - sin($delta) - $c * ($theta - $delta)}]
    set first [expr {($theta - $delta) / 2.0 + (sin(2.0 * $theta) - sin(2.0 * $delta)) / 4.0
                     - $c * (sin($theta) - sin($delta))}]
    expr {2.0 * $first / $mean}
}

set step 2e-12
set cosine [write_record conduction_cosine.txt {time v(outp) v(outn) i1 i2} \
    [conduction_rows 12 150 cosine 150 cosine]]
expect_figures conduction_cosine_150 [list conduction $cosine -cycles 10] [list \
    [list angle_1pct_deg  [cosine_angle 150 0.01]  5e-3] \
    [list angle_5pct_deg  [cosine_angle 150 0.05]  5e-3] \
    [list i1_i0           1.689                    2e-3] \
    [list a_peak_ma       4.0                      2e-3]]

set flat_pulse [write_record conduction_flat.txt {time v(outp) v(outn) i1 i2} \
    [conduction_rows 12 150 flat 150 flat]]
expect_figures conduction_flat_150 [list conduction $flat_pulse -cycles 10] [list \
    [list angle_1pct_deg  150.0  5e-3] \
    [list angle_5pct_deg  150.0  5e-3] \
    [list i1_i0           1.476  2e-3] \
    [list a_dc_ma         [expr {4.0 * 150.0 / 360.0}]  2e-3]]

# a wider pulse on either device, and the worst one picked
set wider_a [write_record conduction_wider_a.txt {time v(outp) v(outn) i1 i2} \
    [conduction_rows 12 200 cosine 150 cosine]]
expect_figures conduction_wider_first [list conduction $wider_a -cycles 10] [list \
    [list angle_1pct_deg    [cosine_angle 200 0.01]  5e-3] \
    [list a_angle_1pct_deg  [cosine_angle 200 0.01]  5e-3] \
    [list b_angle_1pct_deg  [cosine_angle 150 0.01]  5e-3] \
    [list i1_i0             [cosine_ratio 200]       2e-3] \
    [list b_i1_i0           1.689                    2e-3]]
set wider_b [write_record conduction_wider_b.txt {time v(outp) v(outn) i_m1 i_m2} \
    [conduction_rows 12 150 cosine 200 cosine]]
expect_figures conduction_wider_second [list conduction $wider_b -a i_m1 -b i_m2 -cycles 10] [list \
    [list angle_1pct_deg    [cosine_angle 200 0.01]  5e-3] \
    [list a_angle_1pct_deg  [cosine_angle 150 0.01]  5e-3] \
    [list b_angle_1pct_deg  [cosine_angle 200 0.01]  5e-3] \
    [list i1_i0             [cosine_ratio 200]       2e-3] \
    [list a_i1_i0           1.689                    2e-3]]

# A triode dent splits each pulse in two, and the cycles still come from
# the drains.
set dented [write_record conduction_dent.txt {time v(outp) v(outn) i1 i2} \
    [conduction_rows 12 240 cosine 240 cosine 30]]
expect_figures conduction_dent [list conduction $dented -cycles 10] [list \
    [list angle_1pct_deg  [expr {[cosine_angle 240 0.01] - 30.0}]  5e-3] \
    [list i1_i0           [cosine_ratio 240 30]                    2e-3]]
set step 10e-12

# broken records
set channel [open $cosine r]
set cosine_lines [split [string trimright [read $channel] "\n"] "\n"]
close $channel
set cosine_cut [copy_text conduction_cut.txt [string range [join $cosine_lines \n] 0 end-7]]
expect_failure conduction_truncated [list conduction $cosine_cut -cycles 10] truncated
set cosine_short [copy_text conduction_short.txt "[join [lrange $cosine_lines 0 600] \n]\n"]
expect_failure conduction_too_few_cycles [list conduction $cosine_short -cycles 10] truncated
expect_failure conduction_missing_column [list conduction $cosine -b i3] "no column"
expect_failure conduction_missing_drain [list conduction $cosine -p lo_p] "no column"

set negative_rows {}
foreach row [conduction_rows 12 150 cosine 150 cosine] {
    lassign $row time p n a b
    lappend negative_rows [list $time $p $n [expr {-$a}] $b]
}
set negative [write_record conduction_negative.txt {time v(outp) v(outn) i1 i2} $negative_rows]
expect_failure conduction_negative [list conduction $negative -cycles 10] "conducting sign"

set off_rows {}
foreach row [conduction_rows 12 150 cosine 150 cosine] {
    lappend off_rows [lreplace $row 4 4 0.0]
}
set off [write_record conduction_one_off.txt {time v(outp) v(outn) i1 i2} $off_rows]
expect_failure conduction_one_device_off [list conduction $off -cycles 10] flat

# ------------------------------------------------------------------------------
# Supply pushing
# ------------------------------------------------------------------------------

proc pushing_record {name frequency} {
    tone_record $name [expr {30.0 / $frequency}] $frequency 0.5 0.5
}

# falling with supply, steepest between 1.2 and 1.32 V
set low  [pushing_record pushing_down_108.txt 2.600e9]
set mid  [pushing_record pushing_down_120.txt 2.590e9]
set high [pushing_record pushing_down_132.txt 2.5756e9]
expect_figures pushing_falling [list pushing $low 1.08 $mid 1.2 $high 1.32] [list \
    [list mhz_per_v  120.0   5e-3] \
    [list freq1_ghz  2.600   1e-4] \
    [list freq3_ghz  2.5756  1e-4]]

# rising with supply, steepest between 1.08 and 1.2 V, given out of order
set low  [pushing_record pushing_up_108.txt 2.580e9]
set mid  [pushing_record pushing_up_120.txt 2.590e9]
set high [pushing_record pushing_up_132.txt 2.5906e9]
expect_figures pushing_rising [list pushing $high 1.32 $low 1.08 $mid 1.2] [list \
    [list mhz_per_v  [expr {10.0 / 0.12}]  5e-3] \
    [list freq1_ghz  2.5906                1e-4]]
expect_figures pushing_renamed [list pushing $low 1.08 $mid 1.2 $high 1.32 -as {freq2_ghz f_typical_ghz}] \
    [list [list f_typical_ghz 2.590 1e-4] [list freq2_ghz absent]]
expect_failure pushing_supply_twice [list pushing $low 1.2 $mid 1.2 $high 1.32] twice
expect_failure pushing_odd [list pushing $low 1.08 $mid] pairs

# ------------------------------------------------------------------------------
# Symmetry of mirrored nets
# ------------------------------------------------------------------------------

set measure tools/symmetry.tcl

# A top level with two leaves of one drawn cell and a schematic level between,
# with extracted capacitors, a wire estimate and a kit device on each net.
proc symmetry_netlist {name left right} {
    copy_text $name [string map [list @LEFT@ $left @RIGHT@ $right] {* symmetry test netlist
.subckt leaf in out vss
cw0 in vss 4f
cw1 in out 1.5e-15
cw2 out vss 2.5f
xm0 out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends leaf
.subckt side_a in out vss
xleaf in out vss leaf
cw3 out vss @LEFT@
.ends side_a
.subckt side_b in out vss
xleaf in out vss leaf
cw3 out vss @RIGHT@
.ends side_b
.subckt top ina inb outa outb vss
xa ina outa vss side_a
xb inb outb vss side_b
xwa ina vss cparasitic c=10f
xwb inb vss cparasitic c=10f
cw9 outa outb 1f
.ends top
}]
}

set equal [symmetry_netlist symmetry_equal.sp 3f 3f]
expect_figures symmetry_equal [list -top top -pair in=ina:inb -pair out=outa:outb $equal] [list \
    [list in_a_ff   15.5  1e-6] \
    [list in_b_ff   15.5  1e-6] \
    [list out_a_ff  8.0   1e-6] \
    [list out_pct   below 1e-9] \
    [list worst_pct below 1e-9]]

# one output heavier by 1 fF, named first and then second
set unequal [symmetry_netlist symmetry_unequal.sp 4f 3f]
expect_figures symmetry_heavier_first [list -top top -pair in=ina:inb -pair out=outa:outb $unequal] [list \
    [list out_a_ff  9.0                       1e-6] \
    [list out_b_ff  8.0                       1e-6] \
    [list out_pct   [expr {100.0 * 1 / 8.0}]  1e-6] \
    [list in_pct    below                     1e-9] \
    [list worst_pct [expr {100.0 * 1 / 8.0}]  1e-6]]
expect_figures symmetry_heavier_second [list -top top -pair out=outb:outa -pair in=inb:ina $unequal] [list \
    [list out_a_ff  8.0                       1e-6] \
    [list out_pct   [expr {100.0 * 1 / 8.0}]  1e-6] \
    [list worst_pct [expr {100.0 * 1 / 8.0}]  1e-6]]

# inner nets by path, and a first definition that wins
set override [copy_text symmetry_override.sp {* extracted leaf read first
.subckt leaf in out vss
cw0 in vss 6f
cw2 out vss 2.5f
.ends leaf
}]
expect_figures symmetry_inner_path [list -top top -pair leaf=xa.xleaf.in:xb.xleaf.in $override $unequal] [list \
    [list leaf_a_ff 6.0   1e-6] \
    [list leaf_pct  below 1e-9]]

# a top level extracted whole, its inner nets named by their schematic paths
set flat [copy_text symmetry_flat.sp {* top level extracted whole
.subckt top ina inb outa outb vss
c0 xa_xleaf_in vss 4.5f
c1 xb_xleaf_in vss 4f
c2 xa_xleaf_in ina 1f
c3 xb_xleaf_in inb 1f
c4 outa vss 2f
c5 outb vss 2f
.ends top
}]
expect_figures symmetry_flattened_path [list -top top -pair leaf=xa.xleaf.in:xb.xleaf.in -pair out=outa:outb $flat] [list \
    [list leaf_a_ff 5.5                         1e-6] \
    [list leaf_b_ff 5.0                         1e-6] \
    [list leaf_pct  [expr {100.0 * 0.5 / 5.0}]  1e-6] \
    [list out_pct   below                       1e-9]]
expect_failure symmetry_flattened_missing [list -top top -pair leaf=xa.xleaf.in:xc.xleaf.in $flat] "no instance xc and no net xc_xleaf_in"

# a net that nothing reaches, a missing instance, a garbled value
expect_failure symmetry_missing_net [list -top top -pair in=ina:inc $equal] "no element"
expect_failure symmetry_missing_instance [list -top top -pair leaf=xa.xleaf.in:xc.xleaf.in $equal] "no instance"
set channel [open $equal r]
set equal_text [read $channel]
close $channel
set garbled [copy_text symmetry_garbled.sp [string map {"cw2 out vss 2.5f" "cw2 out vss 2.5q5"} $equal_text]]
expect_failure symmetry_garbled [list -top top -pair out=outa:outb $garbled] "no SPICE number"
expect_failure symmetry_missing_file [list -top top -pair out=outa:outb [file join $cases symmetry_none.sp]] "cannot be read"

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

if {[llength $misses] > 0} {
    puts "missed: [join $misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
