namespace eval lemgen::caparray {
    variable defaults {w 5000 l 5000 rows 2 cols 2 dummies 0}

    # the kit's smallest cap_mim_m3_1 (its device generator's minimum)
    variable unitmin 2000

    proc check {args} {
        variable defaults
        variable unitmin
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [lemgen::params caparray $defaults $args]
        dict with p {}
        foreach name {w l} {
            lemgen::need_length caparray $name [set $name] $unitmin " (the kit's smallest cap_mim_m3_1)"
        }
        lemgen::need_count caparray rows $rows 1
        lemgen::need_count caparray cols $cols 1
        lemgen::need_choice caparray dummies $dummies {0 1}
        return $p
    }

    proc shapes {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [check $args]
        dict with p {}
        set R lemgen::rule
        set gap [$R capm_space]
        set px [expr {$w + $gap}]
        set py [expr {$l + $gap}]
        # the contact's edge keeps capm.4 to the via3 cuts that Magic places
        # 60 nm inside it; met4 covers it 5 nm beyond (met4.3)
        set cin [expr {[$R capm_via3_enc] - [$R m3_via3_enc]}]
        set m4e [expr {[$R m4_via3_enc] - [$R m3_via3_enc]}]
        set cw [expr {[$R via3_size] + 2 * [$R m3_via3_enc]}]
        set cx [lemgen::floorgrid [expr {($w - $cw) / 2}]]
        set nr [expr {$rows + 2 * $dummies}]
        set nc [expr {$cols + 2 * $dummies}]
        set S {}

        # units, each with a contact strip one via3 wide along it; Magic
        # counts met4 over met3 as plate-to-plate capacitance even where capm
        # lies between them, so a full cover would add 5 % at 5 um units
        set strips {}
        for {set r 0} {$r < $nr} {incr r} {
            for {set c 0} {$c < $nc} {incr c} {
                set x [expr {$c * $px}]
                set y [expr {$r * $py}]
                lemgen::rect S mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
                set s [list [expr {$x + $cx}] [expr {$y + $cin}] [expr {$x + $cx + $cw}] [expr {$y + $l - $cin}]]
                lemgen::rect S mimcc {*}$s
                dict set strips $r,$c [list [expr {[lindex $s 0] - $m4e}] [expr {[lindex $s 1] - $m4e}] \
                                            [expr {[lindex $s 2] + $m4e}] [expr {[lindex $s 3] + $m4e}]]
            }
        }

        # real units: one met4 strip a column, up to a bar in the gap above
        # the top row that joins the columns
        set r0 $dummies
        set r1 [expr {$dummies + $rows - 1}]
        set bar0 [expr {$r1 * $py + $l}]
        set bar1 [expr {$bar0 + [$R m4_width] + 2 * $m4e + 90}]
        for {set c $dummies} {$c < $dummies + $cols} {incr c} {
            lassign [dict get $strips $r0,$c] x0 y0 x1
            lemgen::rect S m4 $x0 $y0 $x1 $bar1
        }
        set bx0 [lindex [dict get $strips $r1,$dummies] 0]
        set bx1 [lindex [dict get $strips $r1,[expr {$dummies + $cols - 1}]] 2]
        lemgen::rect S m4 $bx0 $bar0 $bx1 $bar1

        # bottom plate: capm.3 round the units; with dummies, a margin for the
        # tie vias outside the ring
        set vbox [expr {[$R via3_size] + 2 * [$R m3_via3_enc]}]
        set far [expr {[$R capm_via3_space] - [$R m3_via3_enc]}]
        set margin [expr {$dummies ? max([$R m3_capm_enc], $far + $vbox) : [$R m3_capm_enc]}]
        set xmax [expr {$nc * $px - $gap}]
        set ymax [expr {$nr * $py - $gap}]
        set plate [list [expr {-$margin}] [expr {-$margin}] [expr {$xmax + $margin}] [expr {$ymax + $margin}]]
        lemgen::rect S m3 {*}$plate

        # dummies: the strip's met4 runs out to a via3 on the margin
        for {set r 0} {$r < $nr} {incr r} {
            for {set c 0} {$c < $nc} {incr c} {
                if {$r >= $r0 && $r <= $r1 && $c >= $dummies && $c < $dummies + $cols} continue
                lassign [dict get $strips $r,$c] x0 y0 x1 y1
                set x [expr {$c * $px}]
                set y [expr {$r * $py}]
                set xm [expr {($x0 + $x1) / 2}]
                set ym [lemgen::floorgrid [expr {$y + $l / 2}]]
                set half [expr {$vbox / 2}]
                if {$r == 0} {
                    set v [list [expr {$xm - $half}] [expr {$y - $far - $vbox}] [expr {$xm + $half}] [expr {$y - $far}]]
                } elseif {$r == $nr - 1} {
                    set v [list [expr {$xm - $half}] [expr {$y + $l + $far}] [expr {$xm + $half}] [expr {$y + $l + $far + $vbox}]]
                } elseif {$c == 0} {
                    set v [list [expr {$x - $far - $vbox}] [expr {$ym - $half}] [expr {$x - $far}] [expr {$ym + $half}]]
                } else {
                    set v [list [expr {$x + $w + $far}] [expr {$ym - $half}] [expr {$x + $w + $far + $vbox}] [expr {$ym + $half}]]
                }
                lemgen::rect S via3 {*}$v
                lassign $v vx0 vy0 vx1 vy1
                lemgen::rect S m4 $x0 $y0 $x1 $y1
                lemgen::rect S m4 [expr {min($vx0 - $m4e, $x0)}] [expr {min($vy0 - $m4e, $ym - $half - $m4e)}] \
                                  [expr {max($vx1 + $m4e, $x1)}] [expr {max($vy1 + $m4e, $ym + $half + $m4e)}]
            }
        }

        # ports: the top plate on the bar, the bottom plate on the lower left
        # corner of the margin, where no via3 lies
        set labels [list \
            [list CTOP m4 $bx0 $bar0 $bx1 $bar1] \
            [list CBOT m3 [lindex $plate 0] [lindex $plate 1] 0 0]]
        lassign [lemgen::atorigin $S $labels] S labels
        return [dict create params $p shapes $S labels $labels]
    }

    # one kit device a unit, top plate first
    proc netline {p} {
        dict with p {}
        set lines {}
        for {set i 1} {$i <= $rows * $cols} {incr i} {
            lappend lines "XC$i CTOP CBOT sky130_fd_pr__cap_mim_m3_1 W=[lemgen::um $w] L=[lemgen::um $l] m=1"
        }
        return [join $lines \n]
    }

    proc netlist {cell args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [check $args]
        return [lemgen::subckt caparray $cell {CTOP CBOT} \
                    "caparray [dict get $p rows] x [dict get $p cols]" [netline $p]]
    }

    proc draw {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        return [lemgen::place caparray $args]
    }
}
