# conhat_core from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/conhat_core.tcl

set out build/layout
file mkdir $out

# device sizes, as in circuits/ (w is the finger width, mims are w l count,
# bank switches are counts of 5 um fingers)
set pair_nfet     {w 7 l 0.15 nf 72}
set pair_pfet     {w 4.5 l 0.15 nf 220}
set tail_pfet     {w 5 l 1 nf 170}
set tail_filter   {0.35 1440}
set tail_mim      {30 30 9}
set varactor      {w 5 l 0.5 nf 13}
set var_gate      {0.35 412}
set var_bypass    {0.35 1.8}
set var_hold_mim  {16 16}
set couple_mim    {25 25}
set cap3_mim      {10.6 10.6 4}
set cap3_ab_mim   {10 10}
set bank_mim      {{11.2 11.2} {17.15 17.15} {26.5 26.5}}
set bank_switch   {8 16 40}

# small devices, each row facing its own channel
# mos: name type finger_w l nf d g s b
# res: name w l end1 end2 body
# mims: prefix w l count columns top bottom
# mim: name w l top bottom
set tail_small [list \
    [list res rf1 {*}$tail_filter vbpr gr vss] \
    [list res rf2 {*}$tail_filter gr gt vss] \
    {mos mbn n 5 0.15 4 vbpr tail_off gt vss} \
    {mos mbp p 5 0.15 8 vbpr filter_on gt vdd} \
    {mos tip p 2 0.5 1 tail_off filter_on vdd vdd} \
    {mos tin n 1 0.5 1 tail_off filter_on vss vss} \
    [list mims cf {*}[lrange $tail_mim 0 1] [lindex $tail_mim 2] 5 gt vdd]]
set bank_small [list \
    [list res rga {*}$var_gate vvar ga vss] \
    [list mim csa {*}$var_hold_mim sa vss] \
    {mos mbna n 4 0.15 1 vvar var_off sa vss} \
    {mos mbpa p 5 0.15 8 vvar filter_on sa vvar} \
    [list res rsa {*}$var_bypass sa ga vss] \
    {mos vip p 2 0.5 1 var_off filter_on vdd vdd} \
    {mos vin n 1 0.5 1 var_off filter_on vss vss} \
    {res r0a 0.35 4.2 xa0 bias0 vss} \
    {mos i0p p 4 0.5 1 bias0 code0 vvar vvar} \
    {mos i0n n 1 0.5 1 bias0 code0 vss vss} \
    {res r0b 0.35 4.2 xb0 bias0 vss} \
    {res r1a 0.35 4.2 xa1 bias1 vss} \
    {mos i1p p 4 0.5 1 bias1 code1 vvar vvar} \
    {mos i1n n 1 0.5 1 bias1 code1 vss vss} \
    {res r1b 0.35 4.2 xb1 bias1 vss} \
    [list mos sw0 n 5 0.15 [lindex $bank_switch 0] xa0 code0 xb0 vss] \
    [list mos sw1 n 5 0.15 [lindex $bank_switch 1] xa1 code1 xb1 vss] \
    [list mos sw2 n 5 0.15 [lindex $bank_switch 2] xa2 code2 xb2 vss] \
    {res r2a 0.35 4.2 xa2 bias2 vss} \
    {mos i2p p 4 0.5 1 bias2 code2 vvar vvar} \
    {mos i2n n 1 0.5 1 bias2 code2 vss vss} \
    {res r2b 0.35 4.2 xb2 bias2 vss} \
    [list res rsb {*}$var_bypass sb gb vss] \
    {mos mbpb p 5 0.15 8 vvar filter_on sb vvar} \
    {mos mbnb n 4 0.15 1 vvar var_off sb vss} \
    [list mim csb {*}$var_hold_mim sb vss] \
    [list res rgb {*}$var_gate vvar gb vss]]

