source [file join [file dirname [info script]] gnuplot.tcl]

lassign $argv png run data
if {$png eq ""} {
    fail "usage: tclsh plots/wake_plot.tcl PNG \[RUN\] \[DATA\]"
}
if {$run eq ""} {
    set run build/plots/wake_tt/spec/wake_wave/tt
}
if {$data eq ""} {
    set data build/plots/wake
}
set envelope [file join $run wake_envelope.txt]
set cycles [file join $run wake_cycles.txt]
read_text $envelope
set log [read_text [file join $run command.log]]
foreach name {wake_amp_ns wake_freq_ns amp_final_v} {
    if {![regexp -line "^$name = (\\S+)" $log -> value]} {
        fail "no $name in [file join $run command.log]"
    }
    set figure($name) $value
}
set stop [expr {ceil(([lindex [split [string trim [read_text $envelope]] \n] end 0]) / 50.0) * 50.0}]
set ninety [expr {0.9 * $figure(amp_final_v)}]
set last [lindex [split [string trim [read_text $envelope]] \n] end]
set half [expr {[lindex $last 2] / 2.0}]

set commands [list \
    "set terminal pngcairo size 800,500 font ',10'" \
    "set output '$png'" \
    {set multiplot layout 3,1 title "Wake-up at tt from EN, extracted core (tank amplitude, tank frequency error, logic)" noenhanced} \
    "set xrange \[-20:$stop\]" \
    {set grid} \
    {set lmargin 10} \
    {set rmargin 3} \
    {set format x ''} \
    {set key bottom right} \
    {set ylabel 'amplitude (V)'} \
    {set yrange [0:1.1]} \
    "set arrow 1 from -20,$ninety to $stop,$ninety nohead dt 2 lc rgb 'red'" \
    "set arrow 2 from $figure(wake_amp_ns),0 to $figure(wake_amp_ns),1.1 nohead dt 2 lc rgb 'red'" \
    "plot '$envelope' using 1:2 with lines lw 1.5 lc rgb '#1f78b4' title 'half the p-n peak-to-peak'" \
    {unset arrow} \
    {set ylabel 'error (%)'} \
    {set yrange [-0.5:1]} \
    {set key top right} \
    "set arrow 1 from -20,0.1 to $stop,0.1 nohead dt 2 lc rgb 'red'" \
    "set arrow 2 from -20,-0.1 to $stop,-0.1 nohead dt 2 lc rgb 'red'" \
    "set arrow 3 from $figure(wake_freq_ns),-0.5 to $figure(wake_freq_ns),1 nohead dt 2 lc rgb 'red'" \
    "plot '$cycles' using 1:2 with lines lw 1 lc rgb '#33a02c' title 'cycle frequency of p-n against final'" \
    {unset arrow} \
    {set format x '%g'} \
    {set xlabel 'time from EN (ns)'} \
    {unset ylabel} \
    {set yrange [-0.2:3.4]} \
    {set ytics ('EN' 0.5, 'BUF\_EN' 1.6, 'READY' 2.7)} \
    {set key off} \
    "plot '$envelope' using 1:((\$3 > $half ? 1 : 0) * 0.8 + 0.1) with lines lw 1.5 lc rgb 'black', \
     '' using 1:((\$4 > $half ? 1 : 0) * 0.8 + 1.2) with lines lw 1.5 lc rgb 'black', \
     '' using 1:((\$5 > $half ? 1 : 0) * 0.8 + 2.3) with lines lw 1.5 lc rgb 'black'" \
    {unset multiplot}]
set script [file join $data wake.gp]
write_text $script "[join $commands \n]\n"
gnuplot $script $png
