# ------------------------------------------------------------------
# report.tcl  slack and routing figures of the finished sequencer
# ------------------------------------------------------------------

set results $::env(FLOW_RESULTS)
set logs    $::env(FLOW_LOGS)
set corner  $::env(FLOW_CORNER)

read_liberty $::env(FLOW_LIB)
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

# slack at this corner
# Every value printed under worst_slack_ns is judged, so setup and hold
# are both printed under it.
set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
puts [format "%s_setup_slack_ns = %.4f" $corner $setup]
puts [format "%s_hold_slack_ns = %.4f" $corner $hold]
puts [format "worst_slack_ns = %.4f" $setup]
puts [format "worst_slack_ns = %.4f" $hold]

# routing violations, once
# The detailed router logs its count after every pass; the last one is
# what the layout holds. Antenna faults are added.
if {$corner eq "slow"} {
    set handle [open $logs/5_2_route.log]
    set text [read $handle]
    close $handle
    set drc [regexp -all -inline {Number of violations = (\d+)\.} $text]
    if {[llength $drc] == 0} {
        error "no violation count in $logs/5_2_route.log"
    }
    set antenna [regexp -all -inline {Found (\d+) net violations\.} $text]
    if {[llength $antenna] == 0} {
        error "no antenna count in $logs/5_2_route.log"
    }
    puts [format "violations = %d" [expr {[lindex $drc end] + [lindex $antenna end]}]]
}
