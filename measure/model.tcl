# real-number model against the transistors for bench model
#
# Block runs drive the core (with the buffer on p-n) at its p-n and a-b
# ports with the running waveform, read the fundamental current at each port
# and give the model the admittance of each part of the network. The model solves the
# network with the coils, and its frequency at mid-tune is compared with the
# whole VCO on transistors, which the model never sees.

set root [pwd]
set bench model
source [file join $root measure bench.tcl]
source [file join $root measure model_math.tcl]

set pi 3.14159265358979
set dir [setting SIGNOFF_DIR]
set corner [setting SIGNOFF_CORNER]
set supply [setting SIGNOFF_VDD]
set temp [setting SIGNOFF_TEMP]
file mkdir $dir

# drive window: settle, then ten periods read
set settle_time 16e-9
set periods 10

# coils, from the netlist that every bench simulates
proc coil {text instance} {
    set pattern "^$instance\\s+\\S+\\s+\\S+\\s+conhat_coil\\s+l=(\\S+)\\s+q=(\\S+)\\s*$"
    if {![regexp -line -nocase $pattern $text -> inductance quality]} {
        fail "no coil $instance in circuits/conhat_vco.spice"
    }
    if {[catch {list [spice_number $inductance] [spice_number $quality]} values]} {
        fail $values
    }
    lassign $values inductance quality
    return [list $inductance [expr {2.0 * $::pi * 1.25e9 * $inductance / $quality}]]
}

set vco [read_text [file join $root circuits conhat_vco.spice]]
lassign [coil $vco xl1] l1 r1
lassign [coil $vco xl3p] l3 r3
lassign [coil $vco xl3n] l3n r3n
if {$l3n != $l3 || $r3n != $r3} {
    fail "the 3f0 coils differ, which the model's symmetric network cannot hold"
}

# supply step toward mid-range, as bench push takes it
set supply_step [expr {$supply > 1.85 ? -0.05 : 0.05}]

# drive cases
# A case is a dict of: apn aab freq supply vtune code tail_step vvar_step
# buffer h3pn h3ab (the last two as phasors of the 3f0 drive).
proc case {apn aab freq args} {
    set defaults [dict create supply $::supply vtune 0.8 code 3 tail_step 0 vvar_step 0 \
        buffer 1 h3pn {0 0} h3ab {0 0}]
    return [dict merge $defaults [dict create apn $apn aab $aab freq $freq] [dict create {*}$args]]
}

# sine source arguments for a phasor on the sine
proc sine {phasor freq} {
    lassign $phasor real imag
    set amplitude [expr {hypot($real, $imag)}]
    set phase [expr {atan2($imag, $real) * 180.0 / $::pi}]
    return "\[ 0 $amplitude $freq 0 0 $phase \]"
}

proc control_lines {name case} {
    set lines {}
    set s [dict get $case supply]
    set code [dict get $case code]
    set f [dict get $case freq]
    set apn [dict get $case apn]
    set half [expr {([dict get $case aab] - $apn) / 2.0}]
    set stop [expr {$::settle_time + $::periods / $f}]
    lappend lines "alter vdd dc = $s" "alter vref dc = $s"
    lappend lines "alter vbuf dc = [expr {[dict get $case buffer] * $s}]"
    foreach bit {2 1 0} {
        lappend lines "alter vcode$bit dc = [expr {(($code >> $bit) & 1) * $s}]"
    }
    lappend lines "alter vtune_source dc = [dict get $case vtune]"
    lappend lines "alter vstep_tail dc = [dict get $case tail_step]"
    lappend lines "alter vstep_vvar dc = [dict get $case vvar_step]"
    lappend lines "alter @vpn\[sin\] = \[ 0 $apn $f \]"
    lappend lines "alter @vap\[sin\] = \[ 0 $half $f \]"
    lappend lines "alter @vbn\[sin\] = \[ 0 $half $f \]"
    set pn3 [dict get $case h3pn]
    set half3 [cscale [csub [dict get $case h3ab] $pn3] 0.5]
    lappend lines "alter @vpn3\[sin\] = [sine $pn3 [expr {3.0 * $f}]]"
    lappend lines "alter @vap3\[sin\] = [sine $half3 [expr {3.0 * $f}]]"
    lappend lines "alter @vbn3\[sin\] = [sine $half3 [expr {3.0 * $f}]]"
    lappend lines "tran 2p $stop 0 2p"
    foreach harmonic {1 3} {
        lappend lines "let s = sin([expr {2.0 * $::pi * $harmonic * $f}] * time)"
        lappend lines "let c = cos([expr {2.0 * $::pi * $harmonic * $f}] * time)"
        lappend lines "let ps = i(vmeter_p) * s" "let pc = i(vmeter_p) * c"
        lappend lines "let as = i(vmeter_a) * s" "let ac = i(vmeter_a) * c"
        foreach vector {ps pc as ac} {
            lappend lines "meas tran m$vector$harmonic integ $vector from=$::settle_time to=$stop"
        }
    }
    lappend lines "meas tran mtail avg i(vmeter_vdd) from=$::settle_time to=$stop"
    lappend lines "echo \"case $name \$&mps1 \$&mpc1 \$&mas1 \$&mac1 \$&mps3 \$&mpc3 \$&mas3 \$&mac3 \$&mtail\""
    lappend lines "destroy all"
    return $lines
}

