namespace eval lemgen::ccpair {
    variable defaults {kind nfet_g5v0d10v5 w 1000 l 500 nf 2 dummies 1 pattern {} strap 400 names {MA MB}}

    # jumper order at each end, inner first
    variable leftorder  {S GA GB DA DB}
    variable rightorder {S GB GA DB DA}

    # ABBA rows, lower the complement
    proc autopattern {nf} {
        set top ""
        for {set i 0} {$i < $nf} {incr i} {
            append top [expr {(($i + 1) / 2) % 2 ? "B" : "A"}]
        }
        return [list $top [string map {A B B A} $top]]
    }

    # pattern check
    proc need_pattern {nf pattern} {
        set msg "lemgen ccpair: parameter pattern = '$pattern'"
        if {[llength $pattern] != 2} {
            error "$msg is not two rows"
        }
        lassign $pattern top bottom
        foreach row $pattern {
            if {![regexp {^[AB]+$} $row]} {
                error "$msg has a row that is not made of A and B"
            }
        }
        if {[string length $top] != [string length $bottom]} {
            error "$msg has rows of unequal length"
        }
        set sum {A 0 B 0}
        foreach row $pattern {
            set count {A 0 B 0}
            set i 0
            foreach ch [split $row ""] {
                dict incr count $ch
                dict incr sum $ch $i
                incr i
            }
            if {[dict get $count A] != [dict get $count B]} {
                error "$msg has a row with [dict get $count A] A and [dict get $count B] B: the centroids differ across the rows"
            }
        }
        set na [regexp -all A $top$bottom]
        if {$na != $nf} {
            error "$msg holds $na fingers of each device, not nf = $nf"
        }
        if {[dict get $sum A] != [dict get $sum B]} {
            error "$msg puts the centroids of A and B apart along the rows"
        }
        foreach row $pattern {
            lemgen::strip::layout_nets ccpair [split $row ""] S {A DA B DB}
        }
    }

    proc check {args} {
        variable defaults
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set params [lemgen::params ccpair $defaults $args]
        dict with params {}
        lemgen::need_device ccpair $kind $w $l
        lemgen::need_count ccpair nf $nf 2
        if {$nf % 2} {
            error "lemgen ccpair: parameter nf = $nf is odd: two rows hold a common centroid only for an even finger count per device"
        }
        lemgen::need_count ccpair dummies $dummies 1
        if {$pattern eq ""} {
            dict set params pattern [autopattern $nf]
        } else {
            need_pattern $nf $pattern
        }
        lemgen::need_strap ccpair $strap
        lemgen::need_names ccpair $names
        return $params
    }

