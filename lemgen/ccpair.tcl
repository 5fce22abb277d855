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
        set p [lemgen::params ccpair $defaults $args]
        dict with p {}
        lemgen::need_device ccpair $kind $w $l
        lemgen::need_count ccpair nf $nf 2
        if {$nf % 2} {
            error "lemgen ccpair: parameter nf = $nf is odd: two rows hold a common centroid only for an even finger count per device"
        }
        lemgen::need_count ccpair dummies $dummies 1
        if {$pattern eq ""} {
            dict set p pattern [autopattern $nf]
        } else {
            need_pattern $nf $pattern
        }
        lemgen::need_strap ccpair $strap
        lemgen::need_names ccpair $names
        return $p
    }

    proc shapes {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [check $args]
        dict with p {}
        variable leftorder
        variable rightorder
        set R lemgen::rule
        set c   [$R licon_size]
        set pe1 [$R licon_poly_enc1]
        set nd  $dummies

        # each strip in its own frame: straps up, gate contacts down
        set rows {}
        foreach row $pattern straps {{S DB DA} {S DA DB}} near {B A} {
            set seq [split $row ""]
            set st [lemgen::strip::shapes [dict create kind $kind w $w l $l seq $seq \
                        dummies $nd source S drains {A DA B DB} straps $straps strap $strap]]
            set gx [dict get $st gx]
            set sp [dict get $st sp]
            set ny0 [expr {-$sp - $c}]
            set fy0 [expr {$ny0 - 2 * $pe1 - [$R poly_space] - $c}]
            set S [dict get $st shapes]
            set bars [dict create]
            set top [expr {$w + [$R poly_endcap]}]
            set i 0
            while {$i < [llength $seq]} {
                set dev [lindex $seq $i]
                set j $i
                while {$j + 1 < [llength $seq] && [lindex $seq [expr {$j + 1}]] eq $dev} { incr j }
                set y0 [expr {$dev eq $near ? $ny0 : $fy0}]
                set pad [lemgen::strip::gatepad $gx $l [expr {$nd + $i}] [expr {$nd + $j}] $y0]
                lappend S {*}[dict get $pad shapes]
                for {set k $i} {$k <= $j} {incr k} {
                    set x0 [lindex $gx [expr {$nd + $k}]]
                    lemgen::rect S poly $x0 [expr {$y0 - $pe1}] [expr {$x0 + $l}] $top
                }
                dict set bars G$dev $y0
                set i [expr {$j + 1}]
            }
            lappend rows [dict create shapes $S straps [dict get $st straps] bars $bars \
                              xend [dict get $st xend] low [expr {$fy0 - $pe1}]]
        }

        # lower strip flipped; upper strip raised until the far pads keep
        # poly.2 apart
        lassign $rows up dn
        set low [dict get $up low]
        set dy [expr {[$R poly_space] - 2 * $low}]
        set S [concat [lemgen::move [dict get $up shapes] 0 $dy] [lemgen::flipy [dict get $dn shapes]]]
        set straps {}
        foreach net {S DA DB} {
            lassign [dict get $up straps $net] x0 y0 x1 y1
            lappend straps $net [list $x0 [expr {$y0 + $dy}] $x1 [expr {$y1 + $dy}]]
            lassign [dict get $dn straps $net] x0 y0 x1 y1
            lappend straps $net [list $x0 [expr {-$y1}] $x1 [expr {-$y0}]]
        }
        set bars {}
        foreach net {GA GB} {
            set y0 [dict get $up bars $net]
            lappend bars $net [list [expr {$y0 + $dy}] [expr {$y0 + $dy + $c}]]
            set y0 [dict get $dn bars $net]
            lappend bars $net [list [expr {-$y0 - $c}] [expr {-$y0}]]
        }

        # jumper columns outside the strips, clear of their met1
        set vs  [$R via_size]
        set jw  [expr {$vs + 2 * [$R m1_via_enc]}]
        set gap [$R m1_space]
        set m1 [lemgen::bbox $S m1]
        set xl [expr {min([lindex $m1 0], 0) - $gap}]
        set xr [expr {max([lindex $m1 2], [dict get $up xend]) + $gap}]
        set jx [dict create]
        foreach net $leftorder k {0 1 2 3 4} {
            set x1 [expr {$xl - $k * ($jw + $gap)}]
            dict lappend jx $net [list [expr {$x1 - $jw}] $x1]
        }
        foreach net $rightorder k {0 1 2 3 4} {
            set x0 [expr {$xr + $k * ($jw + $gap)}]
            dict lappend jx $net [list $x0 [expr {$x0 + $jw}]]
        }

        # jumpers at both ends, in opposite orders, so A and B see equal
        # wire lengths and via counts
        set m2e1 [$R m2_via_enc1]
        set m2e  [$R m2_via_enc]
        set ve1  [$R m1_via_enc1]
        set me1  [$R m1_mcon_enc1]
        set mc   [$R mcon_size]
        set labels {}
        foreach net {DA DB GA GB S} {
            lassign [dict get $jx $net] left right
            set cut {}
            foreach col [list $left $right] {
                lassign $col x0 x1
                set mid [expr {($x0 + $x1) / 2}]
                if {[string index $net 0] eq "G"} {
                    lappend cut [list [expr {$mid - $mc / 2}] [expr {$mid + $mc / 2}]]
                } else {
                    lappend cut [list [expr {$mid - $vs / 2}] [expr {$mid + $vs / 2}]]
                }
            }
            set cx0 [lindex $cut 0 0]
            set cx1 [lindex $cut 1 1]
            set ys {}
            if {[string index $net 0] eq "G"} {
                foreach {n yy} $bars {
                    if {$n ne $net} continue
                    lassign $yy y0 y1
                    lemgen::rect S li [lindex $left 0] $y0 [lindex $right 1] $y1
                    foreach cc $cut { lemgen::rect S mcon [lindex $cc 0] $y0 [lindex $cc 1] $y1 }
                    lappend ys [expr {$y0 - $me1}] [expr {$y1 + $me1}]
                }
            } else {
                foreach {n box} $straps {
                    if {$n ne $net} continue
                    lassign $box x0 y0 x1 y1
                    lemgen::rect S m2 [expr {min($x0, $cx0 - $m2e1)}] $y0 [expr {max($x1, $cx1 + $m2e1)}] $y1
                    foreach cc $cut {
                        lemgen::via1 S [lindex $cc 0] [expr {$y0 + $m2e}] [lindex $cc 1] [expr {$y1 - $m2e}]
                    }
                    lappend ys [expr {$y0 + $m2e - $ve1}] [expr {$y1 - $m2e + $ve1}]
                }
            }
            set jy0 [tcl::mathfunc::min {*}$ys]
            set jy1 [tcl::mathfunc::max {*}$ys]
            foreach col [list $left $right] {
                lemgen::rect S m1 [lindex $col 0] $jy0 [lindex $col 1] $jy1
            }
            lappend labels [list $net m1 [lindex $left 0] $jy0 [lindex $left 1] $jy1]
        }

        lassign [lemgen::atorigin $S $labels] S labels
        return [dict create params $p shapes $S labels $labels]
    }

    proc netline {p} {
        dict with p {}
        lassign $names a b
        return [join [list \
            [lemgen::devline $a {DA GA S B} $kind $l [expr {$w * $nf}] $nf] \
            [lemgen::devline $b {DB GB S B} $kind $l [expr {$w * $nf}] $nf]] \n]
    }

    proc netlist {cell args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [check $args]
        return [lemgen::subckt ccpair $cell {DA DB GA GB S B} "ccpair [dict get $p kind]" [netline $p]]
    }

    proc draw {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        return [lemgen::place ccpair $args]
    }
}
