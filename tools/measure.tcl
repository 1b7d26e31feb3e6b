#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# measure.tcl   frequency and amplitude figures from bench records
# ------------------------------------------------------------------------------

package require Tcl 8.6

set usage {usage:
  tclsh tools/measure.tcl tone    FILE ?-p outp? ?-n outn? ?-from T? ?-to T? ?-cycles 20? ?-as PAIRS?
  tclsh tools/measure.tcl divide  FILE ?-p outp? ?-n outn? ?-div div8? ?-level V? ?-from T? ?-to T? ?-periods 20? ?-as PAIRS?
  tclsh tools/measure.tcl startup FILE -enable T ?-held T? ?-p outp? ?-n outn? ?-from T? ?-to T? ?-cycles 20? ?-as PAIRS?
  tclsh tools/measure.tcl growth  FILE -enable T ?-p outp? ?-n outn? ?-from T? ?-to T? ?-cycles 20? ?-as PAIRS?
  tclsh tools/measure.tcl pushing FILE1 VDD1 FILE2 VDD2 FILE3 VDD3 ?-p outp? ?-n outn? ?-from T? ?-to T? ?-cycles 20? ?-as PAIRS?
  tclsh tools/measure.tcl conduction FILE ?-p outp? ?-n outn? ?-a i1? ?-b i2? ?-from T? ?-to T? ?-cycles 20? ?-as PAIRS?
  tclsh tools/measure.tcl quadrature FILE ?-p outp? ?-n outn? ?-ip ip? ?-in in? ?-qp qp? ?-qn qn? ?-supply vdd? ?-from T? ?-to T? ?-periods 20? ?-as PAIRS?}

# ------------------------------------------------------------------------------
# Subcommand table
# ------------------------------------------------------------------------------

set commands {
    tone    {options {-p -n -from -to -cycles -as}
             figures {freq_ghz amp_p_v amp_n_v amp_diff_v imbalance_pct vmax_p_v vmax_n_v}}
    divide  {options {-p -n -div -level -from -to -periods -as}
             figures {f_tank_ghz f_div_ghz div_ratio}}
    startup {options {-p -n -enable -held -from -to -cycles -as}
             figures {t90_ns amp_diff_v}}
    growth  {options {-p -n -enable -from -to -cycles -as}
             figures {growth_tau_ns approach_ns}}
    pushing {options {-p -n -from -to -cycles -as}
             figures {mhz_per_v}}
    conduction {options {-p -n -a -b -from -to -cycles -as}
             figures {angle_1pct_deg angle_5pct_deg i1_i0 a_angle_1pct_deg b_angle_1pct_deg
                      a_angle_5pct_deg b_angle_5pct_deg a_i1_i0 b_i1_i0 a_peak_ma b_peak_ma
                      a_dc_ma b_dc_ma}}
    quadrature {options {-p -n -ip -in -qp -qn -supply -from -to -periods -as}
             figures {f_out_ghz f_tank_ghz div_ratio phase_deg duty_ip_pct duty_in_pct
                      duty_qp_pct duty_qn_pct periods}}
}

set defaults {
    -p        outp
    -n        outn
    -a        i1
    -b        i2
    -ip       ip
    -in       in
    -qp       qp
    -qn       qn
    -supply   vdd
    -div      div8
    -level    {}
    -from     {}
    -to       {}
    -enable   {}
    -held     {}
    -cycles   20
    -periods  20
    -as       {}
}

set least_cycles       5
set least_periods      2
set least_output_periods 3
set least_samples      8
set settle_tolerance   0.02
set t90_fraction       0.9
set hysteresis         0.1
set growth_band        {0.01 0.2}
set least_growth_points 4
set conduction_levels  {0.01 0.05}

# ------------------------------------------------------------------------------
# Messages and numbers
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "measure.tcl: $message"
    exit 1
}

proc usage_fail {message} {
    puts stderr "measure.tcl: $message"
    puts stderr $::usage
    exit 2
}

set number_pattern {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$}

proc finite {value} {
    expr {$value == $value && abs($value) < 1e300}
}

# Command-line values take a SPICE scale suffix (5n, 300p).
proc parse_value {text what} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set scale 1.0
    set body $text
    set last [string index $text end]
    if {[dict exists $scales $last]} {
        set scale [dict get $scales $last]
        set body [string range $text 0 end-1]
    }
    if {![regexp $::number_pattern $body] || [catch {expr {double($body) * $scale}} value]
            || ![finite $value]} {
        usage_fail "$what: '$text' is not a number"
    }
    return $value
}