# one ngspice run for a list of cases; phasors on the sine of each drive
proc drive {label cases} {
    set deck [file join $::dir $label.sp]
    write_deck $deck "conhat model port drive, $label" [file join $::root benches model_port.sp]
    set lines [list .control "set num_threads=1"]
    dict for {name case} $cases {
        lappend lines {*}[control_lines $name $case]
    }
    lappend lines .endc .end
    set channel [open $deck a]
    puts $channel [join $lines \n]
    close $channel
    set text [run_deck $deck [file join $::dir $label.log]]

    if {[catch {case_results $text $cases $::periods} result]} {
        fail "$result in $label.log"
    }
    return $result
}

# parameters for the model, as an include file of assignments
set curves {pn_amp pn_g pn_c pn_alt_g pn_alt_c pn_step_g pn_step_c ab_amp ab_g ab_c ab_alt_g ab_alt_c}

proc write_params {path params} {
    set lines [list "// written by measure/model.tcl, corner $::corner" "task automatic load_params;"]
    dict for {name value} $params {
        set target ${name}
        if {$name in $::curves} {
            set target "curve\[[string toupper $name]\]"
        }
        if {[llength $value] > 1} {
            set index 0
            foreach item $value {
                lappend lines "    ${target}\[$index\] = $item;"
                incr index
            }
        } else {
            lappend lines "    $name = $value;"
        }
    }
    lappend lines "endtask"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc amplitude_tables {runs names half} {
    set pn_amp {}
    set ab_amp {}
    set pn_g {}
    set pn_c {}
    set ab_g {}
    set ab_c {}
    foreach name $names {
        set run [dict get $runs $name]
        lassign [element_admittances $run $half] g c ga ca
        lappend pn_amp [dict get $run apn]
        lappend ab_amp [dict get $run aab]
        lappend pn_g $g
        lappend pn_c $c
        lappend ab_g $ga
        lappend ab_c $ca
    }
    return [dict create pn_amp $pn_amp ab_amp $ab_amp pn_g $pn_g pn_c $pn_c ab_g $ab_g ab_c $ab_c]
}

# noise parameters of this corner
proc noise_params {} {
    set path [file join $::root model conhat_vco_noise.csv]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        lassign [split $line ,] name white flicker
        if {$name eq $::corner} {
            if {![string is double -strict $white] || ![string is double -strict $flicker]} {
                fail "unreadable noise row for $::corner in $path"
            }
            return [list $white $flicker]
        }
    }
    fail "no noise row for corner $::corner in $path"
}

proc run_model {label params mode} {
    set include [file join $::dir $label]
    file mkdir $include
    write_params [file join $include conhat_vco_params.svh] $params
    set image [file join $include model.vvp]
    if {[catch {exec iverilog -g2012 -I $include -s conhat_vco_run -o $image \
            [file join $::root rtl conhat_seq.sv] \
            [file join $::root model conhat_vco.sv] \
            [file join $::root model conhat_vco_run.sv] 2>@1} message]} {
        fail "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image $mode > [file join $include model.log] 2>@1} message]} {
        fail "the model failed in $label: $message"
    }
    set text [read_text [file join $include model.log]]
    if {[string match "*error*" [string tolower $text]]} {
        fail "the model reported an error in $label"
    }
    return $text
}

