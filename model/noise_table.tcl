# white and flicker phase noise at 1 MHz by corner, from the pnoise runs of
# one signoff run
#
#   tclsh model/noise_table.tcl SPEC_DIR RUN_NAME > model/conhat_vco_noise.csv
#
# Each source row of pnoise.txt gives its direct and FM contributions in
# dBc/Hz; a source whose generator is 1/f noise counts as flicker.

lassign $argv spec_dir run_name
if {$spec_dir eq "" || $run_name eq ""} {
    puts stderr "usage: tclsh model/noise_table.tcl SPEC_DIR RUN_NAME"
    exit 2
}

proc power {text} {
    if {$text eq "-"} {
        return 0.0
    }
    if {![string is double -strict $text]} {
        error "unreadable contribution $text"
    }
    return [expr {10.0 ** ($text / 10.0)}]
}

puts "# written by model/noise_table.tcl from pnoise of $run_name"
puts "# corner,white_dbc,flicker_dbc,total_dbc"
foreach corner {tt ss_cold ff_hot} {
    set path [file join $spec_dir pnoise $corner pnoise.txt]
    if {![file readable $path]} {
        puts stderr "cannot read $path"
        exit 1
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set total ""
    set white 0.0
    set flicker 0.0
    set inside 0
    set rows 0
    foreach line $lines {
        if {[regexp {^total (\S+) dBc/Hz} $line -> total]} {
            continue
        }
        if {[string match "source *group*" $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string trim $line] eq ""} {
            break
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 12} {
            puts stderr "unparsed source row in $path: $line"
            exit 1
        }
        set share [expr {[power [lindex $fields 10]] + [power [lindex $fields 11]]}]
        if {[string match "*1overf" [lindex $fields 0]]} {
            set flicker [expr {$flicker + $share}]
        } else {
            set white [expr {$white + $share}]
        }
        incr rows
    }
    if {$rows == 0 || $total eq ""} {
        puts stderr "no source table or total in $path"
        exit 1
    }
    set sum [expr {10.0 * log10($white + $flicker)}]
    if {abs($sum - $total) > 0.05} {
        puts stderr "sources of $path sum to $sum dBc/Hz, not the total $total"
        exit 1
    }
    puts [format "%s,%.3f,%.3f,%.3f" $corner [expr {10.0 * log10($white)}] [expr {10.0 * log10($flicker)}] $total]
}
