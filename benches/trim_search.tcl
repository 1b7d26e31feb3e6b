# ------------------------------------------------------------------------------
# trim_search.tcl   band_trim on the VCO model through d_cosim
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval trim_search {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # reference clock and search timing, in seconds
    variable clock_hz      10e6
    variable reset_end     50e-9
    variable start_time    150e-9
    variable start_width   200e-9
    variable search_limit  8.5e-6
    variable settle        30e-9

    # d_cosim steps Icarus at every accepted point, so the model's own step
    # bound is relaxed to 8 points a tank cycle (64 points a DIV8 period).
    # The transient's own ceiling stays above that bound, because ngspice
    # converged poorly wherever it was the tighter of the two.
    variable cycle_steps   8
    variable step          100e-12

    variable bridge_delay  10e-12
    variable edge          50e-12
}

# ------------------------------------------------------------------------------
# Building
# ------------------------------------------------------------------------------

proc trim_search::newer {product args} {
    if {![file exists $product]} {
        return 0
    }
    foreach source $args {
        if {[file mtime $source] > [file mtime $product]} {
            return 0
        }
    }
    return 1
}

proc trim_search::build {folder model} {
    variable root
    set osdi [file join $folder vco.osdi]
    if {![newer $osdi $model]} {
        if {[catch {exec openvaf $model -o $osdi 2>@1} message]} {
            error "openvaf failed on $model:\n$message"
        }
    }
    set image   [file join $folder band_trim_cosim]
    set sources [list [file join $root benches band_trim_cosim.sv] [file join $root rtl band_trim.sv]]
    if {![newer $image {*}$sources]} {
        if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
            error "iverilog failed:\n$message"
        }
    }
    return [list $osdi $image]
}

# The fitted card is copied under a name of its own with the step bound
# relaxed, where the model has one.
proc trim_search::model_card {include model} {
    variable cycle_steps
    set channel [open $include r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    if {![regexp -nocase {\.model\s+vco_fit\s+vco_model\s*\(([^)]*)\)} $text -> values]} {
        error "$include holds no .model vco_fit vco_model (...) card"
    }
    set channel [open $model r]
    set source [read $channel]
    close $channel
    if {[regexp {parameter\s+real\s+cycle_steps\M} $source]} {
        regsub -all -nocase {\mcycle_steps\s*=\s*\S+} $values "" values
        append values " cycle_steps=$cycle_steps"
    }
    return ".model vco_search vco_model ([string trim $values])"
}

# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

proc trim_search::quote {text} {
    return "'[string map {' '\\''} $text]'"
}

# Runs ngspice in the folder and returns its result lines as a dict, with
# the CPU seconds of the run under cpu_s.
proc trim_search::simulate {folder deck} {
    set log [file rootname $deck].log
    set err [file rootname $deck].err

    # Standard error goes to a file of its own, so that its notes cannot
    # split a result line.
    set script "cd [quote $folder] && ngspice -b [quote [file tail $deck]] > [quote [file tail $log]] 2> [quote [file tail $err]]; status=\$?; times; exit \$status"
    set status [catch {exec sh -c $script} times]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set channel [open $err r]
    set messages [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $deck (log in $log and $err)"
    }
    foreach pattern {{^\s*Error} {error:} {Cannot open} {mismatched XSPICE} {Simulation interrupted due to error}
                     {impossible delay} {unrecognized parameter} {Model issue}} {
        if {[regexp -line -nocase $pattern "$text\n$messages" line]} {
            error "ngspice reported '[string trim $line]' on $deck (log in $log)"
        }
    }
    set results {}
    foreach {- name value} [regexp -all -line -inline {^result (\S+) (\S+)\s*$} $text] {
        if {![string is double -strict $value]} {
            error "result $name of $deck is not a number ($value, log in $log)"
        }
        dict set results $name $value
    }
    # user and system time of the children, from the shell's times
    set cpu 0.0
    set children [lindex [split [string trim $times] "\n"] 1]
    if {[llength $children] != 2} {
        error "no CPU time read from the shell after $deck ($times)"
    }
    foreach part $children {
        if {![regexp {^(\d+)m([\d.]+)s$} $part -> minutes seconds]} {
            error "no CPU time read from the shell after $deck ($times)"
        }
        set cpu [expr {$cpu + 60 * $minutes + $seconds}]
    }
    dict set results cpu_s $cpu
    return $results
}

proc trim_search::need {results names deck} {
    foreach name $names {
        if {![dict exists $results $name]} {
            error "$deck printed no result $name"
        }
    }
}

# ------------------------------------------------------------------------------
# Model frequency at every code
# ------------------------------------------------------------------------------

