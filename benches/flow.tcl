#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# flow.tcl   band_trim through the stock OpenROAD flow
# ------------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "flow.tcl: $message"
    exit 1
}

if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
    fail "FLOW_HOME is not set"
}

# Two threads, because other benches run beside this one in CI.
set cores    2
set platform ihp-sg13g2
set design   band_trim
set config   [file join $root flow config.mk]
set work     [file join $root build flow]
set results  [file join $work results $platform $design base]
set reports  [file join $work reports $platform $design base]
set logs     [file join $work logs $platform $design base]

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "$path cannot be read ($channel)"
    }
    set text [read $channel]
    close $channel
    return $text
}

# CPU seconds of the children that this process has waited for, from
# /proc/self/stat (cutime and cstime, in clock ticks of 10 ms).
proc children_cpu_s {} {
    set stat [read_text /proc/self/stat]
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# ORFS rebuilds only what it thinks is stale, so every run starts from an
# empty work folder.
file delete -force $work
file mkdir $work

set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work \
    NUM_CORES=$cores finish]
set start_ms  [clock milliseconds]
set start_cpu [children_cpu_s]
set status [catch {exec {*}$make >& [file join $work flow.log]} message]
set wall_s [expr {([clock milliseconds] - $start_ms) / 1000.0}]
set cpu_s  [expr {[children_cpu_s] - $start_cpu}]
puts [format "note: flow wall %.0f s, CPU %.0f s on %d threads" $wall_s $cpu_s $cores]
if {$status} {
    fail "the flow failed ($message), see [file join $work flow.log]"
}

foreach name {6_final.odb 6_final.gds 6_final.sdc 6_final.spef} {
    if {![file isfile [file join $results $name]]} {
        fail "the flow wrote no $name"
    }
}

# ------------------------------------------------------------------------------
# Detailed-route violations
# ------------------------------------------------------------------------------

# The router's own count after its last iteration, checked against the
# markers in its report.
set metrics [read_text [file join $logs 5_2_route.json]]
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*([0-9]+)\s*[,\}]} $metrics -> violations]} {
    fail "5_2_route.json gives no detailedroute__route__drc_errors"
}
set markers [regexp -all -line {^\s*violation type:} \
    [read_text [file join $reports 5_route_drc.rpt]]]
if {$markers != $violations} {
    fail "the router counts $violations violations, its report lists $markers"
}

# ------------------------------------------------------------------------------
# Final timing
# ------------------------------------------------------------------------------

set libraries {}
foreach name {SLOW_LIB_FILES FAST_LIB_FILES} {
    if {[catch {exec make -s -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work \
            print-$name} printed]} {
        fail "ORFS did not print $name ($printed)"
    }
    if {![regexp -line "^$name: (.+)$" $printed -> files] || [llength $files] == 0} {
        fail "ORFS printed no $name"
    }
    dict set libraries $name [string trim $files]
}

cd $work
set env(RESULTS_DIR)    $results
set env(SLOW_LIB_FILES) [dict get $libraries SLOW_LIB_FILES]
set env(FAST_LIB_FILES) [dict get $libraries FAST_LIB_FILES]
if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow final_timing.tcl] \
        >& final_timing.log} message]} {
    fail "final timing failed ($message), see [file join $work final_timing.log]"
}
set log [read_text final_timing.log]
if {[regexp -line {^.*(ERROR|Error:).*$} $log line]} {
    fail "openroad reported: [string trim $line]"
}

# Constraint coverage as check_setup found it
if {![regexp {check_setup:\n(.*?)end check_setup} $log -> findings]} {
    fail "final_timing.log has no check_setup section"
}
if {[string trim $findings] ne ""} {
    puts stderr $findings
    fail "check_setup found unclocked or unconstrained logic"
}

if {[regexp -line {^unparsed .*$} $log line]} {
    fail "final_timing.tcl could not read a slack report: $line"
}

set worst [dict create setup {} hold {}]
foreach corner {slow fast} {
    foreach check {setup hold} {
        set found {}
        foreach {-> group slack} [regexp -all -inline -line \
                "^slack $corner $check (\\S+) (\\S+)$" $log] {
            if {![string is double -strict $slack]} {
                fail "unreadable $check slack '$slack' at $corner for $group"
            }
            lappend found $slack
            puts "note: $check slack $slack ns at $corner, $group"
        }
        if {[llength $found] == 0} {
            fail "no $check slack at the $corner corner"
        }
        dict lappend worst $check {*}$found
    }
}

puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}[dict get $worst setup]]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}[dict get $worst hold]]]
puts "route_violations = $violations"
