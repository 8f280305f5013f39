set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set cases [file join $root tests cases]
set scratch [file join $root build tests flow]

set failed 0

proc check {name body} {
    global failed
    if {[catch {uplevel 1 $body} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        puts "pass $name"
    }
}

# a work folder laid out as the flow leaves it, from the named cases
proc work {name files} {
    global cases scratch
    set work [file join $scratch $name]
    file delete -force $work
    file mkdir $work
    foreach {case target} $files {
        set folder [file join $work [lindex $target 0] sky130hd conhat_seq base]
        file mkdir $folder
        file copy [file join $cases $case] [file join $folder [lindex $target 1]]
    }
    return $work
}

# flow/run.tcl on a work folder: {status stdout stderr}
proc read_reports {work} {
    global root env
    set env(FLOW_REPORTS) $work
    set status [catch {
        exec tclsh [file join $root flow run.tcl] > [file join $work stdout] 2> [file join $work stderr]
    }]
    unset env(FLOW_REPORTS)
    set result [list $status]
    foreach stream {stdout stderr} {
        set channel [open [file join $work $stream]]
        lappend result [string trim [read $channel]]
        close $channel
    }
    return $result
}

set complete {
    flow_6_report.json {logs 6_report.json}
    flow_5_2_route.json {logs 5_2_route.json}
    flow_5_route_drc.rpt {reports 5_route_drc.rpt}
}

check "complete reports give the three figures" {
    lassign [read_reports [work complete $complete]] status output errors
    set expected "setup_slack_ns = 8.1129\nhold_slack_ns = 0.1659\nviolations = 3"
    if {$status || $output ne $expected} {
        error "status $status, printed {$output}, $errors"
    }
}

check "an empty folder fails and prints no figure" {
    lassign [read_reports [work empty {}]] status output errors
    if {!$status || $output ne "" || ![string match "*no report*6_report.json*" $errors]} {
        error "status $status, printed {$output}, $errors"
    }
}

check "a missing hold slack fails" {
    set files [string map {flow_6_report.json flow_6_report_no_hold.json} $complete]
    lassign [read_reports [work no_hold $files]] status output errors
    if {!$status || ![string match "*no finish__timing__hold__ws*" $errors]} {
        error "status $status, $errors"
    }
}

exit [expr {$failed > 0}]
