namespace eval lemgen::route {
    variable metals {m1 m2}

    proc need_metal {what layer} {
        variable metals
        if {$layer ni $metals} {
            error "lemgen route: $what layer '$layer' is not one of: [join $metals {, }]"
        }
        return $layer
    }

    proc need_point {what point} {
        if {[llength $point] != 2} {
            error "lemgen route: $what '$point' is not {x y}"
        }
        foreach n {x y} v $point { lemgen::need_coord route "$what $n" $v }
        return $point
    }

    # wire width: at least the layer's minimum, and even on the grid so that
    # its half lies on the grid too
    proc need_width {layer width {prim route}} {
        lemgen::need_length $prim width $width [lemgen::rule ${layer}_width] \
            " ([lemgen::rulename ${layer}_width])"
        if {$width % (2 * [lemgen::rule grid])} {
            error "lemgen $prim: parameter width = $width nm is not a multiple of [expr {2 * [lemgen::rule grid]}] nm, so its centre line would be off the grid"
        }
        return $width
    }

    # across a wire, a via pad is no wider than the wire
    proc padwidth {} {
        return [expr {[lemgen::rule via_size] + 2 * max([lemgen::rule m1_via_enc], [lemgen::rule m2_via_enc])}]
    }

    proc need_trackwidth {prim width} {
        need_width m2 $width $prim
        lemgen::need_length $prim width $width [padwidth] \
            " ([lemgen::rulename via_size] + 2 x [lemgen::rulename m1_via_enc], the via pad)"
        return $width
    }

    # via from met1 to met2, centred on x y
    # each pad reaches the wider enclosure (via.5a, met2.5) along its direction
    proc via {x y {m1dir x} {m2dir y}} {
        need_point "via centre" [list $x $y]
        lemgen::need_choice route "via m1 direction" $m1dir {x y}
        lemgen::need_choice route "via m2 direction" $m2dir {x y}
        set half [expr {[lemgen::rule via_size] / 2}]
        if {[lemgen::rule via_size] % (2 * [lemgen::rule grid])} {
            error "lemgen route: the via cut has no centre on the grid"
        }
        set x0 [expr {$x - $half}]; set x1 [expr {$x + $half}]
        set y0 [expr {$y - $half}]; set y1 [expr {$y + $half}]
        set S {}
        lemgen::via1 S $x0 $y0 $x1 $y1
        foreach layer {m1 m2} dir [list $m1dir $m2dir] {
            set e  [lemgen::rule ${layer}_via_enc]
            set e1 [lemgen::rule ${layer}_via_enc1]
            if {$dir eq "x"} {
                lemgen::rect S $layer [expr {$x0 - $e1}] [expr {$y0 - $e}] [expr {$x1 + $e1}] [expr {$y1 + $e}]
            } else {
                lemgen::rect S $layer [expr {$x0 - $e}] [expr {$y0 - $e1}] [expr {$x1 + $e}] [expr {$y1 + $e1}]
            }
        }
        return $S
    }

    # manhattan wire through points
    # each segment reaches half a width past its ends to fill the corners
    proc wire {layer width points} {
        need_metal wire $layer
        need_width $layer $width
        if {[llength $points] < 2} {
            error "lemgen route: a wire needs two points or more, got '$points'"
        }
        set i 0
        foreach p $points { need_point "wire point $i" $p; incr i }
        set half [expr {$width / 2}]
        set S {}
        for {set i 1} {$i < [llength $points]} {incr i} {
            lassign [lindex $points [expr {$i - 1}]] xa ya
            lassign [lindex $points $i] xb yb
            if {$xa != $xb && $ya != $yb} {
                error "lemgen route: wire segment {$xa $ya} to {$xb $yb} is not horizontal or vertical"
            }
            if {$xa == $xb && $ya == $yb} {
                error "lemgen route: wire segment at {$xa $ya} has no length"
            }
            lemgen::rect S $layer [expr {min($xa, $xb) - $half}] [expr {min($ya, $yb) - $half}] \
                                  [expr {max($xa, $xb) + $half}] [expr {max($ya, $yb) + $half}]
        }
        lassign [lemgen::bbox $S] x0 y0 x1 y1
        set area [expr {($x1 - $x0) * ($y1 - $y0)}]
        set rule [expr {$layer eq "m1" ? "m1_area" : "m2_area"}]
        if {$area < [lemgen::rule $rule]} {
            error "lemgen route: $layer wire through '$points' covers at most $area nm2, below the [lemgen::rule $rule] nm2 of [lemgen::rulename $rule]"
        }
        return $S
    }

    # pin or net label; port 0 names a net without making it a port
    proc pin {text layer box {port 0}} {
        lemgen::need_name route "pin text" $text
        need_metal pin $layer
        if {[llength $box] != 4} {
            error "lemgen route: pin box '$box' is not {x0 y0 x1 y1}"
        }
        foreach n {x0 y0 x1 y1} v $box { lemgen::need_coord route "pin box $n" $v }
        lassign $box x0 y0 x1 y1
        if {$x1 <= $x0 || $y1 <= $y0} {
            error "lemgen route: pin box {$box} of $text is empty"
        }
        lemgen::need_count route "pin port" $port 0
        return [list $text $layer $x0 $y0 $x1 $y1 $port]
    }