proc figure_text {value} {
    format %.7g $value
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc parse_command_line {command arguments} {
    set allowed [dict get $::commands $command options]
    set options $::defaults
    set positional {}
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        if {[string index $word 0] eq "-" && ![regexp $::number_pattern $word]} {
            if {$word ni $allowed} {
                usage_fail "$command: unknown option $word"
            }
            if {$i + 1 >= [llength $arguments]} {
                usage_fail "$command: option $word needs a value"
            }
            set value [lindex $arguments [incr i]]

            # braced -as list split into words by a shell
            if {$word eq "-as"} {
                while {![info complete $value] && $i + 1 < [llength $arguments]} {
                    append value " " [lindex $arguments [incr i]]
                }
                if {![info complete $value]} {
                    usage_fail "$command: -as has unbalanced braces"
                }
                if {[llength $value] == 1} {
                    set value [lindex $value 0]
                }
                set value [concat [dict get $options -as] $value]
            }
            dict set options $word $value
        } else {
            lappend positional $word
        }
    }

    foreach name {-from -to -level -enable -held} {
        set text [dict get $options $name]
        if {$text ne ""} {
            dict set options $name [parse_value $text "option $name"]
        }
    }
    set least_periods $::least_periods
    if {$command eq "quadrature"} {
        set least_periods $::least_output_periods
    }
    foreach {name least} [list -cycles 1 -periods $least_periods] {
        set count [dict get $options $name]
        if {![string is integer -strict $count] || $count < $least} {
            usage_fail "$command: $name must be a whole number of at least $least"
        }
    }

    set aliases [dict get $options -as]
    if {[catch {llength $aliases} count] || $count % 2} {
        usage_fail "$command: -as takes pairs {internal_name printed_name}"
    }
    set known [dict get $::commands $command figures]
    if {$command eq "pushing"} {
        for {set k 1} {$k <= [llength $positional] / 2} {incr k} {
            lappend known freq${k}_ghz
        }
    }
    foreach {internal printed} $aliases {
        if {$internal ni $known} {
            usage_fail "$command: -as names $internal, which is not one of: $known"
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $printed]} {
            usage_fail "$command: -as printed name '$printed' is not a plain word"
        }
    }
    return [list $positional $options]
}

# ------------------------------------------------------------------------------
# Record reader
# ------------------------------------------------------------------------------