proc trim_search::sweep {folder card vtune supply temperature} {
    set deck [file join $folder sweep.cir]
    set lines [list "vco_model frequency at every code" \
        "* ------------------------------------------------------------------------------" \
        "* generated by benches/trim_search.tcl" \
        "* ------------------------------------------------------------------------------" \
        "" $card ".temp $temperature" "" \
        "vdd vdd 0 $supply" "ven en 0 $supply" "vtune vtune 0 $vtune" \
        "vb0 b0 0 0" "vb1 b1 0 0" "vb2 b2 0 0" "vb3 b3 0 0" \
        "nvco vdd 0 en vtune b0 b1 b2 b3 outp outn div8 freq 0 loip loin loqp loqn vco_search" "" \
        ".control" "set num_threads=1" "pre_osdi vco.osdi" "save v(freq)"]

    # one operating point a code, at the steady amplitude
    foreach code [range 16] {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines "alter vb$bit dc = [expr {($code >> $bit) & 1 ? $supply : 0}]"
        }
        lappend lines "op" "let value = v(freq)" "echo \"result freq$code \$&value\"" "destroy"
    }
    lappend lines ".endc" ".end"
    write_deck $deck $lines
    set results [simulate $folder $deck]
    set names [lmap code [range 16] {string cat freq $code}]
    need $results $names $deck
    return [list [lmap name $names {dict get $results $name}] [dict get $results cpu_s]]
}

proc trim_search::range {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values $i
    }
    return $values
}

