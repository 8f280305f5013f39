set here [file dirname [file normalize [info script]]]
source [file join $here pnoise_math.tcl]
source [file join $here pnoise_spice.tcl]

namespace eval pnoise {
    variable nodes {p n a b tail}
    variable measured {}
    variable supplies {0 vss vdd vsup vref vtn cs0 cs1 cs2}
    variable groups {pair tail coil varbias bank bias buffer harness}
    variable paths {tail vvar rest}

    variable offset 1e6
    variable injections 16
    variable spacing 16

    # the tail's ISF holds strong even harmonics, which 16 phases alias into
    # its dc term, and K_I rests on that term
    variable node_injections {tail 32}
    variable relative_charge 1e-3
    variable steps_per_period 200
    variable nominal 1.25e9
    variable kick_length 5e-9
    variable kick_step 10e-12
    variable harmonics 5

    # frequency search
    variable search_tunes {0.2 0.5 0.8 1.1 1.4}
    variable search_settle 150e-9
    variable search_dwell 50e-9
    variable search_swing 0.2
    variable search_runs 3

    # the first pass allows this long for start-up before the injections
    variable settle_allowance 220e-9

    # Transients start with the filter bypasses closed, so that the varactor
    # gates follow the tank's common-mode shift as the amplitude builds up,
    # and open them here. Behind their 400 kohm the gates would otherwise sit
    # about 90 mV below vvar and creep back over microseconds.
    variable bypass_open 60e-9

    # tuning gains and tail current step
    variable tuning_step 0.02
    variable tuning_dwell 20e-9
    variable tail_step 0.01
    variable capacitance_frequency 1e6

    # K_I from the step and from the tail ISF should agree this well
    variable ki_tolerance 0.03

    variable settings
    variable state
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

proc pnoise::harness {{tune_source ""} {transient 0}} {
    variable settings
    variable bypass_open
    set vdd [dict get $settings vdd]
    if {$tune_source eq ""} {
        set tune_source "vtn vtn 0 [format %.6f [dict get $settings vtune]]"
    }
    set text "vsup vsup 0 {vdd}\nrsup vsup vdd 0.1\nvvss vss 0 0\nvref vref 0 {vdd}\n"
    append text "iref vref iref 20u\n$tune_source\nrtn vtn vtune 1k\n"
    set code [dict get $settings code]
    foreach bit {2 1 0} {
        set level [expr {($code >> $bit) & 1 ? $vdd : 0.0}]
        append text "vc$bit cs$bit 0 dc $level\nrc$bit code$bit cs$bit 1k\n"
    }
    if {$transient} {
        append text [format "vfilter filter_on vss pwl(0 0 %.6e 0 %.6e {vdd})\n" \
            $bypass_open [expr {$bypass_open + 0.1e-9}]]
    } else {
        append text "rfilter filter_on vdd 1k\n"
    }
    append text {rpd pd vss 1k
rbe buf_en vdd 1k
xvco vdd vss iref vtune code2 code1 code0 pd buf_en filter_on ckout ckdiv conhat_vco
xl1 ckout vss vss vdd vdd ckout_load sky130_fd_sc_hd__clkbuf_8
cl1 ckout vss 20f
xl2 ckdiv vss vss vdd vdd ckdiv_load sky130_fd_sc_hd__clkbuf_8
cl2 ckdiv vss 20f
}
    return $text
}

proc pnoise::write_deck {name body control {tune_source ""} {transient 0}} {
    variable settings
    set path [file join [dict get $settings dir] $name.sp]
    set text "* conhat pnoise $name\n"
    append text ".include \"[dict get $settings header]\"\n"
    append text ".include \"[dict get $settings netlist]\"\n"
    append text ".include \"[dict get $settings top]\"\n"
    append text ".temp [dict get $settings temp]\n\n"
    append text [harness $tune_source $transient] \n $body \n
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

# A wiring capacitance (cw in the extracted core and in the blocks' wire
# loads) joins nets that no source's current follows, and on the extracted
# core it would join vvar to a and b in one hop, so the nets are analysed
# without them.
proc pnoise::is_wiring {name element} {
    return [expr {[dict get $element type] eq "c" && [string match cw* [lindex [split $name .] end]]}]
}

proc pnoise::analyse_netlist {all_elements} {
    variable measured
    variable supplies
    set elements [dict filter $all_elements script {name element} {expr {![is_wiring $name $element]}}]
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
                switch -- [dict get $element type] {
                    r { incr resistors }
                    c {}
                    default { incr others }
                }
            }
        }
        # a poly resistor's own inner net, or the joint of two segments of
        # one drawn resistor with only its wiring capacitance on it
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

    # a bank switch joins the inner plates of two capacitors on a and b, where
    # a varactor gate's bypass joins one plate to vvar
    set plates {}
    dict for {name element} $elements {
        if {[dict get $element type] ne "c"} {
            continue
        }
        lassign [dict get $element nets] x y
        foreach {inner outer} [list $x $y $y $x] {
            if {$outer in [list [flat a] [flat b]] && $inner ni $stops} {
                lappend plates $inner
            }
        }
    }
    set switched {}
    dict for {name element} $elements {
        if {[dict get $element type] eq "m"} {
            set channel [list [lindex [dict get $element nets] 0] [lindex [dict get $element nets] 2]]
            if {[lindex $channel 0] in $plates && [lindex $channel 1] in $plates} {
                lappend switched {*}$channel
            }
        }
    }
    set bank [resistor_reach $elements [lsort -unique $switched] $stops]

    dict set result graph $graph
    dict set result pieces [net_pieces $elements]
    dict set result tuning [lsort $tuning]
    dict set result varying $varying
    dict set result coil_nets [lsort -unique $coil_nets]
    dict set result bank $bank
    return $result
}

