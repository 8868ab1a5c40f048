# ---------------------------------------------------------------------------
# corners.tcl   worst slack of each corner after the final report
# ---------------------------------------------------------------------------
# ORFS sources this as POST_FINAL_REPORT_TCL, with the routed design, the
# extracted parasitics and the SDC (derates included) loaded at every corner.
# report_worst_slack takes no corner in this OpenSTA, so the worst path of
# each scene stands in: setup (max) and hold (min), recovery and removal
# included, in ns.

set filename $::env(REPORTS_DIR)/6_corners.rpt
set out [open $filename w]
foreach corner $::env(CORNERS) {
    puts $out "Corner: $corner"
    foreach side {max min} {
        set ends [find_timing_paths -path_delay $side -scenes $corner -sort_by_slack]
        if {[llength $ends] == 0} {
            error "corners.tcl: no $side path at corner $corner"
        }
        set worst [lindex $ends 0]
        puts $out "worst slack $side [sta::format_time [$worst slack] 4]"
    }
}
close $out