# drawing primitives, in um
proc grid {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

proc setbox {x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc via {level x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    sky130::via${level}_draw
}

proc place {inst device x y args} {
    setbox $x $y $x $y
    magic::gencell sky130::$device $inst {*}$args
}

proc tag {name layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# mosfet geometry
# The generator puts the guard ring's centre line on the placement point.
# Fingers under 0.26 um are contacted at alternate ends, so bars of poly,
# li and metal 1 join every finger at both ends.
proc mos {inst type x y w l nf args} {
    place $inst sky130_fd_pr__${type}fet_01v8 $x $y w $w l $l nf $nf viagl 100 viagr 100 {*}$args
    if {$nf == 1} {
        set pitch [expr {ceil(($l + 0.29) * 100 - 1e-6) / 100.0}]
    } else {
        set pitch [expr {ceil((max($l, 0.185) + 0.29) * 100 - 1e-6) / 100.0}]
    }
    if {$type eq "n"} {
        set bottom 0.785
        set reach 0.275
        set height [expr {$w + 1.57}]
    } else {
        set bottom 0.83
        set reach 0.32
        set height [expr {$w + 1.66}]
    }
    set d [dict create x $x y $y w $w l $l nf $nf pitch $pitch \
        span [expr {1.14 + $nf * $pitch}] height $height \
        db [expr {$y + $bottom}] dt [expr {$y + $bottom + $w}] \
        yb [expr {$y + $bottom - $reach}] yt [expr {$y + $bottom + $w + $reach}]]
    if {$w < 2} {
        dict set d low [list [expr {$y + $bottom + 0.1}] [expr {$y + $bottom + 0.36}]]
        dict set d high [list [expr {$y + $bottom + $w - 0.36}] [expr {$y + $bottom + $w - 0.1}]]
    } else {
        # straps over 3 um wide need 0.28 um to the next strap on metal 2
        set gap [expr {$w / 2.0 - 0.43 > 2.9 ? 0.2 : 0.18}]
        dict set d low [list [expr {$y + $bottom + 0.25}] [expr {$y + $bottom + $w / 2.0 - $gap}]]
        dict set d high [list [expr {$y + $bottom + $w / 2.0 + $gap}] [expr {$y + $bottom + $w - 0.25}]]
    }
    gate_bars $d
    return $d
}

proc stripe {d k} {expr {[dict get $d x] + 0.57 + $k * [dict get $d pitch]}}
proc finger {d k} {expr {[dict get $d x] + 0.57 + ($k - 0.5) * [dict get $d pitch]}}

proc gate_bars {d} {
    set nf [dict get $d nf]
    set half [expr {max([dict get $d l], 0.33) / 2.0}]
    set x1 [expr {[finger $d 1] - $half}]
    set x2 [expr {[finger $d $nf] + $half}]
    foreach yc [list [dict get $d yb] [dict get $d yt]] {
        if {$nf > 1} {
            rect li $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
        }
    }
    if {$nf > 1} {
        rect poly $x1 [expr {[dict get $d yb] - 0.165}] $x2 [expr {[dict get $d db] - 0.09}]
        rect poly $x1 [expr {[dict get $d dt] + 0.09}] $x2 [expr {[dict get $d yt] + 0.165}]
    }
    rect m1 $x1 [expr {[dict get $d yb] - 0.38}] $x2 [expr {[dict get $d yb] + 0.115}]
    rect m1 $x1 [expr {[dict get $d yt] - 0.115}] $x2 [expr {[dict get $d yt] + 0.38}]
}

# gate via onto the bottom or top bar; returns the metal 2 span
proc gate_via {d end} {
    set nf [dict get $d nf]
    set x1 [expr {[finger $d 1] - 0.13}]
    set x2 [expr {[finger $d $nf] + 0.13}]
    if {$end eq "bottom"} {
        set y1 [expr {[dict get $d yb] - 0.32}]
    } else {
        set y1 [expr {[dict get $d yt] + 0.06}]
    }
    via 1 $x1 $y1 $x2 [expr {$y1 + 0.26}]
    return [list $x1 [expr {$y1 - 0.05}] $x2 [expr {$y1 + 0.31}]]
}

# vias from every stripe of one kind (0 drains, 1 sources, all) to a band
proc stripe_vias {d kind band} {
    lassign $band y1 y2
    for {set k 0} {$k <= [dict get $d nf]} {incr k} {
        if {$kind eq "all" || $k % 2 == $kind} {
            set xs [stripe $d $k]
            via 1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
        }
    }
}

proc ring_via {d side band} {
    lassign $band y1 y2
    set x [dict get $d x]
    if {$side eq "right"} {set x [expr {$x + [dict get $d span]}]}
    via 1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Drains are strapped in the lower half of the fingers and sources in the
# upper half, so each stripe gets metal 1 only over its own half. Drain and
# source stripes then no longer face each other on metal 1, which takes
# about half of the pair's stripe capacitance off p and n.
set half_metal {viadrn +50 viasrc -50}

# rows of wide devices
# Each row is centred on the tank's centre line. Drains are strapped on
# metal 2 in the lower half of the fingers, sources in the upper half, and
# metal 3 buses run over the row. In the pair rows the p bus covers the
# bottom gate bars and the lower drain straps, the n bus the upper drain
# straps and the top gate bars, so the cross coupling needs no crossing.
proc pair_row {prefix type y size} {
    set w [dict get $size w]
    set l [dict get $size l]
    set nf [expr {[dict get $size nf] / 2}]
    set pitch [expr {ceil((max($l, 0.185) + 0.29) * 100 - 1e-6) / 100.0}]
    set width [expr {2 * (1.14 + 2 * $pitch) + 4 * (1.14 + $nf * $pitch)}]
    set x [expr {-$width / 2.0}]
    set groups {}
    foreach {role count} [list dummy 2 a $nf b $nf b $nf a $nf dummy 2] {
        set inst ${prefix}_${role}[llength $groups]
        set d [mos $inst $type $x $y $w $l $count {*}$::half_metal]
        dict set d role $role
        lappend groups $d
        set x [expr {$x + [dict get $d span]}]
    }
    set first [lindex $groups 0]
    lassign [dict get $first low] d1 d2
    lassign [dict get $first high] s1 s2
    set mid [expr {($d1 + $d2) / 2.0}]
    set yb [dict get $first yb]
    set yt [dict get $first yt]
    set left [expr {-$width / 2.0}]
    set right [expr {$width / 2.0}]

    foreach d $groups {
        set nf [dict get $d nf]
        set x0 [expr {[stripe $d 0] - 0.13}]
        set x1 [expr {[stripe $d $nf] + 0.13}]
        ring_via $d left [dict get $d high]
        ring_via $d right [dict get $d high]
        if {[dict get $d role] eq "dummy"} {
            stripe_vias $d 0 [dict get $d low]
            stripe_vias $d 1 [dict get $d high]
            gate_via $d bottom
            rect m2 $x0 [expr {$yb - 0.37}] $x1 [expr {$s2 + 0.05}]
            continue
        }
        stripe_vias $d 0 [dict get $d low]
        stripe_vias $d 1 [dict get $d high]
        rect m2 $x0 [expr {$d1 - 0.05}] $x1 [expr {$d2 + 0.05}]
        set g1 [expr {[finger $d 1] - 0.1}]
        set g2 [expr {[finger $d $nf] + 0.1}]
        if {[dict get $d role] eq "a"} {
            via 2 $x0 [expr {$d1 + 0.05}] $x1 [expr {$mid - 0.25}]
            gate_via $d top
            via 2 $g1 [expr {$yt + 0.05}] $g2 [expr {$yt + 0.33}]
        } else {
            via 2 $x0 [expr {$mid + 0.25}] $x1 [expr {$d2 - 0.05}]
            gate_via $d bottom
            via 2 $g1 [expr {$yb - 0.33}] $g2 [expr {$yb - 0.05}]
        }
    }
    rect m2 $left [expr {$s1 - 0.05}] $right [expr {$s2 + 0.05}]
    rect m3 $left [expr {$yb - 0.4}] $right [expr {$mid - 0.2}]
    rect m3 $left [expr {$mid + 0.2}] $right [expr {$d2 + 0.05}]
    rect m3 $left [expr {$yt - 0.1}] $right [expr {$yt + 0.4}]

    # The n bus crosses the source straps only at the group boundaries,
    # which keeps its capacitance to the sources close to the p bus's.
    foreach d $groups {
        set x [dict get $d x]
        rect m3 [expr {max($x - 1.0, $left)}] $d2 [expr {max($x + 1.0, $left + 2.0)}] $yt
    }
    rect m3 [expr {$right - 2.0}] $d2 $right $yt
    return [dict create left $left right $right p [list [expr {$yb - 0.4}] [expr {$mid - 0.2}]] \
        n [list [expr {$mid + 0.2}] [expr {$yt + 0.4}]] source [list [expr {$s1 - 0.05}] [expr {$s2 + 0.05}]]]
}

proc tail_row {inst y size} {
    set w [dict get $size w]
    set l [dict get $size l]
    set nf [dict get $size nf]
    set pitch [expr {ceil((max($l, 0.185) + 0.29) * 100 - 1e-6) / 100.0}]
    set width [expr {1.14 + $nf * $pitch}]
    set d [mos $inst p [expr {-$width / 2.0}] $y $w $l $nf {*}$::half_metal]
    lassign [dict get $d low] d1 d2
    lassign [dict get $d high] s1 s2
    set yb [dict get $d yb]
    stripe_vias $d 0 [dict get $d low]
    stripe_vias $d 1 [dict get $d high]
    ring_via $d left [dict get $d high]
    ring_via $d right [dict get $d high]
    set x0 [expr {[stripe $d 0] - 0.13}]
    set x1 [expr {[stripe $d $nf] + 0.13}]
    rect m2 $x0 [expr {$d1 - 0.05}] $x1 [expr {$d2 + 0.05}]
    rect m2 [expr {-$width / 2.0}] [expr {$s1 - 0.05}] [expr {$width / 2.0}] [expr {$s2 + 0.05}]
    via 2 $x0 [expr {$d1 + 0.05}] $x1 [expr {$d2 - 0.05}]
    gate_via $d bottom
    via 2 [expr {[finger $d 1] - 0.1}] [expr {$yb - 0.33}] [expr {[finger $d $nf] + 0.1}] [expr {$yb - 0.05}]
    rect m3 [expr {-$width / 2.0}] [expr {$yb - 0.4}] [expr {$width / 2.0}] [expr {$yb + 0.05}]
    rect m3 [expr {-$width / 2.0}] [expr {$d1 - 0.05}] [expr {$width / 2.0}] [expr {$d2 + 0.05}]
    return [dict create left [expr {-$width / 2.0}] right [expr {$width / 2.0}] \
        gate [list [expr {$yb - 0.4}] [expr {$yb + 0.05}]] drain [list [expr {$d1 - 0.05}] [expr {$d2 + 0.05}]] \
        source [list [expr {$s1 - 0.05}] [expr {$s2 + 0.05}]]]
}

# rows of small devices
# Every terminal ends in a pin, a vertical metal 2 jumper into a channel of
# metal 3 tracks above the row (dir 1) or below it (dir -1). Drains leave on
# the left, sources on the right, gates from the middle and bodies from the
# ring's left side, so no two jumpers cross.
proc small_row {x y dir devices} {
    set pins {}
    set height [row_height $devices]
    set base $y
    foreach device $devices {
        set kind [lindex $device 0]
        if {$dir > 0} {
            set y [expr {$base + $height - [row_height [list $device]]}]
        }
        switch $kind {
            mos {
                lassign $device kind inst type w l nf dnet gnet snet bnet
                set d [mos $inst $type $x $y $w $l $nf]
                set span [dict get $d span]
                lassign [dict get $d low] l1 l2
                lassign [dict get $d high] h1 h2
                stripe_vias $d 1 [dict get $d low]
                stripe_vias $d 0 [dict get $d high]
                rect m2 [expr {[stripe $d 1] - 0.13}] [expr {$l1 - 0.05}] [expr {$x + $span + 1.15}] [expr {$l2 + 0.05}]
                rect m2 [expr {$x - 1.15}] [expr {$h1 - 0.05}] [expr {[stripe $d [expr {$nf - $nf % 2}]] + 0.13}] [expr {$h2 + 0.05}]
                if {$dir > 0} {
                    gate_via $d top
                    set band [list [expr {[dict get $d yt] + 0.06}] [expr {[dict get $d yt] + 0.32}]]
                } else {
                    gate_via $d bottom
                    set band [list [expr {[dict get $d yb] - 0.32}] [expr {[dict get $d yb] - 0.06}]]
                }
                lappend pins [list $dnet [expr {$x - 1.0}] $h1]
                lappend pins [list $snet [expr {$x + $span + 1.0}] $l2]
                ring_via $d left $band
                lappend pins [list $gnet [expr {$x + $span / 2.0}] [lindex $band 0]]
                lappend pins [list $bnet $x [lindex $band 0]]
                set x [expr {$x + $span + 2.6}]
            }
            res {
                # Long resistors are drawn as an even number of segments in
                # series, joined at alternate ends, so both ends are at the
                # bottom. The body leaves from the ring's right side.
                lassign $device kind inst w l end1 end2 bnet
                set count [segments $l]
                set part [expr {$l / $count}]
                set device sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
                place $inst $device $x $y w $w l $part nx $count viagr 100
                set pitch [expr {$w + 0.48}]
                set span [expr {$w + 1.13 + $pitch * ($count - 1)}]
                set bottom [list [expr {$y + 0.595}] [expr {$y + 2.7}]]
                set top [list [expr {$y + $part + 2.59}] [expr {$y + $part + 4.695}]]
                for {set k 1} {$k < $count} {incr k} {
                    set x1 [expr {$x + 0.615 + $pitch * ($k - 1)}]
                    lassign [expr {$k % 2 ? $top : $bottom}] y1 y2
                    rect m1 $x1 $y1 [expr {$x1 + $pitch + $w - 0.1}] $y2
                }
                set first [expr {$x + 0.515 + $w / 2.0}]
                set last [expr {$first + $pitch * ($count - 1)}]
                set low [list [expr {$y + 1.2}] [expr {$y + 1.46}]]
                via 1 [expr {$first - 0.13}] [lindex $low 0] [expr {$first + 0.13}] [lindex $low 1]
                rect m2 [expr {$x - 1.15}] [expr {[lindex $low 0] - 0.05}] [expr {$first + 0.13}] [expr {[lindex $low 1] + 0.05}]
                lappend pins [list $end1 [expr {$x - 1.0}] [lindex $low 0]]
                if {$count % 2} {
                    set high [list [expr {[lindex $top 0] + 1.2}] [expr {[lindex $top 0] + 1.46}]]
                    via 1 [expr {$last - 0.13}] [lindex $high 0] [expr {$last + 0.13}] [lindex $high 1]
                    lappend pins [list $end2 $last [lindex $high 0]]
                } else {
                    via 1 [expr {$last - 0.13}] [lindex $low 0] [expr {$last + 0.13}] [lindex $low 1]
                    rect m2 [expr {$last - 0.13}] [expr {[lindex $low 0] - 0.05}] [expr {$x + $span + 2.15}] [expr {[lindex $low 1] + 0.05}]
                    lappend pins [list $end2 [expr {$x + $span + 2.0}] [lindex $low 0]]
                }
                set band [list [expr {$y + $part + 4.1}] [expr {$y + $part + 4.36}]]
                ring_via [dict create x $x span $span] right $band
                lappend pins [list $bnet [expr {$x + $span}] [lindex $band 0]]
                set x [expr {$x + $span + 3.6}]
            }
            mims {
                # parallel capacitors in a grid, tops joined above the grid
                # and bottoms below it, with both pins rising on metal 4
                lassign $device kind prefix w l count columns top bottom
                set rows [expr {($count + $columns - 1) / $columns}]
                set dx [expr {$w + 3.86}]
                set dy [expr {$l + 2.4}]
                set units {}
                for {set k 0} {$k < $count} {incr k} {
                    set unit [mim $prefix[expr {$k + 1}] [expr {$x + ($k % $columns) * $dx}] \
                        [expr {$y + 2.5 + ($k / $columns) * $dy}] $w $l]
                    lappend units $unit
                }
                set upper [expr {$y + 2.5 + ($rows - 1) * $dy + $l}]
                for {set k 0} {$k < $count} {incr k} {
                    set unit [lindex $units $k]
                    lassign [dict get $unit top] t1 u1 t2 u2
                    lassign [dict get $unit bottom] b1 v1 b2 v2
                    set reach [expr {$k + $columns < $count ? $u2 + $dy - 0.4 : $upper + 1.5}]
                    rect m4 [expr {$t1 + 3}] $u1 [expr {$t1 + 6}] [expr {min($reach, $upper + 1.5)}]
                    rect m4 $b1 [expr {max($v1 - $dy + 0.4, $y + 1.0)}] $b2 $v2
                }
                set right [expr {$x + ($columns - 1) * $dx + $w + 1.84}]
                rect m4 $x [expr {$upper + 1.0}] [expr {$right - 1.2}] [expr {$upper + 2.0}]
                rect m4 $x $y [expr {$right + 2.3}] [expr {$y + 1.0}]
                lappend pins [list $top [expr {$x + 1.0}] [expr {$upper + 1.5}] 3]
                lappend pins [list $bottom [expr {$right + 2.0}] [expr {$y + 0.5}] 3]
                set x [expr {$right + 4.6}]
            }
            mim {
                lassign $device kind inst w l top bottom
                set unit [mim $inst $x $y $w $l]
                lassign [dict get $unit top] t1 u1 t2 u2
                lassign [dict get $unit bottom] b1 v1 b2 v2
                lappend pins [list $top [expr {$t1 + 1.5}] [expr {$u2 - 0.5}] 3]
                lappend pins [list $bottom [expr {($b1 + $b2) / 2.0}] [expr {$v2 - 0.5}] 3]
                set x [expr {$x + $w + 1.86 + 3.6}]
            }
            var {
                # Each varactor is drawn without the generator's ring, with a
                # substrate tap strip on its left, and its wells are grown to
                # cover the poly heads by 0.15 um (varac.5).
                lassign $device kind inst w l nf gnet wnet bnet
                place $inst sky130_fd_pr__cap_var_lvt $x $y w $w l $l nf $nf guard 0
                set span [expr {3.1 * ($nf - 1) + 1.83}]
                set c1 [expr {$x + 0.915}]
                set cn [expr {$c1 + 3.1 * ($nf - 1)}]
                set mid [expr {$y + 0.455 + $w / 2.0}]
                for {set k 0} {$k < $nf} {incr k} {
                    set c [expr {$c1 + 3.1 * $k}]
                    via 1 [expr {$c - 0.5}] [expr {$mid - 0.4}] [expr {$c + 0.5}] [expr {$mid + 0.4}]
                    rect nwell [expr {$c - 0.915}] [expr {$y - 0.14}] [expr {$c + 0.915}] [expr {$y + $w + 1.05}]
                }
                rect m2 [expr {$x - 2.15}] [expr {$mid - 0.45}] [expr {$cn + 0.55}] [expr {$mid + 0.45}]
                setbox [expr {$x - 0.9}] [expr {$y + 0.5}] [expr {$x - 0.73}] [expr {$y + $w + 0.4}]
                sky130::subconn_draw
                setbox [expr {$x - 0.9}] [expr {$y + 0.5}] [expr {$x - 0.73}] [expr {$y + $w + 0.4}]
                sky130::mcon_draw vert
                if {$dir > 0} {
                    set yc [expr {$y + $w + 0.73}]
                    rect m1 [expr {$c1 - 0.23}] [expr {$yc - 0.115}] [expr {$cn + 0.23}] [expr {$yc + 0.38}]
                    set band [list [expr {$yc + 0.06}] [expr {$yc + 0.32}]]
                } else {
                    set yc [expr {$y + 0.18}]
                    rect m1 [expr {$c1 - 0.23}] [expr {$yc - 0.38}] [expr {$cn + 0.23}] [expr {$yc + 0.115}]
                    set band [list [expr {$yc - 0.32}] [expr {$yc - 0.06}]]
                }
                rect m1 [expr {$x - 0.93}] [expr {min($y + 0.44, [lindex $band 0])}] [expr {$x - 0.7}] [expr {max($y + $w + 0.46, [lindex $band 1])}]
                via 1 [expr {$c1 - 0.13}] [lindex $band 0] [expr {$cn + 0.13}] [lindex $band 1]
                via 1 [expr {$x - 0.945}] [lindex $band 0] [expr {$x - 0.685}] [lindex $band 1]
                lappend pins [list $wnet [expr {$x - 2.0}] $mid]
                lappend pins [list $gnet [expr {$x + $span / 2.0}] [lindex $band 0]]
                lappend pins [list $bnet [expr {$x - 0.815}] [lindex $band 0]]
                set x [expr {$x + $span + 3.5}]
            }
        }
    }
    return [list $x $pins]
}

# channel of metal 3 tracks, one per net, from the first track at y0
# outward in dir; pins come up on metal 2, or down on metal 4 when they
# carry a fourth field
proc channel {name y0 dir order widths pins} {
    global tracks
    set y $y0
    foreach net $order {
        set width 0.4
        if {[dict exists $widths $net]} {set width [dict get $widths $net]}
        dict set tracks $name:$net [expr {$y + $dir * $width / 2.0}]
        dict set tracks $name:$net,w $width
        set y [expr {$y + $dir * ($width + 0.4)}]
    }
    foreach pin $pins {
        lassign $pin net x ystart level
        set yc [dict get $tracks $name:$net]
        jumper $net [expr {$level eq "" ? 2 : 4}] $x $ystart $yc
        if {$level eq ""} {
            rect m2 [expr {$x - 0.15}] [expr {min($ystart, $yc)}] [expr {$x + 0.15}] [expr {max($ystart, $yc)}]
            via 2 [expr {$x - 0.14}] [expr {$yc - 0.14}] [expr {$x + 0.14}] [expr {$yc + 0.14}]
        } else {
            rect m4 [expr {$x - 0.3}] [expr {min($ystart, $yc)}] [expr {$x + 0.3}] [expr {max($ystart, $yc)}]
            via 3 [expr {$x - 0.16}] [expr {$yc - 0.16}] [expr {$x + 0.16}] [expr {$yc + 0.16}]
        }
        extend $name:$net $x
    }
    return $y
}

# jumpers of two nets must not meet on one layer
proc jumper {net layer x y1 y2} {
    global jumpers
    set clear [expr {$layer == 2 ? 0.45 : 0.9}]
    foreach other $jumpers {
        lassign $other net2 layer2 x2 a2 b2
        if {$net2 ne $net && $layer2 == $layer && abs($x2 - $x) < $clear
                && min($y1, $y2) < max($a2, $b2) + 0.3 && max($y1, $y2) > min($a2, $b2) - 0.3} {
            error "jumpers of $net and $net2 meet at x = $x"
        }
    }
    lappend jumpers [list $net $layer $x $y1 $y2]
}

# nearest x to a wanted one that keeps clear of metal 4 already there
proc free {x reserved} {
    for {set step 0} {$step < 200} {incr step} {
        set try [expr {$x + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.5}]
        set clear 1
        foreach r $reserved {
            if {abs($try - $r) < 2.0} {set clear 0}
        }
        if {$clear} {return $try}
    }
    error "no room for a link near $x"
}

# tracks grow to cover every point that lands on them
proc extend {track x} {
    global spans
    if {[dict exists $spans $track]} {
        lassign [dict get $spans $track] x1 x2
        dict set spans $track [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set spans $track [list $x $x]
    }
}

proc draw_tracks {name nets} {
    global tracks spans
    foreach net $nets {
        lassign [dict get $spans $name:$net] x1 x2
        set yc [dict get $tracks $name:$net]
        set half [expr {[dict get $tracks $name:$net,w] / 2.0}]
        rect m3 [expr {$x1 - 0.4}] [expr {$yc - $half}] [expr {$x2 + 0.4}] [expr {$yc + $half}]
    }
}

# metal 4 from a track to a point, or between two tracks of one net
proc link {track x y} {
    global tracks
    set yc [dict get $tracks $track]
    if {[dict exists $tracks $y]} {
        set other $y
        set y [dict get $tracks $other]
        via 3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        extend $other $x
    }
    jumper [lindex [split $track :] 1] 4 $x $y $yc
    rect m4 [expr {$x - 0.3}] [expr {min($y, $yc)}] [expr {$x + 0.3}] [expr {max($y, $yc)}]
    via 3 [expr {$x - 0.16}] [expr {$yc - 0.16}] [expr {$x + 0.16}] [expr {$yc + 0.16}]
    extend $track $x
}

proc mim {inst x y w l} {
    place $inst sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $l
    return [dict create x $x y $y w $w l $l \
        top [list [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + $w + 0.005}] [expr {$y + $l + 0.005}]] \
        bottom [list [expr {$x + $w + 1.36}] [expr {$y + 0.06}] [expr {$x + $w + 1.84}] [expr {$y + $l + 0.34}]]]
}

# metal 5 spine with a via stack onto a metal 3 bus
proc spine_via {x y1 y2} {
    via 3 [expr {$x - 0.9}] [expr {$y1 + 0.1}] [expr {$x + 0.9}] [expr {$y2 - 0.1}]
    set yc [expr {($y1 + $y2) / 2.0}]
    rect m4 [expr {$x - 1.0}] [expr {$yc - 0.8}] [expr {$x + 1.0}] [expr {$yc + 0.8}]
    via 4 [expr {$x - 0.6}] [expr {$yc - 0.6}] [expr {$x + 0.6}] [expr {$yc + 0.6}]
}

# segments of a long resistor
# Segments stay near 60 um. The 412 um gate resistors drawn in 16 segments
# extract as 400 um and fail LVS.
proc segments {l} {
    expr {$l > 60 ? 2 * int(ceil($l / 120.0)) : 1}
}

# height of a row and the nets it needs, before it is drawn
proc row_height {devices} {
    set height 0
    foreach device $devices {
        switch [lindex $device 0] {
            mos {set h [expr {[lindex $device 3] + 2.0}]}
            res {
                set l [lindex $device 3]
                set h [expr {$l / [segments $l] + 5.3}]
            }
            mims {
                lassign $device kind prefix w l count columns
                set rows [expr {($count + $columns - 1) / $columns}]
                set h [expr {4.5 + ($rows - 1) * ($l + 2.4) + $l}]
            }
            mim {set h [expr {[lindex $device 3] + 0.4}]}
            var {set h [expr {[lindex $device 2] + 1.2}]}
        }
        set height [expr {max($height, $h)}]
    }
    return $height
}

proc row_nets {first devices} {
    set nets $first
    foreach device $devices {
        set fields [dict get {mos {6 7 8 9} res {4 5 6} mims {6 7} mim {4 5} var {6 7 8}} [lindex $device 0]]
        foreach k $fields {
            if {[lsearch $nets [lindex $device $k]] < 0} {lappend nets [lindex $device $k]}
        }
    }
    return $nets
}

# top cell
cellname create conhat_core
load conhat_core
set tracks [dict create]
set spans [dict create]
set jumpers {}

# tail rows, with their small devices and channel underneath
set tail1 [tail_row mt1 0 $tail_pfet]
set tail2 [tail_row mt2 9 $tail_pfet]
set tail_nets [row_nets {vdd vss gt filter_on} $tail_small]
set y [expr {-1.5 - 0.8 * [llength $tail_nets] - 1.5 - [row_height $tail_small]}]
lassign [small_row -130 $y 1 $tail_small] x tail_pins
channel t -1.5 -1 $tail_nets {} $tail_pins

# pair rows
set prow [pair_row mp p 18 $pair_pfet]
set nrow [pair_row mn n 27.5 $pair_nfet]

# tail node and vdd spines at both ends of the rows
foreach side {-1 1} {
    set xt [expr {$side * 113.5}]
    set xv [expr {$side * 117.5}]
    set edge [expr {[dict get $tail1 right] - 0.2}]
    rect m3 [expr {$xt - 1}] 0 [expr {$xt + 1}] [expr {[lindex [dict get $prow source] 1] + 0.3}]
    foreach row [list $tail1 $tail2] {
        lassign [dict get $row drain] y1 y2
        rect m3 [expr {min($xt, $side * $edge)}] $y1 [expr {max($xt, $side * $edge)}] $y2
        lassign [dict get $row source] y1 y2
        rect m2 [expr {min($xv - 1, $side * $edge)}] $y1 [expr {max($xv + 1, $side * $edge)}] $y2
        via 2 [expr {$xv - 0.9}] [expr {$y1 + 0.1}] [expr {$xv + 0.9}] [expr {$y2 - 0.1}]
    }
    lassign [dict get $prow source] y1 y2
    set edge [expr {[dict get $prow right] - 0.2}]
    rect m2 [expr {min($xt - 1, $side * $edge)}] $y1 [expr {max($xt + 1, $side * $edge)}] $y2
    via 2 [expr {$xt - 0.9}] [expr {$y1 + 0.1}] [expr {$xt + 0.9}] [expr {$y2 - 0.1}]
    rect m3 [expr {$xv - 1}] [expr {[dict get $tracks t:vdd] - 0.2}] [expr {$xv + 1}] [expr {[lindex [dict get $tail2 source] 1] + 0.1}]
    extend t:vdd $xv
}

# tail gate from its channel to both gate buses
foreach x {-60 60} {
    link t:gt $x [lindex [dict get $tail2 gate] 1]
    foreach row [list $tail1 $tail2] {
        set yc [expr {[tcl::mathop::+ {*}[dict get $row gate]] / 2.0}]
        via 3 [expr {$x - 0.16}] [expr {$yc - 0.16}] [expr {$x + 0.16}] [expr {$yc + 0.16}]
    }
}

# nfet sources and rings to vss spines on metal 4
lassign [dict get $nrow source] y1 y2
rect m2 -65 $y1 65 $y2
set vss_x {-64 64}
foreach x $vss_x {
    via 2 [expr {$x - 0.7}] [expr {$y1 + 0.1}] [expr {$x + 0.7}] [expr {$y2 - 0.1}]
    via 3 [expr {$x - 0.6}] [expr {$y1 + 0.15}] [expr {$x + 0.6}] [expr {$y2 - 0.15}]
    link t:vss $x $y2
}

# 3f0 capacitors above the pair
# Left of the centre line p is on the top plates and a on the bottom ones,
# right of it b is on top and n at the bottom, as in the schematic. Each
# column sits under its own metal 5 spine, and the bottom plates' strips get
# wider metal 4 where an n spine lands.
set p_spines {-45 -16}
set n_spines {29.4 58.4}
set cap3_y 38
lassign $cap3_mim w3 l3 count3
set rows3 [expr {$count3 / 2}]
set cap3 {}
set risers {}
set units {}
for {set k 0} {$k < $count3} {incr k} {
    set column [expr {$k % 2}]
    set row [expr {$k / 2}]
    lappend units cpa[expr {$k + 1}] [expr {[lindex $p_spines $column] - $w3 / 2.0}] $row
    lappend units cbn[expr {$k + 1}] [expr {[lindex $n_spines $column] - $w3 - 2.4}] $row
}
foreach {inst x row} $units {
    set unit [mim $inst $x [expr {$cap3_y + $row * ($l3 + 2.6)}] $w3 $l3]
    lappend cap3 $unit
    lassign [dict get $unit bottom] x1 y1 x2 y2
    lassign [dict get $unit top] t1 u1 t2 u2
    if {$x > 0} {rect m4 $x1 $y1 [expr {$x2 + 1.6}] $y2}
    if {$row > 0} {
        set below [expr {$cap3_y + $row * ($l3 + 2.6) - 2.6}]
        rect m4 $x1 $below $x2 $y1
        rect m4 [expr {$t1 + 3}] [expr {$below - 0.2}] [expr {$t1 + 6}] $u1
    }
    if {$row == $rows3 - 1} {
        if {$x < 0} {
            lappend risers [list a [expr {($x1 + $x2) / 2.0}] $y2]
        } else {
            lappend risers [list b [expr {$t1 + 4.5}] $u2]
        }
    }
}
set cap3_top [expr {$cap3_y + $rows3 * ($l3 + 2.6) + 0.4}]

# p and n on metal 5 from the pair rows to the capacitors
foreach {net xs} [list p $p_spines n $n_spines] {
    foreach x $xs {
        set y1 [expr {[lindex [dict get $prow $net] 0] - 0.5}]
        rect m5 [expr {$x - 1.5}] $y1 [expr {$x + 1.5}] [expr {$cap3_top + 0.5}]
        spine_via $x {*}[dict get $prow $net]
        if {abs($x) < [dict get $nrow right] - 2} {spine_via $x {*}[dict get $nrow $net]}
        foreach unit $cap3 {
            if {$net eq "p"} {
                lassign [dict get $unit top] x1 y1 x2 y2
            } else {
                lassign [dict get $unit bottom] x1 y1 x2 y2
                set x2 [expr {$x2 + 1.6}]
            }
            if {$x - 0.8 > $x1 && $x + 0.8 < $x2} {
                via 4 [expr {$x - 0.6}] [expr {$y1 + 0.5}] [expr {$x + 0.6}] [expr {$y2 - 0.5}]
            }
        }
    }
}

# bank switches, bank bias and varactor gate resistors
set bank_y [expr {$cap3_top + 4}]
lassign [small_row -100 $bank_y 1 $bank_small] x bank_pins
set c2_nets [concat [row_nets {vss vvar vdd filter_on} $bank_small] vtune]
set v2_y [channel c2 [expr {$bank_y + [row_height $bank_small] + 2.0}] 1 $c2_nets {} $bank_pins]

# varactors in two rows facing a channel between them
set vsize [expr {3.1 * ([dict get $varactor nf] - 1) + 1.83}]
set vspan [expr {6 * ($vsize + 3.5) - 3.5}]
set vrows {}
foreach row {1 2} {
    set devices {}
    foreach side {a b} net {ga gb} {
        foreach k {1 2 3} {
            lappend devices [list var xv$side[expr {$k + 3 * ($row - 1)}] [dict get $varactor w] \
                [dict get $varactor l] [dict get $varactor nf] $net vtune vss]
        }
    }
    lappend vrows $devices
}
set y [expr {$v2_y + 1.5}]
lassign [small_row [expr {-$vspan / 2.0}] $y 1 [lindex $vrows 1]] x vpins
set c3_top [channel c3 [expr {$y + [dict get $varactor w] + 3.0}] 1 {vss vtune ga gb} {} $vpins]
set y [expr {$c3_top + 1.6}]
lassign [small_row [expr {-$vspan / 2.0}] $y -1 [lindex $vrows 0]] x vpins
channel c3 [expr {$c3_top + 0.4}] 0 {} {} $vpins

# coupling and bank capacitors over the upper channel, pins down
set left_units [list cab1 $cap3_ab_mim a b cca1 $couple_mim a ga cca2 $couple_mim a ga \
    c2a [lindex $bank_mim 2] a xa2 c1a [lindex $bank_mim 1] a xa1 c0a [lindex $bank_mim 0] a xa0]
set right_units [list c0b [lindex $bank_mim 0] b xb0 c1b [lindex $bank_mim 1] b xb1 \
    c2b [lindex $bank_mim 2] b xb2 ccb1 $couple_mim b gb ccb2 $couple_mim b gb cab2 $cap3_ab_mim b a]
set half 0
foreach {inst size top bottom} $left_units {
    set half [expr {$half + [lindex $size 0] + 3.86}]
}
set c1_nets {xa0 xa1 xa2 xb0 xb1 xb2 ga gb b a}
set mim_x [expr {-$half - 2}]
set mim_y [expr {$y + [dict get $varactor w] + 2 * [llength $c1_nets] + 7}]
set mim_pins {}
set free_x {}
foreach {inst size top bottom} [concat $left_units $right_units] {
    lassign $size w l
    if {$inst eq "c0b"} {set mim_x [expr {$mim_x + 6}]}
    set unit [mim $inst $mim_x $mim_y $w $l]
    lassign [dict get $unit top] x1 y1
    lappend mim_pins [list $top [expr {$x1 + 1.5}] [expr {$y1 + 0.5}] 3]
    lassign [dict get $unit bottom] x1 y1 x2
    lappend mim_pins [list $bottom [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.5}] 3]
    lappend free_x [expr {$mim_x + $w / 2.0}]
    set mim_x [expr {$mim_x + $w + 3.86}]
}
channel c1 [expr {$mim_y - 1.6}] -1 $c1_nets {a 1.2 b 1.2} $mim_pins

# a and b from the 3f0 capacitors up to the upper channel
# A riser that lands within 1 um of a capacitor pin of its own net moves
# onto that pin, because two via3s so close break via3.2.
foreach riser $risers {
    lassign $riser net x y
    foreach pin $mim_pins {
        lassign $pin pin_net pin_x
        if {$pin_net eq $net && abs($pin_x - $x) < 1.0} {set x $pin_x}
    }
    link c1:$net $x $y
}

# links between the channels on metal 4
set reserved [concat $vss_x [lmap s $risers {lindex $s 1}]]
foreach net {ga xa2 xa1 xa0 xb0 xb1 xb2 gb} x [lrange $free_x 2 end-2] {
    link c1:$net [free $x $reserved] c2:$net
    lappend reserved $x
}
foreach net {vss ga vtune gb} x {-70 -20 20 70} {
    set x [free $x $reserved]
    link c3:$net $x c2:$net
    lappend reserved $x
}
foreach x $vss_x {
    link c2:vss $x [lindex [dict get $nrow source] 1]
}

# supply and filter control for the varactor bias, outside every row
link t:vdd -122 c2:vdd
link t:filter_on 122 c2:filter_on

draw_tracks t $tail_nets
draw_tracks c2 $c2_nets
draw_tracks c3 {vss vtune ga gb}
draw_tracks c1 $c1_nets

# inner nets under their flat schematic names, for the benches' probes
set inner {
    t:gt xtail_gt t:gr xtail_gr t:tail_off xtail_filter_off
    c2:ga xvar_ga c2:gb xvar_gb c2:sa xvar_sa c2:sb xvar_sb c2:var_off xvar_filter_off
    c2:xa0 xbank_xa0 c2:xa1 xbank_xa1 c2:xa2 xbank_xa2 c2:xb0 xbank_xb0 c2:xb1 xbank_xb1 c2:xb2 xbank_xb2
    c2:bias0 xbank_bias0 c2:bias1 xbank_bias1 c2:bias2 xbank_bias2
}
foreach {track name} $inner {
    set yc [dict get $tracks $track]
    lassign [dict get $spans $track] x1
    setbox $x1 [expr {$yc - 0.15}] [expr {$x1 + 0.3}] [expr {$yc + 0.15}]
    label $name c m3
}

# ports
foreach net {a b} {
    set yc [dict get $tracks c1:$net]
    lassign [dict get $spans c1:$net] x1
    tag $net m3 $x1 [expr {$yc - 0.2}] [expr {$x1 + 0.4}] [expr {$yc + 0.2}]
}
foreach net {vtune} {
    set yc [dict get $tracks c3:$net]
    lassign [dict get $spans c3:$net] x1
    tag $net m3 $x1 [expr {$yc - 0.15}] [expr {$x1 + 0.3}] [expr {$yc + 0.15}]
}
foreach net {vvar code0 code1 code2} {
    set yc [dict get $tracks c2:$net]
    lassign [dict get $spans c2:$net] x1
    tag $net m3 $x1 [expr {$yc - 0.15}] [expr {$x1 + 0.3}] [expr {$yc + 0.15}]
}
foreach net {vss vbpr filter_on} {
    set yc [dict get $tracks t:$net]
    lassign [dict get $spans t:$net] x1
    tag $net m3 $x1 [expr {$yc - 0.15}] [expr {$x1 + 0.3}] [expr {$yc + 0.15}]
}
set y [expr {[dict get $tracks t:vdd] + 1}]
tag vdd m3 -118.5 $y -116.5 [expr {$y + 1}]
tag tail m3 -114.5 1 -112.5 2
set y [expr {[lindex [dict get $prow p] 0]}]
tag p m5 -46.5 $y -43.5 [expr {$y + 3}]
tag n m5 27.9 $y 30.9 [expr {$y + 3}]

select top cell
gds write $out/conhat_core.gds
quit -noprompt
