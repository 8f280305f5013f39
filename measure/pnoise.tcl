set here [file dirname [file normalize [info script]]]
source [file join $here pnoise_math.tcl]
source [file join $here pnoise_spice.tcl]

namespace eval pnoise {
    variable nodes {p n a b tail}
    variable measured {}
    variable supplies {0 vss vdd vsup vref vtn}
    variable groups {pair tail coil varbias bank bias buffer harness}

    variable offset 1e6
    variable first_pass 600e-9
    variable injections 16
    variable spacing 20
    variable relative_charge 1e-3
    variable steps_per_period 200
    variable nominal 1.25e9
    variable kick_length 5e-9
    variable kick_step 10e-12
    variable tuning_step 0.02
    variable tuning_dwell 20e-9
    variable harmonics 5
    variable settings
}

proc pnoise::setting {name {default ""}} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {
        return $env($name)
    }
    if {$default ne ""} {
        return $default
    }
    error "environment variable $name is not set"
}

proc pnoise::flat {node} {
    return "xvco.$node"
}

# decks

proc pnoise::harness {} {
    return {vsup vsup 0 {vdd}
rsup vsup vdd 0.1
vvss vss 0 0
vref vref 0 {vdd}
iref vref iref 20u
vtn vtn 0 0.8
rtn vtn vtune 1k
rc2 code2 vss 1k
rc1 code1 vdd 1k
rc0 code0 vdd 1k
rpd pd vss 1k
rbe buf_en vdd 1k
xvco vdd vss iref vtune code2 code1 code0 pd buf_en buf_en ckout ckdiv conhat_vco
xl1 ckout vss vss vdd vdd ckout_load sky130_fd_sc_hd__clkbuf_8
cl1 ckout vss 20f
xl2 ckdiv vss vss vdd vdd ckdiv_load sky130_fd_sc_hd__clkbuf_8
cl2 ckdiv vss 20f
}
}

proc pnoise::write_deck {name body control} {
    variable settings
    set path [file join [dict get $settings dir] $name.sp]
    set text "* conhat pnoise $name\n"
    append text ".include \"[dict get $settings header]\"\n"
    append text ".include \"[dict get $settings netlist]\"\n"
    append text ".include \"[dict get $settings top]\"\n"
    append text ".temp [dict get $settings temp]\n\n"
    append text [harness] \n $body \n
    append text ".options method=trap reltol=1e-4\n\n"
    append text ".control\nset num_threads=1\nset filetype=ascii\n$control\n.endc\n.end\n"
    write_file $path $text
    return $path
}

proc pnoise::output {name} {
    variable settings
    return [file join [dict get $settings dir] $name]
}

proc pnoise::pwl {name plus minus points} {
    set line "$name $plus $minus pwl("
    set words {}
    foreach {t v} $points {
        lappend words [format %.12e $t] [format %.6e $v]
    }
    set text $line
    set column 0
    foreach word $words {
        if {$column == 8} {
            append text "\n+ "
            set column 0
        }
        append text "$word "
        incr column
    }
    return "[string trimright $text])\n"
}

proc pnoise::gaussian {} {
    set u [expr {max(rand(), 1e-300)}]
    set v [expr {rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1.0) * $v)}]
}

# The start-up current is white noise at the density that .noise gives across
# p-n at the nominal frequency, drawn from Tcl's generator seeded by the run's
# seed, because trnoise cannot be seeded.
proc pnoise::kick_source {density} {
    variable kick_length
    variable kick_step
    variable settings
    expr {srand([dict get $settings seed])}
    set sigma [expr {sqrt($density / (2.0 * $kick_step))}]
    set points {0 0}
    set count [expr {int(round($kick_length / $kick_step))}]
    for {set i 1} {$i < $count} {incr i} {
        lappend points [expr {$i * $kick_step}] [expr {$sigma * [gaussian]}]
    }
    lappend points [expr {$count * $kick_step}] 0
    return [pwl ikick [flat n] [flat p] $points]
}

proc pnoise::save_table {file vectors} {
    return "set numdgt=15\nset wr_singlescale\nset wr_vecnames\nwrdata [output $file] $vectors"
}

# netlist analysis

proc pnoise::device_path {name} {
    set dot [string first . $name]
    if {$dot < 0} {
        return ""
    }
    return [string range $name $dot+1 end]
}

proc pnoise::is_macro {name} {
    return [string match xvco.* [device_path $name]]
}

proc pnoise::generator_nets {element generator} {
    set nets [dict get $element nets]
    if {[dict get $element type] ne "m"} {
        return [lrange $nets 0 1]
    }
    lassign $nets drain gate source body
    switch -- $generator {
        igs { return [list $gate $source] }
        igd { return [list $gate $drain] }
        igb { return [list $gate $body] }
        rg { return [list $gate $gate] }
        rbpb { return [list $body $body] }
        rbdb - rbpd { return [list $body $drain] }
        rbsb - rbps { return [list $body $source] }
        default { return [list $drain $source] }
    }
}