proc trim_search::write_deck {path lines} {
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# ------------------------------------------------------------------------------
# Search deck
# ------------------------------------------------------------------------------

proc trim_search::search_deck {path card image target vtune supply temperature enable restart} {
    variable clock_hz
    variable reset_end
    variable start_time
    variable start_width
    variable search_limit
    variable settle
    variable step
    variable bridge_delay
    variable edge

    set half [expr {$supply / 2.0}]

    # EN: high, low, or falling at a given time
    switch -- [lindex $enable 0] {
        high    {set en_source "ven en 0 $supply"}
        low     {set en_source "ven en 0 0"}
        fall    {
            set fall [lindex $enable 1]
            set en_source [format "ven en 0 pwl(0 %s %.6g %s %.6g 0)" \
                $supply $fall $supply [expr {$fall + $edge}]]
        }
        default {error "unknown EN case '$enable'"}
    }

    # start pulses; a second one restarts the search
    set starts [list $start_time]
    if {$restart ne ""} {
        if {$restart < $start_time + 2 * $start_width} {
            error "restart at $restart s overlaps the first start"
        }
        lappend starts $restart
    }
    set points [list 0 0]
    foreach at $starts {
        lappend points [expr {$at - $edge}] 0 $at $supply \
            [expr {$at + $start_width}] $supply [expr {$at + $start_width + $edge}] 0
    }
    set stop [expr {[lindex $starts end] + $search_limit}]

    # target bits, MSB first
    set target_nodes {}
    set target_lines {}
    for {set bit 10} {$bit >= 0} {incr bit -1} {
        lappend target_nodes t$bit
        lappend target_lines "at$bit t$bit [expr {($target >> $bit) & 1 ? "high" : "low"}]"
    }

    set lines [list "band_trim search on vco_model" \
        "* ------------------------------------------------------------------------------" \
        "* generated by benches/trim_search.tcl" \
        "* ------------------------------------------------------------------------------" \
        "" $card ".temp $temperature" "" \
        "* With EN low the model's divider phase stands still, and the transient" \
        "* then crawled at the default 1 uV node tolerance. 1 mV, far below the" \
        "* bridges' swing, keeps its pace." \
        ".options vntol=1e-3" "" \
        "* supplies and model, quadrature stage held off" \
        "vdd vdd 0 $supply" $en_source "vtune vtune 0 $vtune" \
        "nvco vdd 0 en vtune b0 b1 b2 b3 outp outn div8 freq 0 loip loin loqp loqn vco_search" "" \
        "* reference clock, reset and start" \
        "vcontrol control 0 0" \
        "aclock control clk_d reference" \
        [format ".model reference d_osc cntl_array=\[0 1\] freq_array=\[%g %g\] duty_cycle=0.5 init_phase=0 rise_delay=%g fall_delay=%g" \
            $clock_hz $clock_hz $bridge_delay $bridge_delay] \
        [format "vrst rst_a 0 pwl(0 0 %.6g 0 %.6g %s)" $reset_end [expr {$reset_end + $edge}] $supply] \
        "vstart start_a 0 pwl([join [lmap value $points {format %.6g $value}]])" \
        "" \
        "* One threshold a bridge: with in_low below in_high each edge passes an" \
        "* unknown state, and Icarus counts 0 to X and X to 1 as two rising edges." \
        "actl \[rst_a start_a div8\] \[rst_d start_d fdiv_d\] threshold" \
        [format ".model threshold adc_bridge in_low=%g in_high=%g rise_delay=%g fall_delay=%g" \
            $half $half $bridge_delay $bridge_delay] \
        "" "* target" {*}$target_lines ".model high d_pullup" ".model low d_pulldown" "" \
        "* band_trim" \
        "atrim \[clk_d rst_d start_d fdiv_d $target_nodes\] \[band3 band2 band1 band0 done_d no_clock_d out_of_range_d\] trim" \
        [format ".model trim d_cosim simulation=\"ivlng\" sim_args=\[\"%s\"\] delay=%g" $image $bridge_delay] \
        "aout \[band3 band2 band1 band0 done_d no_clock_d out_of_range_d\] \[b3 b2 b1 b0 done no_clock out_of_range\] level" \
        [format ".model level dac_bridge out_low=0 out_high=%s out_undef=%g t_rise=%g t_fall=%g" \
            $supply $half $edge $edge] \
        "" \
        "* The run stops once done has held for the settling time." \
        [format "rsettle done done_late %g" [expr {$settle / 3e-12}]] \
        "csettle done_late 0 1p" \
        "" ".control" "set num_threads=1" "pre_osdi vco.osdi" \
        "save v(b3) v(b2) v(b1) v(b0) v(done) v(no_clock) v(out_of_range) v(freq) v(done_late)" \
        [format "stop when v(done_late) > %g" [expr {0.95 * $supply}]] \
        "* The transient starts from uic. From the model's operating point the" \
        "* phase integrators rang, and the run took many more points." \
        [format "tran %g %.6g 0 %g uic" $step $stop $step] \
        "let last = length(time) - 1" \
        "let stop_time = time\[last\]" "echo \"result stop_s \$&stop_time\"" \
        "let value = v(freq)\[last\]" "echo \"result freq_ghz \$&value\""]
    foreach name {b3 b2 b1 b0 done no_clock out_of_range} {
        lappend lines "let value = v($name)\[last\]" "echo \"result $name \$&value\"" \
            [format "meas tran reset_$name find v($name) at=%.6g" [expr {$start_time - $edge}]] \
            "echo \"result reset_$name \$&reset_$name\""
    }
    lappend lines ".endc" ".end"
    write_deck $path $lines
    return $stop
}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# trim_search::run FOLDER INCLUDE TARGET VTUNE SUPPLY TEMPERATURE ?options?
#   -enable high | low | {fall T}   EN of the model (default high)
#   -restart T                      a second start at T seconds
#   -name NAME                      deck name in FOLDER (default search)
#   -model FILE                     Verilog-A source (default model/vco.va)
# Returns a dict: code done no_clock out_of_range freq_ghz (the model's
# frequency in the deck once done has settled), freqs (the model at every
# code, GHz), bracket (the two codes about the target and their
# frequencies, or the one code at the end of the band), stop_s, cpu_s.
proc trim_search::run {folder include target vtune supply temperature args} {
    variable root
    set options [dict create -enable high -restart "" -name search -model [file join $root model vco.va]]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    if {![string is integer -strict $target] || $target < 0 || $target > 2047} {
        error "target $target is not an 11-bit quarter count"
    }
    set folder [file normalize $folder]
    file mkdir $folder
    set model [file normalize [dict get $options -model]]
    lassign [build $folder $model] osdi image
    set card [model_card [file normalize $include] $model]

    # every code, then the search
    lassign [sweep $folder $card $vtune $supply $temperature] freqs sweep_cpu
    set deck [file join $folder [dict get $options -name].cir]
    set stop [search_deck $deck $card $image $target $vtune $supply $temperature \
        [dict get $options -enable] [dict get $options -restart]]
    set results [simulate $folder $deck]
    set names {stop_s freq_ghz b3 b2 b1 b0 done no_clock out_of_range
               reset_b3 reset_b2 reset_b1 reset_b0 reset_done reset_no_clock reset_out_of_range}
    need $results $names $deck

    set half [expr {$supply / 2.0}]
    set levels {}
    foreach name $names {
        dict set levels $name [expr {[dict get $results $name] > $half}]
    }

    # The reset pattern (band 1000, flags low) shows the output order.
    set pattern [join [lmap name {reset_b3 reset_b2 reset_b1 reset_b0 reset_done reset_no_clock reset_out_of_range} {
        dict get $levels $name
    }] ""]
    if {$pattern ne "1000000"} {
        error "band_trim outputs read $pattern after reset, not 1000000: the d_cosim output order is wrong ($deck)"
    }

    set code [expr {8 * [dict get $levels b3] + 4 * [dict get $levels b2]
                    + 2 * [dict get $levels b1] + [dict get $levels b0]}]
    set target_ghz [expr {$target * 8.0 / 4.0 / 1000.0}]
    set bracket {}
    for {set upper 0} {$upper < 15} {incr upper} {
        if {[lindex $freqs $upper] > $target_ghz && [lindex $freqs $upper+1] <= $target_ghz} {
            set bracket [list $upper [lindex $freqs $upper] [expr {$upper + 1}] [lindex $freqs $upper+1]]
        }
    }
    if {$bracket eq ""} {
        set edge_code [expr {[lindex $freqs 0] <= $target_ghz ? 0 : 15}]
        set bracket [list $edge_code [lindex $freqs $edge_code]]
    }

    return [dict create \
        code         $code \
        done         [dict get $levels done] \
        no_clock     [dict get $levels no_clock] \
        out_of_range [dict get $levels out_of_range] \
        freq_ghz     [dict get $results freq_ghz] \
        freqs        $freqs \
        bracket      $bracket \
        stop_s       [dict get $results stop_s] \
        limit_s      $stop \
        cpu_s        [expr {[dict get $results cpu_s] + $sweep_cpu}]]
}