# An extraction with resistance splits a net into pieces named NET__*, which
# its wiring resistors (rw, rg) join to the net itself.
proc pnoise::net_pieces {elements} {
    set links [dict create]
    dict for {name element} $elements {
        if {[dict get $element type] eq "r" && [regexp {^r[wg]\d+$} [lindex [split $name .] end]]} {
            lassign [dict get $element nets] x y
            dict lappend links $x $y
            dict lappend links $y $x
        }
    }
    set owner [dict create]
    dict for {node around} $links {
        if {[string match *__* $node]} {
            continue
        }
        set queue [list $node]
        while {[llength $queue]} {
            set queue [lassign $queue here]
            foreach next [dict get $links $here] {
                if {[string match *__* $next] && ![dict exists $owner $next]} {
                    dict set owner $next $node
                    lappend queue $next
                }
            }
        }
    }
    return $owner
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
        set pieces [dict get $analysis pieces]
        set channel {}
        foreach net [list [lindex $nets 0] [lindex $nets 2]] {
            lappend channel [expr {[dict exists $pieces $net] ? [dict get $pieces $net] : $net}]
        }
        set channel [lsort -unique $channel]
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
    # a body or gate generator of a device whose other terminals lead on
    # only through its own channel, as in a cascode, goes that way
    if {$lu eq ""} {
        lassign [landing $graph $u $measured $supplies] lu du
    }
    if {$lv eq ""} {
        lassign [landing $graph $v $measured $supplies] lv dv
    }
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


# steps of the measurement, in the order that main runs them

proc pnoise::configure {} {
    variable settings
    variable measured
    variable nodes
    # a nominal run has no seed, and its header seeds ngspice with 1
    set settings [dict create \
        header [file normalize [setting SIGNOFF_HEADER]] \
        netlist [file normalize [setting SIGNOFF_NETLIST]] \
        top [file normalize [file join [pwd] circuits conhat_vco.spice]] \
        dir [file normalize [setting SIGNOFF_DIR]] \
        temp [setting SIGNOFF_TEMP] \
        vdd [setting SIGNOFF_VDD] \
        seed [setting SIGNOFF_SEED 1] \
        code 3 vtune 0.8]
    foreach key {header netlist top} {
        if {![file readable [dict get $settings $key]]} {
            error "[dict get $settings $key] is missing"
        }
    }
    foreach key {temp vdd} {
        if {![string is double -strict [dict get $settings $key]]} {
            error "SIGNOFF_[string toupper $key] is not a number"
        }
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
}

proc pnoise::read_circuit {} {
    variable state
    set deck [write_deck listing "" "listing e > [output listing.txt]\nop"]
    run_decks [list $deck]
    set elements [read_listing [output listing.txt]]
    set analysis [analyse_netlist $elements]
    if {[llength [dict get $analysis tuning]] == 0} {
        error "no varactor or bank bias net found from vvar"
    }
    dict set state elements $elements
    dict set state analysis $analysis
    dict set state graph [dict get $analysis graph]
    dict set state tuning [dict get $analysis tuning]
}

# frequency search

# rising zero of the tank's susceptance across p-n nearest the nominal frequency
proc pnoise::resonance {path} {
    variable nominal
    set data [dict get [read_table $path] data]
    set frequencies [dict get $data frequency]
    set found [crossings $frequencies [dict get $data bim] rising]
    if {[llength $found] == 0} {
        error "[file tail $path] shows no resonance"
    }
    set best [lindex $found 0]
    foreach f $found {
        if {abs($f - $nominal) < abs($best - $nominal)} {
            set best $f
        }
    }
    return $best
}

proc pnoise::interpolate {xs ys x} {
    set count [llength $xs]
    if {$x <= [lindex $xs 0]} {
        set i 0
    } elseif {$x >= [lindex $xs end]} {
        set i [expr {$count - 2}]
    } else {
        set i 0
        while {[lindex $xs $i+1] < $x} {
            incr i
        }
    }
    lassign [lrange $xs $i $i+1] x0 x1
    lassign [lrange $ys $i $i+1] y0 y1
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Small-signal resonance over every code and a few VTUNE values, from .ac
# at the operating point of each.
proc pnoise::resonance_map {} {
    variable settings
    variable search_tunes
    set vdd [dict get $settings vdd]
    set body "ipn [flat n] [flat p] dc 0 ac 1\n"
    set control "set wr_singlescale\nset wr_vecnames\nset numdgt=10\n"
    for {set code 0} {$code < 8} {incr code} {
        foreach bit {2 1 0} {
            append control "alter vc$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0.0}]\n"
        }
        set index 0
        foreach tune $search_tunes {
            append control "alter vtn dc = $tune\nop\nac lin 281 0.6e9 2.0e9\n"
            append control "let bim = imag(1/(v([flat p]) - v([flat n])))\n"
            append control "wrdata [output resonance_${code}_$index.txt] bim\n"
            incr index
        }
    }
    run_decks [list [write_deck resonance $body $control]]
    set map [dict create]
    for {set code 0} {$code < 8} {incr code} {
        set frequencies {}
        for {set index 0} {$index < [llength $search_tunes]} {incr index} {
            lappend frequencies [resonance [output resonance_${code}_$index.txt]]
        }
        dict set map $code $frequencies
    }
    return $map
}

# the VTUNE and frequency nearest the target at one code, from its
# frequencies at the search voltages scaled by the large-signal ratio
proc pnoise::tune_for {frequencies ratios target} {
    variable search_tunes
    set best ""
    set best_error 1e300
    set low [lindex $search_tunes 0]
    set high [lindex $search_tunes end]
    for {set i 0} {$i <= 240} {incr i} {
        set tune [expr {$low + ($high - $low) * $i / 240.0}]
        set f [expr {[interpolate $search_tunes $frequencies $tune] * [interpolate $search_tunes $ratios $tune]}]
        if {abs($f - $target) < $best_error} {
            set best_error [expr {abs($f - $target)}]
            set best [list $tune $f]
        }
    }
    return $best
}

proc pnoise::choose_tuning {map ratios} {
    variable nominal
    set best ""
    set best_score 1e300
    dict for {code frequencies} $map {
        lassign [tune_for $frequencies $ratios $nominal] tune f
        # off target first, then distance from mid-range
        set score [expr {abs($f - $nominal) / $nominal + 0.001 * abs($tune - 0.8)}]
        if {$score < $best_score} {
            set best_score $score
            set best [list $code $tune $f]
        }
    }
    return $best
}

# The large-signal frequency differs from the small-signal resonance by a
# few percent, mostly through the pair's and the varactors' swing, so one
# short transient at the chosen code reads it at two VTUNE values.
proc pnoise::search_transient {name code tune_first tune_second density} {
    variable settings
    variable search_settle
    variable search_dwell
    variable steps_per_period
    variable nominal
    dict set settings code $code
    set switch [expr {$search_settle}]
    set stop [expr {$search_settle + $search_dwell}]
    set source [format "vtn vtn 0 pwl(0 %.6f %.12e %.6f %.12e %.6f)" $tune_first $switch $tune_first \
        [expr {$switch + 1e-9}] $tune_second]
    set step [expr {1.0 / ($nominal * $steps_per_period)}]
    set control "save v([flat p]) v([flat n])\ntran $step $stop 0 $step\n"
    append control "let d = v([flat p]) - v([flat n])\n"
    append control [save_table $name.txt d]
    run_decks [list [write_deck $name [kick_source $density] $control $source 1]]
    set data [dict get [read_table [output $name.txt]] data]
    set found [crossings [dict get $data time] [dict get $data d] rising]
    set result {}
    foreach {from to} [list [expr {$switch - 40e-9}] $switch [expr {$stop - 30e-9}] $stop] {
        set inside {}
        foreach t $found {
            if {$t >= $from && $t <= $to} {
                lappend inside $t
            }
        }
        if {[llength $inside] < 10} {
            error "search run $name shows no steady oscillation between [format %.0f [expr {$from * 1e9}]] and [format %.0f [expr {$to * 1e9}]] ns"
        }
        lappend result [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
    }
    return $result
}

# A secant that reaches further than one swing past its two points runs
# into the flat part of the varactors' curve, where it lands well off
# target, so the search tries the next code instead.
proc pnoise::secant_trusted {chosen first second low high swing} {
    if {$chosen eq "" || $chosen < $low || $chosen > $high} {
        return 0
    }
    return [expr {min(abs($chosen - $first), abs($chosen - $second)) <= $swing + 1e-9}]
}

# the VTUNE at which a line through two readings meets the target
proc pnoise::secant_tune {tune_first f_first tune_second f_second target} {
    if {$f_second == $f_first} {
        return ""
    }
    return [expr {$tune_first + ($target - $f_first) * ($tune_second - $tune_first) / ($f_second - $f_first)}]
}

# The small-signal map picks the code and a first VTUNE. A transient then
# reads the large-signal frequency at that VTUNE and 0.2 V nearer mid-range,
# and VTUNE comes from the line through the two readings. When that line
# leaves the tuning range, the map's next choice is tried once.
proc pnoise::search_frequency {} {
    variable settings
    variable state
    variable search_tunes
    variable search_swing
    variable search_runs
    variable nominal
    set map [resonance_map]
    set ratios [lrepeat [llength $search_tunes] 1.0]
    lassign [choose_tuning $map $ratios] code tune predicted
    set density [pn_density]
    set runs {}
    set low [lindex $search_tunes 0]
    set high [lindex $search_tunes end]
    for {set run 1} {$run <= $search_runs} {incr run} {
        set second [expr {$tune > 0.8 ? $tune - $search_swing : $tune + $search_swing}]
        lassign [search_transient search_$run $code $tune $second $density] f_first f_second
        lappend runs [list $code $tune $f_first $second $f_second]
        set chosen [secant_tune $tune $f_first $second $f_second $nominal]
        if {[secant_trusted $chosen $tune $second $low $high $search_swing]} {
            set tune $chosen
            set predicted $nominal
            break
        }
        if {$run == $search_runs} {
            set tune [expr {abs($f_first - $nominal) < abs($f_second - $nominal) ? $tune : $second}]
            set predicted [expr {abs($f_first - $nominal) < abs($f_second - $nominal) ? $f_first : $f_second}]
            break
        }
        set small [dict get $map $code]
        set r_first [expr {$f_first / [interpolate $search_tunes $small $tune]}]
        set r_second [expr {$f_second / [interpolate $search_tunes $small $second]}]
        set ratios [lrepeat [llength $search_tunes] [expr {($r_first + $r_second) / 2.0}]]
        set remaining [dict remove $map $code]
        lassign [choose_tuning $remaining $ratios] code tune predicted
    }
    dict set settings code $code
    dict set settings vtune $tune
    dict set state search [dict create map $map runs $runs predicted $predicted]
}

# impedances

proc pnoise::pn_density {} {
    variable nominal
    set body "ipn [flat n] [flat p] dc 0 ac 1\n"
    set control "set sqrnoise\nnoise v([flat p],[flat n]) ipn lin 1 $nominal $nominal\n"
    append control "write [output density_pn.raw] inoise_spectrum onoise_spectrum\n"
    run_decks [list [write_deck density $body $control]]
    set raw [dict get [read_raw [output density_pn.raw]] data]
    return [lindex [dict get $raw inoise_spectrum] 0]
}

# start-up current, node capacitances at f0 for the charge swings, and for
# every tuning net its resistance, its capacitance at low frequency and its
# share of a step at vvar
proc pnoise::probe_impedances {} {
    variable state
    variable measured
    variable nominal
    variable pi
    variable capacitance_frequency
    set tuning [dict get $state tuning]
    set generator [flat vvar]
    set body "ipn [flat n] [flat p] dc 0 ac 1\n"
    set control "set sqrnoise\n"
    append control "noise v([flat p],[flat n]) ipn lin 1 $nominal $nominal\n"
    append control "write [output probe_pn.raw] inoise_spectrum onoise_spectrum\n"
    set probes {}
    set index 0
    foreach net [concat $measured $tuning] {
        append body "iprobe$index vss $net dc 0 ac 1\n"
        dict set probes $net iprobe$index
        incr index
    }
    set reads {}
    foreach net $measured {
        lappend reads $net $net [expr {10 * $nominal}] high
    }
    foreach net $tuning {
        lappend reads $net $net 1e3 low $net $net $capacitance_frequency high
        if {$net ne $generator && $generator in $tuning} {
            lappend reads $net $generator 1e3 share
        }
    }
    set files {}
    set index 0
    foreach {net source frequency kind} $reads {
        append control "noise v($net) [dict get $probes $source] lin 1 $frequency $frequency\n"
        append control "write [output probe_$index.raw] inoise_spectrum onoise_spectrum\n"
        lappend files [list $net $kind $index]
        incr index
    }
    run_decks [list [write_deck probe $body $control]]

    set raw [dict get [read_raw [output probe_pn.raw]] data]
    dict set state kick_density [lindex [dict get $raw inoise_spectrum] 0]
    set values [dict create]
    foreach entry $files {
        lassign $entry net kind index
        dict set values $net $kind [noise_impedance [dict get [read_raw [output probe_$index.raw]] data] $net]
    }
    set capacitance [dict create]
    foreach net $measured {
        dict set capacitance $net [expr {1.0 / (2.0 * $pi * 10 * $nominal * [dict get $values $net high])}]
    }
    set network [dict create]
    foreach net $tuning {
        lassign [parallel_rc $net [dict get $values $net low] [dict get $values $net high] $capacitance_frequency] r c
        set share 0.0
        if {$net eq $generator} {
            set share 1.0
        } elseif {[dict exists $values $net share]} {
            set share [expr {[dict get $values $net share] / [dict get $values $generator low]}]
        }
        dict set network $net [dict create resistance $r capacitance $c share $share]
    }
    dict set state capacitance $capacitance
    dict set state network $network
}

# first pass

proc pnoise::modulated_devices {} {
    variable state
    set modulated {}
    dict for {name element} [dict get $state elements] {
        if {[dict get $element type] eq "m" && [is_macro $name]} {
            set group [classify $name $element {} [dict get $state analysis]]
            if {$group in {pair tail}} {
                lappend modulated [list $name $group]
            }
        }
    }
    return $modulated
}

proc pnoise::time_step {} {
    variable nominal
    variable steps_per_period
    return [expr {1.0 / ($nominal * $steps_per_period)}]
}

proc pnoise::injection_count {node} {
    variable injections
    variable node_injections
    if {[dict exists $node_injections $node]} {
        return [dict get $node_injections $node]
    }
    return $injections
}

proc pnoise::injection_span {} {
    variable nodes
    variable spacing
    variable nominal
    set most 0
    foreach node $nodes {
        set most [expr {max($most, [injection_count $node])}]
    }
    return [expr {($spacing * $most + 8) / $nominal}]
}

proc pnoise::tuning_span {} {
    variable state
    variable tuning_dwell
    return [expr {$tuning_dwell * (2 * [llength [dict get $state tuning]] + 2.5)}]
}

# The first pass runs on past the steady state, because it is also the
# reference that the injection and tuning runs are read against.
proc pnoise::first_pass {} {
    variable state
    variable measured
    variable settle_allowance
    set tuning [dict get $state tuning]
    set length [expr {$settle_allowance + max([injection_span], [tuning_span]) + 20e-9}]
    set saved {}
    set written [list d]
    foreach net $measured {
        lappend saved v($net)
        lappend written v($net)
    }
    foreach entry [modulated_devices] {
        lassign $entry name group
        lappend saved "@$name\[gm\]" "@$name\[gds\]"
        lappend written "@$name\[gm\]" "@$name\[gds\]"
        if {$group eq "tail"} {
            lappend saved "@$name\[id\]"
            lappend written "@$name\[id\]"
        }
    }
    set tuning_voltages {}
    foreach net $tuning {
        lappend saved v($net)
        lappend tuning_voltages v($net)
    }
    # every transient takes the same step so that the runs agree, sample for
    # sample, up to their first injection
    set step [time_step]
    set control "save [join $saved]\ntran $step $length 0 $step\n"
    append control "let d = v([flat p]) - v([flat n])\n"
    append control [save_table first.txt [join $written]]\n
    append control "wrdata [output first_tuning.txt] d [join $tuning_voltages]"
    run_decks [list [write_deck first [kick_source [dict get $state kick_density]] $control "" 1]]
    dict set state first_length $length
}

proc pnoise::read_first_pass {} {
    variable state
    variable measured
    variable settle_allowance
    variable bypass_open
    set data [dict get [read_table [output first.txt]] data]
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
    set opened 0
    while {$opened < [llength $crossings] && [lindex $crossings $opened] < $bypass_open + 20e-9} {
        incr opened
    }
    set first_index [expr {max($settled, $opened, 10) + 5}]
    if {[lindex $crossings $first_index] > $settle_allowance} {
        error [format "the amplitude is not steady until %.0f ns, later than the %.0f ns allowed" \
            [expr {[lindex $crossings $first_index] * 1e9}] [expr {$settle_allowance * 1e9}]]
    }
    set f0 [expr {1.0 / [lindex [crossing_model $crossings] 1]}]
    lassign [third_harmonic $times $difference [lindex $crossings end-20] [lindex $crossings end] 20] \
        h3_ratio h3_phase
    set node_swing [dict create]
    foreach net $measured {
        dict set node_swing $net [mean [lrange [cycle_stats $times [dict get $data v($net)] $crossings] end-9 end]]
    }

    # noise modulating functions for the pair and the tail
    set last [expr {[llength $crossings] - 1}]
    set nmf [dict create]
    set tail_current 0.0
    foreach entry [modulated_devices] {
        lassign $entry name group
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
        if {$group eq "tail"} {
            set tail_current [expr {$tail_current + abs([lindex [dict get $data "@$name\[id\]"] 0])}]
        }
    }
    if {$tail_current <= 0.0} {
        error "no tail device carries current at the operating point"
    }
    dict set state first [dict create crossings $crossings first_index $first_index \
        f0 $f0 amplitude $final h3_ratio $h3_ratio h3_phase $h3_phase \
        node_swing $node_swing nmf $nmf tail_current $tail_current]
}

# ISFs

proc pnoise::injection_schedule {node} {
    return [injection_schedule_of [injection_count $node]]
}

proc pnoise::injection_schedule_of {count} {
    variable state
    variable spacing
    set crossings [dict get $state first crossings]
    set first_index [dict get $state first first_index]
    set end_index [expr {$first_index + $spacing * $count + 4}]
    if {$end_index + 2 >= [llength $crossings]} {
        error "$count injections would run past the first pass, which must be their reference"
    }
    set schedule {}
    for {set j 0} {$j < $count} {incr j} {
        set phase [expr {($j + 0.5) / $count}]
        lappend schedule [crossing_time $crossings [expr {$first_index + $spacing * $j}] $phase]
    }
    return [list $schedule [lindex $crossings $end_index]]
}

# The breakpoints of the injection sources realign the time grid, which
# alone moves the phase by about a tenth of a step. A run with the same
# breakpoints and no charge reads that offset at every injection, and each
# node's steps are taken less it.
proc pnoise::null_steps {count kick} {
    variable state
    lassign [injection_schedule_of $count] schedule stop
    set points {0 0}
    foreach t $schedule {
        lappend points [expr {$t - 5e-12}] 0 [expr {$t - 3e-12}] 0 [expr {$t + 3e-12}] 0 [expr {$t + 5e-12}] 0
    }
    set control "save v([flat p]) v([flat n])\ntran [time_step] $stop 0 [time_step]\n"
    append control "let d = v([flat p]) - v([flat n])\n"
    append control [save_table null_$count.txt d]
    run_decks [list [write_deck null_$count $kick[pwl iinj vss [flat p] $points] $control "" 1]]
    set crossings [dict get $state first crossings]
    set data [dict get [read_table [output null_$count.txt]] data]
    set found [crossings [dict get $data time] [dict get $data d] rising]
    check_alignment $found $crossings [lindex $schedule 0] null_$count
    set result {}
    foreach step [phase_steps $found $schedule 1.0 -reference $crossings] {
        lappend result [dict get $step step]
    }
    return $result
}

proc pnoise::measure_isfs {} {
    variable state
    variable nodes
    variable relative_charge
    set first [dict get $state first]
    set crossings [dict get $first crossings]
    set capacitance [dict get $state capacitance]

    # Every node takes the same charge, a fixed part of the swing at p. The
    # tail swings far less than the tank, and its own part would move it by
    # less than the simulator resolves.
    set swing [dict get $first node_swing]
    set charge [expr {$relative_charge * [dict get $capacitance [flat p]] * [dict get $swing [flat p]]}]
    set kick [kick_source [dict get $state kick_density]]
    set step [time_step]
    set nulls [dict create]
    foreach node $nodes {
        set count [injection_count $node]
        if {![dict exists $nulls $count]} {
            dict set nulls $count [null_steps $count $kick]
        }
    }
    set charges [dict create]
    set isf [dict create]
    foreach node $nodes {
        set net [flat $node]
        lassign [injection_schedule $node] schedule stop
        set qmax [expr {[dict get $capacitance $net] * [dict get $swing $net]}]
        dict set charges $net [list $charge $qmax]
        set current [expr {$charge / 8e-12}]
        set points {0 0}
        foreach t $schedule {
            lappend points [expr {$t - 5e-12}] 0 [expr {$t - 3e-12}] $current \
                [expr {$t + 3e-12}] $current [expr {$t + 5e-12}] 0
        }
        set control "save v([flat p]) v([flat n])\ntran $step $stop 0 $step\n"
        append control "let d = v([flat p]) - v([flat n])\n"
        append control [save_table inject_$node.txt d]
        run_decks [list [write_deck inject_$node $kick[pwl iinj vss $net $points] $control "" 1]]

        set data [dict get [read_table [output inject_$node.txt]] data]
        set injected [crossings [dict get $data time] [dict get $data d] rising]
        check_alignment $injected $crossings [lindex $schedule 0] inject_$node
        set record [dict create edge rising charge $charge qmax $qmax \
            crossings $injected injections $schedule reference $crossings \
            null [dict get $nulls [injection_count $node]]]
        if {[catch {isf_from_record $record} result]} {
            error "ISF at $node: $result"
        }
        dict set isf $net $result
    }
    dict set state charges $charges
    dict set state isf $isf
    dict set state nulls $nulls
}

# tuning gains and tail current step

# Each tuning net steps up for one dwell and down for the next, and then
# returns; its gain is read between the two levels, so that the curvature of
# the frequency against the net (the varactors near the knee of their C-V
# curve change their slope by a fifth in 20 mV) does not enter it and no net
# is read at another's level. The tail current steps the same way.
proc pnoise::measure_tuning {} {
    variable state
    variable tuning_step
    variable tuning_dwell
    variable tail_step
    set tuning [dict get $state tuning]
    set network [dict get $state network]
    set first [dict get $state first]
    set crossings [dict get $first crossings]
    if {[flat vvar] ni $tuning} {
        error "vvar is not among the tuning nets"
    }

    # mid-cycle, as the injections, so that no crossing sits on the first step
    set start [crossing_time $crossings [dict get $first first_index] 0.5]
    set starts {}
    set body [kick_source [dict get $state kick_density]]
    set count 0
    foreach net $tuning {
        set t [expr {$start + 2 * $tuning_dwell * $count}]
        lappend starts $t [expr {$t + $tuning_dwell}]
        set r [dict get $network $net resistance]
        set c [dict get $network $net capacitance]
        append body [pwl istep$count vss $net [step_sequence [central_events $t $tuning_dwell \
            [expr {$tuning_step * $c}] [expr {$tuning_step / $r}]]]]
        incr count
    }
    set t [expr {$start + 2 * $tuning_dwell * $count}]
    lappend starts $t [expr {$t + $tuning_dwell}]
    set tail_delta [expr {$tail_step * [dict get $first tail_current]}]
    append body [pwl itail vss [flat tail] [step_sequence [central_events $t $tuning_dwell 0.0 $tail_delta]]]
    set stop [expr {$t + 2 * $tuning_dwell + 2e-9}]
    set readings [stepped_readings tuning $body $start $starts $stop]

    # the readings between the two levels of each step
    set central {}
    for {set k 1} {$k < [llength $readings]} {incr k 2} {
        lappend central [lindex $readings $k]
    }
    set solution [solve_gains $tuning [lrange $central 0 end-1]]
    set gains [dict get $solution gains]
    set tail_reading [lindex $central end]
    set ki_step [expr {-[dict get $tail_reading shift] / (2.0 * $tail_delta)}]
    set settling [dict create]
    foreach net $tuning reading [lrange $central 0 end-1] {
        dict set settling $net [expr {abs([dict get $reading drift $net] / [dict get $reading moves $net])}]
    }
    set pairs [check_pairs $gains [mirror_pairs $tuning]]
    dict set state tuning_result [dict create gains $gains solution $solution readings $central \
        ki_step $ki_step tail_delta $tail_delta settling $settling pairs $pairs]
    measure_path $start
}

# The vvar path as a whole: vvar steps up and down with every net behind it
# brought to its share of the step at once, as a check of the gains of its
# parts.
proc pnoise::measure_path {start} {
    variable state
    variable tuning_step
    variable tuning_dwell
    set network [dict get $state network]
    set solution [dict get $state tuning_result solution]
    set generator [flat vvar]
    set body [kick_source [dict get $state kick_density]]
    set index 0
    set readings [dict get $state tuning_result readings]
    set steps [path_steps [dict get $state tuning] [lrange $readings 0 end-1] [dict get $solution clusters] \
        $network $generator $tuning_step]
    dict set state tuning_result path_steps $steps
    foreach entry $steps {
        lassign $entry net charge dc
        append body [pwl ipath$index vss $net [step_sequence [central_events $start $tuning_dwell $charge $dc]]]
        incr index
    }
    set starts [list $start [expr {$start + $tuning_dwell}]]
    set stop [expr {$start + 2 * $tuning_dwell + 2e-9}]
    set reading [lindex [stepped_readings path $body $start $starts $stop] 1]
    set gains [dict get $state tuning_result gains]
    dict set state tuning_result path_reading $reading
    dict set state tuning_result path_ratio [path_ratio $reading $gains]
    dict set state tuning_result path_gain [expr {[dict get $reading shift] / [dict get $reading moves $generator]}]
}

# Runs a deck of steps against the first pass and returns the reading of
# each dwell, which begins at each of starts.
proc pnoise::stepped_readings {name body start starts stop} {
    variable state
    variable tuning_dwell
    set tuning [dict get $state tuning]
    set crossings [dict get $state first crossings]
    if {$stop > [lindex $crossings end-2]} {
        error "the $name steps run past the first pass, which must be their reference"
    }
    set step [time_step]
    set saved [list v([flat p]) v([flat n])]
    set written [list d]
    foreach net $tuning {
        lappend saved v($net)
        lappend written v($net)
    }
    set control "save [join $saved]\ntran $step $stop 0 $step\n"
    append control "let d = v([flat p]) - v([flat n])\n"
    append control [save_table $name.txt [join $written]]
    run_decks [list [write_deck $name $body $control "" 1]]

    set data [dict get [read_table [output $name.txt]] data]
    set times [dict get $data time]
    set stepped [crossings $times [dict get $data d] rising]
    check_alignment $stepped $crossings $start $name
    set base [dict get [read_table [output first_tuning.txt]] data]
    set means [dict create]
    set reference_means [dict create]
    foreach net $tuning {
        dict set means $net [cycle_means $times [dict get $data v($net)] $stepped]
        dict set reference_means $net [cycle_means [dict get $base time] [dict get $base v($net)] $crossings]
    }
    return [dwell_readings $stepped $crossings $means $reference_means $starts $tuning_dwell]
}

# noise densities

# tuning nets by the path through which they reach the phase
proc pnoise::tuning_paths {} {
    variable state
    set bank [dict get $state analysis bank]
    set result [dict create vvar {} bank {} tune {}]
    foreach net [dict get $state tuning] {
        if {$net eq "vtune"} {
            dict lappend result tune $net
        } elseif {$net in $bank} {
            dict lappend result bank $net
        } else {
            dict lappend result vvar $net
        }
    }
    return $result
}

proc pnoise::fm_expression {nets gains} {
    set terms {}
    foreach net $nets {
        lappend terms "[format %.9e [dict get $gains $net]]*v($net)"
    }
    if {[llength $terms] == 0} {
        return 0
    }
    return [join $terms { + }]
}

proc pnoise::noise_densities {} {
    variable state
    variable offset
    variable harmonics
    set elements [dict get $state elements]
    set graph [dict get $state graph]
    set analysis [dict get $state analysis]
    set gains [dict get $state tuning_result gains]
    set f0 [dict get $state first f0]

    # fm carries the frequency deviation, sum of K v over the tuning nodes, so
    # that .noise adds the nodes' voltages with their correlation (vvar drives
    # all of them), and L = S_fm / (2 df^2). fmv, fmk and fmt split it by path.
    set body "bfm fm 0 v = [fm_expression [dict get $state tuning] $gains]\n"
    set split [tuning_paths]
    foreach {name path} {fmv vvar fmk bank fmt tune} {
        append body "b$name $name 0 v = [fm_expression [dict get $split $path] $gains]\n"
    }

    # the generator names come from a first noise run across p-n, and each
    # landing pair then gets its own run
    append body "ipr0 [flat n] [flat p] dc 0 ac 1\n"
    set control "set sqrnoise\n"
    append control "noise v([flat p],[flat n]) ipr0 lin 1 $offset $offset 1\n"
    append control "write [output names.raw]\n"
    run_decks [list [write_deck names $body $control]]
    set names_raw [read_raw [output names.raw]]
    set generators {}
    set pairs [dict create]
    foreach vector [dict get $names_raw names] {
        set parts [noise_generator $vector $elements]
        if {$parts eq "" || [lindex $parts 1] eq ""} {
            continue
        }
        lassign $parts device generator
        set element [dict get $elements $device]
        set nets [generator_nets $element $generator]
        lassign [land_source $graph $device $nets] state_name landing
        lappend generators [dict create vector $vector device $device generator $generator \
            nets $nets state $state_name landing $landing \
            group [classify $device $element $landing $analysis]]
        if {$state_name eq "mapped"} {
            dict set pairs [join $landing |] 1
        }
    }
    check_mapping $generators [dict get $names_raw data]

    # a noise run over several frequencies adds an integrated plot after its
    # density plot, and a run at one frequency does not, so each density plot
    # is selected by number before writing
    set control "set sqrnoise\n"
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
    foreach name {fm fmv fmk fmt} {
        append control "noise v($name) ipr0 lin 1 $offset $offset 1\n"
        append control "setplot noise[incr plot]\nwrite [output $name.raw]\n"
    }
    run_decks [list [write_deck noise $body $control]]

    set densities [dict create]
    foreach key [dict keys $pairs] {
        set index [dict get $pair_index $key]
        dict set densities $key [list [dict get [read_raw [output low_$index.raw]] data] \
            [dict get [read_raw [output high_$index.raw]] data]]
    }
    set fm [dict create]
    foreach name {fm fmv fmk fmt} {
        dict set fm $name [dict get [read_raw [output $name.raw]] data]
    }
    dict set state generators $generators
    dict set state densities $densities
    dict set state fm $fm
}

# A source whose nets reach no measured node fails the run, whatever its
# density, because dropping it would hide a new net that the mapping misses.
proc pnoise::check_mapping {generators data} {
    foreach source $generators {
        if {[dict get $source state] ne "unmapped"} {
            continue
        }
        set vector [dict get $source vector]
        if {![dict exists $data $vector]} {
            error "noise source $vector has no density"
        }
        if {[lindex [dict get $data $vector] 0] != 0.0} {
            error "noise source $vector ([dict get $source device], [dict get $source generator]) on [dict get $source nets] has no path to a measured node"
        }
    }
}

# phase noise

proc pnoise::path_of_group {group} {
    switch -- $group {
        tail - bias { return tail }
        varbias { return vvar }
        default { return rest }
    }
}

# A source's frequency noise goes to the paths in proportion to its
# densities through the vvar nets alone and through the bank and VTUNE nets
# alone, and its correlated total stays as .noise summed it.
proc pnoise::split_fm {total vvar bank tune} {
    set rest [expr {$bank + $tune}]
    if {$vvar < 0.0 || $rest < 0.0} {
        error "negative frequency noise density"
    }
    if {$vvar + $rest == 0.0} {
        return [dict create vvar 0.0 rest $total]
    }
    return [dict create vvar [expr {$total * $vvar / ($vvar + $rest)}] rest [expr {$total * $rest / ($vvar + $rest)}]]
}

proc pnoise::sum_sources {} {
    variable state
    variable groups
    variable paths
    variable grid
    variable offset
    set isf [dict get $state isf]
    set nmf [dict get $state first nmf]
    set densities [dict get $state densities]
    set fm [dict get $state fm]
    set zero_grid [lrepeat $grid 0.0]
    set qref [lindex [dict get $state charges [flat p]] 1]
    set contributions [dict create]
    foreach group $groups {
        dict set contributions $group 0.0
    }
    set by_path [dict create]
    foreach path $paths {
        dict set by_path $path 0.0
    }

    set rows {}
    foreach source [dict get $state generators] {
        set vector [dict get $source vector]
        set group [dict get $source group]

        # frequency noise through the tuning nets, split by path in proportion
        set fm_ratio 0.0
        set fm_split [dict create vvar 0.0 rest 0.0]
        if {[dict exists $fm fm $vector]} {
            set fm_ratio [fm_ratio [lindex [dict get $fm fm $vector] 0] $offset]
            set parts {}
            foreach name {fmv fmk fmt} {
                set density 0.0
                if {[dict exists $fm $name $vector]} {
                    set density [lindex [dict get $fm $name $vector] 0]
                }
                lappend parts $density
            }
            set fm_split [split_fm $fm_ratio {*}$parts]
        }

        # injection at the landing nodes through their ISFs
        set ratio 0.0
        set white_low 0.0
        set flicker 0.0
        set at_f0 0.0
        set gamma_rms 0.0
        set gamma_dc 0.0
        if {[dict get $source state] eq "mapped"} {
            set key [join [dict get $source landing] |]
            set own {}
            foreach data [dict get $densities $key] {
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
            set grid_x $zero_grid
            set grid_y $zero_grid
            if {[dict exists $isf $x]} {
                set grid_x [dict get $isf $x grid]
            }
            if {[dict exists $isf $y]} {
                set grid_y [dict get $isf $y grid]
            }
            set difference {}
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
        }
        dict set contributions $group [expr {[dict get $contributions $group] + $ratio + $fm_ratio}]
        set direct_path [path_of_group $group]
        dict set by_path $direct_path [expr {[dict get $by_path $direct_path] + $ratio}]
        foreach path {vvar rest} {
            dict set by_path $path [expr {[dict get $by_path $path] + [dict get $fm_split $path]}]
        }
        lappend rows [list $vector $group [dict get $source state] [dict get $source nets] \
            [dict get $source landing] $white_low $flicker $at_f0 $gamma_rms $gamma_dc $ratio $fm_ratio]
    }

    set total 0.0
    foreach group $groups {
        set total [expr {$total + [dict get $contributions $group]}]
    }
    if {$total <= 0.0} {
        error "no source reached the oscillator"
    }
    dict set state total $total
    dict set state contributions $contributions
    dict set state by_path $by_path
    dict set state rows $rows
}

# K_I from the tail's Gamma_dc, since a dc current I into the tail drifts the
# phase at mean(dphi/dq) I rad/s
proc pnoise::ki_from_isf {} {
    variable state
    variable pi
    return [expr {[lindex [dict get $state isf [flat tail] series] 0] / (2.0 * $pi)}]
}

proc pnoise::check_ki {} {
    variable state
    variable ki_tolerance
    set ki_step [dict get $state tuning_result ki_step]
    set ki_isf [ki_from_isf]
    if {$ki_step == 0.0} {
        error "the tail current step moved no frequency"
    }
    set ratio [expr {$ki_isf / $ki_step}]
    dict set state ki [dict create step $ki_step isf $ki_isf ratio $ratio agree [expr {abs($ratio - 1.0) <= $ki_tolerance}]]
}

# The two halves of a symmetric pair and the vvar path against its parts
# are judged after the figures are printed, so that a corner that misses
# still shows what it read. Halves that disagree are reported and warned
# of, and a vvar path that misses its parts fails the run.
proc pnoise::judge {} {
    variable state
    variable path_tolerance
    set warnings {}
    foreach result [dict get $state tuning_result pairs] {
        if {![dict get $result agree]} {
            lassign [dict get $result pair] x y
            lassign [dict get $result gains] kx ky
            lappend warnings [format "tuning gains of %s and %s disagree (%.3f and %.3f MHz/V)" \
                $x $y [expr {$kx / 1e6}] [expr {$ky / 1e6}]]
        }
    }
    if {![dict get $state ki agree]} {
        lappend warnings [format "K_I from the tail ISF is %.3f times K_I from the tail current step" \
            [dict get $state ki ratio]]
    }
    set problems {}
    set ratio [dict get $state tuning_result path_ratio]
    if {abs($ratio - 1.0) > $path_tolerance} {
        lappend problems [format "a step at vvar moved the frequency %.3f times the sum of its parts" $ratio]
    }
    return [list $warnings $problems]
}

# report

proc pnoise::mhz_per_volt {value} {
    return [expr {$value / 1e6}]
}

proc pnoise::write_report {warnings problems start_clock} {
    variable state
    variable settings
    variable offset
    variable injections
    variable spacing
    variable tuning_step
    variable tuning_dwell
    variable groups
    variable paths
    set first [dict get $state first]
    set report {}
    lappend report "Phase noise at [format %.0f [expr {$offset / 1e6}]] MHz, corner [setting SIGNOFF_CORNER tt], [dict get $settings temp] C, seed [dict get $settings seed]" ""
    lappend report [format "f0 %.4f MHz at code %d and VTUNE %.4f V, amplitude %.4f V (half the peak-to-peak of p-n), h3 ratio %.4f, h3 phase %.1f deg" \
        [expr {[dict get $first f0] / 1e6}] [dict get $settings code] [dict get $settings vtune] \
        [dict get $first amplitude] [dict get $first h3_ratio] [dict get $first h3_phase]]
    lappend report [format "total %.2f dBc/Hz" [db [dict get $state total]]] ""
    foreach problem $problems {
        lappend report "CHECK FAILED: $problem"
    }
    foreach warning $warnings {
        lappend report "CHECK MISSED: $warning"
    }

    lappend report "Frequency search (small-signal resonance in MHz at VTUNE [join $pnoise::search_tunes {, }] V)"
    dict for {code frequencies} [dict get $state search map] {
        set text {}
        foreach f $frequencies {
            lappend text [format %.1f [expr {$f / 1e6}]]
        }
        lappend report "  code $code: [join $text {, }]"
    }
    foreach run [dict get $state search runs] {
        lassign $run code first_tune f_first second_tune f_second
        lappend report [format "  transient at code %d: %.4f MHz at %.3f V, %.4f MHz at %.3f V" \
            $code [expr {$f_first / 1e6}] $first_tune [expr {$f_second / 1e6}] $second_tune]
    }
    lappend report ""

    lappend report "Each node took $injections injections (the tail [injection_count tail]) of [format %.3e [lindex [dict get $state charges [flat p]] 0]] C, $spacing cycles apart, read against the injection-free pass of [format %.0f [expr {[dict get $state first_length] * 1e9}]] ns."
    lappend report "Each step is taken less the step that a run with the same breakpoints and no charge reads (null, rms over the injections below)."
    lappend report "Each ISF is the Fourier series through its samples, with the linear interpolation beside it."
    lappend report "Densities are from .noise at the operating point, at [format %.0f [expr {$offset / 1e6}]] MHz and at f0 to $pnoise::harmonics f0, referred to each source's landing nodes."
    lappend report "Tuning gains are from steps of [format %.0f [expr {$tuning_step * 1e3}]] mV up and then down on one net at a time, each level held for [format %.0f [expr {$tuning_dwell * 1e9}]] ns and read against the same pass, the gain taken between the two levels."
    lappend report "The vvar path is stepped the same way in a run of its own, with each set of nets that moves as one brought to its share of the step."
    lappend report "" "ISF by node (Gamma relative to each node's own qmax, fit residual as the floor of a step)"
    foreach node $pnoise::nodes {
        set net [flat $node]
        lassign [dict get $state charges $net] charge qmax
        set result [dict get $state isf $net]
        set steps {}
        set residuals {}
        foreach reading [dict get $result steps] {
            lappend steps [dict get $reading step]
            lappend residuals [dict get $reading residual]
        }
        set null [dict get $state nulls [injection_count $node]]
        lappend report [format "%-10s qmax %.4e C, Gamma rms %.4f (linear %.4f), dc %.4f, step rms %.3e rad, null %.3e rad, residual %.3e rad, widest gap %.4f cycle" \
            $net $qmax [dict get $result gamma_rms] [dict get $result linear_gamma_rms] [dict get $result gamma_dc] \
            [rms $steps] [rms $null] [rms $residuals] [dict get $result widest_gap]]
        set points {}
        foreach p [dict get $result phases] s [dict get $result sensitivities] {
            lappend points [format "%.3f:%.4f" $p [expr {$s * $qmax}]]
        }
        lappend report "           phase:Gamma $points"
    }

    set tuning [dict get $state tuning_result]
    set network [dict get $state network]
    lappend report "" "Tuning gain by net (MHz/V), with the net's resistance and capacitance, the largest move of another net in its step, and its own drift over the reading, both relative to its step"
    foreach net [dict get $state tuning] {
        set shared [dict get $tuning solution shared $net]
        set note ""
        if {[llength $shared] > 1} {
            set note "  (moves with [join [lsearch -all -inline -not -exact $shared $net] {, }])"
        }
        lappend report [format "%-34s %10.4f  %10.4g ohm %10.4g F  others %.3f  drift %.3f%s" $net \
            [mhz_per_volt [dict get $tuning gains $net]] [dict get $network $net resistance] \
            [dict get $network $net capacitance] [dict get $tuning solution alone $net] \
            [dict get $tuning settling $net] $note]
    }
    foreach result [dict get $tuning pairs] {
        lassign [dict get $result pair] x y
        lassign [dict get $result gains] kx ky
        lappend report [format "pair %s / %s: %.4f and %.4f MHz/V, %.2f%% apart%s" $x $y \
            [mhz_per_volt $kx] [mhz_per_volt $ky] [expr {100 * [dict get $result difference]}] \
            [expr {[dict get $result agree] ? ([dict get $result judged] ? "" : ", too small to judge") : ", DISAGREE"}]]
    }
    lappend report [format "vvar path: %.4f MHz/V from a step at vvar, %.4f times the sum of its parts" \
        [mhz_per_volt [dict get $tuning path_gain]] [dict get $tuning path_ratio]]
    lappend report [format "K_I: %.3f MHz/mA from a %.2f uA tail current step, %.3f MHz/mA from the tail Gamma_dc, ratio %.4f%s" \
        [expr {[dict get $state ki step] * 1e-9}] [expr {[dict get $tuning tail_delta] * 1e6}] \
        [expr {[dict get $state ki isf] * 1e-9}] [dict get $state ki ratio] \
        [expr {[dict get $state ki agree] ? "" : [format ", more than %.0f%% apart" [expr {100 * $pnoise::ki_tolerance}]]}]]

    lappend report "" "By path (tail current; vvar and varactor gates; the rest)"
    foreach path $paths {
        lappend report [format "%-10s %8.2f dBc/Hz" $path [db [dict get $state by_path $path]]]
    }
    lappend report "" "By group"
    foreach group $groups {
        set value [dict get $state contributions $group]
        if {$value > 0.0} {
            lappend report [format "%-10s %8.2f dBc/Hz" $group [db $value]]
        } else {
            lappend report [format "%-10s none" $group]
        }
    }
    lappend report "" "Sources (densities in A^2/Hz at the landing nodes, Gamma relative to qmax at p)"
    lappend report [format "%-64s %-8s %-8s %-40s %-11s %-11s %-11s %-8s %-8s %-9s %-9s" \
        source group state landing white flicker at_f0 g_rms g_dc direct fm]
    foreach row [lsort -real -decreasing -index 10 [dict get $state rows]] {
        lassign $row vector group state_name nets landing white flicker at_f0 gamma_rms gamma_dc ratio fm
        set direct_text -
        set fm_text -
        if {$ratio > 0.0} {
            set direct_text [format %.2f [db $ratio]]
        }
        if {$fm > 0.0} {
            set fm_text [format %.2f [db $fm]]
        }
        lappend report [format "%-64s %-8s %-8s %-40s %-11.4e %-11.4e %-11.4e %-8.4f %-8.4f %-9s %-9s" \
            $vector $group $state_name [expr {$landing eq "" ? $nets : $landing}] $white $flicker $at_f0 \
            $gamma_rms $gamma_dc $direct_text $fm_text]
    }
    lappend report "" [format "wall time %.1f s" [expr {([clock milliseconds] - $start_clock) / 1000.0}]]
    write_file [output pnoise.txt] "[join $report \n]\n"
}

proc pnoise::print_figures {} {
    variable state
    variable settings
    variable groups
    variable paths
    set first [dict get $state first]
    set tuning [dict get $state tuning_result]
    puts [format "pn_1mhz_dbc = %.3f" [db [dict get $state total]]]
    puts [format "f0_mhz = %.4f" [expr {[dict get $first f0] / 1e6}]]
    puts [format "code = %d" [dict get $settings code]]
    puts [format "vtune_v = %.4f" [dict get $settings vtune]]
    puts [format "amp_v = %.4f" [dict get $first amplitude]]
    puts [format "h3_ratio = %.5f" [dict get $first h3_ratio]]
    puts [format "h3_phase_deg = %.2f" [dict get $first h3_phase]]
    foreach path $paths {
        puts [format "pn_path_%s_dbc = %.3f" $path [db [dict get $state by_path $path]]]
    }
    foreach group $groups {
        set value [dict get $state contributions $group]
        if {$value > 0.0} {
            puts [format "pn_%s_dbc = %.3f" $group [db $value]]
        }
    }
    puts [format "ki_step_mhz_per_ma = %.4f" [expr {[dict get $state ki step] * 1e-9}]]
    puts [format "ki_isf_mhz_per_ma = %.4f" [expr {[dict get $state ki isf] * 1e-9}]]
    puts [format "ki_ratio = %.4f" [dict get $state ki ratio]]
    puts [format "k_vvar_mhz_per_v = %.4f" [mhz_per_volt [dict get $tuning gains [flat vvar]]]]
    puts [format "k_vvar_path_mhz_per_v = %.4f" [mhz_per_volt [dict get $tuning path_gain]]]
    puts [format "vvar_path_ratio = %.4f" [dict get $tuning path_ratio]]
    set bank [dict get $state analysis bank]
    set worst 0.0
    set printed 0
    foreach result [dict get $tuning pairs] {
        if {[dict get $result judged]} {
            set worst [expr {max($worst, [dict get $result difference])}]
        }
        lassign [dict get $result pair] x y
        if {!$printed && $x ni $bank} {
            lassign [dict get $result gains] kx ky
            puts [format "k_gate_a_mhz_per_v = %.4f" [mhz_per_volt $kx]]
            puts [format "k_gate_b_mhz_per_v = %.4f" [mhz_per_volt $ky]]
            set printed 1
        }
    }
    puts [format "tuning_pair_mismatch_pct = %.3f" [expr {100 * $worst}]]
}

proc pnoise::main {} {
    variable state
    set start_clock [clock milliseconds]
    set state [dict create]
    configure
    read_circuit
    search_frequency
    probe_impedances
    first_pass
    read_first_pass
    measure_isfs
    measure_tuning
    check_ki
    noise_densities
    sum_sources
    lassign [judge] warnings problems
    write_report $warnings $problems $start_clock
    print_figures
    foreach warning $warnings {
        puts stderr "pnoise: warning: $warning"
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pnoise::main} message]} {
        puts stderr "pnoise: $message"
        exit 1
    }
    exit 0
}
