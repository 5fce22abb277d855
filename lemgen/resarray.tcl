namespace eval lemgen::resarray {
    variable defaults {w 350 l 10000 counts {4 4} order {} dummies 1}

    # kit widths and the model of each
    variable models {
        350  sky130_fd_pr__res_high_po_0p35
        690  sky130_fd_pr__res_high_po_0p69
        1410 sky130_fd_pr__res_high_po_1p41
        2850 sky130_fd_pr__res_high_po_2p85
        5730 sky130_fd_pr__res_high_po_5p73
    }

    # Magic extracts a segment's length as its body plus 160 nm, the model's
    # own convention, so a segment's body is l - 160 nm.
    variable lextra 160

    # round-robin order of the segments, each resistor in proportion to its
    # count: 1 2 1 2 ... for two equal resistors.
    proc autoorder {counts} {
        set total [tcl::mathop::+ {*}$counts]
        set used [lrepeat [llength $counts] 0]
        set order {}
        for {set p 0} {$p < $total} {incr p} {
            set best -1
            set lag 0.0
            foreach c $counts u $used i [lsearch -all $counts *] {
                if {$u >= $c} continue
                set behind [expr {($p + 1.0) * $c / $total - $u}]
                if {$best < 0 || $behind > $lag + 1e-9} {
                    set best $i
                    set lag $behind
                }
            }
            lappend order [expr {$best + 1}]
            lset used $best [expr {[lindex $used $best] + 1}]
        }
        return $order
    }

    proc check {args} {
        variable defaults
        variable models
        variable lextra
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [lemgen::params resarray $defaults $args]
        dict with p {}
        if {![string is entier -strict $w] || ![dict exists $models $w]} {
            error "lemgen resarray: parameter w = '$w' is not a kit width of res_high_po (allowed: [join [dict keys $models] {, }] nm)"
        }
        set lmin [expr {[lemgen::rule res_width] + $lextra}]
        lemgen::need_length resarray l $l $lmin \
            " (a body of [lemgen::rulename res_width] [lemgen::rule res_width] nm plus the $lextra nm that extraction adds)"
        set k [llength $counts]
        if {$k < 1 || $k > 4} {
            error "lemgen resarray: parameter counts = '$counts' names $k resistors (allowed: 1 to 4)"
        }
        set i 0
        foreach c $counts {
            incr i
            lemgen::need_count resarray "counts (resistor $i)" $c 1
        }
        lemgen::need_count resarray dummies $dummies 1
        set want {}
        set i 0
        foreach c $counts {
            incr i
            lappend want {*}[lrepeat $c $i]
        }
        if {$order eq ""} {
            dict set p order [autoorder $counts]
        } elseif {[lsort -dictionary $order] ne $want} {
            error "lemgen resarray: parameter order = '$order' is not the resistors 1 to $k each as many times as counts = '$counts' says"
        }
        return $p
    }

    proc shapes {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [check $args]
        dict with p {}
        variable lextra
        set R lemgen::rule
        set xl  [$R xpc_length]
        set ce  [$R xpc_mcon_enc]
        set me  [$R m1_mcon_enc]
        set me1 [$R m1_mcon_enc1]
        set vs  [$R via_size]
        set pitch [expr {$w + [$R res_space]}]
        set body [expr {$l - $lextra}]
        set top [expr {2 * $xl + $body}]
        set k [llength $counts]
        set S {}

        # segments: contact end, body, contact end; dummies first and last
        set row [concat [lrepeat $dummies 0] $order [lrepeat $dummies 0]]
        set pads {}
        set ties {}
        for {set j 0} {$j < [llength $row]} {incr j} {
            set x0 [expr {$j * $pitch}]
            set x1 [expr {$x0 + $w}]
            lemgen::rect S xpc $x0 0 $x1 $xl
            lemgen::rect S xhrpoly $x0 $xl $x1 [expr {$xl + $body}]
            lemgen::rect S xpc $x0 [expr {$xl + $body}] $x1 $top
            set ends {}
            foreach {y0 y1} [list 0 $xl [expr {$top - $xl}] $top] {
                lemgen::rect S mcon [expr {$x0 + $ce}] [expr {$y0 + $ce}] [expr {$x1 - $ce}] [expr {$y1 - $ce}]
                set pad [list [expr {$x0 + $ce - $me}] [expr {$y0 + $ce - $me1}] \
                              [expr {$x1 - $ce + $me}] [expr {$y1 - $ce + $me1}]]
                lemgen::rect S m1 {*}$pad
                lappend ends $pad
            }
            lappend pads $ends
        }

        # dummies: the ends of each end group joined over their bodies in
        # one plate of met1, to be tied to the substrate by whoever places
        # the array. A plate and not a tie a dummy, because a thin joint
        # between two plates wider than 3 um breaks met1.3a.
        foreach {ja jb} [list 0 [expr {$dummies - 1}] [expr {[llength $row] - $dummies}] [expr {[llength $row] - 1}]] {
            set tie [list [lindex $pads $ja 0 0] [lindex $pads $ja 0 1] [lindex $pads $jb 1 2] [lindex $pads $jb 1 3]]
            lemgen::rect S m1 {*}$tie
            lappend ties [concat m1 $tie]
        }

        # tracks: resistor i on the i-th below and the i-th above the row;
        # its chain turns alternately on the two, so no two pieces overlap
        set track [expr {$vs + 2 * [$R m2_via_enc]}]
        set tpitch [expr {$track + [$R m2_space]}]
        set first [expr {[$R m1_space] + $track / 2}]
        # each segment end that is wired: a met1 strip out to its track and a
        # via there; pieces of met2 join consecutive segments
        set labels {}
        for {set i 1} {$i <= $k} {incr i} {
            set segs [lsearch -all $row $i]
            set n [llength $segs]
            # chain: A at the first segment's bottom, then alternating
            set wires {}
            lappend wires [list bottom [lindex $segs 0] [lindex $segs 0] R${i}A]
            for {set s 0} {$s < $n - 1} {incr s} {
                set side [expr {$s % 2 ? "bottom" : "top"}]
                lappend wires [list $side [lindex $segs $s] [lindex $segs [expr {$s + 1}]] ""]
            }
            set side [expr {$n % 2 ? "top" : "bottom"}]
            lappend wires [list $side [lindex $segs end] [lindex $segs end] R${i}B]
            foreach wire $wires {
                lassign $wire side ja jb name
                set ym [expr {$side eq "bottom" ? -$first - ($i - 1) * $tpitch
                                                : $top + $first + ($i - 1) * $tpitch}]
                set vy0 [expr {$ym - $vs / 2}]
                set vy1 [expr {$vy0 + $vs}]
                foreach j [lsort -unique [list $ja $jb]] {
                    set xm [expr {$j * $pitch + $w / 2}]
                    set vx0 [expr {$xm - $vs / 2}]
                    set vx1 [expr {$vx0 + $vs}]
                    set pad [lindex $pads $j [expr {$side eq "bottom" ? 0 : 1}]]
                    set sx0 [expr {$vx0 - [$R m1_via_enc]}]
                    set sx1 [expr {$vx1 + [$R m1_via_enc]}]
                    if {$side eq "bottom"} {
                        lemgen::rect S m1 $sx0 [expr {$vy0 - [$R m1_via_enc1]}] $sx1 [lindex $pad 3]
                    } else {
                        lemgen::rect S m1 $sx0 [lindex $pad 1] $sx1 [expr {$vy1 + [$R m1_via_enc1]}]
                    }
                    lemgen::via1 S $vx0 $vy0 $vx1 $vy1
                }
                set mx0 [expr {$ja * $pitch + $w / 2 - $vs / 2 - [$R m2_via_enc1]}]
                set mx1 [expr {$jb * $pitch + $w / 2 + $vs / 2 + [$R m2_via_enc1]}]
                set piece [list $mx0 [expr {$vy0 - [$R m2_via_enc]}] $mx1 [expr {$vy1 + [$R m2_via_enc]}]]
                lemgen::rect S m2 {*}$piece
                if {$name ne ""} { lappend labels [concat $name m2 $piece] }
            }
        }

        # ports in netlist order: R1A R1B R2A R2B ...
        set labels [lsort -index 0 $labels]
        lassign [lemgen::bbox $S] bx0 by0
        lassign [lemgen::atorigin $S $labels] S labels
        set ties [lemgen::move $ties [expr {-$bx0}] [expr {-$by0}] 1]
        return [dict create params $p shapes $S labels $labels ties $ties]
    }

    # each segment is a device of the kit's fixed-width model, in series
    proc netline {p} {
        variable models
        dict with p {}
        set model [dict get $models $w]
        set lines {}
        set i 0
        foreach c $counts {
            incr i
            for {set s 1} {$s <= $c} {incr s} {
                set a [expr {$s == 1 ? "R${i}A" : "R${i}_[expr {$s - 1}]"}]
                set b [expr {$s == $c ? "R${i}B" : "R${i}_$s"}]
                lappend lines "XR${i}_$s $a $b B $model l=[lemgen::um $l]"
            }
        }
        return [join $lines \n]
    }

    proc ports {p} {
        set ports {}
        for {set i 1} {$i <= [llength [dict get $p counts]]} {incr i} {
            lappend ports R${i}A R${i}B
        }
        return [concat $ports B]
    }

    proc netlist {cell args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [check $args]
        return [lemgen::subckt resarray $cell [ports $p] \
                    "resarray [dict get $p w] nm x [dict get $p l] nm" [netline $p]]
    }

    proc draw {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        return [lemgen::place resarray $args]
    }
}
