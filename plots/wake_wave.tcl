set root [pwd]
set dir $env(SIGNOFF_DIR)
set bin 1e-9

set bench wake_wave
source [file join $root measure bench.tcl]

# sign-off wake-up
if {[catch {exec tclsh [file join $root measure macro.tcl] 2>@stderr} output]} {
    fail "measure/macro.tcl failed: $output"
}
puts $output
if {![regexp -line {^f_final_mhz = (\S+)} $output -> f_final_mhz]} {
    fail "no f_final_mhz from measure/macro.tcl"
}
if {![regexp -line {^amp_final\s*=\s*(\S+)} [read_text [file join $dir macro_final.log]] -> amp_final]} {
    fail "no amp_final in macro_final.log"
}

# waveform run
# The sign-off run's filled-in deck is run again with its measurements
# swapped for a waveform dump, so the plot shows the same circuit, seed and
# start current as the figures printed above.
set deck [read_text [file join $dir macro.sp]]
if {![regexp -line {^tran .*$} $deck tran]} {
    fail "no tran line in macro.sp"
}
set control ".control
set num_threads=1
save v(xvco.p) v(xvco.n) v(en) v(buf_en) v(ready)
$tran
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(xvco.p) v(xvco.n) v(en) v(buf_en) v(ready)
.endc"
if {[regsub {\.control\n.*\.endc} $deck $control deck] != 1} {
    fail "no control block in macro.sp"
}
write_text [file join $dir wave.sp] $deck
cd $dir
if {[catch {exec ngspice -b wave.sp > wave.log 2>@1} message]} {
    fail "ngspice failed on wave.sp: $message"
}
foreach pattern {Error aborted {Timestep too small}} {
    if {[string match "*$pattern*" [read_text wave.log]]} {
        fail "ngspice reported '$pattern' in wave.log"
    }
}

# read the dump
set channel [open wave.txt r]
gets $channel
set times {}
set ports {}
set levels {}
while {[gets $channel line] >= 0} {
    lassign $line time p n en buf_en ready
    lappend times $time
    lappend ports [expr {$p - $n}]
    lappend levels [list $en $buf_en $ready]
}
close $channel
if {[llength $times] < 1000} {
    fail "wave.txt holds [llength $times] points"
}

# enable edge
set half [expr {[lindex $levels end 0] / 2.0}]
set t_en ""
foreach time $times level $levels {
    if {[lindex $level 0] >= $half} {
        set t_en $time
        break
    }
}
if {$t_en eq ""} {
    fail "en never rises"
}

# envelope and logic levels in 1 ns bins
set rows {}
set index 0
set count [llength $times]
set start [lindex $times 0]
while {$index < $count} {
    set stop [expr {$start + $bin}]
    set high -1e9
    set low 1e9
    while {$index < $count && [lindex $times $index] < $stop} {
        set port [lindex $ports $index]
        set high [expr {max($high, $port)}]
        set low [expr {min($low, $port)}]
        incr index
    }
    if {$high > $low} {
        set level [lindex $levels [expr {$index - 1}]]
        lappend rows [format "%.4f %.5f %.4f %.4f %.4f" [expr {($stop - $t_en) * 1e9}] \
            [expr {($high - $low) / 2.0}] {*}$level]
    }
    set start $stop
}
write_text wake_envelope.txt "# time_from_en_ns amplitude_v en_v buf_en_v ready_v\n[join $rows \n]\n"

# cycle frequency from rising zero crossings of p-n
# Cycles below a tenth of the final amplitude are dropped, because the tank
# noise crosses zero many times a period before the tank starts.
set f_final [expr {$f_final_mhz * 1e6}]
set crossings {}
for {set i 1} {$i < $count} {incr i} {
    set before [lindex $ports [expr {$i - 1}]]
    set after [lindex $ports $i]
    if {$before < 0.0 && $after >= 0.0} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        lappend crossings [list $i [expr {$t0 + ($t1 - $t0) * (-$before) / ($after - $before)}]]
    }
}
set rows {}
foreach first [lrange $crossings 0 end-1] second [lrange $crossings 1 end] {
    lassign $first i0 t0
    lassign $second i1 t1
    set peak 0.0
    foreach port [lrange $ports $i0 $i1] {
        set peak [expr {max($peak, abs($port))}]
    }
    if {$peak < 0.1 * $amp_final} {
        continue
    }
    set error [expr {100.0 * (1.0 / ($t1 - $t0) / $f_final - 1.0)}]
    lappend rows [format "%.4f %.5f" [expr {(($t0 + $t1) / 2.0 - $t_en) * 1e9}] $error]
}
write_text wake_cycles.txt "# time_from_en_ns frequency_error_pct\n[join $rows \n]\n"
file delete wave.txt

puts [format "t_en_ns = %.4f" [expr {$t_en * 1e9}]]
puts "amp_final_v = $amp_final"
puts "wave_cycles = [llength $rows]"
