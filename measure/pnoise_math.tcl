namespace eval pnoise {
    variable pi [expr {acos(-1.0)}]
    variable boltzmann 1.380649e-23

    # injection phases may leave no gap wider than this, in cycles
    variable max_gap [expr {1.5 / 16.0}]

    # uniform phase grid that the node ISFs are evaluated on
    variable grid 64

    # two halves of a symmetric pair, and a path against its parts
    variable pair_tolerance 0.05
    variable path_tolerance 0.10

    # a stepped node is alone when no other node moves by more than this
    # part of its step
    variable alone_limit 0.05
}

# records

proc pnoise::read_file {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc pnoise::read_record {path} {
    set text [read_file $path]
    set record [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([a-z_][a-z0-9_]*)\s+(.+)$} $line -> key value]} {
            error "record $path line $number is not a key and a value: $line"
        }
        if {[dict exists $record $key]} {
            error "record $path line $number repeats $key"
        }
        if {$key ne "edge"} {
            foreach word $value {
                if {![string is double -strict $word]} {
                    error "record $path line $number: $key holds a non-number ($word)"
                }
            }
        }
        dict set record $key $value
    }
    foreach key {charge qmax crossings injections} {
        if {![dict exists $record $key]} {
            error "record $path has no $key"
        }
    }
    if {![dict exists $record edge]} {
        dict set record edge rising
    }
    if {[dict get $record edge] ni {rising falling}} {
        error "record $path: edge must be rising or falling"
    }
    return $record
}

# waveform crossings