# A relative name is looked up in the run folder first, because a post
# script starts in the project root while the deck writes in SIGNOFF_DIR.
proc locate {path} {
    if {[file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        set candidate [file join $::env(SIGNOFF_DIR) $path]
        if {[file exists $candidate]} {
            return $candidate
        }
    }
    return $path
}

proc read_record {path} {
    set path [locate $path]
    if {![file exists $path]} {
        fail "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: cannot be opened ($channel)"
    }
    set text [read $channel]
    close $channel

    if {[string trim $text] eq ""} {
        fail "$path: empty file"
    }
    set lines [split $text "\n"]
    set line_count [llength $lines]

    # header
    set header_line 0
    while {[string trim [lindex $lines $header_line]] eq ""} {
        incr header_line
    }
    set names [regexp -all -inline {\S+} [lindex $lines $header_line]]
    if {[regexp $::number_pattern [lindex $names 0]]} {
        fail "$path: no header line of vector names (wrdata needs wr_vecnames)"
    }
    if {[string tolower [lindex $names 0]] ne "time"} {
        fail "$path: first column is '[lindex $names 0]', not time"
    }
    set width [llength $names]

    # ngspice ends every row with a newline, so a missing one marks a cut file
    set cut_row [expr {[string index $text end] ne "\n"}]

    # rows
    for {set k 0} {$k < $width} {incr k} {
        set column($k) {}
    }
    set rows 0
    set previous_time -Inf
    for {set index [expr {$header_line + 1}]} {$index < $line_count} {incr index} {
        set line [lindex $lines $index]
        if {[string trim $line] eq ""} {
            continue
        }
        set line_number [expr {$index + 1}]
        if {$cut_row && $index == $line_count - 1} {
            fail "$path: truncated record, line $line_number is cut mid-row"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            fail "$path: line $line_number has [llength $fields] fields, the header has $width"
        }
        for {set k 0} {$k < $width} {incr k} {
            set field [lindex $fields $k]
            if {![regexp $::number_pattern $field] || [catch {expr {double($field)}} value]
                    || ![finite $value]} {
                fail "$path: line $line_number has a non-numeric value '$field'"
            }
            lappend column($k) $value
        }
        set time [lindex $column(0) end]
        if {$time < $previous_time} {
            fail "$path: time steps backwards at line $line_number"
        }
        set previous_time $time
        incr rows
    }
    if {$rows == 0} {
        fail "$path: header only, no data rows"
    }
    if {$rows < 3} {
        fail "$path: truncated record, only $rows data rows"
    }

    set data {}
    for {set k 0} {$k < $width} {incr k} {
        lappend data $column($k)
    }
    return [dict create path $path names $names data $data rows $rows]
}

# The record of a subcommand that takes exactly one file.
proc single_record {command positional} {
    if {[llength $positional] != 1} {
        usage_fail "$command takes one FILE"
    }
    read_record [lindex $positional 0]
}

# Either spelling finds the column, outp or v(outp).
proc column {record name} {
    set names [dict get $record names]
    set bare $name
    regexp -nocase {^v\((.*)\)$} $name -> bare
    foreach candidate [list $name $bare "v($bare)"] {
        set index [lsearch -exact -nocase $names $candidate]
        if {$index > 0} {
            return [lindex [dict get $record data] $index]
        }
    }
    fail "[dict get $record path]: no column $bare or v($bare) in header: $names"
}

proc differential_name {options} {
    return "v([dict get $options -p])-v([dict get $options -n])"
}

proc difference {record options} {
    set p [column $record [dict get $options -p]]
    set n [column $record [dict get $options -n]]
    lmap a $p b $n {expr {$a - $b}}
}

# ------------------------------------------------------------------------------
# Window and waveform helpers
# ------------------------------------------------------------------------------

proc window {record from to} {
    set times [lindex [dict get $record data] 0]
    set first [lindex $times 0]
    set last  [lindex $times end]
    if {$from eq ""} {set from $first}
    if {$to eq ""}   {set to $last}
    set slack [expr {1e-9 * ($last - $first)}]
    set path [dict get $record path]
    if {$to <= $from} {
        fail "$path: window \[$from, $to\] s is empty"
    }
    if {$from < $first - $slack || $to > $last + $slack} {
        fail "$path: truncated record, window \[$from, $to\] s is not covered\
              by the data \[$first, $last\] s"
    }

    set low 0
    while {[lindex $times $low] < $from - $slack} {incr low}
    set high [expr {[llength $times] - 1}]
    while {[lindex $times $high] > $to + $slack} {incr high -1}
    if {$high - $low < 2} {
        fail "$path: truncated record, fewer than 3 samples in \[$from, $to\] s"
    }
    return [list $low $high]
}

proc swing_check {values low high what path} {
    set segment [lrange $values $low $high]
    if {[tcl::mathfunc::max {*}$segment] == [tcl::mathfunc::min {*}$segment]} {
        fail "$path: flat record, $what has no swing"
    }
}

proc interpolate {times values index time} {
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# Vertex of the parabola through three samples about sample 1. The sample
# itself is kept where the fit is degenerate or the vertex leaves the span.
proc parabola_peak {t0 v0 t1 v1 t2 v2} {
    set h0 [expr {$t1 - $t0}]
    set h1 [expr {$t2 - $t1}]
    if {$h0 <= 0 || $h1 <= 0} {
        return [list $t1 $v1]
    }
    set slope_left  [expr {($v1 - $v0) / $h0}]
    set slope_right [expr {($v2 - $v1) / $h1}]
    set curvature   [expr {($slope_right - $slope_left) / ($h0 + $h1)}]
    if {$curvature == 0} {
        return [list $t1 $v1]
    }
    set linear [expr {$slope_left + $curvature * $h0}]
    set offset [expr {-$linear / (2.0 * $curvature)}]
    if {$offset < -$h0 || $offset > $h1} {
        return [list $t1 $v1]
    }
    list [expr {$t1 + $offset}] [expr {$v1 - $linear * $linear / (4.0 * $curvature)}]
}

# Largest (sign 1) or smallest (sign -1) value among samples first to last,
# refined with its neighbours, as {time value}.
proc peak {times values first last sign} {
    set best $first
    set best_value [expr {$sign * [lindex $values $first]}]
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set value [expr {$sign * [lindex $values $i]}]
        if {$value > $best_value} {
            set best $i
            set best_value $value
        }
    }
    if {$best == 0 || $best == [llength $values] - 1} {
        return [list [lindex $times $best] [lindex $values $best]]
    }
    lassign [parabola_peak \
        [lindex $times $best-1] [expr {$sign * [lindex $values $best-1]}] \
        [lindex $times $best]   $best_value \
        [lindex $times $best+1] [expr {$sign * [lindex $values $best+1]}]] time value
    list $time [expr {$sign * $value}]
}

# Time-weighted mean between two crossings, trapezoidal because ngspice
# steps are uneven.
proc span_mean {times values start end} {
    lassign $start t_start i_start
    lassign $end   t_end   i_end
    set t_previous $t_start
    set v_previous [interpolate $times $values $i_start $t_start]
    set area 0.0
    for {set i [expr {$i_start + 1}]} {$i <= $i_end} {incr i} {
        set t [lindex $times $i]
        set v [lindex $values $i]
        set area [expr {$area + ($t - $t_previous) * ($v + $v_previous) / 2.0}]
        set t_previous $t
        set v_previous $v
    }
    set v_end [interpolate $times $values $i_end $t_end]
    set area [expr {$area + ($t_end - $t_previous) * ($v_end + $v_previous) / 2.0}]
    expr {$area / ($t_end - $t_start)}
}

# Rising crossings of level as {time index} pairs, the crossing lying between
# samples index and index+1. A crossing counts only after the signal has been
# below level by a tenth of its swing, so ripple at an edge is not taken as
# an extra cycle.
proc rising_crossings {times values low high level} {
    set segment [lrange $values $low $high]
    set lowest  [tcl::mathfunc::min {*}$segment]
    set highest [tcl::mathfunc::max {*}$segment]
    if {$lowest >= $level || $highest < $level} {
        return {}
    }
    set margin [expr {min($::hysteresis * ($highest - $lowest), ($level - $lowest) / 2.0)}]
    set arm_level [expr {$level - $margin}]

    set crossings {}
    set armed 0
    for {set i $low} {$i < $high} {incr i} {
        set v0 [lindex $values $i]
        if {$v0 <= $arm_level} {
            set armed 1
        }
        set v1 [lindex $values $i+1]
        if {$armed && $v0 < $level && $v1 >= $level} {
            set t0 [lindex $times $i]
            set t1 [lindex $times $i+1]
            lappend crossings [list [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}] $i]
            set armed 0
        }
    }
    return $crossings
}

