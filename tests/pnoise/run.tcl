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

proc expect_landings {graph cases} {
    foreach {name nets expected} $cases {
        set landed [pnoise::land_source $graph $name $nets]
        if {$landed ne $expected} {
            error "$name on $nets lands as $landed, not $expected"
        }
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
    expect_landings $graph {
        r.xv.xl.r1 {mid b} {mapped {a b}}
        r.xv.xf.rbody {rb gt} {mapped {tail vss}}
        r.xv.xf.rhead {vbpr rb} {mapped {tail vss}}
        m.xv.xd.md {vbpr vdd} {mapped {tail vdd}}
        m.xv.xs.sw {xa xb} {mapped {a b}}
        m.xv.xt.mt {tail vdd} {mapped {tail vdd}}
        m.xv.xt.mt {vdd vdd} {zero {}}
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

# isf interpolation

proc band_limited {phi} {
    global pi
    return [expr {0.2 + cos(2.0 * $pi * $phi) + 0.5 * cos(6.0 * $pi * $phi + 0.3) + 0.3 * sin(10.0 * $pi * $phi)}]
}

check "Fourier series gives the exact Gamma_rms and Gamma_dc of a band-limited ISF" {
    set phases {}
    set values {}
    for {set j 0} {$j < 16} {incr j} {
        set phi [expr {($j + 0.5) / 16.0 + 0.004 * sin($j)}]
        lappend phases $phi
        lappend values [band_limited $phi]
    }
    set series [pnoise::fourier_fit $phases $values]
    set exact [expr {sqrt(0.04 + 0.5 + 0.125 + 0.045)}]
    near [pnoise::fourier_rms $series] $exact 1e-9 "Gamma_rms"
    near [lindex $series 0] 0.2 1e-9 "Gamma_dc"
    near [pnoise::rms [pnoise::fourier_grid $series]] $exact 1e-9 "Gamma_rms on the grid"
    set linear [pnoise::rms [pnoise::resample $phases $values]]
    if {$linear > 0.99 * $exact} {
        error "linear interpolation gives $linear against $exact, so this case cannot tell the two apart"
    }
}

check "ISF of a record is the Fourier series through its steps" {
    set result [pnoise::isf_from_record [pnoise::read_record [case pnoise_step.rec]]]
    near [dict get $result gamma_rms] [expr {sqrt(0.61)}] 1e-6 "Gamma_rms"
    near [dict get $result gamma_dc] 0.3 1e-6 "Gamma_dc"
    if {[dict get $result linear_gamma_rms] >= [dict get $result gamma_rms]} {
        error "the linear interpolation is not below the series"
    }
}

check "steps are taken less those of a run without charge" {
    set record [pnoise::read_record [case pnoise_step.rec]]
    dict set record null [lrepeat 16 1e-4]
    set result [pnoise::isf_from_record $record]
    # 1e-4 rad for 1 fC against a qmax of 1 pC is 0.1 of Gamma
    near [dict get $result gamma_dc] 0.2 1e-6 "Gamma_dc less the null steps"
    dict set record null [lrepeat 15 1e-4]
    expect_error {pnoise::isf_from_record $record} {null steps for 16 injections}
}

check "too few samples for the series fail" {
    expect_error {pnoise::fourier_fit {0.1 0.4} {1.0 2.0} 1} {cannot fix}
}

# ngspice runs

check "decks run one at a time with one thread" {
    global root
    set dir [file join $root build scratch_pn tests sequential]
    file delete -force $dir
    file mkdir $dir
    set saved_simulator $pnoise::simulator
    set saved_settings [expr {[info exists pnoise::settings] ? $pnoise::settings : ""}]
    set pnoise::simulator [list tclsh [file join $root tests pnoise fake_simulator.tcl]]
    set pnoise::settings [dict create dir $dir header h.sp netlist n.sp top t.sp temp 27 \
        vdd 1.8 seed 1 code 3 vtune 0.8]
    set decks {}
    foreach name {one two three} {
        lappend decks [pnoise::write_deck $name "" "op"]
    }
    set outcome [catch {pnoise::run_decks $decks} message]
    set pnoise::simulator $saved_simulator
    set pnoise::settings $saved_settings
    if {$outcome} {
        error $message
    }
    foreach name {one two three} {
        set text [pnoise::read_file [file join $dir $name.sp]]
        if {![string match "*set num_threads=1*" $text]} {
            error "$name.sp does not set one thread"
        }
        if {![string match "*ran alone*" [pnoise::read_file [file join $dir $name.log]]]} {
            error "$name did not run alone"
        }
    }
}

check "a simulator failure names its deck" {
    global root
    set dir [file join $root build scratch_pn tests sequential_fail]
    file delete -force $dir
    file mkdir $dir
    set deck [file join $dir broken.sp]
    pnoise::write_file $deck "* broken\n"
    set saved_simulator $pnoise::simulator
    set pnoise::simulator [list tclsh [file join $root tests pnoise fake_simulator.tcl] -fail]
    set outcome [catch {pnoise::run_decks [list $deck]} message]
    set pnoise::simulator $saved_simulator
    if {!$outcome || ![string match "broken.sp*" $message]} {
        error "wrong outcome: $message"
    }
}

# probes

check "a net with no noise impedance fails naming the net" {
    set data [dict get [pnoise::read_raw [case pnoise_probe_open.ascii]] data]
    expect_error {pnoise::noise_impedance $data xvco.xcore.xtail.gt} {net xvco.xcore.xtail.gt has no noise impedance}
    set data [dict get [pnoise::read_raw [case pnoise_probe_ok.ascii]] data]
    near [pnoise::noise_impedance $data xvco.vvar] 2830.0 0.5 "impedance"
}

check "parallel R and C from two impedances" {
    global pi
    set r 400e3
    set c 4e-12
    set f 1e6
    set high [expr {1.0 / hypot(1.0 / $r, 2.0 * $pi * $f * $c)}]
    lassign [pnoise::parallel_rc x $r $high $f] r_read c_read
    near $r_read $r 1e-6 "resistance"
    near [expr {$c_read / $c}] 1.0 1e-9 "capacitance"
    lassign [pnoise::parallel_rc vtune 1e3 1e3 1e6] r_read c_read
    near $c_read 0.0 1e-30 "capacitance of a resistive net"
    expect_error {pnoise::parallel_rc xvco.vvar 0.0 2e3 1e6} {net xvco.vvar has no impedance}
}

# frequency search

# susceptance across p-n as the resonance map writes it, with a parallel
# resonance at f1, a series one at fs (a pole) and a second parallel one at f3
proc susceptance_table {name f1 fs f3} {
    global root
    set dir [file join $root build scratch_pn tests resonance]
    file mkdir $dir
    set path [file join $dir $name.txt]
    set channel [open $path w]
    puts $channel " frequency bim"
    for {set i 0} {$i <= 140} {incr i} {
        set f [expr {0.6e9 + 1e7 * $i}]
        if {$f1 eq ""} {
            set b [expr {-1e-3 - 1e-15 * $f}]
        } else {
            set b [expr {-1e-2 * ($f / $f1 - $f1 / $f) * ($f / $f3 - $f3 / $f) / (1.0 - ($f / $fs) ** 2)}]
        }
        puts $channel [format " %.10e %.10e" $f $b]
    }
    close $channel
    return $path
}

check "resonance is the rising susceptance zero nearest the nominal" {
    near [pnoise::resonance [susceptance_table low 1.2437e9 1.6031e9 1.9113e9]] 1.2437e9 0.2e6 "resonance"
    near [pnoise::resonance [susceptance_table high 0.6537e9 0.9031e9 1.2613e9]] 1.2613e9 0.2e6 "upper resonance"
    expect_error {pnoise::resonance [susceptance_table none "" "" ""]} {no resonance}
}

check "search picks the code and VTUNE that give 1.25 GHz" {
    # code k runs 1300 - 25 k MHz at VTUNE 0.8 and falls 50 MHz/V
    set map [dict create]
    for {set code 0} {$code < 8} {incr code} {
        set frequencies {}
        foreach tune $pnoise::search_tunes {
            lappend frequencies [expr {(1300e6 - 25e6 * $code - 50e6 * ($tune - 0.8)) / 0.97}]
        }
        dict set map $code $frequencies
    }
    set ratios [lrepeat [llength $pnoise::search_tunes] 0.97]
    lassign [pnoise::choose_tuning $map $ratios] code tune f
    if {$code != 2} {
        error "chose code $code"
    }
    near $tune 0.8 0.006 "VTUNE"
    near $f 1.25e9 0.5e6 "predicted frequency"
    # the same with the two nearest codes swapped
    set swapped [dict create]
    dict for {key value} $map {
        dict set swapped [expr {$key == 2 ? 3 : ($key == 3 ? 2 : $key)}] $value
    }
    lassign [pnoise::choose_tuning $swapped $ratios] code tune
    if {$code != 3} {
        error "chose code $code after the swap"
    }
    # a ratio that falls with VTUNE moves the choice
    set ratios {}
    foreach tune $pnoise::search_tunes {
        lappend ratios [expr {0.97 - 0.02 * ($tune - 0.8)}]
    }
    lassign [pnoise::choose_tuning $map $ratios] code tune f
    near $f 1.25e9 0.5e6 "predicted frequency with a sloped ratio"
}

check "VTUNE from the line through two transient readings" {
    near [pnoise::secant_tune 0.695 1250.42e6 0.895 1262.46e6 1.25e9] 0.688 0.001 "VTUNE below"
    near [pnoise::secant_tune 0.895 1262.46e6 0.695 1250.42e6 1.25e9] 0.688 0.001 "VTUNE in the other order"
    near [pnoise::secant_tune 0.95 1250.06e6 0.75 1242.88e6 1.25e9] 0.948 0.001 "VTUNE above"
    if {[pnoise::secant_tune 0.5 1.2e9 0.7 1.2e9 1.25e9] ne ""} {
        error "a flat line gave a VTUNE"
    }
}

check "a secant far past its two readings is not trusted" {
    # code 2 at tt on the extracted core: 1282.3 and 1295.7 MHz at 0.75 and
    # 0.95 V put 1.25 GHz at 0.265 V, where the run read 1265.4 MHz
    set chosen [pnoise::secant_tune 0.75 1282.33e6 0.95 1295.65e6 1.25e9]
    near $chosen 0.265 0.001 "extrapolated VTUNE"
    if {[pnoise::secant_trusted $chosen 0.75 0.95 0.2 1.4 0.2]} {
        error "a secant 0.485 V past its nearer reading was trusted"
    }
    if {![pnoise::secant_trusted 0.688 0.695 0.895 0.2 1.4 0.2]} {
        error "a secant between its readings was not trusted"
    }
    if {![pnoise::secant_trusted 1.15 0.75 0.95 0.2 1.4 0.2]} {
        error "a secant one swing past its readings was not trusted"
    }
    if {[pnoise::secant_trusted "" 0.75 0.95 0.2 1.4 0.2] || [pnoise::secant_trusted 1.5 1.3 1.4 0.2 1.4 0.2]} {
        error "no secant, or one outside the range, was trusted"
    }
}

check "bank nets are the switched plates and their bias, not the varactor gates" {
    set pnoise::supplies {0 vss vdd}
    set elements [dict create \
        c.xv.cca [dict create type c nets {xvco.a ga}] \
        c.xv.ccb [dict create type c nets {xvco.b gb}] \
        r.xv.rga [dict create type r nets {xvco.vvar ga}] \
        r.xv.rgb [dict create type r nets {xvco.vvar gb}] \
        m.xv.mbna [dict create type m nets {xvco.vvar off ga vss}] \
        m.xv.mbnb [dict create type m nets {xvco.vvar off gb vss}] \
        d.xv.va [dict create type d nets {ga vtune}] \
        d.xv.vb [dict create type d nets {gb vtune}] \
        c.xk.c0a [dict create type c nets {xvco.a xa0}] \
        c.xk.c0b [dict create type c nets {xvco.b xb0}] \
        m.xk.sw0 [dict create type m nets {xa0 code0 xb0 vss}] \
        r.xk.r0a [dict create type r nets {xa0 bias0}] \
        r.xk.r0b [dict create type r nets {xb0 bias0}] \
        m.xk.i0p [dict create type m nets {bias0 code0 xvco.vvar xvco.vvar}] \
        m.xk.i0n [dict create type m nets {bias0 code0 vss vss}] \
        m.xp.mn1 [dict create type m nets {xvco.p xvco.n vss vss}] \
        m.xp.mn2 [dict create type m nets {xvco.n xvco.p vss vss}] \
        m.xt.mt [dict create type m nets {xvco.tail gt vdd vdd}] \
        l.xl.l1 [dict create type l nets {xvco.a xvco.b}]]
    set pnoise::measured {xvco.p xvco.n xvco.a xvco.b xvco.tail}
    set analysis [pnoise::analyse_netlist $elements]
    if {[lsort [dict get $analysis bank]] ne {bias0 xa0 xb0}} {
        error "bank nets are [dict get $analysis bank]"
    }
    foreach net {ga gb xvco.vvar xa0 xb0 bias0 vtune} {
        if {$net ni [dict get $analysis tuning]} {
            error "$net is not a tuning net: [dict get $analysis tuning]"
        }
    }
}

check "wiring capacitance neither joins vvar to the bank nor lands a source on a" {
    set pnoise::supplies {0 vss vdd}
    set elements [dict create \
        c.xv.cca [dict create type c nets {xvco.a ga}] \
        r.xv.rga [dict create type r nets {xvco.vvar ga}] \
        m.xv.mbna [dict create type m nets {xvco.vvar off ga vss}] \
        c.xk.c0a [dict create type c nets {xvco.a xa0}] \
        c.xk.c0b [dict create type c nets {xvco.b xb0}] \
        m.xk.sw0 [dict create type m nets {xa0 code0 xb0 vss}] \
        r.xk.r0a [dict create type r nets {xa0 bias0}] \
        m.xk.i0p [dict create type m nets {bias0 code0 xvco.vvar xvco.vvar}] \
        m.xb.mv [dict create type m nets {xvco.vvar vbpr vdd vdd}] \
        m.xb.md [dict create type m nets {vbpr vbpr vdd vdd}] \
        m.xt.mbp [dict create type m nets {vbpr filter_on gt vdd}] \
        m.xt.mt [dict create type m nets {xvco.tail gt vdd vdd}] \
        c.xvco.xcore.cw9 [dict create type c nets {xvco.a xvco.vvar}] \
        c.xvco.xcore.cw10 [dict create type c nets {xvco.b xvco.vvar}] \
        m.xp.mn1 [dict create type m nets {xvco.p xvco.n vss vss}] \
        m.xp.mn2 [dict create type m nets {xvco.n xvco.p vss vss}] \
        l.xl.l1 [dict create type l nets {xvco.a xvco.b}]]
    set pnoise::measured {xvco.p xvco.n xvco.a xvco.b xvco.tail}
    set analysis [pnoise::analyse_netlist $elements]
    if {"xvco.vvar" in [dict get $analysis bank]} {
        error "vvar is a bank net: [dict get $analysis bank]"
    }
    lassign [pnoise::landing [dict get $analysis graph] vbpr $pnoise::measured $pnoise::supplies] node hops
    if {$node ne "xvco.tail"} {
        error "vbpr lands on $node"
    }
}

check "joints of a drawn resistor's segments are not tuning nets" {
    set pnoise::supplies {0 vss vdd}
    set elements [dict create \
        c.xv.cca [dict create type c nets {xvco.a ga}] \
        r.xv.rga1 [dict create type r nets {xvco.vvar ga_1}] \
        r.xv.rga2 [dict create type r nets {ga_1 ga_2}] \
        r.xv.rga3 [dict create type r nets {ga_2 ga}] \
        c.wire1 [dict create type c nets {ga_1 vss}] \
        c.wire2 [dict create type c nets {ga_2 xvco.a}] \
        m.xv.mbna [dict create type m nets {xvco.vvar off ga vss}] \
        d.xv.va [dict create type d nets {ga vtune}] \
        m.xp.mn1 [dict create type m nets {xvco.p xvco.n vss vss}] \
        m.xp.mn2 [dict create type m nets {xvco.n xvco.p vss vss}] \
        m.xt.mt [dict create type m nets {xvco.tail gt vdd vdd}] \
        l.xl.l1 [dict create type l nets {xvco.a xvco.b}]]
    set pnoise::measured {xvco.p xvco.n xvco.a xvco.b xvco.tail}
    set tuning [dict get [pnoise::analyse_netlist $elements] tuning]
    foreach net {ga_1 ga_2} {
        if {$net in $tuning} {
            error "$net is a tuning net: $tuning"
        }
    }
    if {"ga" ni $tuning} {
        error "ga is not a tuning net: $tuning"
    }
}

# tuning gains

proc pair_deck {name gains oscillator steps control} {
    global root
    set dir [file join $root build scratch_pn tests tuning_pair]
    file mkdir $dir
    lassign $gains gain_a gain_b
    set text [string map [list {{gain_a}} $gain_a {{gain_b}} $gain_b {{osc}} $oscillator \
        {{steps}} $steps {{control}} $control] [pnoise::read_file [case pnoise_tuning_pair.sp]]]
    set path [file join $dir $name.sp]
    pnoise::write_file $path $text
    pnoise::run_decks [list $path]
    return $dir
}

proc pair_network {} {
    set body ""
    set control ""
    set reads {}
    foreach net {vvar ga gb} {
        append body "iprobe_$net 0 $net dc 0 ac 1\n"
    }
    set index 0
    foreach {net source frequency kind} {vvar vvar 1e3 low vvar vvar 1e6 high ga ga 1e3 low ga ga 1e6 high
        gb gb 1e3 low gb gb 1e6 high ga vvar 1e3 share gb vvar 1e3 share} {
        append control "noise v($net) iprobe_$source lin 1 $frequency $frequency\n"
        append control "write {dir}/probe_$index.raw inoise_spectrum onoise_spectrum\n"
        lappend reads $net $kind $index
        incr index
    }
    global root
    set dir [file join $root build scratch_pn tests tuning_pair]
    set control [string map [list {{dir}} $dir] $control]
    pair_deck probe {0 0} "* " $body $control
    set values [dict create]
    foreach {net kind index} $reads {
        dict set values $net $kind [pnoise::noise_impedance [dict get [pnoise::read_raw [file join $dir probe_$index.raw]] data] $net]
    }
    set network [dict create]
    foreach net {vvar ga gb} {
        lassign [pnoise::parallel_rc $net [dict get $values $net low] [dict get $values $net high] 1e6] r c
        set share 1.0
        if {$net ne "vvar"} {
            set share [expr {[dict get $values $net share] / [dict get $values vvar low]}]
        }
        dict set network $net [dict create resistance $r capacitance $c share $share]
    }
    return $network
}

# steps each net in turn, then vvar with the gates at their shares, and
# returns the readings of every dwell
proc pair_readings {name gains order network {precharge 1}} {
    set step 0.02
    set dwell 300e-9
    set start 200e-9
    set body ""
    set starts {}
    set count 0
    foreach net $order {
        set t [expr {$start + $dwell * $count}]
        lappend starts $t
        set charge [expr {$precharge * $step * [dict get $network $net capacitance]}]
        append body [pnoise::pwl istep$count 0 $net [pnoise::step_sequence \
            [list [list $t $charge [expr {$step / [dict get $network $net resistance]}]]]]]
        incr count
    }
    set t [expr {$start + $dwell * $count}]
    lappend starts $t
    foreach net {vvar ga gb} {
        set dc [expr {$net eq "vvar" ? $step / [dict get $network vvar resistance] : 0.0}]
        set charge [expr {$precharge * $step * [dict get $network $net share] * [dict get $network $net capacitance]}]
        append body [pnoise::pwl ipath_$net 0 $net [pnoise::step_sequence [list [list $t $charge $dc]]]]
    }
    set stop [expr {$t + $dwell + 5e-9}]
    set control "tran 0.2n $stop 0 0.2n uic\nwrdata {dir}/NAME.txt d v(vvar) v(ga) v(gb)\n"
    global root
    set dir [file join $root build scratch_pn tests tuning_pair]
    foreach {run text} [list plain_$name "" $name $body] {
        pair_deck $run $gains "" $text [string map [list {{dir}} $dir NAME $run] $control]
    }
    set runs {}
    foreach run [list plain_$name $name] {
        set data [dict get [pnoise::read_table [file join $dir $run.txt]] data]
        set times [dict get $data time]
        set crossings [pnoise::crossings $times [dict get $data d] rising]
        set means [dict create]
        foreach net {vvar ga gb} {
            dict set means $net [pnoise::cycle_means $times [dict get $data v($net)] $crossings]
        }
        lappend runs $crossings $means
    }
    lassign $runs reference reference_means crossings means
    return [pnoise::dwell_readings $crossings $reference $means $reference_means $starts $dwell]
}

check "tuning gains of a symmetric pair of coupled RC nodes" {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    set network [pair_network]
    # 400 kohm in parallel with the 4.4 Mohm round the other gate, then 2.9 kohm
    near [dict get $network ga resistance] 369.57e3 0.5e3 "gate resistance"
    near [expr {[dict get $network ga capacitance] / 4e-12}] 1.0 0.05 "gate capacitance"
    set readings [pair_readings symmetric {-3e6 -3e6} {ga gb vvar} $network]
    set solution [pnoise::solve_gains {ga gb vvar} [lrange $readings 0 end-1]]
    set gains [dict get $solution gains]
    near [expr {[dict get $gains ga] / -3e6}] 1.0 0.01 "gain of ga"
    near [expr {[dict get $gains gb] / -3e6}] 1.0 0.01 "gain of gb"
    near [expr {[dict get $gains vvar] / 0.5e6}] 1.0 0.03 "gain of vvar"
    # vvar feeds both gates, which follow it through their filters
    foreach net {ga gb} {
        if {[dict get $solution alone $net] > $pnoise::alone_limit} {
            error "the step at $net moved another net by [dict get $solution alone $net] of its own"
        }
    }
    foreach reading [lrange $readings 0 end-1] net {ga gb vvar} {
        set drift [expr {abs([dict get $reading drift $net] / [dict get $reading moves $net])}]
        if {$drift > 0.02} {
            error "$net drifted by $drift of its step while read"
        }
    }
    set pairs [pnoise::check_pairs $gains [pnoise::mirror_pairs {vvar ga gb}]]
    if {[llength $pairs] != 1 || ![dict get [lindex $pairs 0] agree]} {
        error "the symmetric pair is not found in agreement: $pairs"
    }
    near [pnoise::path_ratio [lindex $readings end] $gains] 1.0 0.02 "vvar path against its parts"
}

check "unequal halves of the pair are flagged, in either order" {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    set network [pair_network]
    set readings [pair_readings unequal {-3e6 -3.6e6} {gb ga vvar} $network]
    set solution [pnoise::solve_gains {gb ga vvar} [lrange $readings 0 end-1]]
    set gains [dict get $solution gains]
    near [expr {[dict get $gains gb] / -3.6e6}] 1.0 0.01 "gain of gb"
    set result [lindex [pnoise::check_pairs $gains [pnoise::mirror_pairs {gb vvar ga}]] 0]
    if {[dict get $result agree]} {
        error "a 20% difference passed as agreement"
    }
    near [dict get $result difference] [expr {0.6 / 3.6}] 0.01 "relative difference"
}

check "pair judgement in either order, and small gains left unjudged" {
    foreach gains [list [dict create xa 2.56e6 xb 1.49e6 vtune 68e6] [dict create xa 1.49e6 xb 2.56e6 vtune 68e6]] {
        set result [lindex [pnoise::check_pairs $gains {{xa xb}}] 0]
        if {[dict get $result agree] || ![dict get $result judged]} {
            error "a 42% difference passed: $result"
        }
        near [dict get $result difference] [expr {1.07 / 2.56}] 1e-6 "difference"
    }
    set result [lindex [pnoise::check_pairs [dict create xa 0.256e6 xb -0.087e6 vtune 68e6] {{xa xb}}] 0]
    if {[dict get $result judged] || ![dict get $result agree]} {
        error "gains under a hundredth of the largest were judged: $result"
    }
    set result [lindex [pnoise::check_pairs [dict create ga -34.56e6 gb -35.17e6 vtune 68e6] {{ga gb}}] 0]
    if {![dict get $result agree]} {
        error "gates 1.7% apart judged as disagreeing"
    }
}

check "a step without its charge does not settle within the dwell" {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    set network [pair_network]
    set readings [pair_readings slow {-3e6 -3e6} {ga gb vvar} $network 0]
    set reading [lindex $readings 0]
    set drift [expr {abs([dict get $reading drift ga] / [dict get $reading moves ga])}]
    if {$drift < 0.05} {
        error "the gate drifted by only $drift of its step"
    }
}

check "gains of nets that move together are shared, in either order" {
    foreach order {{x y z} {y x z}} {
        set readings {}
        foreach net $order {
            set moves [dict create x 0.0 y 0.0 z 0.0]
            if {$net eq "z"} {
                dict set moves z 0.02
            } else {
                dict set moves x 0.02
                dict set moves y 0.0199
            }
            set shift [expr {2e6 * [dict get $moves x] + 4e6 * [dict get $moves y] - 1e6 * [dict get $moves z]}]
            lappend readings [dict create shift $shift moves $moves drift {}]
        }
        set solution [pnoise::solve_gains $order $readings]
        set gains [dict get $solution gains]
        near [expr {[dict get $gains x] + [dict get $gains y]}] 6e6 0.05e6 "sum of the shared gains"
        near [dict get $gains x] [dict get $gains y] 1.0 "shared halves"
        near [dict get $gains z] -1e6 1.0 "gain of z"
    }
}

check "a step that moves nothing fails" {
    set readings [list [dict create shift 1.0 moves [dict create x 0.0] drift {}]]
    expect_error {pnoise::solve_gains {x} $readings} {did not move}
}

check "mirror pairs are found by name" {
    set pairs [pnoise::mirror_pairs {xvco.xcore.xvar.ga xvco.vvar xvco.xcore.xbank.xb0 xvco.xcore.xvar.gb
        xvco.xcore.xbank.xa0 xvco.xcore.xbank.bias0 vtune}]
    set expected {{xvco.xcore.xvar.ga xvco.xcore.xvar.gb} {xvco.xcore.xbank.xa0 xvco.xcore.xbank.xb0}}
    if {[lsort $pairs] ne [lsort $expected]} {
        error "found $pairs"
    }
}

check "a step sequence delivers each charge beyond the dc held before" {
    set events {{10e-9 2e-12 1e-6} {30e-9 -4e-12 -1e-6} {50e-9 2e-12 0.0}}
    set points [pnoise::step_sequence $events]
    set before 0.0
    foreach event $events {
        lassign $event start charge dc
        set delivered 0.0
        for {set k 0} {$k + 3 < [llength $points]} {incr k 2} {
            lassign [lrange $points $k $k+3] t0 i0 t1 i1
            if {$t0 >= $start - 1e-15 && $t1 <= $start + 1e-9 + 1e-15} {
                set delivered [expr {$delivered + 0.5 * ($i0 + $i1 - 2.0 * $before) * ($t1 - $t0)}]
            }
        }
        near [expr {$delivered / $charge}] 1.0 1e-9 "charge of the event at $start s"
        set before $dc
    }
    near [lindex $points end] 0.0 0.0 "final dc"
}

proc curved_deck {name oscillator steps control} {
    global root
    set dir [file join $root build scratch_pn tests tuning_curved]
    file mkdir $dir
    set text [string map [list {{osc}} $oscillator {{steps}} $steps {{control}} \
        [string map [list {{dir}} $dir] $control]] [pnoise::read_file [case pnoise_tuning_curved.sp]]]
    set path [file join $dir $name.sp]
    pnoise::write_file $path $text
    pnoise::run_decks [list $path]
    return $dir
}

proc curved_network {} {
    set nets {vvar g s bias x}
    set body ""
    set control ""
    set reads {}
    foreach net $nets {
        append body "iprobe_$net 0 $net dc 0 ac 1\n"
    }
    set index 0
    foreach net $nets {
        foreach {source frequency kind} [list $net 1e3 low $net 1e6 high vvar 1e3 share] {
            append control "noise v($net) iprobe_$source lin 1 $frequency $frequency\n"
            append control "write {dir}/probe_$index.raw inoise_spectrum onoise_spectrum\n"
            lappend reads $net $kind $index
            incr index
        }
    }
    set dir [curved_deck probe "* " $body $control]
    set values [dict create]
    foreach {net kind index} $reads {
        dict set values $net $kind [pnoise::noise_impedance [dict get [pnoise::read_raw [file join $dir probe_$index.raw]] data] $net]
    }
    set network [dict create]
    foreach net $nets {
        lassign [pnoise::parallel_rc $net [dict get $values $net low] [dict get $values $net high] 1e6] r c
        set share [expr {[dict get $values $net share] / [dict get $values vvar low]}]
        dict set network $net [dict create resistance $r capacitance $c share $share]
    }
    return $network
}

# runs the steps against a run without them and returns every dwell's reading
proc curved_readings {name body starts stop} {
    set control "tran 0.2n $stop 0 0.2n uic\nwrdata {dir}/NAME.txt d v(vvar) v(g) v(s) v(bias) v(x)\n"
    set runs {}
    foreach run [list plain_$name $name] text [list "" $body] {
        set dir [curved_deck $run "" $text [string map [list NAME $run] $control]]
        set data [dict get [pnoise::read_table [file join $dir $run.txt]] data]
        set times [dict get $data time]
        set crossings [pnoise::crossings $times [dict get $data d] rising]
        set means [dict create]
        foreach net {vvar g s bias x} {
            dict set means $net [pnoise::cycle_means $times [dict get $data v($net)] $crossings]
        }
        lappend runs $crossings $means
    }
    lassign $runs reference reference_means crossings means
    return [pnoise::dwell_readings $crossings $reference $means $reference_means $starts 300e-9]
}

check "steps up and down read the tangent of a bent tuning law, and the path step lands every net at its share" {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    set network [curved_network]
    set step 0.02
    set dwell 300e-9
    set start 200e-9
    set nets {vvar g s bias x}
    set body ""
    set starts {}
    foreach net $nets {
        set t [expr {$start + $dwell * [llength $starts]}]
        lappend starts $t [expr {$t + $dwell}]
        append body [pnoise::pwl istep_$net 0 $net [pnoise::step_sequence [pnoise::central_events $t $dwell \
            [expr {$step * [dict get $network $net capacitance]}] [expr {$step / [dict get $network $net resistance]}]]]]
    }
    set stop [expr {$start + 2 * $dwell * [llength $nets] + 5e-9}]
    set readings [curved_readings central $body $starts $stop]
    set central {}
    for {set k 1} {$k < [llength $readings]} {incr k 2} {
        lappend central [lindex $readings $k]
    }
    set solution [pnoise::solve_gains $nets $central]
    set gains [dict get $solution gains]
    if {[lsort [dict get $solution shared g]] ne {g s} || [llength [dict get $solution shared x]] != 1} {
        error "g and s are not found to move as one, or x is joined to another net: [dict get $solution clusters]"
    }
    near [expr {([dict get $gains g] + [dict get $gains s]) / -3e6}] 1.0 0.01 "gain of the joined gate"
    near [expr {[dict get $gains vvar] / 0.5e6}] 1.0 0.03 "gain of vvar"
    near [expr {[dict get $gains x] / 0.2e6}] 1.0 0.05 "gain of the plate"

    # one level against the rest level reads the secant, a tenth off
    set up [lindex $readings 2]
    set secant [expr {[dict get $up shift] / [dict get $up moves g]}]
    if {abs($secant / -3e6 - 1.0) < 0.05} {
        error "the one-sided step read [format %.4g $secant] Hz/V, too near the tangent to show the bend"
    }

    set body ""
    set index 0
    foreach entry [pnoise::path_steps $nets $central [dict get $solution clusters] $network vvar $step] {
        lassign $entry net charge dc
        append body [pnoise::pwl ipath$index 0 $net [pnoise::step_sequence [pnoise::central_events $start $dwell $charge $dc]]]
        incr index
    }
    set reading [lindex [curved_readings path $body [list $start [expr {$start + $dwell}]] \
        [expr {$start + 2 * $dwell + 5e-9}]] 1]
    foreach net {vvar g s bias x} {
        near [expr {[dict get $reading moves $net] / [dict get $reading moves vvar]}] 1.0 0.1 "$net against vvar in the path step"
        near [expr {[dict get $reading drift $net] / [dict get $reading moves vvar]}] 0.0 0.02 "drift of $net in the path step"
    }
    near [pnoise::path_ratio $reading $gains] 1.0 0.02 "vvar path against its parts"
}

# K_I and paths

check "K_I from Gamma_dc" {
    global pi
    # a mean sensitivity of 1e12 rad/C drifts 1e12/(2 pi) Hz per ampere
    set grid [pnoise::fourier_grid {1e12 3e11 -2e11}]
    set pnoise::state [dict create isf [dict create xvco.tail [dict create series {1e12 3e11 -2e11} grid $grid]] \
        tuning_result [dict create ki_step [expr {1e12 / (2.0 * $pi) * 1.02}]]]
    near [expr {[pnoise::ki_from_isf] * 2.0 * $pi}] 1e12 1.0 "K_I"
    pnoise::check_ki
    if {![dict get $pnoise::state ki agree]} {
        error "2% apart judged as disagreeing"
    }
    dict set pnoise::state tuning_result ki_step [expr {1e12 / (2.0 * $pi) * 1.04}]
    pnoise::check_ki
    if {[dict get $pnoise::state ki agree]} {
        error "4% apart judged as agreeing"
    }
    dict set pnoise::state tuning_result ki_step [expr {-1e12 / (2.0 * $pi)}]
    pnoise::check_ki
    if {[dict get $pnoise::state ki agree]} {
        error "a swapped sign judged as agreeing"
    }
}

check "frequency noise splits by path and keeps its total" {
    set split [pnoise::split_fm 1e-12 3.0 1.0 0.0]
    near [dict get $split vvar] 0.75e-12 1e-24 "vvar share"
    near [dict get $split rest] 0.25e-12 1e-24 "rest share"
    set split [pnoise::split_fm 1e-12 0.0 0.0 0.0]
    near [dict get $split rest] 1e-12 1e-24 "no split"
    expect_error {pnoise::split_fm 1e-12 -1.0 1.0 0.0} {negative}
    if {[pnoise::path_of_group tail] ne "tail" || [pnoise::path_of_group bias] ne "tail" ||
        [pnoise::path_of_group varbias] ne "vvar" || [pnoise::path_of_group pair] ne "rest" ||
        [pnoise::path_of_group bank] ne "rest" || [pnoise::path_of_group harness] ne "rest"} {
        error "groups go to the wrong paths"
    }
}

check "sources on filtered and bypassed nets are mapped" {
    set elements [dict create \
        m.xv.xt.mt [dict create type m nets {tail gt vdd vdd}] \
        r.xv.xt.rf [dict create type r nets {vbpr gt}] \
        m.xv.xt.mbn [dict create type m nets {vbpr buf_en_b gt vss}] \
        m.xv.xt.mbp [dict create type m nets {vbpr buf_en gt vdd}] \
        c.xv.xt.cf [dict create type c nets {gt vdd}] \
        m.xv.xd.md [dict create type m nets {vbpr vbpr vdd vdd}] \
        r.xv.xv.rga [dict create type r nets {vvar ga}] \
        c.xv.xv.cca [dict create type c nets {a ga}] \
        r.xv.xx.riso [dict create type r nets {island1 island2}]]
    set graph [pnoise::net_graph $elements]
    set pnoise::measured {p n a b tail}
    set pnoise::supplies {0 vss vdd}
    expect_landings $graph {
        r.xv.xt.rf {vbpr gt} {mapped {tail vss}}
        m.xv.xt.mbn {vbpr gt} {mapped {tail vss}}
        m.xv.xt.mbp {vbpr gt} {mapped {tail vss}}
        r.xv.xv.rga {vvar ga} {mapped {a vss}}
        r.xv.xx.riso {island1 island2} {unmapped {}}
    }
    set generators [list [dict create vector onoise_r.xv.xx.riso device r.xv.xx.riso \
        generator thermal nets {island1 island2} state unmapped]]
    expect_error {pnoise::check_mapping $generators [dict create onoise_r.xv.xx.riso {1e-20}]} {r.xv.xx.riso}
    expect_error {pnoise::check_mapping $generators [dict create]} {has no density}
}

if {[llength $missed]} {
    puts "missed: [join $missed {; }]"
}
puts "$passed passed, $failed failed"
exit 0
