# finger-merged netlist from Magic's flat extraction
# tclsh layout/merge_fingers.tcl build/extracted/conhat_core.spice build/layout/conhat_core_merged.spice circuits/conhat_core.spice
#
# Parallel fingers of one MOSFET become one kit device with nf and the
# summed width and junction areas, and varactor fingers are grouped with
# m, as the schematic writes them. Every other
# line, with all of Magic's capacitors, is copied unchanged.

set largest_width 1000.0

lassign $argv source target schematic
if {$source eq "" || $target eq "" || $schematic eq ""} {
    puts stderr "usage: tclsh merge_fingers.tcl EXTRACTED MERGED SCHEMATIC"
    exit 2
}
set in [open $source]
set lines [split [read $in] \n]
close $in

# inner nets keep the schematic's hierarchical names
# signoff writes x1/n as x1_n, but it rewrites a bench's probe of x1.n only
# where the extracted cell is instantiated in the deck itself. The benches
# probe the core inside the VCO (xvco.xcore.xtail.gt), so x1.n is written
# here, which ngspice takes as a plain node name.
set in [open $schematic]
set instances [regexp -all -inline -line {^x\w+} [read $in]]
close $in
foreach instance $instances {
    set lines [lmap line $lines {regsub -all "(^|\\s)${instance}_(\\S)" $line "\\1${instance}.\\2"}]
}

# the varactors' multiplier and their count on each gate, from the schematic
set in [open [file join [file dirname $schematic] conhat_varactor.spice]]
set varactor_text [read $in]
close $in
set multipliers [lsort -unique [regexp -all -inline -line {\mm=\d+} $varactor_text]]
if {[llength $multipliers] != 1} {error "varactors with $multipliers, expected one multiplier"}
set varactor_m [string range [lindex $multipliers 0] 2 end]
set varactor_count [dict create]
foreach {line gate} [regexp -all -inline -line {^x\w+\s+(\w+)\s+vtune\s+vss\s+sky130_fd_pr__cap_var\S*.*$} $varactor_text] {
    dict incr varactor_count [list xvar.$gate vtune]
}

# Magic writes large values with SPICE suffixes (ps=4.01556k)
proc param {words name} {
    foreach word $words {
        if {[regexp "^$name=(\[-+0-9.eE\]+)(\[a-zA-Z\]*)\$" $word -> value suffix]} {
            set scale [dict create "" 1 k 1e3 meg 1e6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
            set suffix [string tolower $suffix]
            if {![dict exists $scale $suffix]} {error "unknown suffix in $word"}
            return [expr {$value * [dict get $scale $suffix]}]
        }
    }
    error "no $name in: $words"
}

set kept {}
set groups [dict create]
set order {}
set header {}
set footer {}
set seen_ends 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set model [lsearch -inline -regexp $words {^sky130_fd_pr__(nfet|pfet)_}]
    if {[string match X* $line] && $model ne ""} {
        lassign $words name drain gate source body
        if {[lindex $words 5] ne $model} {error "unexpected MOSFET line: $line"}
        set sides {ad as pd ps}
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            set sides {as ad ps pd}
        }
        set key [list $model $drain $gate $source $body [param $words l]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create count 0 w 0 ad 0 as 0 pd 0 ps 0]
        }
        set sum [dict get $groups $key]
        dict incr sum count
        dict set sum w [expr {[dict get $sum w] + [param $words w]}]
        foreach side {ad as pd ps} from $sides {
            dict set sum $side [expr {[dict get $sum $side] + [param $words $from]}]
        }
        dict set groups $key $sum
    } elseif {[string match X* $line] && [lsearch -regexp $words {^sky130_fd_pr__cap_var}] >= 0} {
        set key [list varactor {*}[lrange $words 1 end]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create count 0]
        }
        dict set groups $key count [expr {[dict get $groups $key count] + 1}]
    } elseif {[string match .ends* $line]} {
        lappend footer $line
        set seen_ends 1
    } elseif {$seen_ends} {
        lappend footer $line
    } elseif {[string match X* $line] || [string match C* $line]} {
        lappend kept $line
    } else {
        lappend header $line
    }
}
if {!$seen_ends} {error "no .ends in $source"}

set out [open $target w]
puts $out [join $header \n]
set index 0
foreach key $order {
    set group [dict get $groups $key]
    if {[lindex $key 0] eq "varactor"} {
        # fingers drawn one by one simulate several times slower
        set count [dict get $group count]
        set terminals [lrange $key 1 2]
        set expected [expr {[dict get $varactor_count $terminals] * $varactor_m}]
        if {$count != $expected} {error "varactors on $terminals: $count fingers drawn, $expected in the schematic"}
        for {set k 0} {$k < $count / $varactor_m} {incr k} {
            puts $out "Xm[incr index] [lrange $key 1 end] m=$varactor_m"
        }
        continue
    }
    lassign $key model drain gate source body l
    dict with group {
        # split into equal parts of at most 1 mm, where the kit's model bins stop
        set parts [expr {int(ceil($w / $largest_width - 1e-9))}]
        if {$count % $parts} {error "$model $drain $gate $source: $count fingers in $parts parts"}
        for {set k 0} {$k < $parts} {incr k} {
            puts $out [format "Xm%d %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%s nf=%d" \
                [incr index] $drain $gate $source $body $model [expr {$ad / $parts}] [expr {$pd / $parts}] \
                [expr {$as / $parts}] [expr {$ps / $parts}] [expr {$w / $parts}] $l [expr {$count / $parts}]]
        }
    }
}
puts $out [join $kept \n]
puts $out [join $footer \n]
close $out
puts "[llength $order] merged groups, [expr {$index + [llength $kept]}] elements"
