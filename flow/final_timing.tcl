# ------------------------------------------------------------------------------
# final_timing.tcl   worst slack of the routed block at each corner
# ------------------------------------------------------------------------------
# openroad -exit -no_init -threads 1 flow/final_timing.tcl, with RESULTS_DIR,
# SLOW_LIB_FILES and FAST_LIB_FILES as the flow had them. The reports are
# written into the current folder.

set results $::env(RESULTS_DIR)

read_db $results/6_final.odb

define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}

read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

# ------------------------------------------------------------------------------
# Constraint coverage
# ------------------------------------------------------------------------------

puts "check_setup:"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
    -loops -generated_clocks
puts "end check_setup"

# ------------------------------------------------------------------------------
# Slack by corner
# ------------------------------------------------------------------------------

# report_checks prints one worst slack a path group (each clock, and the
# asynchronous group for recovery and removal) into a report that is read
# back here.
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set report final_${check}_$corner.rpt
        report_checks -scenes $corner -path_delay $delay -format slack_only \
            -digits 4 > $report
        set channel [open $report r]
        foreach line [split [read $channel] "\n"] {
            set line [string trim $line]
            if {$line eq "" || [regexp {^(Group\s+Slack|-+)$} $line]} {
                continue
            }
            if {[regexp {^(.*\S)\s+(-?[0-9.]+)$} $line -> group slack]} {
                puts "slack $corner $check [string map {" " _} $group] $slack"
            } else {
                puts "unparsed $corner $check: $line"
            }
        }
        close $channel
    }
}