proc pnoise::analyse_netlist {elements} {
    variable measured
    variable supplies
    set nets [dict create]
    dict for {name element} $elements {
        foreach net [dict get $element nets] {
            dict incr nets $net
        }
    }
    foreach node $measured {
        if {![dict exists $nets $node]} {
            error "the top level has no net $node"
        }
    }
    set stops [concat $supplies $measured]
    set graph [net_graph $elements]

    set varying [bias_network $elements [list [flat vvar] vtune] $stops]
    set tuning {}
    foreach net $varying {
        set resistors 0
        set others 0
        dict for {name element} $elements {
            if {$net in [dict get $element nets]} {
                if {[dict get $element type] eq "r"} {
                    incr resistors
                } else {
                    incr others
                }
            }
        }
        # a poly resistor's own inner net
        if {$resistors == 2 && $others == 0} {
            continue
        }
        lappend tuning $net
    }

    set coil_nets {}
    dict for {name element} $elements {
        if {[dict get $element type] eq "l"} {
            foreach net [dict get $element nets] {
                if {$net ni $stops} {
                    lappend coil_nets $net
                }
            }
        }
    }

    set switched {}
    set channel_nets {}
    dict for {name element} $elements {
        if {[dict get $element type] eq "m"} {
            lappend channel_nets [lindex [dict get $element nets] 0] [lindex [dict get $element nets] 2]
        }
    }
    dict for {name element} $elements {
        if {[dict get $element type] ne "c"} {
            continue
        }
        lassign [dict get $element nets] x y
        foreach {inner outer} [list $x $y $y $x] {
            if {$outer in [list [flat a] [flat b]] && $inner ni $stops && $inner in $channel_nets} {
                lappend switched $inner
            }
        }
    }
    set bank [resistor_reach $elements [lsort -unique $switched] $stops]

    dict set result graph $graph
    dict set result tuning [lsort $tuning]
    dict set result varying $varying
    dict set result coil_nets [lsort -unique $coil_nets]
    dict set result bank $bank
    return $result
}

proc pnoise::resistor_reach {elements roots stops} {
    set reached $roots
    set changed 1
    while {$changed} {
        set changed 0
        dict for {name element} $elements {
            if {[dict get $element type] ne "r"} {
                continue
            }
            lassign [dict get $element nets] x y
            foreach {from to} [list $x $y $y $x] {
                if {$from in $reached && $to ni $reached && $to ni $stops} {
                    lappend reached $to
                    set changed 1
                }
            }
        }
    }
    return $reached
}

proc pnoise::classify {name element landing analysis} {
    set nets [dict get $element nets]
    set type [dict get $element type]
    if {![is_macro $name]} {
        return harness
    }
    if {$type eq "r"} {
        foreach net $nets {
            if {$net in [dict get $analysis coil_nets]} {
                return coil
            }
        }
    }
    if {$type eq "m"} {
        set channel [lsort -unique [list [lindex $nets 0] [lindex $nets 2]]]
        set core [list [flat p] [flat n] [flat tail] vss]
        set inside 1
        foreach net $channel {
            if {$net ni $core} {
                set inside 0
            }
        }
        if {$inside && ([flat p] in $channel || [flat n] in $channel)} {
            return pair
        }
        if {$channel eq [lsort [list [flat tail] vdd]]} {
            return tail
        }
    }
    foreach net $nets {
        if {$net in [dict get $analysis bank]} {
            return bank
        }
    }
    foreach net $nets {
        if {$net in [dict get $analysis varying]} {
            return varbias
        }
    }
    if {[flat tail] in $landing} {
        return bias
    }
    return buffer
}

# Every source is carried to the measured nodes by its terminal nets. A source
# with one end on a measured node or a supply is taken between that net and
# the node that its other end reaches. A source with both ends inside is taken
# between the nodes that its ends reach, if they are equally near, and
# otherwise from the nearer one to ground, which is how a gate-side source
# reaches the tail through the tail's gm.
proc pnoise::land_source {graph name nets} {
    variable measured
    variable supplies
    lassign $nets u v
    if {$u eq $v} {
        return [list zero {}]
    }
    lassign [landing $graph $u $measured $supplies $name] lu du
    lassign [landing $graph $v $measured $supplies $name] lv dv
    if {$lu eq "" && $lv eq ""} {
        return [list unmapped {}]
    }
    set fixed [expr {($lu ne "" && $du == 0) || ($lv ne "" && $dv == 0)}]
    if {$lu eq "" || $lv eq ""} {
        if {$fixed} {
            return [list unmapped {}]
        }
        set lu [expr {$lu eq "" ? $lv : $lu}]
        set lv $lu
    } elseif {!$fixed && $du != $dv} {
        set lu [expr {$du < $dv ? $lu : $lv}]
        set lv $lu
    }
    if {$lu eq $lv} {
        if {$lu in $measured} {
            return [list mapped [list $lu vss]]
        }
        return [list zero {}]
    }
    if {$lu in $supplies && $lv in $supplies} {
        return [list zero {}]
    }
    return [list mapped [list $lu $lv]]
}

