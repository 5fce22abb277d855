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
}
