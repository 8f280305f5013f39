source [file join [file dirname [info script]] gnuplot.tcl]

lassign $argv png runs data
if {$png eq ""} {
    fail "usage: tclsh plots/tune_plot.tcl PNG \[RUNS\] \[DATA\]"
}
if {$runs eq ""} {
    set runs build/plots
}
if {$data eq ""} {
    set data build/plots/tune
}
set corners {tt ss_cold ff_hot}

# frequency table of each corner
foreach corner $corners {
    set log [file join $runs tune_$corner spec tune_curve $corner run.log]
    set rows {}
    foreach {- code vtune frequency} [regexp -all -line -inline {^code (\d) vtune (\S+) f_mhz (\S+)$} [read_text $log]] {
        lappend rows [list $code $vtune $frequency]
    }
    if {[llength $rows] != 56} {
        fail "$log holds [llength $rows] points, not 56"
    }
    set blocks {}
    for {set code 0} {$code < 8} {incr code} {
        set block {}
        foreach row [lsort -real -index 1 [lsearch -all -inline -index 0 $rows $code]] {
            lappend block "[lindex $row 1] [lindex $row 2]"
        }
        lappend blocks [join $block \n]
    }
    write_text [file join $data tune_$corner.dat] "# vtune_v f_mhz, one block a code from 0\n[join $blocks \n\n\n]\n"
}

set commands [list \
    "set terminal pngcairo size 800,500 font ',10'" \
    "set output '$png'" \
    {set multiplot layout 1,3 title "Frequency against VTUNE, read at CKDIV, extracted core, codes 000 (top) to 111" noenhanced} \
    {set xrange [0.2:1.4]} \
    {set yrange [1100:1450]} \
    {set xtics 0.4} \
    {set xlabel 'VTUNE (V)'} \
    {set grid} \
    {set key off} \
    {set arrow 1 from 0.2,1200 to 1.4,1200 nohead dt 2 lc rgb 'red'} \
    {set arrow 2 from 0.2,1300 to 1.4,1300 nohead dt 2 lc rgb 'red'}]
set first 1
foreach corner $corners {
    if {$first} {
        lappend commands {set ylabel 'frequency (MHz)'}
        set first 0
    } else {
        lappend commands {unset ylabel} {set format y ''}
    }
    set table [file join $data tune_$corner.dat]
    lappend commands "set title '$corner' noenhanced" \
        "plot for \[code=0:7\] '$table' index code using 1:2 with linespoints pt 7 ps 0.6 lw 1.5 lc palette frac code/7.0"
}
lappend commands {unset multiplot}
set script [file join $data tune.gp]
write_text $script "set palette defined (0 '#1f78b4', 1 '#33a02c', 2 '#e31a1c')\nunset colorbox\n[join $commands \n]\n"
gnuplot $script $png
