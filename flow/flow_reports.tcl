namespace eval ::flow_reports {}

proc ::flow_reports::read_file {path} {
    if {![file readable $path]} {
        error "report $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "report $path is empty"
    }
    return $text
}

proc ::flow_reports::number {value what} {
    if {![string is double -strict $value]} {
        error "$what reads '$value', which is no number"
    }
    return $value
}

# SLACK
# The worst of every path group's slack under a section header of 6_corner_slack.rpt.
proc ::flow_reports::section_slack {text header} {
    set inside 0
    set worst ""
    foreach line [split $text \n] {
        if {[regexp {^(setup|hold), scene \S+$} $line]} {
            set inside [expr {$line eq $header}]
            continue
        }
        if {!$inside || ![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value]} {
            continue
        }
        number $value "the slack under '$header'"
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "no slack under '$header'"
    }
    return $worst
}

# ROUTING
# Violations left by the detailed router, from its metrics file.
proc ::flow_reports::route_violations {text} {
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)} $text -> value]} {
        error "the router's metrics hold no count of violations"
    }
    if {![string is integer -strict $value] || $value < 0} {
        error "the router's count of violations reads '$value'"
    }
    return $value
}

# POWER
# The Total row of report_power gives internal, switching, leakage and total power in W.
proc ::flow_reports::total_power_uw {text} {
    foreach line [split $text \n] {
        set row {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$}
        if {[regexp $row $line -> internal switching leakage total]} {
            foreach value [list $internal $switching $leakage $total] {
                number $value "the power report's Total row"
            }
            return [expr {$total * 1e6}]
        }
    }
    error "the power report has no Total row"
}

# AREA AND CELLS
proc ::flow_reports::design_area_um2 {text} {
    if {![regexp {Design area (\S+) um\^2} $text -> value]} {
        error "the final report gives no design area"
    }
    return [number $value "the design area"]
}

# Placed cells other than fill, from the final report's cell type table.
proc ::flow_reports::cell_count {text} {
    if {![regexp {\n\s*Total\s+(\d+)\s+\S+\s*\n} $text -> total]} {
        error "the final report has no cell type table"
    }
    set fill 0
    regexp {\n\s*Fill cell\s+(\d+)\s} $text -> fill
    return [expr {$total - $fill}]
}
