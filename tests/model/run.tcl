# tests of bench model's arithmetic, the model's network and phase walk,
# and the noise table

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source measure/model_math.tcl

set passed 0
set failed 0

proc check {name condition} {
    if {$condition} {
        puts "pass $name"
        incr ::passed
    } else {
        puts "FAIL $name"
        incr ::failed
    }
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set work [file join $root build tests model]
file delete -force $work
file mkdir $work

# element admittances from known port currents
# Unequal elements, so a swapped sign or port or a factor of 2 shows.
set freq 1.27e9
set w [expr {2.0 * $pi * $freq}]
set y_pn [list -3.1e-3 [expr {$w * 1.52e-12}]]
set y_half [list 2.9e-5 [expr {$w * 0.93e-12}]]
set y_ab [list 4.7e-4 [expr {$w * 1.44e-12}]]
set apn 1.03
set aab 0.86
set d [expr {($apn - $aab) / 2.0}]
set ip [cadd [cscale $y_pn $apn] [cscale $y_half $d]]
set ia [cadd [cscale $y_ab $aab] [cscale $y_half [expr {-$d}]]]
set half_run [dict create apn $apn aab 0.0 freq $freq ia [cscale $y_half [expr {-$apn / 2.0}]]]
set half [half_admittance $half_run]
check "half admittance from the a-b current" \
    [expr {[near [lindex $half 0] 2.9e-5 1e-9] && [near [lindex $half 1] [lindex $y_half 1] 1e-9]}]
lassign [element_admittances [dict create apn $apn aab $aab freq $freq ip $ip ia $ia] $half] g c ga ca
check "pair conductance and capacitance" [expr {[near $g -3.1e-3 1e-9] && [near $c 1.52e-12 1e-9]}]
check "tank conductance and capacitance" [expr {[near $ga 4.7e-4 1e-9] && [near $ca 1.44e-12 1e-9]}]

# phasors from the integrals that the deck prints
# Over ten periods, the integral of (Is sin + Ic cos) sin is Is T_w / 2.
set window [expr {10.0 / $freq}]
set values {}
foreach amplitude {3.0e-3 -1.4e-2 2.0e-4 9.0e-3 -5.0e-4 1.0e-4 7.0e-5 -2.0e-5} {
    lappend values [expr {$amplitude * $window / 2.0}]
}
set text "noise line\ncase level_0 [join $values " "] 0.00207\n"
set cases [dict create level_0 [dict create freq $freq]]
set runs [case_results $text $cases 10]
lassign [dict get $runs level_0 ip] real imag
lassign [dict get $runs level_0 ia3] real3 imag3
check "phasor scale from the integrals" \
    [expr {[near $real 3.0e-3 1e-9] && [near $imag -1.4e-2 1e-9] && [near $real3 7.0e-5 1e-9] && [near $imag3 -2.0e-5 1e-9]}]
check "missing case fails" [catch {case_results $text [dict create level_1 [dict create freq $freq]] 10}]
check "garbled case line fails" \
    [catch {case_results [read_text tests/cases/model_garbled.log] $cases 10}]

# linear solve that needs a row swap
set matrix {{0 2 0 1} {1 0 0 0} {0 0 3 0} {0 1 0 4}}
set x [solve_linear $matrix {4 1 6 9}]
check "linear solve with pivoting" [expr {[near [lindex $x 0] 1 1e-12] && [near [lindex $x 1] 1 1e-12] \
    && [near [lindex $x 2] 2 1e-12] && [near [lindex $x 3] 2 1e-12]}]
check "singular matrix fails" [catch {solve_linear {{1 2} {2 4}} {1 1}}]

# the model on a known three-element network
# C1 across p-n, lossless 3f0 coils, L1 with C2 across a-b: Im(Y) = 0 where
# w^2 C1 (2 L3 + L1 / (1 - w^2 L1 C2)) = 1, and the amplitude is 1 V exactly.
proc compile_model {dir params} {
    file mkdir $dir
    file copy -force $params [file join $dir conhat_vco_params.svh]
    exec iverilog -g2012 -I $dir -s conhat_vco_run -o [file join $dir model.vvp] \
        rtl/conhat_seq.sv model/conhat_vco.sv model/conhat_vco_run.sv 2>@1
    return [file join $dir model.vvp]
}

proc printed {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
        return ""
    }
    return $value
}

set image [compile_model [file join $work network] tests/cases/model_network_params.svh]
set text [exec vvp -n $image +solve]
set c1 1.5e-12
set c2 2.2e-12
set l1 4.6e-9
set l3 0.74e-9
set low 1e8
set high 2e10
for {set i 0} {$i < 200} {incr i} {
    set x [expr {0.5 * ($low + $high)}]
    set value [expr {$x * $x * $c1 * (2.0 * $l3 + $l1 / (1.0 - $x * $x * $l1 * $c2)) - 1.0}]
    if {$value < 0.0 && $x * $x * $l1 * $c2 < 1.0} {
        set low $x
    } else {
        set high $x
    }
}
set f_exact [expr {$x / (2.0 * $pi)}]
set shunt [expr {$l1 / (1.0 - $x * $x * $l1 * $c2)}]
set ratio_exact [expr {$shunt / (2.0 * $l3 + $shunt)}]
check "network resonance against the exact root ([printed $text f_hz] against [format %.6e $f_exact] Hz)" \
    [near [printed $text f_hz] $f_exact 1e-5]
check "amplitude where the conductance crosses zero" [near [printed $text amp_v] 1.0 1e-3]
check "a-b share of the p-n voltage" [near [printed $text ratio] $ratio_exact 1e-4]

# phase walk with white FM alone, read back from the output clock's edges
set params [string map {"pn_flicker_dbc = -130.0" "pn_flicker_dbc = -200.0"} \
    [read_text tests/cases/model_network_params.svh]]
set path [file join $work white_params.svh]
set channel [open $path w]
puts -nonewline $channel $params
close $channel
set image [compile_model [file join $work white] $path]
set text [exec vvp -n $image +wake]
set walk [printed $text walk_pn_1mhz_dbc]
check "white phase walk reads back its density ($walk against -120 dBc/Hz)" \
    [expr {$walk ne "" && abs($walk + 120.0) < 1.0}]

# noise table from pnoise reports
set text [exec tclsh model/noise_table.tcl tests/cases/model_noise test]
check "noise table splits white and flicker" [string match "*\ntt,-120.000,-126.000,-119.027*" $text]
file mkdir [file join $work noise]
file copy -force tests/cases/model_noise/pnoise [file join $work noise]
set report [file join $work noise pnoise tt pnoise.txt]
set lines [split [read_text $report] \n]
set channel [open $report w]
puts -nonewline $channel [join [lreplace $lines 7 7 "[lindex $lines 7] extra"] \n]
close $channel
check "noise table fails on a garbled source row" \
    [catch {exec tclsh model/noise_table.tcl [file join $work noise] test 2>@1}]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
