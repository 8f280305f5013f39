namespace eval pnoise {
    variable simulator {ngspice -b}
}

# ngspice runs

proc pnoise::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A failed operating point that ngspice quietly replaces with a transient one
# is an error here too, because it can leave the divider's latches metastable.
proc pnoise::check_log {log} {
    set text [read_file $log]
    foreach pattern {
        {(?n)^\s*(Error|ERROR|Fatal|FATAL)\M.*$}
        {(?n)^\s*error:.*$}
        {(?n)^.*simulation\(s\) aborted.*$}
        {(?n)^.*interrupted due to error.*$}
        {(?n)^.*[Tt]imestep too small.*$}
        {(?n)^.*Transient op started.*$}
        {(?n)^.*no such (vector|command).*$}
        {(?n)^.*is not available or has zero length.*$}
        {(?n)^.*is not a valid .* line, ignored.*$}
        {(?n)^Undefined parameter.*$}
        {(?n)^.*Unable to open input file.*$}
        {(?n)^Too (few|many) parameters for subcircuit.*$}
    } {
        if {[regexp $pattern $text line]} {
            error "[file tail $log]: [string trim $line]"
        }
    }
}

# One deck at a time, because signoff already runs the corners and samples
# side by side, and each deck sets num_threads=1.
proc pnoise::run_decks {decks} {
    variable simulator
    foreach deck $decks {
        set log [file rootname $deck].log
        if {[catch {exec {*}$simulator $deck >& $log} message]} {
            error "[file tail $deck]: ngspice failed ($message)"
        }
        check_log $log
    }
}

# ngspice ascii raw file, one plot, real values
proc pnoise::read_raw {path} {
    set text [read_file $path]
    if {![regexp {No\. Variables:\s*(\d+)} $text -> variables] ||
        ![regexp {No\. Points:\s*(\d+)} $text -> points]} {
        error "$path is not an ngspice raw file"
    }
    if {[regexp {Plotname:[^\n]*Integrated} $text]} {
        error "$path holds integrated noise, not densities"
    }
    if {[regexp {Flags:\s*complex} $text]} {
        error "$path holds complex values"
    }
    set start [string first "Variables:\n" $text]
    set values_at [string first "Values:\n" $text]
    if {$start < 0 || $values_at < 0} {
        error "$path has no variable or value section"
    }
    set names {}
    foreach line [split [string range $text [expr {$start + 11}] [expr {$values_at - 1}]] \n] {
        if {[llength $line] >= 2} {
            lappend names [lindex $line 1]
        }
    }
    if {[llength $names] != $variables} {
        error "$path lists [llength $names] of $variables variables"
    }
    set numbers [string range $text [expr {$values_at + 8}] end]
    set expected [expr {$points * ($variables + 1)}]
    if {[llength $numbers] != $expected} {
        error "$path holds [llength $numbers] numbers, not $expected"
    }
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        incr position
        foreach name $names {
            set value [lindex $numbers $position]
            if {![string is double -strict $value]} {
                error "$path: $name at point $point is not a number ($value)"
            }
            dict lappend data $name $value
            incr position
        }
    }
    return [dict create names $names data $data]
}

# wrdata output with one time column and vector names
proc pnoise::read_table {path} {
    set channel [open $path r]
    gets $channel header
    set names $header
    set columns [llength $names]
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set rows 0
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $columns} {
            close $channel
            error "$path row [expr {$rows + 1}] has [llength $line] fields, not $columns"
        }
        foreach name $names value $line {
            dict lappend data $name $value
        }
        incr rows
    }
    close $channel
    if {$rows < 2} {
        error "$path holds no waveform"
    }
    foreach name $names {
        foreach value [dict get $data $name] {
            if {![string is double -strict $value]} {
                error "$path: $name holds a non-number ($value)"
            }
        }
    }
    return [dict create names $names data $data]
}

# flattened listing

