package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow_reports.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    ::flow_reports::read_file [file join $::cases $name]
}

# KNOWN ANSWERS
# The case reports come from one run of flow/seq_flow.tcl. Each section holds two path
# groups, and the worse one comes first under setup and second under hold.
test setup_slack_worst_first {the worse setup group, listed first, is taken} -body {
    ::flow_reports::section_slack [case_text seq_corner_slack.rpt] "setup, scene slow"
} -result 318.4564

test hold_slack_worst_second {the worse hold group, listed second, is taken} -body {
    ::flow_reports::section_slack [case_text seq_corner_slack.rpt] "hold, scene fast"
} -result 0.1245

test slack_sections_apart {the hold section's slack never leaks into the setup figure} -body {
    set text "setup, scene slow\n  5.0000   slack (MET)\nhold, scene fast\n  -0.0300   slack (VIOLATED)\n"
    list [::flow_reports::section_slack $text "setup, scene slow"] \
        [::flow_reports::section_slack $text "hold, scene fast"]
} -result {5.0000 -0.0300}

test slack_violated_keeps_sign {a violated path reads negative and is the worst} -body {
    set text "setup, scene slow\n  2.5000   slack (MET)\n  -1.2500   slack (VIOLATED)\n"
    ::flow_reports::section_slack $text "setup, scene slow"
} -result -1.2500

test power_in_microwatts {the Total row's last power, 2.570239e-06 W, reads 2.570239 uW} -body {
    format %.6f [::flow_reports::total_power_uw [case_text seq_power_1mhz.rpt]]
} -result 2.570239

test route_violations_read {the router's final count is read, not an iteration's} -body {
    list [::flow_reports::route_violations [case_text seq_route.json]] \
        [::flow_reports::route_violations \
            "{\"detailedroute__route__drc_errors__iter:0\": 41,\n \"detailedroute__route__drc_errors\": 3}"]
} -result {0 3}

test area_and_cells {the design area and the cells other than fill} -body {
    set text [case_text seq_final_report.log]
    list [::flow_reports::design_area_um2 $text] [::flow_reports::cell_count $text]
} -result {1849 107}

# MISSING AND GARBLED REPORTS
test report_missing {a report that the flow did not write fails} -body {
    ::flow_reports::read_file [file join $cases seq_no_such_report.rpt]
} -returnCodes error -match glob -result {*missing*}

test slack_garbled {a slack that is no number fails} -body {
    ::flow_reports::section_slack [case_text seq_garbled_slack.rpt] "setup, scene slow"
} -returnCodes error -match glob -result {*no number*}

test slack_section_missing {a report without the hold section fails} -body {
    ::flow_reports::section_slack "setup, scene slow\n  5.0   slack (MET)\n" "hold, scene fast"
} -returnCodes error -match glob -result {*no slack*}

test power_total_missing {a power report without its Total row fails} -body {
    ::flow_reports::total_power_uw [string map {Total Sum} [case_text seq_power_1mhz.rpt]]
} -returnCodes error -match glob -result {*no Total row*}

test power_total_garbled {a Total row with a garbled figure fails} -body {
    ::flow_reports::total_power_uw [string map {2.570239e-06 2.57O239e-06} [case_text seq_power_1mhz.rpt]]
} -returnCodes error -match glob -result {*no number*}

test route_count_garbled {a count of violations that is no integer fails} -body {
    ::flow_reports::route_violations "{\"detailedroute__route__drc_errors\": null}"
} -returnCodes error -match glob -result {*reads 'null'*}

test route_count_missing {metrics without the router's count fail} -body {
    ::flow_reports::route_violations "{\"detailedroute__route__wirelength\": 2066}"
} -returnCodes error -match glob -result {*no count*}

test area_missing {a final report without the design area fails} -body {
    ::flow_reports::design_area_um2 [string map {"Design area" "Area"} [case_text seq_final_report.log]]
} -returnCodes error -match glob -result {*no design area*}

cleanupTests