    proc shapes {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set params [check $args]
        dict with params {}
        variable leftorder
        variable rightorder
        set rule lemgen::rule
        set licon_size [$rule licon_size]
        set poly_end_enclosure [$rule licon_poly_enc1]

        # each strip in its own frame: straps up, gate contacts down
        set rows {}
        foreach row $pattern straps {{S DB DA} {S DA DB}} near {B A} {
            set seq [split $row ""]
            set strip [lemgen::strip::shapes [dict create kind $kind w $w l $l seq $seq \
                        dummies $dummies source S drains {A DA B DB} straps $straps strap $strap]]
            set gate_edges [dict get $strip gx]
            set contact_space [dict get $strip sp]
            set near_y0 [expr {-$contact_space - $licon_size}]
            set far_y0 [expr {$near_y0 - 2 * $poly_end_enclosure - [$rule poly_space] - $licon_size}]
            set shapes [dict get $strip shapes]
            set bars [dict create]
            set top [expr {$w + [$rule poly_endcap]}]
            set i 0
            while {$i < [llength $seq]} {
                set dev [lindex $seq $i]
                set j $i
                while {$j + 1 < [llength $seq] && [lindex $seq [expr {$j + 1}]] eq $dev} { incr j }
                set y0 [expr {$dev eq $near ? $near_y0 : $far_y0}]
                set pad [lemgen::strip::gatepad $gate_edges $l [expr {$dummies + $i}] [expr {$dummies + $j}] $y0]
                lappend shapes {*}[dict get $pad shapes]
                for {set k $i} {$k <= $j} {incr k} {
                    set x0 [lindex $gate_edges [expr {$dummies + $k}]]
                    lemgen::rect shapes poly $x0 [expr {$y0 - $poly_end_enclosure}] [expr {$x0 + $l}] $top
                }
                dict set bars G$dev $y0
                set i [expr {$j + 1}]
            }
            lappend rows [dict create shapes $shapes straps [dict get $strip straps] bars $bars \
                              xend [dict get $strip xend] low [expr {$far_y0 - $poly_end_enclosure}]]
        }

        # lower strip flipped; upper strip raised until the far pads keep
        # poly.2 apart
        lassign $rows up down
        set low [dict get $up low]
        set dy [expr {[$rule poly_space] - 2 * $low}]
        set shapes [concat [lemgen::move [dict get $up shapes] 0 $dy] [lemgen::flipy [dict get $down shapes]]]
        set straps {}
        foreach net {S DA DB} {
            lassign [dict get $up straps $net] x0 y0 x1 y1
            lappend straps $net [list $x0 [expr {$y0 + $dy}] $x1 [expr {$y1 + $dy}]]
            lassign [dict get $down straps $net] x0 y0 x1 y1
            lappend straps $net [list $x0 [expr {-$y1}] $x1 [expr {-$y0}]]
        }
        set bars {}
        foreach net {GA GB} {
            set y0 [dict get $up bars $net]
            lappend bars $net [list [expr {$y0 + $dy}] [expr {$y0 + $dy + $licon_size}]]
            set y0 [dict get $down bars $net]
            lappend bars $net [list [expr {-$y0 - $licon_size}] [expr {-$y0}]]
        }

        # jumper columns outside the strips, clear of their met1
        set via_size [$rule via_size]
        set jumper_width [expr {$via_size + 2 * [$rule m1_via_enc]}]
        set gap [$rule m1_space]
        set m1 [lemgen::bbox $shapes m1]
        set xl [expr {min([lindex $m1 0], 0) - $gap}]
        set xr [expr {max([lindex $m1 2], [dict get $up xend]) + $gap}]
        set jumpers [dict create]
        foreach net $leftorder k {0 1 2 3 4} {
            set x1 [expr {$xl - $k * ($jumper_width + $gap)}]
            dict lappend jumpers $net [list [expr {$x1 - $jumper_width}] $x1]
        }
        foreach net $rightorder k {0 1 2 3 4} {
            set x0 [expr {$xr + $k * ($jumper_width + $gap)}]
            dict lappend jumpers $net [list $x0 [expr {$x0 + $jumper_width}]]
        }

        # jumpers at both ends, in opposite orders, so A and B see equal
        # wire lengths and via counts
        set met2_end_enclosure [$rule m2_via_enc1]
        set met2_enclosure [$rule m2_via_enc]
        set via_end_enclosure [$rule m1_via_enc1]
        set mcon_end_enclosure [$rule m1_mcon_enc1]
        set mcon_size [$rule mcon_size]
        set labels {}
        foreach net {DA DB GA GB S} {
            lassign [dict get $jumpers $net] left right
            set cut {}
            foreach col [list $left $right] {
                lassign $col x0 x1
                set mid [expr {($x0 + $x1) / 2}]
                if {[string index $net 0] eq "G"} {
                    lappend cut [list [expr {$mid - $mcon_size / 2}] [expr {$mid + $mcon_size / 2}]]
                } else {
                    lappend cut [list [expr {$mid - $via_size / 2}] [expr {$mid + $via_size / 2}]]
                }
            }
            set cx0 [lindex $cut 0 0]
            set cx1 [lindex $cut 1 1]
            set ys {}
            if {[string index $net 0] eq "G"} {
                foreach {n bar} $bars {
                    if {$n ne $net} continue
                    lassign $bar y0 y1
                    lemgen::rect shapes li [lindex $left 0] $y0 [lindex $right 1] $y1
                    foreach span $cut { lemgen::rect shapes mcon [lindex $span 0] $y0 [lindex $span 1] $y1 }
                    lappend ys [expr {$y0 - $mcon_end_enclosure}] [expr {$y1 + $mcon_end_enclosure}]
                }
            } else {
                foreach {n box} $straps {
                    if {$n ne $net} continue
                    lassign $box x0 y0 x1 y1
                    lemgen::rect shapes m2 [expr {min($x0, $cx0 - $met2_end_enclosure)}] $y0 [expr {max($x1, $cx1 + $met2_end_enclosure)}] $y1
                    foreach span $cut {
                        lemgen::via1 shapes [lindex $span 0] [expr {$y0 + $met2_enclosure}] [lindex $span 1] [expr {$y1 - $met2_enclosure}]
                    }
                    lappend ys [expr {$y0 + $met2_enclosure - $via_end_enclosure}] [expr {$y1 - $met2_enclosure + $via_end_enclosure}]
                }
            }
            set jy0 [tcl::mathfunc::min {*}$ys]
            set jy1 [tcl::mathfunc::max {*}$ys]
            foreach col [list $left $right] {
                lemgen::rect shapes m1 [lindex $col 0] $jy0 [lindex $col 1] $jy1
            }
            lappend labels [list $net m1 [lindex $left 0] $jy0 [lindex $left 1] $jy1]
        }

        lassign [lemgen::bbox $shapes] bx0 by0
        set columns [dict create]
        dict for {net cols} $jumpers {
            dict set columns $net [lmap x [concat {*}$cols] {expr {$x - $bx0}}]
        }
        lassign [lemgen::atorigin $shapes $labels] shapes labels
        return [dict create params $params shapes $shapes labels $labels columns $columns]
    }

    proc netline {params} {
        dict with params {}
        lassign $names a b
        return [join [list \
            [lemgen::devline $a {DA GA S B} $kind $l [expr {$w * $nf}] $nf] \
            [lemgen::devline $b {DB GB S B} $kind $l [expr {$w * $nf}] $nf]] \n]
    }

    proc netlist {cell args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set params [check $args]
        return [lemgen::subckt ccpair $cell {DA DB GA GB S B} "ccpair [dict get $params kind]" [netline $params]]
    }

    proc draw {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        return [lemgen::place ccpair $args]
    }
}
