# block-run arithmetic of bench model

set pi 3.14159265358979

proc spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+)(t|g|meg|k|m|u|n|p|f)?$} $text -> value suffix]} {
        error "cannot read the number $text"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return $value
}

# complex numbers as {real imag}
proc cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc cscale {a k} {
    return [list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]]
}

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc cinv {a} {
    lassign $a ar ai
    set d [expr {$ar * $ar + $ai * $ai}]
    return [list [expr {$ar / $d}] [expr {-$ai / $d}]]
}

proc cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# element admittances from the port currents
# I_p = Y_pn v_pn + Y_c (v_pn - v_ab) / 2 and I_a = Y_ab v_ab + Y_c (v_ab - v_pn) / 2;
# the case with v_ab = 0 gives Y_c = -2 I_a / v_pn.
proc half_admittance {run} {
    lassign [dict get $run ia] real imag
    set apn [dict get $run apn]
    return [list [expr {-2.0 * $real / $apn}] [expr {-2.0 * $imag / $apn}]]
}

proc element_admittances {run half} {
    lassign $half hr hi
    set apn [dict get $run apn]
    set aab [dict get $run aab]
    lassign [dict get $run ip] pr pi_
    lassign [dict get $run ia] ar ai
    set w [expr {2.0 * $::pi * [dict get $run freq]}]
    set d [expr {($apn - $aab) / 2.0}]
    set pn_g [expr {($pr - $hr * $d) / $apn}]
    set pn_c [expr {($pi_ - $hi * $d) / $apn / $w}]
    set ab_g [expr {($ar + $hr * $d) / $aab}]
    set ab_c [expr {($ai + $hi * $d) / $aab / $w}]
    return [list $pn_g $pn_c $ab_g $ab_c]
}

# port phasors of each case from the ngspice log
# Each case line holds the integrals of the p and a currents against the sine
# and cosine of the drive over the window, at f and 3f, and the core's supply
# current; a phasor is 2 f / periods times the integral.
proc case_results {text cases periods} {
    set result [dict create]
    dict for {name case} $cases {
        set number {([-+0-9.eE]+)}
        if {![regexp -line "^case $name[string repeat " $number" 9]\\s*$" $text \
                -> ps pc as ac ps3 pc3 as3 ac3 tail]} {
            error "no result for case $name"
        }
        foreach value [list $ps $pc $as $ac $ps3 $pc3 $as3 $ac3 $tail] {
            if {![string is double -strict $value]} {
                error "unreadable result for case $name"
            }
        }
        set k [expr {2.0 * [dict get $case freq] / $periods}]
        dict set result $name [dict merge $case [dict create \
            ip [list [expr {$k * $ps}] [expr {$k * $pc}]] \
            ia [list [expr {$k * $as}] [expr {$k * $ac}]] \
            ip3 [list [expr {$k * $ps3}] [expr {$k * $pc3}]] \
            ia3 [list [expr {$k * $as3}] [expr {$k * $ac3}]] \
            tail [expr {abs($tail)}]]]
    }
    return $result
}

# Gaussian elimination with partial pivoting on a real square system
proc solve_linear {matrix vector} {
    set n [llength $vector]
    set scale 0.0
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        foreach value [concat [lindex $matrix $i] [lindex $vector $i]] {
            lappend row [expr {double($value)}]
            set scale [expr {max($scale, abs($value))}]
        }
        lset matrix $i $row
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        set head [lindex $matrix $column $column]
        if {abs($head) <= 1e-12 * $scale} {
            error "singular Jacobian in the third-harmonic balance"
        }
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / $head}]
            for {set k $column} {$k <= $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [expr {[lindex $matrix $i $n] / [lindex $matrix $i $i]}]
    }
    return $result
}
