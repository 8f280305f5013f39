set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "no report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a metric of the flow's own JSON; a missing key or an unbounded slack fails
proc metric {path key} {
    set pattern "\"$key\"\\s*:\\s*(\[^,\}\\s\]+)"
    if {![regexp -- $pattern [read_text $path] -> value]} {
        fail "no $key in $path"
    }
    if {![string is double -strict $value] || abs($value) > 1e20} {
        fail "$key in $path is $value"
    }
    return $value
}

# FLOW_REPORTS names a finished work folder: its reports are read, and the
# flow is not run
if {[info exists env(FLOW_REPORTS)]} {
    set work [file normalize $env(FLOW_REPORTS)]
} else {
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    set start [clock seconds]
    set status [catch {
        exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$work >& [file join $work flow.log]
    }]
    puts stderr "flow: [expr {[clock seconds] - $start}] s, log in [file join $work flow.log]"
    if {$status} {
        set channel [open [file join $work flow.log]]
        puts stderr [join [lrange [split [read $channel] \n] end-20 end] \n]
        close $channel
        fail "the flow failed"
    }
}

set logs [file join $work logs sky130hd conhat_seq base]
set reports [file join $work reports sky130hd conhat_seq base]

# worst slack over both corners, after the final extraction
set setup [metric [file join $logs 6_report.json] finish__timing__setup__ws]
set hold [metric [file join $logs 6_report.json] finish__timing__hold__ws]

# detailed routing's last pass, then the antenna check after it
set markers [regexp -all -line {^\s*violation type:} [read_text [file join $reports 5_route_drc.rpt]]]
set drc [metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
if {$drc != $markers} {
    fail "5_route_drc.rpt lists $markers violations, the route metrics $drc"
}
set antenna [metric [file join $logs 5_2_route.json] detailedroute__antenna__violating__nets]

puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "violations = [expr {int($drc + $antenna)}]"
