set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set cases [file join $root tests cases]
source [file join $root measure pnoise.tcl]

set passed 0
set failed 0
set missed {}

proc check {name body} {
    global passed failed missed
    if {[catch {uplevel 1 $body} message]} {
        incr failed
        lappend missed $name
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "pass $name"
    }
}

proc expect_error {body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error raised"
    }
    if {![regexp -- $pattern $message]} {
        error "wrong error: $message"
    }
}

proc near {value expected tolerance what} {
    if {abs($value - $expected) > $tolerance} {
        error "$what is $value, expected $expected within $tolerance"
    }
}

proc case {name} {
    global cases
    return [file join $cases $name]
}

set pi [expr {acos(-1.0)}]
proc known_gamma {phi} {
    global pi
    return [expr {0.3 + cos(2.0 * $pi * $phi) + 0.2 * sin(6.0 * $pi * $phi)}]
}

# isf records

check "known phase steps" {
    set record [pnoise::read_record [case pnoise_step.rec]]
    set result [pnoise::isf_from_record $record]
    foreach step [dict get $result steps] {
        set phi [dict get $step phase]
        set expected [expr {[known_gamma $phi] * 1e-3}]
        near [dict get $step step] $expected 1e-9 "step at phase $phi"
    }
    near [dict get $result gamma_dc] 0.3 0.01 "Gamma_dc"
    near [dict get $result gamma_rms] [expr {sqrt(0.61)}] 0.025 "Gamma_rms"
}

check "steps against an injection-free reference despite a wander" {
    set record [pnoise::read_record [case pnoise_step_wander.rec]]
    set result [pnoise::isf_from_record $record]
    foreach step [dict get $result steps] {
        set phi [dict get $step phase]
        near [dict get $step step] [expr {[known_gamma $phi] * 1e-3}] 1e-9 "step at phase $phi"
    }
    dict unset record reference
    set plain [pnoise::isf_from_record $record]
    set error 0.0
    foreach step [dict get $plain steps] {
        set error [expr {max($error, abs([dict get $step step] - [known_gamma [dict get $step phase]] * 1e-3))}]
    }
    if {$error < 1e-6} {
        error "the wander left the steps read without a reference intact, so this case tests nothing"
    }
}

check "injection phases read back" {
    set record [pnoise::read_record [case pnoise_step.rec]]
    set result [pnoise::isf_from_record $record]
    set j 0
    foreach phase [dict get $result phases] {
        near $phase [expr {($j + 0.37) / 16.0}] 1e-9 "phase of injection $j"
        incr j
    }
}

check "swapped charge sign gives the wrong answer" {
    set good [pnoise::isf_from_record [pnoise::read_record [case pnoise_step.rec]]]
    set bad [pnoise::isf_from_record [pnoise::read_record [case pnoise_sign_swapped.rec]]]
    if {abs([dict get $bad gamma_dc] - [dict get $good gamma_dc]) < 0.5} {
        error "Gamma_dc unchanged by a swapped sign"
    }
}

check "swapped edge gives the wrong answer" {
    set good [pnoise::isf_from_record [pnoise::read_record [case pnoise_step.rec]]]
    set bad [pnoise::isf_from_record [pnoise::read_record [case pnoise_edge_swapped.rec]]]
    set good_first [lindex [pnoise::fourier [dict get $good grid] 1] 1]
    set bad_first [lindex [pnoise::fourier [dict get $bad grid] 1] 1]
    if {[lindex $good_first 0] * [lindex $bad_first 0] > 0} {
        error "fundamental of the ISF unchanged by a swapped edge"
    }
}

check "garbled record fails" {
    expect_error {pnoise::read_record [case pnoise_garbled.rec]} {non-number}
}

check "missing record fails" {
    expect_error {pnoise::read_record [case pnoise_no_such_record.rec]} {missing}
}

check "garbled waveform table fails" {
    expect_error {pnoise::read_table [case pnoise_garbled_table.txt]} {fields}
}

check "missing waveform table fails" {
    expect_error {pnoise::read_table [case pnoise_no_such_table.txt]} {.}
}

check "injections at one phase fail the gap check" {
    set record [pnoise::read_record [case pnoise_one_phase.rec]]
    expect_error {pnoise::isf_from_record $record} {gap}
}

