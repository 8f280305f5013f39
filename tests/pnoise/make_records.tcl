# writes the synthetic injection records under tests/cases

set here [file dirname [file normalize [info script]]]
set cases [file normalize [file join $here .. cases]]
set pi [expr {acos(-1.0)}]

# known ISF: Gamma(phi) = 0.3 + cos(2 pi phi) + 0.2 sin(6 pi phi)
proc gamma {phi} {
    global pi
    return [expr {0.3 + cos(2.0 * $pi * $phi) + 0.2 * sin(6.0 * $pi * $phi)}]
}

# crossings of an oscillator whose period shortens by 6 fs a cycle, as the
# real one creeps while its bias settles, and whose phase jumps by
# Gamma(phi) * charge / qmax radians at each injection
proc base {m} {
    global wander pi
    return [expr {3e-9 + $m * 800e-12 - 3e-15 * $m * $m + $wander * sin(2.0 * $pi * $m / 95.0)}]
}

set wander 0.0

proc record {path phases order {charge 1e-15} {edge rising} {reference 0}} {
    global pi
    set qmax 1e-12
    set start 10
    set spacing 20
    set count [expr {$start + $spacing * [llength $phases] + 30}]
    set shift 0.0
    set injections {}
    set shifts {}
    set slot 0
    foreach j $order {
        set phi [lindex $phases $j]
        set index [expr {$start + $spacing * $slot}]
        set period [expr {[base [expr {$index + 1}]] - [base $index]}]
        lappend injections [format %.15e [expr {[base $index] + $phi * $period + $shift}]]
        set step [expr {[gamma $phi] * 1e-15 / $qmax}]
        set jump [expr {-$step * $period / (2.0 * $pi)}]
        set shift [expr {$shift + $jump}]
        lappend shifts $jump
        incr slot
    }
    set crossings {}
    for {set m 0} {$m < $count} {incr m} {
        set t [base $m]
        foreach t_injection $injections jump $shifts {
            if {$t_injection < $t} {
                set t [expr {$t + $jump}]
            }
        }
        lappend crossings [format %.15e $t]
    }
    set channel [open $path w]
    puts $channel "# synthetic record, Gamma(phi) = 0.3 + cos(2 pi phi) + 0.2 sin(6 pi phi), period creeping by -6 fs a cycle"
    puts $channel "edge $edge"
    puts $channel "charge $charge"
    puts $channel "qmax $qmax"
    puts $channel "injections [join $injections]"
    puts $channel "crossings [join $crossings]"
    if {$reference} {
        set plain {}
        for {set m 0} {$m < $count} {incr m} {
            lappend plain [format %.15e [base $m]]
        }
        puts $channel "reference [join $plain]"
    }
    close $channel
}

set spread {}
set forward {}
for {set j 0} {$j < 16} {incr j} {
    lappend spread [expr {($j + 0.37) / 16.0}]
    lappend forward $j
}
set reverse [lreverse $forward]
set same [lrepeat 16 0.3]

record [file join $cases pnoise_step.rec] $spread $forward
record [file join $cases pnoise_step_reversed.rec] $spread $reverse
record [file join $cases pnoise_one_phase.rec] $same $forward
record [file join $cases pnoise_sign_swapped.rec] $spread $forward -1e-15
record [file join $cases pnoise_edge_swapped.rec] $spread $forward 1e-15 falling

# a bias loop that rings, as the real one does, wanders by 9 fs over 95 cycles
set wander 9e-15
record [file join $cases pnoise_step_wander.rec] $spread $forward 1e-15 rising 1
