# Writes the plain LC variant of conhat_vco: the 3f0 coils become 1 pH, which
# shorts the 3f0 capacitors across them, and L1 is set to the value that
# gives the class-F3 tank's f0 at code 011 and VTUNE 0.8 V.
# usage: tclsh plain_lc/plain_lc.tcl SOURCE OUTPUT L1

lassign $argv source output inductance
if {$inductance eq ""} {
    puts stderr "usage: tclsh plain_lc/plain_lc.tcl SOURCE OUTPUT L1"
    exit 1
}

set channel [open $source]
set lines [split [read $channel] "\n"]
close $channel

set shorted 0
set tuned 0
set result {}
foreach line $lines {
    if {[regexp {^(xl3[pn]\s+\S+\s+\S+\s+conhat_coil\s+)l=\S+(.*)$} $line -> head tail]} {
        set line "${head}l=1p$tail"
        incr shorted
    } elseif {[regexp {^(xl1\s+\S+\s+\S+\s+conhat_coil\s+)l=\S+(.*)$} $line -> head tail]} {
        set line "${head}l=$inductance$tail"
        incr tuned
    } elseif {[regexp {^\*.*3f0} $line]} {
        set line "* plain LC variant, written by plain_lc/plain_lc.tcl from $source"
    }
    lappend result $line
}
if {$shorted != 2 || $tuned != 1} {
    puts stderr "$source: expected xl3p, xl3n and xl1 coil lines, found $shorted and $tuned"
    exit 1
}

file mkdir [file dirname $output]
set channel [open $output w]
puts -nonewline $channel [join $result "\n"]
close $channel
