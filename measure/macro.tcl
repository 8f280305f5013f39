# whole-circuit wake-up for bench macro
#
# The sequencer runs in Icarus through d_cosim, which can run only once in
# an ngspice process, so the .noise pass that sizes the start current and
# the final-state run each take a process of their own before the wake-up.

set root [pwd]
set figures {wake_amp_ns wake_freq_ns tank_settle_ns buf_en_ns filter_on_ns ready_ns ready_margin_ns f_mhz power_mw amp_v}

proc fail {message} {
    puts stderr "macro: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# bench body with its title line dropped, after the corner's header
# Included files that name $ROOT are inlined, and a co-simulation image is
# linked into the run folder: ngspice folds the case of a model line, so a
# path given there must be short and lower case.
proc expand {text dir} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+\$ROOT/(\S+)\s*$} $line -> relative]} {
            set included [read_text [file join $::root $relative]]
            if {[string first {$ROOT} $included] >= 0} {
                set line [expand $included $dir]
            }
        }
        lappend lines $line
    }
    set text [join $lines \n]
    foreach {match relative} [regexp -all -inline {\$ROOT/([^\s\"\]]+\.vvp)} $text] {
        set image [file join $::root $relative]
        if {![file exists $image]} {
            fail "missing co-simulation image $image"
        }
        set link [file join $dir [file tail $image]]
        file delete $link
        file link -symbolic $link $image
        set text [string map [list $match ./[file tail $image]] $text]
    }
    return [string map [list {$ROOT} $::root] $text]
}

proc write_deck {path title bench} {
    set lines [split [read_text $bench] \n]
    set body [expand [join [lrange $lines 1 end] \n] [file dirname $path]]
    set channel [open $path w]
    puts $channel $title
    puts $channel ".include [setting SIGNOFF_HEADER]"
    puts $channel ".include [setting SIGNOFF_NETLIST]"
    puts $channel $body
    close $channel
}

proc run_deck {deck log} {
    set here [pwd]
    cd [file dirname $deck]
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$failed} {
        fail "ngspice failed on $deck: $message"
    }
    set text [read_text $log]
    foreach pattern {{Error} {aborted} {Timestep too small}} {
        if {[string match "*$pattern*" $text]} {
            fail "ngspice reported '$pattern' in $log"
        }
    }
    return $text
}

proc figure {text name} {
    if {![regexp -line "^$name = (\[-+0-9.eE\]+)\\s*$" $text -> value]} {
        fail "no value of $name in the ngspice output"
    }
    if {![string is double -strict $value]} {
        fail "unreadable value of $name: $value"
    }
    return $value
}

set dir [setting SIGNOFF_DIR]
file mkdir $dir

# start current from the tank noise
set deck [file join $dir tank_noise.sp]
write_deck $deck "conhat tank noise" [file join $root benches tank_noise.sp]
set text [run_deck $deck [file join $dir tank_noise.log]]
set istart [figure $text istart]
if {$istart <= 0} {
    fail "start current $istart is not positive"
}

# final state, bias filters settled with their bypasses open
set deck [file join $dir macro_final.sp]
write_deck $deck "conhat whole circuit in its final state" [file join $root benches macro_final.sp]
set text [read_text $deck]
if {[regsub -line {^\.param istart=1u\s*$} $text ".param istart=$istart" text] != 1} {
    fail "benches/macro_final.sp has no '.param istart=1u' line to set"
}
set channel [open $deck w]
puts -nonewline $channel $text
close $channel
set text [run_deck $deck [file join $dir macro_final.log]]
set f_final [figure $text f_final]
set amp_final [figure $text amp_final]
if {$f_final < 1e9 || $f_final > 2e9 || $amp_final <= 0.1} {
    fail "final state not oscillating: f_final $f_final, amp_final $amp_final"
}

# wake-up transient
set deck [file join $dir macro.sp]
write_deck $deck "conhat whole circuit from enable" [file join $root benches macro.sp]
set text [read_text $deck]
set count [regsub -line {^\.param istart=0 ffinal=0 ampfinal=0 } $text \
    ".param istart=$istart ffinal=$f_final ampfinal=$amp_final " text]
if {$count != 1} {
    fail "benches/macro.sp has no '.param istart=0 ffinal=0 ampfinal=0' line to set"
}
set channel [open $deck w]
puts -nonewline $channel $text
close $channel
set text [run_deck $deck [file join $dir macro.log]]

puts "istart_ua = [expr {$istart * 1e6}]"
puts "f_final_mhz = [expr {$f_final / 1e6}]"
foreach name $figures {
    puts "$name = [figure $text $name]"
}