    # port numbers unique and from 1 without a gap
    proc check_labels {pins} {
        set ports {}
        foreach p $pins {
            lassign $p text layer x0 y0 x1 y1 port
            pin $text $layer [list $x0 $y0 $x1 $y1] $port
            if {$port == 0} continue
            if {[dict exists $ports $port]} {
                error "lemgen route: port $port is given to both [dict get $ports $port] and $text"
            }
            dict set ports $port $text
        }
        set numbers [lsort -integer [dict keys $ports]]
        for {set i 0} {$i < [llength $numbers]} {incr i} {
            if {[lindex $numbers $i] != $i + 1} {
                error "lemgen route: port numbers [join $numbers {, }] do not run from 1 without a gap"
            }
        }
        return $pins
    }

    # paint labels into the edit cell (Magic only)
    proc labels {pins} {
        check_labels $pins
        lemgen::ininternal {
            foreach p $pins {
                lassign $p text layer x0 y0 x1 y1 port
                magic::box values [lemgen::nm2int $x0] [lemgen::nm2int $y0] [lemgen::nm2int $x1] [lemgen::nm2int $y1]
                magic::label $text c $layer
                if {$port > 0} { magic::port make $port }
            }
        }
    }

    # metal 3 over a metal 2 strap, joined by via2 patches that Magic fills
    # with as many cuts as fit; the metal 3 is kept inside the strap by half
    # the extra spacing of met3, so that two straps at met2.2 stay legal.
    # Patches and not one field along the strap, because Magic's resistance
    # extraction takes a via2 area as a single piece of metal 2 and would
    # leave the metal 3 above it out of the extracted netlist.
    variable patch 1000
    variable patchpitch 5000
    proc stack {box} {
        variable patch
        variable patchpitch
        if {[llength $box] != 4} { error "lemgen route: stack box '$box' is not {x0 y0 x1 y1}" }
        foreach n {x0 y0 x1 y1} v $box { lemgen::need_coord route "stack box $n" $v }
        lassign $box x0 y0 x1 y1
        set in3 [lemgen::ongrid [expr {([lemgen::rule m3_space] - [lemgen::rule m2_space] + 1) / 2}]]
        set in2 [expr {max($in3 + [lemgen::rule m3_via2_enc] - [lemgen::rule m2_via2_enc],
                           [lemgen::rule m2_via2_enc1] - [lemgen::rule m2_via2_enc])}]
        set least [expr {[lemgen::rule via2_size] + 2 * [lemgen::rule m2_via2_enc] + 2 * $in2}]
        if {$x1 - $x0 < $least || $y1 - $y0 < $least} {
            error "lemgen route: a strap of [expr {$x1 - $x0}] x [expr {$y1 - $y0}] nm takes no via2; it needs $least nm each way"
        }
        set m3 [list [expr {$x0 + $in3}] [expr {$y0 + $in3}] [expr {$x1 - $in3}] [expr {$y1 - $in3}]]
        lassign $m3 a b c d
        if {($c - $a) * ($d - $b) < [lemgen::rule m3_area]} {
            error "lemgen route: the metal 3 of a strap of [expr {$x1 - $x0}] x [expr {$y1 - $y0}] nm is below [lemgen::rulename m3_area]"
        }
        set S {}
        lemgen::rect S m3 {*}$m3
        set v [list [expr {$x0 + $in2}] [expr {$y0 + $in2}] [expr {$x1 - $in2}] [expr {$y1 - $in2}]]
        set axis [expr {$x1 - $x0 >= $y1 - $y0 ? 0 : 1}]
        set from [lindex $v $axis]
        set to [lindex $v [expr {$axis + 2}]]
        set length [expr {max($patch, [lemgen::rule via2_size] + 2 * [lemgen::rule m2_via2_enc])}]
        set count [expr {($to - $from - $length) / $patchpitch + 1}]
        if {$count < 2} {
            lemgen::rect S v2 {*}$v
            return $S
        }
        set step [lemgen::floorgrid [expr {($to - $from - $length) / ($count - 1)}]]
        for {set i 0} {$i < $count} {incr i} {
            set a [expr {$i == $count - 1 ? $to - $length : $from + $i * $step}]
            set piece $v
            lset piece $axis $a
            lset piece [expr {$axis + 2}] [expr {$a + $length}]
            lemgen::rect S v2 {*}$piece
        }
        return $S
    }

