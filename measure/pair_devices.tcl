# The cross-coupled pair's device flavours, read from netlists without
# simulating them.
#
# tclsh measure/pair_devices.tcl NETLIST SUBCKT [NETLIST SUBCKT ...]
#
# In each named subcircuit, a cross-coupled device is a transistor whose gate
# is p or n and whose drain or source is the other of the two. The
# specification's core is a complementary cross-coupled nfet_01v8/pfet_01v8
# pair, so every such device must be sky130_fd_pr__nfet_01v8 or
# sky130_fd_pr__pfet_01v8, and each subcircuit must hold at least one of
# each. A missing file or subcircuit, or one with no cross-coupled device,
# fails.

set allowed {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}

# the lines of a netlist with continuations joined and comments dropped
proc netlist_lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path: continuation before any line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# {name model} of each cross-coupled device in one subcircuit
proc cross_coupled {path subckt} {
    set inside 0
    set found 0
    set devices {}
    foreach line [netlist_lines $path] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $subckt]}]
            if {$inside} {
                set found 1
                set ports [lrange $words 2 end]
                if {"p" ni $ports || "n" ni $ports} {
                    error "$path: $subckt has no ports p and n"
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $first]} {
            continue
        }
        # kit transistors are instances with four nodes: d g s b model
        set model [lindex $words 5]
        if {![regexp {^sky130_fd_pr__[np]fet_} $model]} {
            continue
        }
        lassign [lrange $words 1 4] d g s b
        if {$g ni {p n}} {
            continue
        }
        set other [expr {$g eq "p" ? "n" : "p"}]
        if {$d eq $other || $s eq $other} {
            lappend devices [list $first $model]
        }
    }
    if {!$found} {
        error "$path: no subcircuit $subckt"
    }
    return $devices
}

if {[llength $argv] < 2 || [llength $argv] % 2} {
    puts stderr "usage: tclsh measure/pair_devices.tcl NETLIST SUBCKT \[NETLIST SUBCKT ...\]"
    exit 2
}

set failed 0
foreach {path subckt} $argv {
    if {[catch {cross_coupled $path $subckt} devices]} {
        puts "pair devices $path $subckt: FAIL, $devices"
        set failed 1
        continue
    }
    set counts [dict create]
    set wrong {}
    foreach device $devices {
        lassign $device name model
        dict incr counts $model
        if {$model ni $allowed} {
            lappend wrong "$name is $model"
        }
    }
    set summary [join [lmap {model count} $counts {list $count $model}] ", "]
    if {![llength $devices]} {
        puts "pair devices $path $subckt: FAIL, no cross-coupled device"
        set failed 1
    } elseif {[llength $wrong]} {
        puts "pair devices $path $subckt: FAIL, $summary; [join $wrong {; }]"
        set failed 1
    } elseif {![dict exists $counts sky130_fd_pr__nfet_01v8] || ![dict exists $counts sky130_fd_pr__pfet_01v8]} {
        puts "pair devices $path $subckt: FAIL, $summary; not complementary"
        set failed 1
    } else {
        puts "pair devices $path $subckt: ok, $summary"
    }
}
exit $failed