# first pass

proc pnoise::cycle_stats {times values crossings} {
    set peaks {}
    set lows {}
    set index 0
    set count [llength $crossings]
    set high -1e300
    set low 1e300
    foreach t $times v $values {
        if {$index < $count && $t >= [lindex $crossings $index]} {
            if {$index > 0} {
                lappend peaks $high
                lappend lows $low
            }
            incr index
            set high -1e300
            set low 1e300
        }
        if {$index > 0} {
            set high [expr {max($high, $v)}]
            set low [expr {min($low, $v)}]
        }
    }
    set swings {}
    foreach high $peaks low $lows {
        lappend swings [expr {0.5 * ($high - $low)}]
    }
    return $swings
}

# values of a waveform on the uniform phase grid, averaged over cycles
proc pnoise::phase_profile {times values crossings first last} {
    variable grid
    set profile [lrepeat $grid 0.0]
    set used 0
    set position 0
    set total [llength $times]
    for {set m $first} {$m < $last} {incr m} {
        set start [lindex $crossings $m]
        set period [expr {[lindex $crossings $m+1] - $start}]
        for {set i 0} {$i < $grid} {incr i} {
            set t [expr {$start + $period * $i / double($grid)}]
            while {$position < $total - 2 && [lindex $times $position+1] < $t} {
                incr position
            }
            set t0 [lindex $times $position]
            set t1 [lindex $times $position+1]
            set v0 [lindex $values $position]
            set v1 [lindex $values $position+1]
            set value [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
            lset profile $i [expr {[lindex $profile $i] + $value}]
        }
        incr used
    }
    set result {}
    foreach value $profile {
        lappend result [expr {$value / $used}]
    }
    return $result
}

proc pnoise::crossing_model {crossings} {
    set count [llength $crossings]
    set first [expr {max(0, $count - 40)}]
    set xs {}
    set ys {}
    for {set i $first} {$i < $count} {incr i} {
        lappend xs $i
        lappend ys [lindex $crossings $i]
    }
    return [fit_line $xs $ys]
}

proc pnoise::crossing_time {crossings index phase} {
    set start [lindex $crossings $index]
    return [expr {$start + $phase * ([lindex $crossings $index+1] - $start)}]
}

# A run that departs from the injection-free pass before its first injection
# cannot be read against it.
proc pnoise::check_alignment {crossings reference start name} {
    set worst 0.0
    foreach a $crossings b $reference {
        if {$a eq "" || $b eq "" || $a >= $start} {
            break
        }
        set worst [expr {max($worst, abs($a - $b))}]
    }
    if {$worst > 1e-15} {
        error "$name departs from the first pass by [format %.3g $worst] s before its first injection"
    }
}

# Nodes that move together, such as the two sides of a closed bank switch,
# cannot be told apart by their steps, so each such group gets one gain on its
# mean voltage.
proc pnoise::tuning_clusters {columns} {
    set count [llength $columns]
    set owner {}
    for {set i 0} {$i < $count} {incr i} {
        lappend owner $i
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set k [expr {$i + 1}]} {$k < $count} {incr k} {
            set sii 0.0
            set skk 0.0
            set sik 0.0
            foreach a [lindex $columns $i] b [lindex $columns $k] {
                set sii [expr {$sii + $a * $a}]
                set skk [expr {$skk + $b * $b}]
                set sik [expr {$sik + $a * $b}]
            }
            if {$sii > 0.0 && $skk > 0.0 && abs($sik) / sqrt($sii * $skk) > 0.99999} {
                set from [lindex $owner $k]
                set to [lindex $owner $i]
                for {set n 0} {$n < $count} {incr n} {
                    if {[lindex $owner $n] == $from} {
                        lset owner $n $to
                    }
                }
            }
        }
    }
    set clusters [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend clusters [lindex $owner $i] $i
    }
    return [dict values $clusters]
}