check "reverse order gives the same Gamma_rms" {
    set forward [pnoise::isf_from_record [pnoise::read_record [case pnoise_step.rec]]]
    set reverse [pnoise::isf_from_record [pnoise::read_record [case pnoise_step_reversed.rec]]]
    near [dict get $reverse gamma_rms] [dict get $forward gamma_rms] 1e-9 "reversed Gamma_rms"
    near [dict get $reverse gamma_dc] [dict get $forward gamma_dc] 1e-9 "reversed Gamma_dc"
}

# the measurement as signoff starts it

proc run_measurement {header netlist} {
    global root env
    set dir [file join $root build scratch_pn tests command]
    file delete -force $dir
    file mkdir $dir
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $dir \
        SIGNOFF_CORNER tt SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 SIGNOFF_SEED 1]
    set failed [catch {exec tclsh [file join $root measure pnoise.tcl] 2>@1} output]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
    if {!$failed} {
        error "the measurement exited 0"
    }
    if {[regexp -line {^\s*\w+\s*=\s*[-+0-9.eE]+\s*$} $output line]} {
        error "the failed measurement still printed a figure: $line"
    }
}

check "measurement fails on a missing netlist" {
    run_measurement [case pnoise_garbled_header.sp] [case pnoise_no_such_netlist.spice]
}

check "measurement fails on a garbled header" {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    run_measurement [case pnoise_garbled_header.sp] [case pnoise_garbled_header.sp]
}

# densities and sums

check "flicker generators are told apart" {
    if {[pnoise::noise_kind 1overf] ne "flicker" || [pnoise::noise_kind id] ne "white" ||
        [pnoise::noise_kind thermal] ne "white"} {
        error "wrong noise kinds"
    }
    set elements [dict create m.x1.mn [dict create type m nets {d g s b}] r.x2.r1 [dict create type r nets {a b}]]
    if {[pnoise::noise_generator onoise.m.x1.mn.1overf $elements] ne {m.x1.mn 1overf} ||
        [pnoise::noise_generator onoise_r.x2.r1_thermal $elements] ne {r.x2.r1 thermal} ||
        [pnoise::noise_generator onoise_spectrum $elements] ne ""} {
        error "noise vector names split wrongly"
    }
}

check "sources land by their terminal nets" {
    set elements [dict create \
        m.xv.xt.mt [dict create type m nets {tail gt vdd vdd}] \
        r.xv.xf.rhead [dict create type r nets {vbpr rb}] \
        r.xv.xf.rbody [dict create type r nets {rb gt}] \
        c.xv.xf.cf [dict create type c nets {gt vdd}] \
        m.xv.xd.md [dict create type m nets {vbpr vbpr vdd vdd}] \
        l.xv.xl.l1 [dict create type l nets {a mid}] \
        r.xv.xl.r1 [dict create type r nets {mid b}] \
        m.xv.xs.sw [dict create type m nets {xa code xb vss}] \
        c.xv.xs.ca [dict create type c nets {a xa}] \
        c.xv.xs.cb [dict create type c nets {b xb}]]
    set graph [pnoise::net_graph $elements]
    set pnoise::measured {p n a b tail}
    set pnoise::supplies {0 vss vdd}
    foreach {name nets expected} {
        r.xv.xl.r1 {mid b} {mapped {a b}}
        r.xv.xf.rbody {rb gt} {mapped {tail vss}}
        r.xv.xf.rhead {vbpr rb} {mapped {tail vss}}
        m.xv.xd.md {vbpr vdd} {mapped {tail vdd}}
        m.xv.xs.sw {xa xb} {mapped {a b}}
        m.xv.xt.mt {tail vdd} {mapped {tail vdd}}
        m.xv.xt.mt {vdd vdd} {zero {}}
    } {
        set landed [pnoise::land_source $graph $name $nets]
        if {$landed ne $expected} {
            error "$name on $nets lands as $landed, not $expected"
        }
    }
}

check "white source on a cosine ISF" {
    # Gamma = cos, qmax 1 pC, 1e-22 A^2/Hz: Gamma_rms^2 S / (2 qmax^2 dw^2)
    set grid {}
    for {set i 0} {$i < $pnoise::grid} {incr i} {
        lappend grid [expr {cos(2.0 * $pi * $i / $pnoise::grid) / 1e-12}]
    }
    set ratio [pnoise::source_ratio $grid $grid 1e-22 0.0 {1e-22 1e-22 1e-22 1e-22 1e-22} 1e6]
    set expected [expr {0.5 * 1e-22 / (2.0 * 1e-24 * (2.0 * $pi * 1e6) ** 2)}]
    near [pnoise::db $ratio] [pnoise::db $expected] 0.01 "L in dBc/Hz"
}