proc pnoise::crossings {times values {edge rising} {level 0.0}} {
    set result {}
    set previous_t [lindex $times 0]
    set previous_v [expr {[lindex $values 0] - $level}]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set v [expr {$v - $level}]
        if {$edge eq "rising"} {
            set hit [expr {$previous_v < 0.0 && $v >= 0.0}]
        } else {
            set hit [expr {$previous_v > 0.0 && $v <= 0.0}]
        }
        if {$hit} {
            lappend result [expr {$previous_t - $previous_v * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# least-squares line y = a + b x
proc pnoise::fit_line {xs ys} {
    set count [llength $xs]
    if {$count < 2} {
        error "a line needs two points"
    }
    set mean_x 0.0
    set mean_y 0.0
    foreach x $xs y $ys {
        set mean_x [expr {$mean_x + $x}]
        set mean_y [expr {$mean_y + $y}]
    }
    set mean_x [expr {$mean_x / $count}]
    set mean_y [expr {$mean_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$mean_y - $slope * $mean_x}] $slope]
}

# phase steps of one injection record
#
# Each injection is judged from one fit over the crossings before it and those
# after it has recovered: a quadratic trend, because the frequency still
# creeps while the bias settles, plus a step in the crossing times that starts
# at the first crossing after the injection. recover is counted in cycles.
# Given the crossings of the same run without injections, the fit is made to
# the difference, which also removes the slow wander of the bias loops.
proc pnoise::phase_steps {crossings injections charge args} {
    variable pi
    array set option {-recover 10 -before 8 -after 10 -minimum 4 -reference {}}
    array set option $args
    set crossings [lsort -real $crossings]
    set reference [lsort -real $option(-reference)]
    set injections [lsort -real $injections]
    if {[llength $crossings] < 2 * $option(-minimum)} {
        error "too few crossings ([llength $crossings])"
    }
    if {$charge == 0.0} {
        error "injected charge is zero"
    }
    set indices {}
    foreach t $injections {
        set index 0
        foreach c $crossings {
            if {$c >= $t} {
                break
            }
            incr index
        }
        lappend indices $index
    }
    set result {}
    set count [llength $injections]
    set last [expr {[llength $crossings] - 1}]
    for {set j 0} {$j < $count} {incr j} {
        set t [lindex $injections $j]
        set m [lindex $indices $j]
        set low [expr {$m - $option(-before)}]
        if {$j > 0} {
            set low [expr {max($low, [lindex $indices $j-1] + $option(-recover))}]
        }
        set low [expr {max($low, 0)}]
        set high_before [expr {$m - 1}]
        set low_after [expr {$m + $option(-recover)}]
        set high_after [expr {$low_after + $option(-after) - 1}]
        if {$j < $count - 1} {
            set high_after [expr {min($high_after, [lindex $indices $j+1] - 1)}]
        }
        set high_after [expr {min($high_after, $last)}]
        if {$high_before - $low + 1 < $option(-minimum)} {
            error "injection [expr {$j + 1}] at $t has too few crossings before it"
        }
        if {$high_after - $low_after + 1 < $option(-minimum)} {
            error "injection [expr {$j + 1}] at $t has too few crossings after it"
        }
        if {[llength $reference] && [llength $reference] <= $high_after} {
            error "the reference ends before injection [expr {$j + 1}] has recovered"
        }
        set rows {}
        set targets {}
        set origin [lindex $crossings $m]
        foreach {first final after} [list $low $high_before 0.0 $low_after $high_after 1.0] {
            for {set i $first} {$i <= $final} {incr i} {
                set x [expr {double($i - $m)}]
                lappend rows [list 1.0 $x [expr {$x * $x}] $after]
                if {[llength $reference]} {
                    lappend targets [expr {[lindex $crossings $i] - [lindex $reference $i]}]
                } else {
                    lappend targets [expr {[lindex $crossings $i] - $origin}]
                }
            }
        }
        set fit [least_squares $rows $targets]
        lassign $fit offset slope curve shift
        set squares 0.0
        foreach row $rows target $targets {
            set model 0.0
            foreach a $row b $fit {
                set model [expr {$model + $a * $b}]
            }
            set squares [expr {$squares + ($target - $model) ** 2}]
        }
        set before_trend [expr {$offset - $slope + $curve}]
        if {[llength $reference]} {
            set before_crossing [expr {[lindex $reference $m-1] + $before_trend}]
            set period [expr {[lindex $reference $m] + $offset - $before_crossing}]
        } else {
            set before_crossing [expr {$origin + $before_trend}]
            set period [expr {$slope - $curve}]
        }
        set step [expr {-2.0 * $pi * $shift / $period}]
        set phase [expr {($t - $before_crossing) / $period}]
        set phase [expr {$phase - floor($phase)}]
        set residual [expr {2.0 * $pi * sqrt($squares / [llength $targets]) / $period}]
        lappend result [dict create time $t phase $phase step $step \
            sensitivity [expr {$step / $charge}] period $period residual $residual]
    }
    return $result
}

# linear least squares by normal equations
proc pnoise::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "singular fit"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

proc pnoise::least_squares {rows targets} {
    set size [llength [lindex $rows 0]]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach row $rows target $targets {
        for {set i 0} {$i < $size} {incr i} {
            set ri [lindex $row $i]
            lset vector $i [expr {[lindex $vector $i] + $ri * $target}]
            for {set k 0} {$k < $size} {incr k} {
                lset matrix $i $k [expr {[lindex $matrix $i $k] + $ri * [lindex $row $k]}]
            }
        }
    }
    return [solve $matrix $vector]
}

proc pnoise::check_gaps {phases} {
    variable max_gap
    set sorted [lsort -real $phases]
    if {[llength $sorted] < 2} {
        error "fewer than two injection phases"
    }
    set widest [expr {[lindex $sorted 0] + 1.0 - [lindex $sorted end]}]
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        set widest [expr {max($widest, $b - $a)}]
    }
    if {$widest > $max_gap} {
        error [format "injection phases leave a gap of %.4f cycle (limit %.4f)" $widest $max_gap]
    }
    return $widest
}

# periodic linear interpolation of sampled (phase, value) pairs onto a
# uniform grid, kept for comparison with the Fourier series
proc pnoise::resample {phases values {size ""}} {
    variable grid
    if {$size eq ""} {
        set size $grid
    }
    set pairs {}
    foreach p $phases v $values {
        lappend pairs [list [expr {$p - floor($p)}] $v]
    }
    set pairs [lsort -real -index 0 $pairs]
    set first [lindex $pairs 0]
    set final [lindex $pairs end]
    set extended [concat [list [list [expr {[lindex $final 0] - 1.0}] [lindex $final 1]]] \
        $pairs [list [list [expr {[lindex $first 0] + 1.0}] [lindex $first 1]]]]
    set result {}
    set k 0
    for {set i 0} {$i < $size} {incr i} {
        set x [expr {double($i) / $size}]
        while {[lindex $extended $k+1 0] < $x} {
            incr k
        }
        lassign [lindex $extended $k] x0 y0
        lassign [lindex $extended $k+1] x1 y1
        if {$x1 == $x0} {
            lappend result $y0
        } else {
            lappend result [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return $result
}

# Fourier series through samples at arbitrary phases
#
# Returns {c0 a1 b1 a2 b2 ...} of f(x) = c0 + sum a_k cos(2 pi k x) +
# b_k sin(2 pi k x), fitted by least squares. The default order is the
# highest that the samples determine.
proc pnoise::fourier_fit {phases values {harmonics ""}} {
    variable pi
    set count [llength $values]
    if {$count != [llength $phases]} {
        error "[llength $phases] phases for $count values"
    }
    if {$harmonics eq ""} {
        set harmonics [expr {($count - 1) / 2}]
    }
    if {$harmonics < 0 || 2 * $harmonics + 1 > $count} {
        error "$count samples cannot fix $harmonics harmonics"
    }
    set rows {}
    foreach phase $phases {
        set row {1.0}
        for {set k 1} {$k <= $harmonics} {incr k} {
            set angle [expr {2.0 * $pi * $k * $phase}]
            lappend row [expr {cos($angle)}] [expr {sin($angle)}]
        }
        lappend rows $row
    }
    return [least_squares $rows $values]
}

proc pnoise::fourier_value {coefficients phase} {
    variable pi
    set value [lindex $coefficients 0]
    set k 1
    foreach {a b} [lrange $coefficients 1 end] {
        set angle [expr {2.0 * $pi * $k * $phase}]
        set value [expr {$value + $a * cos($angle) + $b * sin($angle)}]
        incr k
    }
    return $value
}

proc pnoise::fourier_grid {coefficients {size ""}} {
    variable grid
    if {$size eq ""} {
        set size $grid
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [fourier_value $coefficients [expr {double($i) / $size}]]
    }
    return $result
}

proc pnoise::fourier_rms {coefficients} {
    set sum [expr {[lindex $coefficients 0] ** 2}]
    foreach {a b} [lrange $coefficients 1 end] {
        set sum [expr {$sum + 0.5 * ($a * $a + $b * $b)}]
    }
    return [expr {sqrt($sum)}]
}

# complex Fourier coefficients c_k of a uniformly sampled periodic function,
# f(x) = sum over k of c_k exp(j 2 pi k x), for k = 0 .. harmonics
proc pnoise::fourier {values harmonics} {
    variable pi
    set size [llength $values]
    set result {}
    for {set k 0} {$k <= $harmonics} {incr k} {
        set re 0.0
        set im 0.0
        set i 0
        foreach v $values {
            set angle [expr {2.0 * $pi * $k * $i / $size}]
            set re [expr {$re + $v * cos($angle)}]
            set im [expr {$im - $v * sin($angle)}]
            incr i
        }
        lappend result [list [expr {$re / $size}] [expr {$im / $size}]]
    }
    return $result
}

proc pnoise::mean {values} {
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + $v}]
    }
    return [expr {$sum / [llength $values]}]
}

proc pnoise::rms {values} {
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + $v * $v}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# ISF of one node from its injection record
#
# Gamma(phi) = 2 pi dphi / (dq / qmax) with dphi in cycles, which is the
# phase step in radians per charge step relative to qmax (A. Hajimiri and
# T.H. Lee, "A general theory of phase noise in electrical oscillators", IEEE
# Journal of Solid-State Circuits 33, 1998).
proc pnoise::isf_from_record {record args} {
    set edge [dict get $record edge]
    if {[dict exists $record reference]} {
        lappend args -reference [dict get $record reference]
    }
    set steps [phase_steps [dict get $record crossings] [dict get $record injections] \
        [dict get $record charge] {*}$args]
    set nulls [lrepeat [llength $steps] 0.0]
    if {[dict exists $record null]} {
        set nulls [dict get $record null]
        if {[llength $nulls] != [llength $steps]} {
            error "[llength $nulls] null steps for [llength $steps] injections"
        }
    }
    set phases {}
    set sensitivities {}
    foreach step $steps null $nulls {
        lappend phases [dict get $step phase]
        lappend sensitivities [expr {([dict get $step step] - $null) / [dict get $record charge]}]
    }
    if {$edge eq "falling"} {
        set shifted {}
        foreach p $phases {
            set p [expr {$p + 0.5}]
            lappend shifted [expr {$p - floor($p)}]
        }
        set phases $shifted
    }
    set widest [check_gaps $phases]
    set qmax [dict get $record qmax]
    set series [fourier_fit $phases $sensitivities]
    set linear {}
    foreach g [resample $phases $sensitivities] {
        lappend linear [expr {$g * $qmax}]
    }
    return [dict create phases $phases sensitivities $sensitivities \
        grid [fourier_grid $series] series $series \
        gamma_rms [expr {[fourier_rms $series] * $qmax}] \
        gamma_dc [expr {[lindex $series 0] * $qmax}] \
        linear_gamma_rms [rms $linear] widest_gap $widest steps $steps]
}

# phase noise of one source
#
# effective is the source's ISF per coulomb times its noise modulating
# function, on the uniform grid. harmonic_densities holds the white density
# at f0, 2f0 and so on, low is the white density near dc and flicker the
# flicker density at the offset. Power in harmonics above the list is charged
# at the last density. Returns the single-sideband ratio at the offset
# (not in dB): L = sum(Gamma^2 S) / (2 qmax^2 dw^2), with the white part
# weighted by Gamma_eff,rms, the ISF times the noise modulating function
# (Phase noise in distributed oscillators, section Noise sources).
proc pnoise::source_ratio {effective flicker_effective low flicker harmonic_densities offset} {
    variable pi
    set harmonics [llength $harmonic_densities]
    set coefficients [fourier $effective $harmonics]
    lassign [lindex $coefficients 0] re im
    set power [expr {($re * $re + $im * $im) * $low}]
    set listed [expr {$re * $re + $im * $im}]
    for {set k 1} {$k <= $harmonics} {incr k} {
        lassign [lindex $coefficients $k] re im
        set part [expr {2.0 * ($re * $re + $im * $im)}]
        set listed [expr {$listed + $part}]
        set power [expr {$power + $part * [lindex $harmonic_densities $k-1]}]
    }
    set total [expr {[rms $effective] ** 2}]
    set rest [expr {max($total - $listed, 0.0)}]
    set power [expr {$power + $rest * [lindex $harmonic_densities end]}]
    set flicker_dc [mean $flicker_effective]
    set power [expr {$power + $flicker_dc * $flicker_dc * $flicker}]
    set dw [expr {2.0 * $pi * $offset}]
    return [expr {$power / (2.0 * $dw * $dw)}]
}

# phase noise of a frequency-noise density (Hz^2/Hz) at the offset
proc pnoise::fm_ratio {frequency_density offset} {
    return [expr {$frequency_density / (2.0 * $offset * $offset)}]
}

proc pnoise::db {ratio} {
    if {$ratio <= 0.0} {
        return -400.0
    }
    return [expr {10.0 * log10($ratio)}]
}

# third harmonic against the fundamental over whole cycles
#
# The window from start to stop must hold exactly the given number of cycles.
#
# The phase is arg(V3) - 3 arg(V1) less 180 degrees, so that 0 means the third
# harmonic is in sine phase with the fundamental at a rising crossing and
# flattens the top of the wave, which steepens the crossings (Low-phase-noise
# CMOS VCO with harmonically tuned LC tank, section Design of the harmonically
# tuned oscillator).
proc pnoise::third_harmonic {times values start stop cycles} {
    variable pi
    set window [expr {$stop - $start}]
    set period [expr {$window / $cycles}]
    set sums {0.0 0.0 0.0 0.0}
    lassign $sums r1 i1 r3 i3
    set previous_t ""
    foreach t $times v $values {
        if {$t < $start || $t > $stop} {
            set previous_t ""
            continue
        }
        if {$previous_t ne ""} {
            set dt [expr {$t - $previous_t}]
            foreach {k name_r name_i} {1 r1 i1 3 r3 i3} {
                set w [expr {2.0 * $pi * $k / $period}]
                set a0 [expr {$previous_v * cos($w * ($previous_t - $start))}]
                set a1 [expr {$v * cos($w * ($t - $start))}]
                set b0 [expr {$previous_v * sin($w * ($previous_t - $start))}]
                set b1 [expr {$v * sin($w * ($t - $start))}]
                set $name_r [expr {[set $name_r] + 0.5 * ($a0 + $a1) * $dt}]
                set $name_i [expr {[set $name_i] - 0.5 * ($b0 + $b1) * $dt}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    set magnitude1 [expr {hypot($r1, $i1)}]
    set magnitude3 [expr {hypot($r3, $i3)}]
    if {$magnitude1 == 0.0} {
        error "no fundamental in the window"
    }
    set phase [expr {atan2($i3, $r3) - 3.0 * atan2($i1, $r1) - $pi}]
    set phase [expr {$phase - 2.0 * $pi * floor(($phase + $pi) / (2.0 * $pi))}]
    return [list [expr {$magnitude3 / $magnitude1}] [expr {$phase * 180.0 / $pi}] \
        [expr {2.0 * $magnitude1 / $window}]]
}

# node impedance

# |Z| of a net from a .noise run driven by a unit current into it
proc pnoise::noise_impedance {data net} {
    foreach vector {onoise_spectrum inoise_spectrum} {
        if {![dict exists $data $vector]} {
            error "net $net: the noise probe holds no $vector"
        }
    }
    set output [lindex [dict get $data onoise_spectrum] 0]
    set input [lindex [dict get $data inoise_spectrum] 0]
    if {![string is double -strict $output] || ![string is double -strict $input] ||
        $output <= 0.0 || $input <= 0.0 || $output > 1e300 || $input > 1e300} {
        error "net $net has no noise impedance (output $output, input $input), so it reaches no ground"
    }
    return [expr {sqrt($output / $input)}]
}

# Parallel R and C of a net from |Z| at a low and a high frequency. A net
# whose impedance has not fallen by the high frequency settles far faster
# than a dwell, and gets no capacitance.
proc pnoise::parallel_rc {net low_impedance high_impedance high_frequency} {
    variable pi
    if {$low_impedance <= 0.0 || $high_impedance <= 0.0} {
        error "net $net has no impedance to read a capacitance from"
    }
    set conductance [expr {1.0 / $low_impedance}]
    set admittance [expr {1.0 / $high_impedance}]
    set susceptance [expr {max($admittance ** 2 - $conductance ** 2, 0.0)}]
    return [list $low_impedance [expr {sqrt($susceptance) / (2.0 * $pi * $high_frequency)}]]
}

# tuning steps

# A node steps by a dc current that holds it at the new level and a short
# charge that brings it there at once, so that a node behind a filter
# settles within its dwell and alone. events is a list of {time charge dc}:
# from each time on the source delivers the charge over 1 ns beyond the dc
# it held before, then holds the new dc. Returns pwl points for one source.
proc pnoise::step_sequence {events} {
    set width 1e-9
    set edge 0.1e-9
    set points {0 0}
    set before 0.0
    foreach event $events {
        lassign $event start charge dc
        set peak [expr {($charge + $width * $before - 0.5 * $edge * ($before + $dc)) / ($width - $edge)}]
        lappend points $start $before [expr {$start + $edge}] $peak \
            [expr {$start + $width - $edge}] $peak [expr {$start + $width}] $dc
        set before $dc
    }
    return $points
}

# up by a step for one dwell, down by it for the next, then back
proc pnoise::central_events {start dwell charge dc} {
    return [list [list $start $charge $dc] \
        [list [expr {$start + $dwell}] [expr {-2.0 * $charge}] [expr {-$dc}]] \
        [list [expr {$start + 2.0 * $dwell}] $charge 0.0]]
}

# The sources of a step of the whole path at generator. Only the generator
# holds a dc, which sets every net behind it at its share. Each set of nets
# that moves as one gets a charge, at the generator if it holds it and else
# at its first net, that brings it there at once. The charges are the
# single steps' charges, weighted so that the single steps' readings, so
# summed, move every net by its share of the generator's move, since nets
# behind one resistor, such as the bank's off-state plates and their bias,
# each carry part of the others' capacitance and a full charge on each
# would overshoot. The single steps' readings hold their own dc too, so a
# net lands within several percent of its share, and the check reads the
# moves as they came. readings are the single steps' readings in the order
# of nodes; network holds each net's resistance, capacitance and share.
# Returns {net charge dc} for each stepped net, for a rise of step at the
# generator.
proc pnoise::path_steps {nodes readings clusters network generator step} {
    set chosen {}
    foreach cluster $clusters {
        lappend chosen [expr {$generator in $cluster ? $generator : [lindex $cluster 0]}]
    }
    set by_net [dict create]
    foreach net $nodes reading $readings {
        dict set by_net $net $reading
    }
    if {![dict exists $by_net $generator]} {
        error "no single step at $generator"
    }
    set scale [dict get $by_net $generator moves $generator]
    set rows {}
    set targets {}
    foreach net $nodes {
        set row {}
        foreach chosen_net $chosen {
            lappend row [expr {[dict get $by_net $chosen_net moves $net] / $scale}]
        }
        lappend rows $row
        lappend targets [dict get $network $net share]
    }
    if {[catch {least_squares $rows $targets} weights]} {
        error "the path step cannot be composed from the single steps ($weights)"
    }
    set steps {}
    foreach net $chosen weight $weights {
        if {abs($weight) < 1e-3} {
            continue
        }
        set charge [expr {$weight * $step * [dict get $network $net capacitance]}]
        set dc 0.0
        if {$net eq $generator} {
            set dc [expr {$step / [dict get $network $net resistance]}]
        }
        lappend steps [list $net $charge $dc]
    }
    return $steps
}

# Readings of a stepped run against its reference, one for each dwell. Each
# holds the frequency shift and node shifts averaged over the last part of
# the dwell, less those of the dwell before. crossings and reference are rising
# crossing times, means and reference_means dicts of cycle means by net.
proc pnoise::dwell_readings {crossings reference means reference_means starts dwell {read 0.5}} {
    set last [expr {min([llength $crossings], [llength $reference]) - 2}]
    set windows {}
    set first_start [lindex $starts 0]
    lappend windows [list [expr {$first_start - $read * $dwell}] $first_start]
    foreach start $starts {
        lappend windows [list [expr {$start + (1.0 - $read) * $dwell}] [expr {$start + $dwell}]]
    }
    set levels {}
    set drifts {}
    foreach window $windows {
        lassign $window from to
        set cycles {}
        for {set m 0} {$m <= $last} {incr m} {
            if {[lindex $crossings $m] >= $from && [lindex $crossings $m+1] <= $to} {
                lappend cycles $m
            }
        }
        if {[llength $cycles] < 4} {
            error "a dwell from [format %.4g $from] s to [format %.4g $to] s holds [llength $cycles] whole cycles"
        }
        set shifts {}
        foreach m $cycles {
            lappend shifts [expr {1.0 / ([lindex $crossings $m+1] - [lindex $crossings $m]) -
                1.0 / ([lindex $reference $m+1] - [lindex $reference $m])}]
        }
        set level [dict create shift [mean $shifts]]
        set drift [dict create]
        set half [expr {[llength $cycles] / 2}]
        dict for {net values} $means {
            set moves {}
            foreach m $cycles {
                set value [lindex $values $m]
                set plain [lindex [dict get $reference_means $net] $m]
                if {$value eq "" || $plain eq ""} {
                    error "net $net has no cycle mean in cycle $m"
                }
                lappend moves [expr {$value - $plain}]
            }
            dict set level $net [mean $moves]
            dict set drift $net [expr {[mean [lrange $moves $half end]] - [mean [lrange $moves 0 $half-1]]}]
        }
        lappend levels $level
        lappend drifts $drift
    }
    set readings {}
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set now [lindex $levels $k]
        set before [lindex $levels $k-1]
        set reading [dict create drift [lindex $drifts $k] moves [dict create]]
        dict set reading shift [expr {[dict get $now shift] - [dict get $before shift]}]
        foreach net [dict keys $means] {
            dict set reading moves $net [expr {[dict get $now $net] - [dict get $before $net]}]
        }
        lappend readings $reading
    }
    return $readings
}

# Gains from one dwell per node. Nodes that move together in each other's
# steps, such as the two sides of a closed bank switch, share one gain on
# their mean. The fit is square, so it is exact. A node whose step moved
# another node by more than alone_limit of its own step is reported.
proc pnoise::solve_gains {nodes readings} {
    variable alone_limit
    if {[llength $nodes] != [llength $readings]} {
        error "[llength $readings] dwells for [llength $nodes] nodes"
    }
    set own [dict create]
    foreach net $nodes reading $readings {
        set step [dict get $reading moves $net]
        if {$step == 0.0} {
            error "the step at $net did not move it"
        }
        dict set own $net $step
    }
    set owner [dict create]
    foreach net $nodes {
        dict set owner $net $net
    }
    foreach i $nodes reading_i $readings {
        foreach j $nodes reading_j $readings {
            if {$i eq $j} {
                continue
            }
            set ji [expr {[dict get $reading_i moves $j] / [dict get $own $i]}]
            set ij [expr {[dict get $reading_j moves $i] / [dict get $own $j]}]
            if {$ji > 0.9 && $ij > 0.9} {
                set from [dict get $owner $j]
                set to [dict get $owner $i]
                dict for {net cluster} $owner {
                    if {$cluster eq $from} {
                        dict set owner $net $to
                    }
                }
            }
        }
    }
    set clusters [dict create]
    foreach net $nodes {
        dict lappend clusters [dict get $owner $net] $net
    }
    set clusters [dict values $clusters]
    set rows {}
    set targets {}
    foreach reading $readings {
        set row {}
        foreach cluster $clusters {
            set sum 0.0
            foreach net $cluster {
                set sum [expr {$sum + [dict get $reading moves $net]}]
            }
            lappend row [expr {$sum / [llength $cluster]}]
        }
        lappend rows $row
        lappend targets [dict get $reading shift]
    }
    if {[catch {least_squares $rows $targets} fit]} {
        error "tuning gains cannot be told apart ($fit)"
    }
    set gains [dict create]
    set shared [dict create]
    set alone [dict create]
    foreach cluster $clusters value $fit {
        foreach net $cluster {
            dict set gains $net [expr {$value / [llength $cluster]}]
            dict set shared $net $cluster
        }
    }
    foreach net $nodes reading $readings {
        set worst 0.0
        foreach other $nodes {
            if {$other ni [dict get $shared $net]} {
                set worst [expr {max($worst, abs([dict get $reading moves $other] / [dict get $own $net]))}]
            }
        }
        dict set alone $net $worst
    }
    return [dict create gains $gains shared $shared alone $alone clusters $clusters]
}

# two halves of a symmetric pair, nets in one instance whose names differ in
# one place, a on one side and b on the other (ga and gb, xa0 and xb0)
proc pnoise::mirror_pairs {nets} {
    set pairs {}
    foreach x $nets {
        foreach y $nets {
            if {[string length $x] != [string length $y] || $x eq $y} {
                continue
            }
            set places {}
            for {set i 0} {$i < [string length $x]} {incr i} {
                if {[string index $x $i] ne [string index $y $i]} {
                    lappend places $i
                }
            }
            if {[llength $places] != 1} {
                continue
            }
            set at [lindex $places 0]
            if {[string first . $x $at] >= 0} {
                continue
            }
            if {[string index $x $at] eq "a" && [string index $y $at] eq "b"} {
                lappend pairs [list $x $y]
            }
        }
    }
    return $pairs
}

# Gains of the two halves must agree. A gain below a hundredth of the
# largest is too small to judge.
proc pnoise::check_pairs {gains pairs} {
    variable pair_tolerance
    set largest 0.0
    dict for {net gain} $gains {
        set largest [expr {max($largest, abs($gain))}]
    }
    set floor [expr {0.01 * $largest}]
    set results {}
    foreach pair $pairs {
        lassign $pair x y
        set kx [dict get $gains $x]
        set ky [dict get $gains $y]
        set scale [expr {max(abs($kx), abs($ky))}]
        set difference [expr {$scale > 0.0 ? abs($kx - $ky) / $scale : 0.0}]
        set judged [expr {$scale > $floor}]
        set agree [expr {!$judged || abs($kx - $ky) <= $pair_tolerance * $scale}]
        lappend results [dict create pair $pair gains [list $kx $ky] difference $difference \
            agree $agree judged $judged]
    }
    return $results
}

# a step through a whole path against the sum of its parts
proc pnoise::path_ratio {reading gains} {
    set predicted 0.0
    dict for {net gain} $gains {
        set predicted [expr {$predicted + $gain * [dict get $reading moves $net]}]
    }
    if {$predicted == 0.0} {
        error "the path step moved no tuning node"
    }
    return [expr {[dict get $reading shift] / $predicted}]
}