proc pnoise::cycle_means {times values crossings} {
    set means {}
    set index 0
    set count [llength $crossings]
    set sum 0.0
    set span 0.0
    set previous_t ""
    foreach t $times v $values {
        if {$previous_t ne "" && $index > 0} {
            set sum [expr {$sum + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
            set span [expr {$span + $t - $previous_t}]
        }
        if {$index < $count && $t >= [lindex $crossings $index]} {
            if {$index > 0} {
                lappend means [expr {$sum / $span}]
            }
            incr index
            set sum 0.0
            set span 0.0
        }
        set previous_t $t
        set previous_v $v
    }
    return $means
}

proc pnoise::main {} {
    variable nodes
    variable measured
    variable supplies
    variable groups
    variable settings
    variable offset
    variable first_pass
    variable injections
    variable spacing
    variable relative_charge
    variable steps_per_period
    variable nominal
    variable tuning_step
    variable tuning_dwell
    variable harmonics
    variable grid
    variable pi

    set start_clock [clock milliseconds]
    # a nominal run has no seed, and its header seeds ngspice with 1
    set settings [dict create \
        header [file normalize [setting SIGNOFF_HEADER]] \
        netlist [file normalize [setting SIGNOFF_NETLIST]] \
        top [file normalize [file join [pwd] circuits conhat_vco.spice]] \
        dir [file normalize [setting SIGNOFF_DIR]] \
        temp [setting SIGNOFF_TEMP] \
        seed [setting SIGNOFF_SEED 1]]
    foreach key {header netlist top} {
        if {![file readable [dict get $settings $key]]} {
            error "[dict get $settings $key] is missing"
        }
    }
    if {![string is double -strict [dict get $settings temp]]} {
        error "SIGNOFF_TEMP is not a number"
    }
    if {![string is integer -strict [dict get $settings seed]]} {
        error "SIGNOFF_SEED is not an integer"
    }
    file mkdir [dict get $settings dir]
    cd [dict get $settings dir]

    # every deck of the run reads one copy of the top level, taken now, because
    # the circuits can change while the run is going
    set top [output conhat_vco.spice]
    file copy -force [dict get $settings top] $top
    dict set settings top $top
    set measured {}
    foreach node $nodes {
        lappend measured [flat $node]
    }

    # listing and operating point
    set deck [write_deck listing "" "listing e > [output listing.txt]\nop"]
    run_decks [list $deck]
    set elements [read_listing [output listing.txt]]
    set analysis [analyse_netlist $elements]
    set graph [dict get $analysis graph]
    set tuning [dict get $analysis tuning]
    if {[llength $tuning] == 0} {
        error "no varactor or bank bias net found from vvar"
    }

    # impedances for the start-up current, charge swings and tuning steps
    set body "ipn [flat n] [flat p] dc 0 ac 1\n"
    set control "set sqrnoise\n"
    append control "noise v([flat p],[flat n]) ipn lin 1 $nominal $nominal\n"
    append control "write [output probe_pn.raw] inoise_spectrum onoise_spectrum\n"
    set index 0
    foreach net [concat $measured $tuning] {
        append body "iprobe$index vss $net dc 0 ac 1\n"
        if {$net in $measured} {
            append control "noise v($net) iprobe$index lin 1 [expr {10 * $nominal}] [expr {10 * $nominal}]\n"
        } else {
            append control "noise v($net) iprobe$index lin 1 1e3 1e3\n"
        }
        append control "write [output probe_$index.raw] inoise_spectrum onoise_spectrum\n"
        incr index
    }
    run_decks [list [write_deck probe $body $control]]
    set raw [dict get [read_raw [output probe_pn.raw]] data]
    set kick_density [lindex [dict get $raw inoise_spectrum] 0]
    set index 0
    set capacitance [dict create]
    set resistance [dict create]
    foreach net [concat $measured $tuning] {
        set raw [dict get [read_raw [output probe_$index.raw]] data]
        set impedance [expr {sqrt([lindex [dict get $raw onoise_spectrum] 0] / [lindex [dict get $raw inoise_spectrum] 0])}]
        if {$net in $measured} {
            dict set capacitance $net [expr {1.0 / (2.0 * $pi * 10 * $nominal * $impedance)}]
        } else {
            dict set resistance $net $impedance
        }
        incr index
    }

    # noise modulating functions for the pair and the tail
    set modulated {}
    dict for {name element} $elements {
        if {[dict get $element type] eq "m" && [is_macro $name]} {
            set group [classify $name $element {} $analysis]
            if {$group in {pair tail}} {
                lappend modulated $name
            }
        }
    }
    set kick [kick_source $kick_density]
    set saved [list v([flat p]) v([flat n]) v([flat a]) v([flat b]) v([flat tail])]
    set written [list d v([flat p]) v([flat n]) v([flat a]) v([flat b]) v([flat tail])]
    foreach name $modulated {
        lappend saved "@$name\[gm\]" "@$name\[gds\]"
        lappend written "@$name\[gm\]" "@$name\[gds\]"
    }
    # every transient takes the same step so that the runs agree, sample for
    # sample, up to their first injection
    set step [expr {1.0 / ($nominal * $steps_per_period)}]
    set tuning_voltages {}
    foreach net $tuning {
        lappend saved v($net)
        lappend tuning_voltages v($net)
    }
    # The first pass runs on past the steady state, because it is also the
    # reference that the injection and tuning runs are read against.
    set control "save [join $saved]\ntran $step $first_pass 0 $step\n"
    append control "let d = v([flat p]) - v([flat n])\n"
    append control [save_table first.txt [join $written]]\n
    append control "wrdata [output first_tuning.txt] d [join $tuning_voltages]"
    run_decks [list [write_deck first $kick $control]]

    set table [read_table [output first.txt]]
    set data [dict get $table data]
    set times [dict get $data time]
    set difference [dict get $data d]
    set crossings [crossings $times $difference rising]
    if {[llength $crossings] < 100} {
        error "the first pass shows [llength $crossings] rising crossings, no steady oscillation"
    }
    # The amplitude still creeps by about 0.1% in 20 ns while the bias settles,
    # so steady means within 1% of its final value. Reading every run against
    # this pass takes out what creep remains.
    set swings [cycle_stats $times $difference $crossings]
    set final [mean [lrange $swings end-9 end]]
    set settled 0
    for {set m [expr {[llength $swings] - 1}]} {$m >= 0} {incr m -1} {
        if {abs([lindex $swings $m] - $final) > 0.01 * $final} {
            set settled [expr {$m + 1}]
            break
        }
    }
    if {[llength $swings] - $settled < 40} {
        error "the amplitude is not steady within [format %.0f [expr {$first_pass * 1e9}]] ns"
    }
    set period [lindex [crossing_model $crossings] 1]
    set f0 [expr {1.0 / $period}]
    lassign [third_harmonic $times $difference [lindex $crossings end-20] [lindex $crossings end] 20] \
        h3_ratio h3_phase fundamental
    set node_swing [dict create]
    foreach net $measured {
        set values [dict get $data v($net)]
        dict set node_swing $net [mean [lrange [cycle_stats $times $values $crossings] end-9 end]]
    }
    set last [expr {[llength $crossings] - 1}]
    set nmf [dict create]
    foreach name $modulated {
        set gm [dict get $data "@$name\[gm\]"]
        set gds [dict get $data "@$name\[gds\]"]
        set conductance {}
        foreach a $gm b $gds {
            lappend conductance [expr {$a + $b}]
        }
        set gm_profile [phase_profile $times $gm $crossings [expr {$last - 10}] $last]
        set g_profile [phase_profile $times $conductance $crossings [expr {$last - 10}] $last]
        set gm_op [lindex $gm 0]
        set g_op [lindex $conductance 0]
        if {$gm_op <= 0.0 || $g_op <= 0.0} {
            error "$name has no conductance at the operating point"
        }
        set thermal {}
        set flicker {}
        foreach a $gm_profile b $g_profile {
            lappend thermal [expr {sqrt(max($b, 0.0) / $g_op)}]
            lappend flicker [expr {abs($a) / $gm_op}]
        }
        dict set nmf $name [dict create thermal $thermal flicker $flicker]
    }

    # injection schedule, one phase per injection spread over a cycle
    set first_index [expr {max($settled, 10) + 5}]
    set end_index [expr {$first_index + $spacing * ($injections - 1) + $spacing + 4}]
    if {$end_index + 2 >= [llength $crossings]} {
        error "the injections would run past the first pass, which must be their reference"
    }
    set schedule {}
    for {set j 0} {$j < $injections} {incr j} {
        set phase [expr {($j + 0.5) / $injections}]
        lappend schedule [crossing_time $crossings [expr {$first_index + $spacing * $j}] $phase]
    }
    set stop [lindex $crossings $end_index]

    # Every node takes the same charge, a fixed part of the swing at p. The
    # tail swings far less than the tank, and its own part would move it by
    # less than the simulator resolves.
    set decks {}
    set charges [dict create]
    set charge [expr {$relative_charge * [dict get $capacitance [flat p]] * [dict get $node_swing [flat p]]}]
    foreach node $nodes {
        set net [flat $node]
        set qmax [expr {[dict get $capacitance $net] * [dict get $node_swing $net]}]
        dict set charges $net [list $charge $qmax]
        set current [expr {$charge / 8e-12}]
        set points {0 0}
        foreach t $schedule {
            lappend points [expr {$t - 5e-12}] 0 [expr {$t - 3e-12}] $current \
                [expr {$t + 3e-12}] $current [expr {$t + 5e-12}] 0
        }
        set body $kick[pwl iinj vss $net $points]
        set control "save v([flat p]) v([flat n])\ntran $step $stop 0 $step\n"
        append control "let d = v([flat p]) - v([flat n])\n"
        append control [save_table inject_$node.txt d]
        lappend decks [write_deck inject_$node $body $control]
    }

    # tuning sensitivity of every node that modulates a capacitance
    set tuning_start [lindex $schedule 0]
    set body $kick
    set count 0
    foreach net $tuning {
        set current [expr {$tuning_step / [dict get $resistance $net]}]
        set t [expr {$tuning_start + $tuning_dwell * ($count + 1)}]
        append body [pwl istep$count vss $net [list 0 0 $t 0 [expr {$t + 1e-9}] $current]]
        incr count
    }
    set tuning_stop [expr {$tuning_start + $tuning_dwell * ($count + 1.5)}]
    if {$tuning_stop > [lindex $crossings end-2]} {
        error "the tuning steps run past the first pass, which must be their reference"
    }
    set saved [list v([flat p]) v([flat n])]
    set written [list d]
    foreach net $tuning {
        lappend saved v($net)
        lappend written v($net)
    }
    set control "save [join $saved]\ntran $step $tuning_stop 0 $step\n"
    append control "let d = v([flat p]) - v([flat n])\n"
    append control [save_table tuning.txt [join $written]]
    lappend decks [write_deck tuning $body $control]
    run_decks $decks

    # ISFs
    set isf [dict create]
    foreach node $nodes {
        set net [flat $node]
        set table [read_table [output inject_$node.txt]]
        set data [dict get $table data]
        lassign [dict get $charges $net] charge qmax
        set injected [crossings [dict get $data time] [dict get $data d] rising]
        check_alignment $injected $crossings [lindex $schedule 0] inject_$node
        set record [dict create edge rising charge $charge qmax $qmax \
            crossings $injected injections $schedule reference $crossings]
        if {[catch {isf_from_record $record} result]} {
            error "ISF at $node: $result"
        }
        dict set isf $net $result
    }

    # tuning gains
    set table [read_table [output tuning.txt]]
    set data [dict get $table data]
    set times [dict get $data time]
    set tuning_crossings [crossings $times [dict get $data d] rising]
    check_alignment $tuning_crossings $crossings $tuning_start tuning
    set base [dict get [read_table [output first_tuning.txt]] data]
    set base_times [dict get $base time]
    set first_cycle 0
    while {[lindex $tuning_crossings $first_cycle] < $tuning_start} {
        incr first_cycle
    }
    set last_cycle [expr {min([llength $tuning_crossings], [llength $crossings]) - 2}]
    set shifts {}
    for {set m $first_cycle} {$m <= $last_cycle} {incr m} {
        lappend shifts [expr {1.0 / ([lindex $tuning_crossings $m+1] - [lindex $tuning_crossings $m]) -
            1.0 / ([lindex $crossings $m+1] - [lindex $crossings $m])}]
    }
    set columns {}
    foreach net $tuning {
        set stepped [cycle_means $times [dict get $data v($net)] $tuning_crossings]
        set plain [cycle_means $base_times [dict get $base v($net)] $crossings]
        set column {}
        for {set m $first_cycle} {$m <= $last_cycle} {incr m} {
            lappend column [expr {[lindex $stepped $m] - [lindex $plain $m]}]
        }
        lappend columns $column
    }
    set clusters [tuning_clusters $columns]
    set rows {}
    set targets {}
    for {set index 0} {$index < [llength $shifts]} {incr index} {
        set row {1.0}
        foreach cluster $clusters {
            set sum 0.0
            foreach k $cluster {
                set sum [expr {$sum + [lindex $columns $k $index]}]
            }
            lappend row [expr {$sum / [llength $cluster]}]
        }
        lappend rows $row
        lappend targets [lindex $shifts $index]
    }
    set fit [least_squares $rows $targets]
    set gains [dict create]
    set shared [dict create]
    foreach cluster $clusters value [lrange $fit 1 end] {
        set members {}
        foreach k $cluster {
            lappend members [lindex $tuning $k]
        }
        foreach net $members {
            dict set gains $net [expr {$value / [llength $cluster]}]
            dict set shared $net $members
        }
    }

    # noise densities of every source, referred to its landing nodes
    set pairs [dict create]
    set unmapped {}
    set body ""
    set control "set sqrnoise\n"
    set expression {}
    foreach net $tuning {
        lappend expression "[format %.9e [dict get $gains $net]]*v($net)"
    }
    # fm carries the frequency deviation, sum of K v over the tuning nodes, so
    # that .noise adds the nodes' voltages with their correlation (vvar drives
    # all of them), and L = S_fm / (2 df^2)
    append body "bfm fm 0 v = [join $expression { + }]\n"
    # the generator names come from a first noise run across p-n, and each
    # landing pair then gets its own run
    append body "ipr0 [flat n] [flat p] dc 0 ac 1\n"
    append control "noise v([flat p],[flat n]) ipr0 lin 1 $offset $offset 1\n"
    append control "write [output names.raw]\n"
    run_decks [list [write_deck names $body $control]]
    set control "set sqrnoise\n"
    set names [dict get [read_raw [output names.raw]] names]
    set generators {}
    foreach vector $names {
        set parts [noise_generator $vector $elements]
        if {$parts eq "" || [lindex $parts 1] eq ""} {
            continue
        }
        lassign $parts device generator
        set element [dict get $elements $device]
        set nets [generator_nets $element $generator]
        lassign [land_source $graph $device $nets] state landing
        lappend generators [dict create vector $vector device $device generator $generator \
            nets $nets state $state landing $landing \
            group [classify $device $element $landing $analysis]]
        if {$state eq "mapped"} {
            dict set pairs [join $landing |] 1
        }
    }

    # a noise run over several frequencies adds an integrated plot after its
    # density plot, so each density plot is selected by number before writing
    set plot 0
    set index 0
    set pair_index [dict create]
    foreach key [dict keys $pairs] {
        lassign [split $key |] x y
        append body "ipk$index $y $x dc 0 ac 1\n"
        append control "noise v($x,$y) ipk$index lin 1 $offset $offset 1\n"
        append control "setplot noise[incr plot]\nwrite [output low_$index.raw]\n"
        append control "noise v($x,$y) ipk$index lin $harmonics $f0 [expr {$harmonics * $f0}] 1\n"
        append control "setplot noise[incr plot]\nwrite [output high_$index.raw]\n"
        incr plot
        dict set pair_index $key $index
        incr index
    }
    append control "noise v(fm) ipr0 lin 1 $offset $offset 1\n"
    append control "setplot noise[incr plot]\nwrite [output fm.raw]\n"
    run_decks [list [write_deck noise $body $control]]

    # phase noise
    set zero_grid [lrepeat $grid 0.0]
    set qref [lindex [dict get $charges [flat p]] 1]
    set contributions [dict create]
    foreach group $groups {
        dict set contributions $group 0.0
    }
    set densities [dict create]
    foreach key [dict keys $pairs] {
        set index [dict get $pair_index $key]
        set low [dict get [read_raw [output low_$index.raw]] data]
        set high [dict get [read_raw [output high_$index.raw]] data]
        dict set densities $key [list $low $high]
    }
    set fm_data [dict get [read_raw [output fm.raw]] data]

    set rows {}
    foreach source $generators {
        set vector [dict get $source vector]
        set group [dict get $source group]
        set fm_ratio 0.0
        if {[dict exists $fm_data $vector]} {
            set fm_ratio [fm_ratio [lindex [dict get $fm_data $vector] 0] $offset]
        }
        set ratio 0.0
        set white_low 0.0
        set flicker 0.0
        set at_f0 0.0
        set gamma_rms 0.0
        set gamma_dc 0.0
        if {[dict get $source state] eq "mapped"} {
            set key [join [dict get $source landing] |]
            lassign [dict get $densities $key] low high
            set own {}
            foreach data [list $low $high] {
                set output [dict get $data onoise_spectrum]
                set input [dict get $data inoise_spectrum]
                set values {}
                foreach c [dict get $data $vector] o $output i $input {
                    if {$o <= 0.0 || $i <= 0.0} {
                        error "no transfer to [dict get $source landing] for $vector"
                    }
                    lappend values [expr {$c * $i / $o}]
                }
                lappend own $values
            }
            lassign $own low_values high_values
            if {[noise_kind [dict get $source generator]] eq "flicker"} {
                set flicker [lindex $low_values 0]
                set high_values [lrepeat [llength $high_values] 0.0]
            } else {
                set white_low [lindex $low_values 0]
            }
            set at_f0 [lindex $high_values 0]
            lassign [dict get $source landing] x y
            set difference {}
            set grid_x $zero_grid
            set grid_y $zero_grid
            if {[dict exists $isf $x]} {
                set grid_x [dict get $isf $x grid]
            }
            if {[dict exists $isf $y]} {
                set grid_y [dict get $isf $y grid]
            }
            foreach gx $grid_x gy $grid_y {
                lappend difference [expr {$gx - $gy}]
            }
            set thermal_effective $difference
            set flicker_effective $difference
            set device [dict get $source device]
            if {[dict exists $nmf $device] && [dict get $source generator] in {id 1overf}} {
                set thermal_effective {}
                set flicker_effective {}
                foreach d $difference t [dict get $nmf $device thermal] f [dict get $nmf $device flicker] {
                    lappend thermal_effective [expr {$d * $t}]
                    lappend flicker_effective [expr {$d * $f}]
                }
            }
            set ratio [source_ratio $thermal_effective $flicker_effective $white_low $flicker $high_values $offset]
            set gamma_rms [expr {[rms $thermal_effective] * $qref}]
            set gamma_dc [expr {[mean $flicker_effective] * $qref}]
        } elseif {[dict get $source state] eq "unmapped"} {
            lappend unmapped $source
        }
        dict set contributions $group [expr {[dict get $contributions $group] + $ratio + $fm_ratio}]
        lappend rows [list $vector $group [dict get $source state] [dict get $source nets] \
            [dict get $source landing] $white_low $flicker $at_f0 $gamma_rms $gamma_dc $ratio $fm_ratio]
    }

    # an unmapped source fails unless its own density is negligible
    foreach source $unmapped {
        set vector [dict get $source vector]
        set data [dict get [read_raw [output names.raw]] data]
        set density [lindex [dict get $data $vector] 0]
        set scale [lindex [dict get $data onoise_spectrum] 0]
        if {$density > 1e-6 * $scale} {
            error "noise source $vector on [dict get $source nets] has no path to a measured node"
        }
    }

    set total 0.0
    foreach group $groups {
        set total [expr {$total + [dict get $contributions $group]}]
    }
    if {$total <= 0.0} {
        error "no source reached the oscillator"
    }

    # report
    set report {}
    lappend report "Phase noise at [format %.0f [expr {$offset / 1e6}]] MHz, corner [setting SIGNOFF_CORNER tt], [dict get $settings temp] C, seed [dict get $settings seed]" ""
    lappend report [format "f0 %.4f MHz, amplitude %.4f V (half the peak-to-peak of p-n), h3 ratio %.4f, h3 phase %.1f deg" \
        [expr {$f0 / 1e6}] $final $h3_ratio $h3_phase]
    lappend report [format "total %.2f dBc/Hz" [db $total]] ""
    lappend report "Each node took $injections injections of [format %.3e $charge] C, $spacing cycles apart, read against the injection-free pass of [format %.0f [expr {$first_pass * 1e9}]] ns."
    lappend report "Densities are from .noise at the operating point, at [format %.0f [expr {$offset / 1e6}]] MHz and at f0 to $harmonics f0, referred to each source's landing nodes."
    lappend report "Tuning gains are from [format %.0f [expr {$tuning_step * 1e3}]] mV steps on each node, read against the same pass."
    lappend report "" "ISF by node (Gamma relative to each node's own qmax, fit residual as the floor of a step)"
    foreach net $measured {
        lassign [dict get $charges $net] charge qmax
        set result [dict get $isf $net]
        set gamma_grid {}
        foreach g [dict get $result grid] {
            lappend gamma_grid [expr {$g * $qmax}]
        }
        set steps {}
        set residuals {}
        foreach reading [dict get $result steps] {
            lappend steps [dict get $reading step]
            lappend residuals [dict get $reading residual]
        }
        lappend report [format "%-10s qmax %.4e C, charge %.4e C, Gamma rms %.4f, dc %.4f, step rms %.3e rad, residual %.3e rad, widest gap %.4f cycle" \
            $net $qmax $charge [rms $gamma_grid] [mean $gamma_grid] [rms $steps] [rms $residuals] [dict get $result widest_gap]]
        set points {}
        foreach p [dict get $result phases] s [dict get $result sensitivities] {
            lappend points [format "%.3f:%.4f" $p [expr {$s * $qmax}]]
        }
        lappend report "           phase:Gamma $points"
    }
    lappend report "" "Tuning sensitivity by node (K, MHz/V)"
    foreach net $tuning {
        set note ""
        if {[llength [dict get $shared $net]] > 1} {
            set note "  (moves with [join [lsearch -all -inline -not -exact [dict get $shared $net] $net] {, }])"
        }
        lappend report [format "%-28s %10.4f%s" $net [expr {[dict get $gains $net] / 1e6}] $note]
    }
    lappend report "" "By group"
    foreach group $groups {
        set value [dict get $contributions $group]
        if {$value > 0.0} {
            lappend report [format "%-10s %8.2f dBc/Hz" $group [db $value]]
        } else {
            lappend report [format "%-10s none" $group]
        }
    }
    lappend report "" "Sources (densities in A^2/Hz at the landing nodes, Gamma relative to qmax at p)"
    lappend report [format "%-64s %-8s %-8s %-40s %-11s %-11s %-11s %-8s %-8s %-9s %-9s" \
        source group state landing white flicker at_f0 g_rms g_dc direct fm]
    foreach row [lsort -real -decreasing -index 10 $rows] {
        lassign $row vector group state nets landing white flicker at_f0 gamma_rms gamma_dc ratio fm
        set direct_text -
        set fm_text -
        if {$ratio > 0.0} {
            set direct_text [format %.2f [db $ratio]]
        }
        if {$fm > 0.0} {
            set fm_text [format %.2f [db $fm]]
        }
        lappend report [format "%-64s %-8s %-8s %-40s %-11.4e %-11.4e %-11.4e %-8.4f %-8.4f %-9s %-9s" \
            $vector $group $state [expr {$landing eq "" ? $nets : $landing}] $white $flicker $at_f0 \
            $gamma_rms $gamma_dc $direct_text $fm_text]
    }
    lappend report "" [format "wall time %.1f s" [expr {([clock milliseconds] - $start_clock) / 1000.0}]]
    write_file [output pnoise.txt] "[join $report \n]\n"

    puts [format "pn_1mhz_dbc = %.3f" [db $total]]
    puts [format "f0_mhz = %.4f" [expr {$f0 / 1e6}]]
    puts [format "amp_v = %.4f" $final]
    puts [format "h3_ratio = %.5f" $h3_ratio]
    puts [format "h3_phase_deg = %.2f" $h3_phase]
    foreach group $groups {
        set value [dict get $contributions $group]
        if {$value > 0.0} {
            puts [format "pn_%s_dbc = %.3f" $group [db $value]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pnoise::main} message]} {
        puts stderr "pnoise: $message"
        exit 1
    }
    exit 0
}
