# ============================================================================
# corner_report.tcl          Worst slack and power at each flow corner
# ============================================================================
# Sourced by the stock flow after its final report, on the routed and
# extracted design. Writes one line a figure, in ns and W.

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

foreach corner $::env(CORNERS) {

    # slack
    foreach {check side} {setup max hold min} {
        set worst [lindex [find_timing_paths -path_delay $side -corner $corner -sort_by_slack] 0]
        if {$worst eq ""} {
            error "no constrained $check path at corner $corner"
        }
        puts $report "$check $corner [sta::format_time [$worst slack] 4]"
    }

    # power
    set power [sta::design_power [sta::find_scene $corner]]
    puts $report "power $corner [format %.6e [lindex $power 3]]"
}

close $report