# The last wanted whole cycles between rising crossings, or as many as there
# are down to least. Returns the bounding crossings, one more than the cycles.
proc whole_cycles {times values low high level wanted least what path} {
    set from [lindex $times $low]
    set to   [lindex $times $high]
    set crossings [rising_crossings $times $values $low $high $level]
    if {[llength $crossings] == 0} {
        fail "$path: flat record, $what never rises through $level V in \[$from, $to\] s"
    }
    set available [expr {[llength $crossings] - 1}]
    set least [expr {min($wanted, $least)}]
    if {$available < $least} {
        fail "$path: truncated record, $available whole cycles of $what in\
              \[$from, $to\] s, at least $least needed"
    }
    set count [expr {min($wanted, $available)}]
    set crossings [lrange $crossings end-$count end]

    set samples [expr {[lindex $crossings end 1] - [lindex $crossings 0 1]}]
    if {$samples < $::least_samples * $count} {
        fail "$path: record too coarse, $samples samples for $count cycles of $what,\
              at least $::least_samples a cycle needed"
    }
    return $crossings
}

proc cycle_frequency {crossings} {
    set span [expr {[lindex $crossings end 0] - [lindex $crossings 0 0]}]
    expr {([llength $crossings] - 1) / $span}
}

# Tank frequency over its whole cycles between the first and last of the
# bounding crossings of a slower output. The tank is timed over the same span
# as the output, so a drift of the tank across the record does not show up
# in the ratio.
proc tank_within {times diff bounds what owner path} {
    set t_start [lindex $bounds 0 0]
    set t_end   [lindex $bounds end 0]
    set tank {}
    foreach crossing [rising_crossings $times $diff \
            [lindex $bounds 0 1] [expr {[lindex $bounds end 1] + 1}] 0.0] {
        if {[lindex $crossing 0] >= $t_start && [lindex $crossing 0] <= $t_end} {
            lappend tank $crossing
        }
    }
    if {[llength $tank] < 2} {
        fail "$path: $what has no whole cycle within the $owner\
              \[$t_start, $t_end\] s"
    }
    cycle_frequency $tank
}

proc tank_frequency {record options} {
    set path  [dict get $record path]
    set times [lindex [dict get $record data] 0]
    set diff  [difference $record $options]
    set what  [differential_name $options]
    lassign [window $record [dict get $options -from] [dict get $options -to]] low high
    swing_check $diff $low $high $what $path
    cycle_frequency [whole_cycles $times $diff $low $high 0.0 \
        [dict get $options -cycles] $::least_cycles $what $path]
}

# ------------------------------------------------------------------------------
# Tone
# ------------------------------------------------------------------------------

proc measure_tone {positional options} {
    set record [single_record tone $positional]
    set path   [dict get $record path]
    set times  [lindex [dict get $record data] 0]
    set p      [column $record [dict get $options -p]]
    set n      [column $record [dict get $options -n]]
    set diff   [difference $record $options]
    set what   [differential_name $options]
    lassign [window $record [dict get $options -from] [dict get $options -to]] low high

    swing_check $p $low $high "v([dict get $options -p])" $path
    swing_check $n $low $high "v([dict get $options -n])" $path
    swing_check $diff $low $high $what $path

    set cycles [whole_cycles $times $diff $low $high 0.0 \
        [dict get $options -cycles] $::least_cycles $what $path]
    set start [lindex $cycles 0]
    set end   [lindex $cycles end]
    set first [expr {[lindex $start 1] + 1}]
    set last  [lindex $end 1]

    # drain peaks about their own means
    set amp_p [expr {[lindex [peak $times $p $first $last 1] 1] - [span_mean $times $p $start $end]}]
    set amp_n [expr {[lindex [peak $times $n $first $last 1] 1] - [span_mean $times $n $start $end]}]
    if {$amp_p <= 0 || $amp_n <= 0} {
        fail "$path: flat record, a drain has no peak above its mean"
    }

    set diff_high [lindex [peak $times $diff $first $last 1] 1]
    set diff_low  [lindex [peak $times $diff $first $last -1] 1]

    dict create \
        freq_ghz       [expr {[cycle_frequency $cycles] * 1e-9}] \
        amp_p_v        $amp_p \
        amp_n_v        $amp_n \
        amp_diff_v     [expr {($diff_high - $diff_low) / 2.0}] \
        imbalance_pct  [expr {100.0 * abs($amp_p - $amp_n) / (($amp_p + $amp_n) / 2.0)}] \
        vmax_p_v       [lindex [peak $times $p $low $high 1] 1] \
        vmax_n_v       [lindex [peak $times $n $low $high 1] 1]
}

# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

