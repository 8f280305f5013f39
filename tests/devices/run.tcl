# Cases for measure/pair_devices.tcl, the pair-device check
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set cases [file join $root tests cases]
set script [file join $root measure pair_devices.tcl]

set failed 0
set missed {}

# runs the check on one netlist and subcircuit: {status output}
proc run_check {netlist subckt} {
    global script
    set status [catch {exec tclsh $script $netlist $subckt} output]
    # exec appends its own line when the check exits non-zero
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc expect {name netlist subckt status pattern} {
    global failed cases
    lassign [run_check [file join $cases $netlist] $subckt] got output
    if {$got != $status || ![string match $pattern $output]} {
        incr failed
        lappend missed $name
        puts "FAIL $name: status $got, printed {$output}"
    } else {
        puts "pass $name"
    }
}

expect "extraction-style lines with a swapped finger and a continuation pass" \
    pair_extracted.spice conhat_core 0 \
    "*ok, 2 sky130_fd_pr__nfet_01v8, 2 sky130_fd_pr__pfet_01v8"
expect "a low-threshold nfet half fails" \
    pair_lvt.spice conhat_pair 1 "*FAIL*xmn1 is sky130_fd_pr__nfet_01v8_lvt*"
expect "an nfet half alone fails" \
    pair_nfet_only.spice conhat_pair 1 "*FAIL*not complementary"
expect "no cross-coupled device fails" \
    pair_none.spice conhat_pair 1 "*FAIL, no cross-coupled device"
expect "a subcircuit that is not there fails" \
    pair_lvt.spice conhat_core 1 "*FAIL*no subcircuit conhat_core"
expect "a missing netlist fails" \
    no_such_netlist.spice conhat_pair 1 "*FAIL*"

# A case that fails is listed as a miss and does not fail the target; a
# check that passes none of them could not run, and fails it.
if {[llength $missed]} {
    puts "missed: [join $missed {; }]"
}
set passed [expr {6 - $failed}]
puts "$passed passed, $failed failed"
exit [expr {$passed == 0}]