# pass 1: coarse amplitude levels at 1.25 GHz
set coarse [dict create]
set levels {0.45 0.7 0.95 1.2}
set index 0
foreach level $levels {
    dict set coarse level_$index [case $level [expr {0.8 * $level}] 1.25e9]
    incr index
}
dict set coarse half [case 0.9 0 1.25e9]
set runs [drive coarse $coarse]
set half [half_admittance [dict get $runs half]]
set tables [amplitude_tables $runs {level_0 level_1 level_2 level_3} $half]
lassign [noise_params] pn_white pn_flicker

proc base_params {freq half tables tail} {
    lassign $half hr hi
    set w [expr {2.0 * $::pi * $freq}]
    set params [dict create \
        f_ref $freq l1 $::l1 r1 $::r1 l3 $::l3 r3 $::r3 \
        vdd_nom $::supply vdd_alt [expr {$::supply + $::supply_step}] \
        tail_nom $tail tail_step [expr {$tail * 1.01}] tail_alt $tail \
        vvar_step 0.01 temp_k [expr {$::temp + 273.15}] \
        half_g $hr half_c [expr {$hi / $w}] \
        pn_white_dbc $::pn_white pn_flicker_dbc $::pn_flicker]
    foreach key {pn_amp ab_amp pn_g pn_c ab_g ab_c} {
        dict set params $key [dict get $tables $key]
    }
    foreach key {g c} {
        dict set params pn_alt_$key [dict get $tables pn_$key]
        dict set params pn_step_$key [dict get $tables pn_$key]
        dict set params ab_alt_$key [dict get $tables ab_$key]
    }
    dict set params pn_off_g [lindex [dict get $tables pn_g] 2]
    dict set params pn_off_c [lindex [dict get $tables pn_c] 2]
    dict set params ab_vvar_g [lindex [dict get $tables ab_g] 2]
    dict set params ab_vvar_c [lindex [dict get $tables ab_c] 2]
    dict set params tune_vtune {0.2 0.8 1.4}
    dict set params tune_g [lrepeat 24 0.0]
    dict set params tune_c [lrepeat 24 0.0]
    dict set params settle_count 2
    dict set params settle_t {0.0 1.0}
    dict set params settle_tail {1.0 1.0}
    dict set params settle_vvar {0.0 0.0}
    return $params
}

proc solution {text} {
    foreach name {f_hz amp_v ratio} {
        set value [figure $text $name]
        if {$value <= 0} {
            fail "the model found no oscillation ($name = $value)"
        }
        lappend result $value
    }
    return $result
}

set params [base_params 1.25e9 $half $tables [dict get $runs level_2 tail]]
lassign [solution [run_model coarse_model $params +solve]] freq amplitude ratio

# third harmonic of the running waveform
# The drive's 3f0 voltages at p-n and a-b are brought to what the coils
# return for the core's own 3f0 currents: the balance at p and a,
# I_p3 + (v_pn3 - v_ab3) / 2 Z3 = 0 and I_a3 - (v_pn3 - v_ab3) / 2 Z3 + v_ab3 / Z1 = 0,
# is solved by Newton steps. The core mixes a 3f0 voltage with its own
# switching, so its 3f0 current is not a complex-linear function of the
# voltage; the Jacobian is taken as a real 4 x 4 matrix from four runs with
# each part of the two voltages moved by 20 mV, and updated after each step.
proc balance {run pn3 ab3} {
    set coil3 [cinv [list [expr {2.0 * $::r3}] [expr {2.0 * 6.0 * $::pi * [dict get $run freq] * $::l3}]]]
    set coil1 [cinv [list $::r1 [expr {6.0 * $::pi * [dict get $run freq] * $::l1}]]]
    set across [cmul $coil3 [csub $pn3 $ab3]]
    set f1 [cadd [dict get $run ip3] $across]
    set f2 [cadd [csub [dict get $run ia3] $across] [cmul $coil1 $ab3]]
    return [concat $f1 $f2]
}

proc harmonic_case {amplitude ratio freq x} {
    return [case $amplitude [expr {$amplitude * $ratio}] $freq \
        h3pn [lrange $x 0 1] h3ab [lrange $x 2 3]]
}