check "third harmonic magnitude and phase" {
    set times {}
    set values {}
    set period 8e-10
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 10 * $period / 4000.0}]
        lappend times $t
        lappend values [expr {sin(2.0 * $pi * $t / $period) + 0.15 * sin(6.0 * $pi * $t / $period + 0.5)}]
    }
    lassign [pnoise::third_harmonic $times $values 0.0 [expr {10 * $period}] 10] ratio phase amplitude
    near $ratio 0.15 1e-4 "h3 ratio"
    near $phase [expr {0.5 * 180.0 / $pi}] 0.1 "h3 phase"
    near $amplitude 1.0 1e-4 "fundamental amplitude"
}

check "interpolated crossings" {
    set crossings [pnoise::crossings {0 1 2 3 4} {-1 1 3 -1 -3} rising]
    near [lindex $crossings 0] 0.5 1e-12 "rising crossing"
    set crossings [pnoise::crossings {0 1 2 3 4} {-1 1 3 -1 -3} falling]
    near [lindex $crossings 0] 2.75 1e-12 "falling crossing"
}

# loss as a parallel resistor and as the coil's series resistance; this one
# runs ngspice on a passive tank in tests/cases, under a second
proc loss_estimate {deck element} {
    global root pi
    set dir [file join $root build scratch_pn tests [file rootname [file tail $deck]]]
    file delete -force $dir
    file mkdir $dir
    set text [string map [list "{coil}" [file join $root circuits conhat_coil.spice] "{dir}" $dir] \
        [pnoise::read_file $deck]]
    set path [file join $dir tank.sp]
    pnoise::write_file $path $text
    pnoise::run_decks [list $path]
    set elements [pnoise::read_listing [file join $dir listing.txt]]
    set graph [pnoise::net_graph $elements]
    set pnoise::measured {a b}
    set pnoise::supplies {0}
    set low [pnoise::read_raw [file join $dir low.raw]]
    set high [pnoise::read_raw [file join $dir high.raw]]
    set vector ""
    foreach name [dict get $low names] {
        set parts [pnoise::noise_generator $name $elements]
        if {$parts ne "" && [lindex $parts 0] eq $element && [lindex $parts 1] eq "thermal"} {
            set vector $name
        }
    }
    if {$vector eq ""} {
        error "no thermal noise from $element"
    }
    lassign [pnoise::land_source $graph $element [lrange [dict get $elements $element nets] 0 1]] state landing
    if {$state ne "mapped" || [lsort $landing] ne {a b}} {
        error "$element lands on $landing ($state)"
    }
    set own {}
    foreach data [list [dict get $low data] [dict get $high data]] {
        set values {}
        foreach c [dict get $data $vector] o [dict get $data onoise_spectrum] i [dict get $data inoise_spectrum] {
            lappend values [expr {$c * $i / $o}]
        }
        lappend own $values
    }
    lassign $own low_values high_values
    # ISF of a against b, per coulomb at qmax 1 pC
    set grid {}
    for {set i 0} {$i < $pnoise::grid} {incr i} {
        set phi [expr {double($i) / $pnoise::grid}]
        lappend grid [expr {2.0 * (cos(2.0 * $pi * $phi) + 0.1 * cos(6.0 * $pi * $phi)) / 1e-12}]
    }
    set ratio [pnoise::source_ratio $grid $grid [lindex $low_values 0] 0.0 $high_values 1e6]
    return [list [pnoise::db $ratio] $high_values]
}

check "loss as parallel resistor and as coil series resistance agree within 0.5 dB" {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    lassign [loss_estimate [case pnoise_loss_parallel.sp] rp] parallel
    lassign [loss_estimate [case pnoise_loss_series.sp] r.xl.r1] series series_high
    near $series $parallel 0.5 "series estimate against parallel"
    # the coil's raw density, charged at a-b, would be 18 dB high
    set raw [expr {4.0 * 1.380649e-23 * 300.15 / (2.0 * $pi * 1.25e9 * 6e-9 / 8.0)}]
    if {[lindex $series_high 0] > 0.2 * $raw} {
        error "series density at f0 was not turned into its branch's Norton current"
    }
}

if {[llength $missed]} {
    puts "missed: [join $missed {; }]"
}
puts "$passed passed, $failed failed"
exit 0