proc measure_divide {positional options} {
    set record [single_record divide $positional]
    set path   [dict get $record path]
    set times  [lindex [dict get $record data] 0]
    set div    [column $record [dict get $options -div]]
    set diff   [difference $record $options]
    set what   [differential_name $options]
    lassign [window $record [dict get $options -from] [dict get $options -to]] low high

    # DIV8 periods
    set div_what "v([dict get $options -div])"
    swing_check $div $low $high $div_what $path
    set level [dict get $options -level]
    if {$level eq ""} {
        set segment [lrange $div $low $high]
        set level [expr {([tcl::mathfunc::max {*}$segment] + [tcl::mathfunc::min {*}$segment]) / 2.0}]
    }
    set periods [whole_cycles $times $div $low $high $level \
        [dict get $options -periods] $::least_periods $div_what $path]
    set f_div [cycle_frequency $periods]

    # tank cycles inside the same span
    swing_check $diff $low $high $what $path
    set f_tank [tank_within $times $diff $periods $what "DIV8 periods" $path]

    dict create \
        f_tank_ghz  [expr {$f_tank * 1e-9}] \
        f_div_ghz   [expr {$f_div * 1e-9}] \
        div_ratio   [expr {$f_tank / $f_div}]
}

# ------------------------------------------------------------------------------
# Quadrature divider
# ------------------------------------------------------------------------------

# An angle in degrees mapped into (-180, 180].
proc wrapped_degrees {angle} {
    set angle [expr {fmod($angle, 360.0)}]
    if {$angle > 180.0} {
        set angle [expr {$angle - 360.0}]
    } elseif {$angle <= -180.0} {
        set angle [expr {$angle + 360.0}]
    }
    return $angle
}

# I periods come from the rising crossings of ip - in, and Q is timed from
# each of them to the next rising crossing of qp - qn. Each duty is taken
# over the output's own whole periods about half the mean supply.
proc measure_quadrature {positional options} {
    set record [single_record quadrature $positional]
    set path   [dict get $record path]
    set times  [lindex [dict get $record data] 0]
    set outputs {}
    foreach key {ip in qp qn} {
        dict set outputs $key [column $record [dict get $options -$key]]
    }
    set supply_name [dict get $options -supply]
    set supply [column $record $supply_name]
    set tank   [difference $record $options]
    set tank_what [differential_name $options]
    set i_pair [dict create -p [dict get $options -ip] -n [dict get $options -in]]
    set q_pair [dict create -p [dict get $options -qp] -n [dict get $options -qn]]
    set i_diff [difference $record $i_pair]
    set q_diff [difference $record $q_pair]
    set i_what [differential_name $i_pair]
    set q_what [differential_name $q_pair]
    lassign [window $record [dict get $options -from] [dict get $options -to]] low high

    foreach key {ip in qp qn} {
        swing_check [dict get $outputs $key] $low $high "v([dict get $options -$key])" $path
    }
    swing_check $i_diff $low $high $i_what $path
    swing_check $q_diff $low $high $q_what $path
    swing_check $tank $low $high $tank_what $path

    # I periods and tank
    set periods [whole_cycles $times $i_diff $low $high 0.0 \
        [dict get $options -periods] $::least_output_periods $i_what $path]
    set count   [expr {[llength $periods] - 1}]
    set f_out   [cycle_frequency $periods]
    set f_tank  [tank_within $times $tank $periods $tank_what "I periods" $path]
    set t_start [lindex $periods 0 0]
    set t_end   [lindex $periods end 0]

    # Q against I
    set q_crossings [rising_crossings $times $q_diff $low $high 0.0]
    set inside 0
    foreach crossing $q_crossings {
        if {[lindex $crossing 0] >= $t_start && [lindex $crossing 0] < $t_end} {
            incr inside
        }
    }
    if {abs($inside - $count) > 1} {
        fail "$path: $q_what rises $inside times in $count periods of $i_what\
              \[$t_start, $t_end\] s, so Q and I do not run at one frequency"
    }

    # Each phase is unwrapped about the first before the mean is taken, so a
    # Q near 180 deg is not averaged to zero across the wrap.
    set next 0
    set phases {}
    foreach start [lrange $periods 0 end-1] end [lrange $periods 1 end] {
        set t_i [lindex $start 0]
        while {$next < [llength $q_crossings] && [lindex $q_crossings $next 0] < $t_i} {
            incr next
        }
        if {$next == [llength $q_crossings]} {
            fail "$path: truncated record, $q_what does not rise after the I crossing at $t_i s"
        }
        set phase [expr {360.0 * ([lindex $q_crossings $next 0] - $t_i) / ([lindex $end 0] - $t_i)}]
        if {[llength $phases] > 0} {
            set phase [expr {$phase - 360.0 * round(($phase - [lindex $phases 0]) / 360.0)}]
        }
        lappend phases $phase
    }
    set phase [wrapped_degrees [expr {[tcl::mathop::+ {*}$phases] / $count}]]

    set figures [dict create \
        f_out_ghz   [expr {$f_out * 1e-9}] \
        f_tank_ghz  [expr {$f_tank * 1e-9}] \
        div_ratio   [expr {$f_tank / $f_out}] \
        phase_deg   $phase]

    # duty of each output
    set level [expr {[span_mean $times $supply [list [lindex $times $low] $low] \
        [list [lindex $times $high] [expr {$high - 1}]]] / 2.0}]
    if {$level <= 0} {
        fail "$path: supply v($supply_name) has no positive mean in\
              \[[lindex $times $low], [lindex $times $high]\] s"
    }
    foreach key {ip in qp qn} {
        set values [dict get $outputs $key]
        set own [whole_cycles $times $values $low $high $level $count \
            $::least_output_periods "v([dict get $options -$key])" $path]
        set start [lindex $own 0 0]
        set end   [lindex $own end 0]
        dict set figures duty_${key}_pct \
            [expr {100.0 * [time_above $times $values $level $start $end] / ($end - $start)}]
    }

    dict set figures periods $count
    return $figures
}

# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

# One envelope point for each whole cycle, half its peak-to-peak placed midway
# between its peak and its trough, as a flat list of time and value.
proc envelope {times diff crossings} {
    set points {}
    foreach start [lrange $crossings 0 end-1] end [lrange $crossings 1 end] {
        set first [expr {[lindex $start 1] + 1}]
        set last  [lindex $end 1]
        if {$last < $first} {
            continue
        }
        lassign [peak $times $diff $first $last 1]  t_high v_high
        lassign [peak $times $diff $first $last -1] t_low  v_low
        lappend points [expr {($t_high + $t_low) / 2.0}] [expr {($v_high - $v_low) / 2.0}]
    }
    return $points
}

# Final amplitude over the last whole cycles and the 90% time of the envelope,
# shared by the startup and growth figures. With -held T (a restart, T the
# falling edge of EN), the amplitude is the one held over the last whole
# cycles before T, and the record need only reach 90% of it after enable.
proc startup_analysis {positional options command} {
    set enable [dict get $options -enable]
    if {$enable eq ""} {
        usage_fail "$command needs -enable T"
    }
    set held [dict get $options -held]
    set record [single_record $command $positional]
    set path   [dict get $record path]
    set times  [lindex [dict get $record data] 0]
    set diff   [difference $record $options]
    set what   [differential_name $options]
    lassign [window $record [dict get $options -from] [dict get $options -to]] low high
    set start [lindex $times $low]
    set end   [lindex $times $high]

    if {$enable < $start || $enable >= $end} {
        fail "$path: enable time $enable s is outside the record \[$start, $end\] s"
    }
    swing_check $diff $low $high $what $path
    set reference [list $low $high]
    if {$held ne ""} {
        if {$held >= $start} {
            fail "$path: held time $held s is not before the window \[$start, $end\] s"
        }
        set reference [window $record {} $held]
        swing_check $diff {*}$reference $what $path
    }
    set last_cycles [whole_cycles $times $diff {*}$reference 0.0 \
        [dict get $options -cycles] $::least_cycles $what $path]
    set points [envelope $times $diff [rising_crossings $times $diff $low $high 0.0]]

    # final or held amplitude
    set tail [envelope $times $diff $last_cycles]
    set sum 0.0
    foreach {time value} $tail {
        set sum [expr {$sum + $value}]
    }
    set final [expr {$sum / ([llength $tail] / 2)}]
    if {$final <= 0} {
        fail "$path: flat record, final amplitude of $what is zero"
    }

    # An envelope still moving at the end would give a low final value and
    # so an early t90, which is refused; so is a held amplitude still moving.
    foreach {time value} $tail {
        if {abs($value - $final) > $::settle_tolerance * $final} {
            set span [expr {$held eq "" ? "" : " before $held s"}]
            fail "$path: truncated record, envelope of $what has not settled within\
                  [expr {100 * $::settle_tolerance}]% over its last\
                  [expr {[llength $tail] / 2}] cycles$span"
        }
    }

    # 90% time
    set target [expr {$::t90_fraction * $final}]
    set t90 {}
    set previous {}
    foreach {time value} $points {
        if {$value >= $target} {
            if {$time < $enable} {
                fail "$path: envelope of $what is at 90% of its final value before enable"
            }
            if {$previous eq ""} {
                fail "$path: envelope of $what is at 90% in its first whole cycle,\
                      so its rise cannot be timed"
            }
            lassign $previous time_before value_before
            set t90 [expr {$time_before + ($target - $value_before) * ($time - $time_before)
                           / ($value - $value_before)}]
            break
        }
        set previous [list $time $value]
    }
    if {$t90 eq "" || $t90 < $enable} {
        fail "$path: envelope of $what cannot be timed to 90% after enable"
    }

    dict create path $path what $what times $times diff $diff low $low high $high \
        enable $enable final $final t90 $t90 period [expr {1.0 / [cycle_frequency $last_cycles]}]
}

proc measure_startup {positional options} {
    set analysis [startup_analysis $positional $options startup]
    dict create \
        t90_ns      [expr {([dict get $analysis t90] - [dict get $analysis enable]) * 1e9}] \
        amp_diff_v  [dict get $analysis final]
}

