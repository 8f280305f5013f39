proc fail {message} {
    puts stderr "$::bench: $message"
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

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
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
