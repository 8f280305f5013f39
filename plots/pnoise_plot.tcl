source [file join [file dirname [info script]] gnuplot.tcl]

lassign $argv png run data
if {$png eq ""} {
    fail "usage: tclsh plots/pnoise_plot.tcl PNG \[RUN\] \[DATA\]"
}
if {$run eq ""} {
    set run build/signoff/conhat/spec
}
if {$data eq ""} {
    set data build/plots/pnoise
}
set report [file join $run pnoise tt pnoise.txt]
set text [read_text $report]

if {![regexp -line {^total (\S+) dBc/Hz} $text -> total_db]} {
    fail "no total in $report"
}
if {![regexp -line {^f0 (\S+) MHz} $text -> f0_mhz]} {
    fail "no f0 in $report"
}

# sources at 1 MHz
# Each source's two columns (direct and through the tuning nets) add as
# powers. A source with flicker density and no white density is flicker.
set offset 1e6
set groups {}
set sums [dict create]
set in_table 0
foreach line [split $text \n] {
    if {[string match "source *" $line]} {
        set in_table 1
        continue
    }
    if {!$in_table || [llength $line] < 10} {
        continue
    }
    set group [lindex $line 1]
    lassign [lrange $line end-6 end] white flicker at_f0 g_rms g_dc direct fm
    set power 0.0
    foreach column [list $direct $fm] {
        if {$column ne "-"} {
            set power [expr {$power + pow(10.0, $column / 10.0)}]
        }
    }
    if {$power == 0.0} {
        continue
    }
    set kind thermal
    if {$flicker > 0.0 && $white == 0.0} {
        set kind flicker
    }
    if {$group ni $groups} {
        lappend groups $group
        dict set sums $group thermal 0.0
        dict set sums $group flicker 0.0
    }
    dict set sums $group $kind [expr {[dict get $sums $group $kind] + $power}]
}
if {![llength $groups]} {
    fail "no sources in $report"
}

set check 0.0
dict for {group parts} $sums {
    set check [expr {$check + [dict get $parts thermal] + [dict get $parts flicker]}]
}
set check_db [expr {10.0 * log10($check)}]
if {abs($check_db - $total_db) > 0.05} {
    fail "sources add to [format %.2f $check_db] dBc/Hz against the total $total_db"
}

# 1/f^2 and 1/f^3 from 10 kHz to 10 MHz, 20 points a decade
set rows {}
for {set step 0} {$step <= 60} {incr step} {
    set frequency [expr {1e4 * pow(10.0, $step / 20.0)}]
    set ratio [expr {$offset / $frequency}]
    set row [format %.6g $frequency]
    set total 0.0
    set columns {}
    foreach group $groups {
        set value [expr {[dict get $sums $group thermal] * $ratio ** 2 + [dict get $sums $group flicker] * $ratio ** 3}]
        set total [expr {$total + $value}]
        lappend columns [format %.3f [expr {10.0 * log10($value)}]]
    }
    lappend rows "$row [format %.3f [expr {10.0 * log10($total)}]] [join $columns]"
}
set table [file join $data pnoise_tt.dat]
write_text $table "# offset_hz total [join $groups]\n[join $rows \n]\n"

set lines {}
lappend lines "'$table' using 1:2 with lines lw 3 lc rgb 'black' title 'total'"
set colours {#1b9e77 #d95f02 #7570b3 #e7298a #66a61e #e6ab02 #a6761d #1f78b4 #999999}
set column 3
foreach group $groups colour [lrange $colours 0 [llength $groups]-1] {
    lappend lines "'' using 1:$column with lines lw 1.5 lc rgb '$colour' title '$group'"
    incr column
}
lappend lines "'-' using 1:2 with points pt 7 ps 1.5 lc rgb 'red' title 'limit, -112 dBc/Hz'"

set title "Phase noise at tt, f0 [format %.1f $f0_mhz] MHz, ISF estimate on the extracted core\\n"
append title "1 MHz contributions extrapolated as 1/f^2 (thermal sources) and 1/f^3 (flicker sources)"
set commands [list \
    "set terminal pngcairo size 800,500 font ',10'" \
    "set output '$png'" \
    "set title \"$title\" noenhanced" \
    {set logscale x} \
    {set xrange [1e4:1e7]} \
    {set yrange [-180:-60]} \
    {set format x '10^{%L}'} \
    {set xlabel 'offset (Hz)'} \
    {set ylabel 'L(f) (dBc/Hz)'} \
    {set grid} \
    {set key outside right} \
    {set arrow from 1e6,-112 to 1e6,-180 nohead dt 2 lc rgb 'red'} \
    "set label '[format %.2f $total_db] dBc/Hz at 1 MHz' at 1.15e6,-104" \
    "plot [join $lines {, \
     }]" \
    {1e6 -112} \
    {e}]
set script [file join $data pnoise_tt.gp]
write_text $script "[join $commands \n]\n"
gnuplot $script $png