# The crossings of the startup envelope miss the small early cycles, which
# lie inside the hysteresis. Here the envelope is half the peak-to-peak in
# windows of one final period each, the period taken from the last whole
# cycles, so it follows the growth from the noise floor.
proc period_envelope {times values low high period} {
    set points {}
    set index $low
    set window_start [lindex $times $low]
    while {$window_start + $period <= [lindex $times $high]} {
        set window_end [expr {$window_start + $period}]
        set highest -Inf
        set lowest Inf
        while {$index <= $high && [lindex $times $index] <= $window_end} {
            set value [lindex $values $index]
            set highest [expr {max($highest, $value)}]
            set lowest  [expr {min($lowest, $value)}]
            incr index
        }
        if {$highest > $lowest} {
            lappend points [expr {$window_start + $period / 2.0}] [expr {($highest - $lowest) / 2.0}]
        }
        set window_start $window_end
    }
    return $points
}

# Growth time constant from a least-squares fit of the envelope's logarithm
# between 1% and 20% of the final amplitude after enable, where the growth
# is still exponential. The final approach runs from t90 to the last entry
# into the 2% band about the final amplitude.
proc measure_growth {positional options} {
    set analysis [startup_analysis $positional $options growth]
    dict with analysis {}
    set points [period_envelope $times $diff $low $high $period]

    lassign $::growth_band band_low band_high
    set count 0
    set sum_t 0.0
    set sum_y 0.0
    set sum_tt 0.0
    set sum_ty 0.0
    foreach {time value} $points {
        if {$time < $enable || $time > $t90} {
            continue
        }
        if {$value < $band_low * $final || $value > $band_high * $final} {
            continue
        }
        set y [expr {log($value)}]
        incr count
        set sum_t  [expr {$sum_t + $time}]
        set sum_y  [expr {$sum_y + $y}]
        set sum_tt [expr {$sum_tt + $time * $time}]
        set sum_ty [expr {$sum_ty + $time * $y}]
    }
    if {$count < $::least_growth_points} {
        fail "$path: growth of $what cannot be timed, $count envelope points between\
              [expr {100 * $band_low}]% and [expr {100 * $band_high}]% of the final\
              amplitude after enable, at least $::least_growth_points needed"
    }
    set denominator [expr {$count * $sum_tt - $sum_t * $sum_t}]
    set slope [expr {$denominator > 0 ? ($count * $sum_ty - $sum_t * $sum_y) / $denominator : 0.0}]
    if {$slope <= 0} {
        fail "$path: envelope of $what does not grow between\
              [expr {100 * $band_low}]% and [expr {100 * $band_high}]% of its final amplitude"
    }

    set settled $t90
    foreach {time value} $points {
        if {$time > $t90 && abs($value - $final) > $::settle_tolerance * $final} {
            set settled [expr {$time + $period / 2.0}]
        }
    }

    dict create \
        growth_tau_ns  [expr {1e9 / $slope}] \
        approach_ns    [expr {($settled - $t90) * 1e9}]
}

# ------------------------------------------------------------------------------
# Supply pushing
# ------------------------------------------------------------------------------

proc measure_pushing {positional options} {
    set count [llength $positional]
    if {$count < 4 || $count % 2} {
        usage_fail "pushing takes pairs FILE VDD, at least two"
    }
    set points {}
    set figures [dict create mhz_per_v 0.0]
    set k 0
    foreach {path supply} $positional {
        incr k
        set vdd [parse_value $supply "supply of $path"]
        set frequency [tank_frequency [read_record $path] $options]
        lappend points [list $vdd $frequency]
        dict set figures freq${k}_ghz [expr {$frequency * 1e-9}]
    }

    set sorted [lsort -real -index 0 $points]
    set worst 0.0
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        lassign [lindex $sorted $i-1] vdd_low f_low
        lassign [lindex $sorted $i] vdd_high f_high
        if {$vdd_high == $vdd_low} {
            usage_fail "pushing: supply $vdd_high V is given twice"
        }
        set slope [expr {abs($f_high - $f_low) / ($vdd_high - $vdd_low) * 1e-6}]
        set worst [expr {max($worst, $slope)}]
    }
    dict set figures mhz_per_v $worst
    return $figures
}

# ------------------------------------------------------------------------------
# Conduction angle of the pair
# ------------------------------------------------------------------------------

# The record's steps clipped to [start, end], as {t0 v0 t1 v1} with the
# values interpolated at the clipped ends.
proc clipped_steps {times values start end} {
    set steps {}
    for {set i 0} {$i < [llength $times] - 1} {incr i} {
        set t0 [lindex $times $i]
        set t1 [lindex $times $i+1]
        if {$t1 <= $start || $t0 >= $end || $t1 == $t0} {
            continue
        }
        set t0 [expr {max($t0, $start)}]
        set t1 [expr {min($t1, $end)}]
        lappend steps [list $t0 [interpolate $times $values $i $t0] \
                            $t1 [interpolate $times $values $i $t1]]
    }
    return $steps
}