    # a sheet of metal 4 over the metal 3 of a stacked strap, joined to it by
    # via3 patches set between the via2 patches; the sheet reaches beyond the
    # strap on one side (down or up) by the given length and keeps its other
    # edge back by the spacing of wide met4 from the strap's own edge, so that
    # the sheet of a strap beside it may reach the other way
    proc sheet {box side reach} {
        variable patch
        variable patchpitch
        if {[llength $box] != 4} { error "lemgen route: sheet box '$box' is not {x0 y0 x1 y1}" }
        foreach n {x0 y0 x1 y1} v $box { lemgen::need_coord route "sheet box $n" $v }
        if {$side ni {down up}} { error "lemgen route: sheet side '$side' is neither down nor up" }
        lemgen::need_count route "sheet reach" $reach 0
        lassign $box x0 y0 x1 y1
        if {$x1 - $x0 < 2 * $patchpitch} {
            error "lemgen route: a strap of [expr {$x1 - $x0}] nm is too short for a sheet; it needs [expr {2 * $patchpitch}] nm"
        }
        set in3 [lemgen::ongrid [expr {([lemgen::rule m3_space] - [lemgen::rule m2_space] + 1) / 2}]]
        set back [expr {[lemgen::rule m4_wide_space] - [lemgen::rule m2_space] / 2}]
        set v3 [expr {[lemgen::rule via3_size] + 2 * [lemgen::rule m3_via3_enc]}]
        set e3 [expr {[lemgen::rule m3_via3_enc1] - [lemgen::rule m3_via3_enc]}]
        set e4 [expr {[lemgen::rule m4_via3_enc] - [lemgen::rule m3_via3_enc]}]
        if {$side eq "down"} {
            set m4 [list [expr {$x0 + $in3}] [expr {$y0 - $reach}] [expr {$x1 - $in3}] [expr {$y1 - $back}]]
        } else {
            set m4 [list [expr {$x0 + $in3}] [expr {$y0 + $back}] [expr {$x1 - $in3}] [expr {$y1 + $reach}]]
        }
        set vy0 [expr {max($y0 + $in3 + $e3, [lindex $m4 1] + $e4)}]
        set vy1 [expr {min($y1 - $in3 - $e3, [lindex $m4 3] - $e4)}]
        if {$vy1 - $vy0 < $v3} {
            error "lemgen route: a strap of [expr {$y1 - $y0}] nm leaves no room for via3 under its sheet"
        }
        set S {}
        lemgen::rect S m4 {*}$m4
        set from [expr {$x0 + $in3 + $e3 + $patchpitch / 2}]
        set to [expr {$x1 - $in3 - $e3 - $patchpitch / 2}]
        set length [expr {max($patch, $v3)}]
        set count [expr {($to - $from - $length) / $patchpitch + 1}]
        set step [lemgen::floorgrid [expr {$count > 1 ? ($to - $from - $length) / ($count - 1) : 0}]]
        for {set i 0} {$i < $count} {incr i} {
            set a [expr {$from + $i * $step}]
            lemgen::rect S via3 $a $vy0 [expr {$a + $length}] $vy1
        }
        return $S
    }

    # via2 and via3 stacked on a metal 3 pad, centred on x y: metal 2 below,
    # metal 4 above
    proc stack23 {x y} {
        need_point "via stack centre" [list $x $y]
        set v2 [expr {[lemgen::rule via2_size] + 2 * [lemgen::rule m2_via2_enc]}]
        set v3 [expr {[lemgen::rule via3_size] + 2 * [lemgen::rule m3_via3_enc]}]
        set e2 [expr {[lemgen::rule m2_via2_enc1] - [lemgen::rule m2_via2_enc]}]
        set e3 [expr {[lemgen::rule m3_via3_enc1] - [lemgen::rule m3_via3_enc]}]
        set e4 [expr {[lemgen::rule m4_via3_enc] - [lemgen::rule m3_via3_enc]}]
        set h2 [expr {$v2 / 2}]
        set h3 [expr {$v3 / 2}]
        # metal 3 and metal 4 pads of the least area, square
        set side [expr {max($v3 + 2 * $e3, $v2 + 2 * ([lemgen::rule m3_via2_enc] - [lemgen::rule m2_via2_enc]))}]
        while {$side * $side < [lemgen::rule m3_area]} { incr side [expr {2 * [lemgen::rule grid]}] }
        set hp [expr {$side / 2}]
        set side [expr {$v3 + 2 * $e4}]
        while {$side * $side < [lemgen::rule m4_area]} { incr side [expr {2 * [lemgen::rule grid]}] }
        set h4 [expr {$side / 2}]
        set S {}
        lemgen::rect S v2 [expr {$x - $h2}] [expr {$y - $h2}] [expr {$x + $h2}] [expr {$y + $h2}]
        lemgen::rect S m2 [expr {$x - $h2 - $e2}] [expr {$y - $h2}] [expr {$x + $h2 + $e2}] [expr {$y + $h2}]
        lemgen::rect S m3 [expr {$x - $hp}] [expr {$y - $hp}] [expr {$x + $hp}] [expr {$y + $hp}]
        lemgen::rect S via3 [expr {$x - $h3}] [expr {$y - $h3}] [expr {$x + $h3}] [expr {$y + $h3}]
        lemgen::rect S m4 [expr {$x - $h4}] [expr {$y - $h4}] [expr {$x + $h4}] [expr {$y + $h4}]
        return $S
    }
}
