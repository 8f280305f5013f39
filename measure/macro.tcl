# whole-circuit wake-up for bench macro
#
# The sequencer runs in Icarus through d_cosim, which can run only once in
# an ngspice process, so the .noise pass that sizes the start current and
# the final-state run each take a process of their own before the wake-up.

set root [pwd]
set bench macro
source [file join $root measure bench.tcl]
set figures {wake_amp_ns wake_freq_ns tank_settle_ns buf_en_ns filter_on_ns ready_ns ready_margin_ns f_mhz power_mw amp_v}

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
