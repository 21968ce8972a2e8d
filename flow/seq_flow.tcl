# Run from the project's root: tclsh flow/seq_flow.tcl
set root [pwd]
source [file join $root flow flow_reports.tcl]

set work [file join $root build flow]
set variant ihp-sg13g2/sequencer/base
set results [file join $work results $variant]
set reports [file join $work reports $variant]
set logs [file join $work logs $variant]
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work

# STOCK FLOW
set make_log [file join $work flow.log]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
if {[catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work SEQUENCER_ROOT=$root PDK_ROOT=$pdk_root >$make_log 2>@1
} message]} {
    puts stderr "the flow failed, see $make_log: [lindex [split $message \n] end]"
    exit 1
}

# POWER AT 1 MHZ
set env(RESULTS_DIR) $results
set env(REPORTS_DIR) $reports
set env(TYP_LIB) [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set env(SDC_PATH) [file join $root flow sequencer.sdc]
set power_log [file join $work power.log]
if {[catch {
    exec openroad -no_init -no_splash -exit [file join $root flow power.tcl] >$power_log 2>@1
} message]} {
    puts stderr "the power run failed, see $power_log"
    exit 1
}

# FIGURES
if {[catch {
    set slack [::flow_reports::read_file [file join $reports 6_corner_slack.rpt]]
    set route [::flow_reports::read_file [file join $logs 5_2_route.json]]
    set power [::flow_reports::read_file [file join $reports 6_power_1mhz.rpt]]
    set final [::flow_reports::read_file [file join $logs 6_report.log]]
    set figures [list \
        setup_slack_ns [::flow_reports::section_slack $slack "setup, scene slow"] \
        hold_slack_ns [::flow_reports::section_slack $slack "hold, scene fast"] \
        route_violations [::flow_reports::route_violations $route] \
        sequencer_power_uw [::flow_reports::total_power_uw $power] \
        design_area_um2 [::flow_reports::design_area_um2 $final] \
        cell_count [::flow_reports::cell_count $final]]
} message]} {
    puts stderr "seq_flow: $message"
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