proc pnoise::read_listing {path} {
    set elements [dict create]
    foreach line [split [read_file $path] \n] {
        if {![regexp {^\s*\d+\s*:\s*([a-z][^\s]*)\s+(.*)$} $line -> name rest]} {
            continue
        }
        set type [string index $name 0]
        switch -- $type {
            r - c - l - d - v - i - b - f - h { set count 2 }
            q { set count 3 }
            m - g - e { set count 4 }
            default { continue }
        }
        set words [regexp -all -inline {[^\s()]+} $rest]
        if {[llength $words] < $count} {
            error "listing line for $name has too few nodes"
        }
        dict set elements $name [dict create type $type nets [lrange $words 0 $count-1]]
    }
    if {[dict size $elements] == 0} {
        error "$path lists no elements"
    }
    return $elements
}

proc pnoise::net_graph {elements {skip {}}} {
    set graph [dict create]
    dict for {name element} $elements {
        if {[dict get $element type] in {v i} || $name in $skip} {
            continue
        }
        set nets [lsort -unique [dict get $element nets]]
        foreach a $nets {
            foreach b $nets {
                if {$a ne $b} {
                    dict lappend graph $a [list $b $name]
                }
            }
        }
    }
    return $graph
}

# nearest measured node, by element hops that pass no supply; returns the
# node and the number of hops, or an empty node when none is reached
proc pnoise::landing {graph net measured supplies {exclude ""}} {
    if {$net in $measured || $net in $supplies} {
        return [list $net 0]
    }
    set seen [dict create $net 1]
    set frontier [list $net]
    set hops 0
    while {[llength $frontier]} {
        incr hops
        set found {}
        set next {}
        foreach current $frontier {
            if {![dict exists $graph $current]} {
                continue
            }
            foreach edge [dict get $graph $current] {
                lassign $edge neighbour element
                if {$element eq $exclude || [dict exists $seen $neighbour]} {
                    continue
                }
                dict set seen $neighbour 1
                if {$neighbour in $measured} {
                    lappend found $neighbour
                } elseif {$neighbour ni $supplies} {
                    lappend next $neighbour
                }
            }
        }
        if {[llength $found]} {
            return [list [lindex [lsort $found] 0] $hops]
        }
        set frontier $next
    }
    return [list "" 0]
}

# nets reached from the roots through resistors and channels, never through
# a capacitor, a supply or a measured node
proc pnoise::bias_network {elements roots stops} {
    set reached [dict create]
    set frontier {}
    foreach root $roots {
        dict set reached $root 1
        lappend frontier $root
    }
    while {[llength $frontier]} {
        set next {}
        dict for {name element} $elements {
            set type [dict get $element type]
            set nets [dict get $element nets]
            if {$type eq "r"} {
                set links [list $nets]
            } elseif {$type eq "m"} {
                set links [list [list [lindex $nets 0] [lindex $nets 2]]]
            } else {
                continue
            }
            foreach link $links {
                lassign $link a b
                foreach {from to} [list $a $b $b $a] {
                    if {[dict exists $reached $from] && $from in $frontier &&
                        ![dict exists $reached $to] && $to ni $stops} {
                        dict set reached $to 1
                        lappend next $to
                    }
                }
            }
        }
        set frontier $next
    }
    return [dict keys $reached]
}

# noise vectors

# splits onoise.DEVICE.GEN or onoise_DEVICE_GEN into device and generator;
# a device's own total has no generator and is skipped
proc pnoise::noise_generator {vector elements} {
    if {$vector in {onoise_spectrum inoise_spectrum} ||
        ![regexp {^onoise[._](.+)$} $vector -> rest]} {
        return ""
    }
    if {[dict exists $elements $rest]} {
        return [list $rest ""]
    }
    set positions [regexp -all -indices -inline {[._]} $rest]
    foreach position [lreverse $positions] {
        set at [lindex $position 0]
        set device [string range $rest 0 $at-1]
        if {[dict exists $elements $device]} {
            return [list $device [string range $rest $at+1 end]]
        }
    }
    error "noise vector $vector names no device of the listing"
}

# ngspice names each device's flicker generator 1overf
proc pnoise::noise_kind {generator} {
    if {$generator eq "1overf"} {
        return flicker
    }
    return white
}