# Time within [start, end] during which values lie above level, with each
# crossing interpolated between samples.
proc time_above {times values level start end} {
    set total 0.0
    foreach step [clipped_steps $times $values $start $end] {
        lassign $step t0 v0 t1 v1
        if {$v0 > $level && $v1 > $level} {
            set total [expr {$total + $t1 - $t0}]
        } elseif {$v0 > $level || $v1 > $level} {
            set crossing [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$v0 > $level} {
                set total [expr {$total + $crossing - $t0}]
            } else {
                set total [expr {$total + $t1 - $crossing}]
            }
        }
    }
    return $total
}

# DC and fundamental of values over [start, end], which spans whole cycles
# at frequency, by the trapezoidal rule on the uneven steps.
proc harmonics {times values start end frequency} {
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set sum0 0.0
    set sum_cos 0.0
    set sum_sin 0.0
    foreach step [clipped_steps $times $values $start $end] {
        lassign $step a va b vb
        set h [expr {$b - $a}]
        set sum0    [expr {$sum0 + $h * ($va + $vb) / 2.0}]
        set sum_cos [expr {$sum_cos + $h * ($va * cos($omega * $a) + $vb * cos($omega * $b)) / 2.0}]
        set sum_sin [expr {$sum_sin + $h * ($va * sin($omega * $a) + $vb * sin($omega * $b)) / 2.0}]
    }
    set span [expr {$end - $start}]
    list [expr {$sum0 / $span}] [expr {2.0 * hypot($sum_cos, $sum_sin) / $span}]
}

# Each current column is the channel current of one pair device, positive
# while it conducts. Cycles come from the drains' difference, because a
# current pulse with a triode dent falls to nothing in its middle and can
# cross any level of its own twice a cycle. The angle is the share of each
# whole cycle in which a device's current lies above 1% (5%) of its own
# peak. The worst angle is the longer one, and the worst I1/I0 the lower.
proc measure_conduction {positional options} {
    set record [single_record conduction $positional]
    set path   [dict get $record path]
    set times  [lindex [dict get $record data] 0]
    set name_a [dict get $options -a]
    set name_b [dict get $options -b]
    set current_a [column $record $name_a]
    set current_b [column $record $name_b]
    lassign [window $record [dict get $options -from] [dict get $options -to]] low high
    swing_check $current_a $low $high $name_a $path
    swing_check $current_b $low $high $name_b $path

    set drains [difference $record $options]
    set what   [differential_name $options]
    swing_check $drains $low $high $what $path
    set cycles [whole_cycles $times $drains $low $high 0.0 \
        [dict get $options -cycles] $::least_cycles $what $path]
    set start [lindex $cycles 0 0]
    set end   [lindex $cycles end 0]
    set frequency [cycle_frequency $cycles]
    set first [expr {[lindex $cycles 0 1] + 1}]
    set last  [lindex $cycles end 1]

    set figures [dict create]
    foreach device {a b} values [list $current_a $current_b] name [list $name_a $name_b] {
        set highest [lindex [peak $times $values $first $last 1] 1]
        set lowest  [lindex [peak $times $values $first $last -1] 1]
        if {$highest <= 0 || $highest < -$lowest} {
            fail "$path: $name does not conduct positive current, give the channel current\
                  with its conducting sign"
        }
        foreach level $::conduction_levels label {1pct 5pct} {
            set above [time_above $times $values [expr {$level * $highest}] $start $end]
            dict set figures ${device}_angle_${label}_deg [expr {360.0 * $above / ($end - $start)}]
        }
        lassign [harmonics $times $values $start $end $frequency] dc fundamental
        if {$dc <= 0} {
            fail "$path: $name has no positive mean over whole cycles"
        }
        dict set figures ${device}_i1_i0  [expr {$fundamental / $dc}]
        dict set figures ${device}_peak_ma [expr {1e3 * $highest}]
        dict set figures ${device}_dc_ma   [expr {1e3 * $dc}]
    }

    set worst [expr {[dict get $figures a_i1_i0] <= [dict get $figures b_i1_i0] ? "a" : "b"}]
    foreach figure {angle_1pct_deg angle_5pct_deg} {
        dict set figures $figure [expr {max([dict get $figures a_$figure], [dict get $figures b_$figure])}]
    }
    dict set figures i1_i0 [dict get $figures ${worst}_i1_i0]
    return $figures
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {$argc < 1} {
    usage_fail "no subcommand"
}
set command [lindex $argv 0]
if {![dict exists $commands $command]} {
    usage_fail "unknown subcommand '$command'"
}
lassign [parse_command_line $command [lrange $argv 1 end]] positional options

# A Tcl error is a figure that could not be measured, never a silent zero.
if {[catch {measure_$command $positional $options} figures]} {
    fail "$command: internal error, $figures"
}

set aliases [dict get $options -as]
dict for {name value} $figures {
    if {![finite $value]} {
        fail "$command: $name is not a finite number"
    }
}
dict for {name value} $figures {
    if {[dict exists $aliases $name]} {
        set name [dict get $aliases $name]
    }
    puts "$name = [figure_text $value]"
}
exit 0