proc third_harmonic {label amplitude ratio freq} {
    set delta 0.02
    set x {0.0 0.0 0.0 0.0}
    set cases [dict create base [harmonic_case $amplitude $ratio $freq $x]]
    foreach k {0 1 2 3} {
        dict set cases move_$k [harmonic_case $amplitude $ratio $freq [lreplace $x $k $k $delta]]
    }
    set runs [drive ${label}_jacobian $cases]
    set f0 [balance [dict get $runs base] {0 0} {0 0}]
    set jacobian [lrepeat 4 [lrepeat 4 0.0]]
    foreach k {0 1 2 3} {
        set moved [lreplace $x $k $k $delta]
        set fk [balance [dict get $runs move_$k] [lrange $moved 0 1] [lrange $moved 2 3]]
        foreach i {0 1 2 3} {
            lset jacobian $i $k [expr {([lindex $fk $i] - [lindex $f0 $i]) / $delta}]
        }
    }

    # Newton steps, with a Broyden update of the Jacobian after each
    set f $f0
    foreach iteration {1 2 3 4 5 6} {
        if {[catch {solve_linear $jacobian $f} step]} {
            fail $step
        }
        set size 0.0
        foreach i {0 1 2 3} {
            lset x $i [expr {[lindex $x $i] - [lindex $step $i]}]
            set size [expr {max($size, abs([lindex $step $i]))}]
        }
        set run [dict get [drive ${label}_$iteration [dict create h3 [harmonic_case $amplitude $ratio $freq $x]]] h3]
        set previous $f
        set f [balance $run [lrange $x 0 1] [lrange $x 2 3]]
        if {$size < 1e-3 * $amplitude} {
            return [list [lrange $x 0 1] [lrange $x 2 3]]
        }
        set norm 0.0
        foreach i {0 1 2 3} {
            set norm [expr {$norm + [lindex $step $i] ** 2}]
        }
        foreach i {0 1 2 3} {
            # dx = -step; (dF - J dx) dx^T / (dx^T dx)
            set predicted 0.0
            foreach k {0 1 2 3} {
                set predicted [expr {$predicted - [lindex $jacobian $i $k] * [lindex $step $k]}]
            }
            set miss [expr {[lindex $f $i] - [lindex $previous $i] - $predicted}]
            foreach k {0 1 2 3} {
                lset jacobian $i $k [expr {[lindex $jacobian $i $k] - $miss * [lindex $step $k] / $norm}]
            }
        }
    }
    fail "the third harmonic did not settle in six Newton steps (last step $size V)"
}

# pass 2: the running amplitude and 10% either side, at the model's frequency
# It repeats once if the amplitude leaves the span that was driven.
set scales {0.1 0.9 1.0 1.1}
set tail_voltage 0.002
# vstep_vvar lowers the core's vvar by its value
set vvar_voltage 0.01
foreach pass {1 2} {
    lassign [third_harmonic harmonic_$pass $amplitude $ratio $freq] pn3 ab3
    set cases [dict create]
    set index 0
    foreach scale $scales {
        set apn [expr {$scale * $amplitude}]
        set aab [expr {$apn * $ratio}]
        set harmonics [list h3pn [cscale $pn3 $scale] h3ab [cscale $ab3 $scale]]
        dict set cases level_$index [case $apn $aab $freq {*}$harmonics]
        dict set cases supply_$index [case $apn $aab $freq supply [expr {$supply + $supply_step}] {*}$harmonics]
        dict set cases tail_$index [case $apn $aab $freq tail_step $tail_voltage {*}$harmonics]
        incr index
    }
    dict set cases half [case $amplitude 0 $freq]
    dict set cases vvar [case $amplitude [expr {$amplitude * $ratio}] $freq vvar_step $vvar_voltage \
        h3pn $pn3 h3ab $ab3]
    dict set cases buffer_off [case $amplitude [expr {$amplitude * $ratio}] $freq buffer 0 \
        h3pn $pn3 h3ab $ab3]
    set runs [drive fine_$pass $cases]
    set half [half_admittance [dict get $runs half]]
    set tables [amplitude_tables $runs {level_0 level_1 level_2 level_3} $half]
    set supply_tables [amplitude_tables $runs {supply_0 supply_1 supply_2 supply_3} $half]
    set tail_tables [amplitude_tables $runs {tail_0 tail_1 tail_2 tail_3} $half]
    set params [base_params $freq $half $tables [dict get $runs level_2 tail]]
    foreach key {g c} {
        dict set params pn_alt_$key [dict get $supply_tables pn_$key]
        dict set params ab_alt_$key [dict get $supply_tables ab_$key]
        dict set params pn_step_$key [dict get $tail_tables pn_$key]
    }
    dict set params tail_alt [dict get $runs supply_2 tail]
    dict set params tail_step [dict get $runs tail_2 tail]
    lassign [element_admittances [dict get $runs vvar] $half] - - vvar_g vvar_c
    dict set params ab_vvar_g $vvar_g
    dict set params ab_vvar_c $vvar_c
    dict set params vvar_step [expr {-$vvar_voltage}]
    lassign [element_admittances [dict get $runs buffer_off] $half] off_g off_c
    dict set params pn_off_g $off_g
    dict set params pn_off_c $off_c
    lassign [solution [run_model fine_model_$pass $params +solve]] new_freq new_amplitude new_ratio
    set inside [expr {$new_amplitude >= 0.9 * $amplitude && $new_amplitude <= 1.1 * $amplitude}]
    set freq $new_freq
    set amplitude $new_amplitude
    set ratio $new_ratio
    if {$inside} {
        break
    }
    if {$pass == 2} {
        fail "the running amplitude $amplitude V left the span driven twice"
    }
}

# a-b port for every code at three VTUNE, at the running amplitude
set cases [dict create]
foreach code {0 1 2 3 4 5 6 7} {
    foreach vtune {0.2 0.8 1.4} {
        dict set cases tune_${code}_[string map {. _} $vtune] \
            [case $amplitude [expr {$amplitude * $ratio}] $freq code $code vtune $vtune h3pn $pn3 h3ab $ab3]
    }
}
set runs [drive tuning $cases]
set tune_g {}
set tune_c {}
dict for {name run} $runs {
    lassign [element_admittances $run $half] - - g c
    lappend tune_g $g
    lappend tune_c $c
}
dict set params tune_g $tune_g
dict set params tune_c $tune_c

# tail current and vvar after pd falls, from the bias and the core at rest
set deck [file join $dir settle.sp]
write_deck $deck "conhat model settling after power-down" [file join $root benches model_settle.sp]
set text [run_deck $deck [file join $dir settle.log]]
set times {}
set tails {}
set vvars {}
foreach {- t share offset} [regexp -all -inline -line {^settle ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$} $text] {
    lappend times $t
    lappend tails $share
    lappend vvars $offset
}
if {[llength $times] < 2 || [llength $times] > 64} {
    fail "settle.log holds [llength $times] settling points"
}
dict set params settle_count [llength $times]
dict set params settle_t $times
dict set params settle_tail $tails
dict set params settle_vvar $vvars

# the model at mid-tune: wake-up, pushing, gains and phase noise
set text [run_model model $params +wake]
set names {f_hz amp_v ratio push_mhz_per_v ki_mhz_per_ma kvvar_mhz_per_v wake_amp_ns wake_freq_ns \
    tank_settle_ns ready_ns pn_1mhz_dbc walk_pn_1mhz_dbc}
foreach name $names {
    set model($name) [figure $text $name]
}

# the whole VCO on transistors at code 011 and VTUNE 0.8 V
set deck [file join $dir transistors.sp]
write_deck $deck "conhat whole VCO for the model's comparison" [file join $root benches push.sp]
set text [run_deck $deck [file join $dir transistors.log]]
set f_transistors [expr {[figure $text f_mid_mhz] * 1e6}]
set push_transistors [figure $text push_mhz_per_v]
set amp_transistors [figure $text amp_v]

puts [format "freq_error_pct = %.4f" [expr {100.0 * abs($model(f_hz) - $f_transistors) / $f_transistors}]]
puts [format "f_model_mhz = %.3f" [expr {$model(f_hz) / 1e6}]]
puts [format "f_transistors_mhz = %.3f" [expr {$f_transistors / 1e6}]]
puts [format "amp_model_v = %.4f" $model(amp_v)]
puts [format "amp_transistors_v = %.4f" $amp_transistors]
puts [format "ratio_ab = %.4f" $model(ratio)]
puts [format "h3_ratio = %.4f" [expr {[cabs $pn3] / $amplitude}]]
puts [format "h3_phase_deg = %.1f" [expr {atan2([lindex $pn3 1], [lindex $pn3 0]) * 180.0 / $pi}]]
puts [format "push_model_mhz_per_v = %.3f" [expr {abs($model(push_mhz_per_v))}]]
puts [format "push_transistors_mhz_per_v = %.3f" $push_transistors]
puts [format "ki_model_mhz_per_ma = %.3f" $model(ki_mhz_per_ma)]
puts [format "kvvar_model_mhz_per_v = %.3f" $model(kvvar_mhz_per_v)]
foreach name {wake_amp_ns wake_freq_ns tank_settle_ns ready_ns pn_1mhz_dbc walk_pn_1mhz_dbc} {
    puts [format "%s = %.3f" $name $model($name)]
}
