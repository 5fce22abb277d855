namespace eval lemgen::block {
    # Blocks for lemgen::channel, like lemgen::unit: a primitive in its ring
    # with one metal 2 exit a net, each running down to the block's lower
    # edge at y = 0.

    proc pitch {width} { lemgen::unit::pitch $width }

    proc need_nets {prim nets terms} {
        if {[llength $nets] % 2} { error "lemgen $prim: parameter nets = '$nets' is not terminal net pairs" }
        foreach t $terms {
            if {![dict exists $nets $t]} { error "lemgen $prim: parameter nets = '$nets' has no net for terminal $t" }
            lemgen::need_name $prim "nets $t" [dict get $nets $t]
        }
        foreach t [dict keys $nets] {
            if {$t ni $terms} { error "lemgen $prim: parameter nets names terminal '$t' (allowed: [join $terms {, }])" }
        }
    }

    # the parameters of a block of one primitive: the primitive's own
    # parameters checked by its check proc, the nets of the terminals that
    # the block names, and the track width
    proc blockparams {prim defaults key checker terms args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [lemgen::params $prim $defaults $args]
        dict set p $key [$checker [dict get $p $key]]
        if {$terms ne ""} { need_nets $prim [dict get $p nets] $terms }
        lemgen::route::need_trackwidth $prim [dict get $p width]
        return $p
    }

    # a vertical exit of width w from y down to bottom, its top end at y
    proc exit {x top bottom width} {
        set half [expr {$width / 2}]
        set S {}
        lemgen::rect S m2 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
        return $S
    }

    # via on the ring's lower side, at x, and its exit below the ring and
    # its well
    proc bulkexit {ring x width} {
        lassign [lemgen::bbox [dict get $ring shapes] m1] rx0 ry0 rx1 ry1
        set rw [dict get $ring params width]
        set y [lemgen::floorgrid [expr {$ry0 + $rw / 2}]]
        set S [lemgen::route::via $x $y x y]
        lappend S {*}[exit $x $y [lindex [lemgen::bbox [dict get $ring shapes]] 1] $width]
        return $S
    }

    # exits a pitch apart; everything raised so that the lower edge is y = 0
    proc finish {prim p S pins width} {
        set xs [lsort -integer [lmap pin $pins {lindex $pin 1}]]
        for {set i 1} {$i < [llength $xs]} {incr i} {
            set gap [expr {[lindex $xs $i] - [lindex $xs [expr {$i - 1}]]}]
            if {$gap < [pitch $width]} {
                error "lemgen $prim: two exits lie $gap nm apart, below the pitch [pitch $width] nm of $width nm wires"
            }
        }
        lassign [lemgen::bbox $S] x0 y0
        set S [lemgen::move $S [expr {-$x0}] [expr {-$y0}]]
        set pins [lmap pin $pins {list [lindex $pin 0] [expr {[lindex $pin 1] - $x0}]}]
        return [dict create params $p shapes $S pins $pins bbox [lemgen::bbox $S]]
    }

    # resistors of one resarray in a p-tap ring
    # nets: the two ends of each resistor in order, then the body (the ring)
    variable resdefaults {res {} nets {} body GND width 300}

    proc rescheck {args} {
        variable resdefaults
        set p [blockparams resblock $resdefaults res lemgen::resarray::check {} {*}$args]
        dict with p {}
        set k [llength [dict get $p res counts]]
        if {[llength $nets] != $k} {
            error "lemgen resblock: parameter nets = '$nets' gives [llength $nets] resistors, not the $k of counts"
        }
        foreach pair $nets {
            if {[llength $pair] != 2} { error "lemgen resblock: parameter nets holds '$pair', not the two ends of a resistor" }
            foreach net $pair { lemgen::need_name resblock nets $net }
        }
        lemgen::need_name resblock body $body
        return $p
    }

    proc res {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [rescheck $args]
        dict with p {}
        set half [expr {$width / 2}]
        set pitch [pitch $width]
        set space [lemgen::rule m2_space]
        set g [lemgen::resarray::shapes $res]
        set S [dict get $g shapes]
        set hole [lemgen::ring::hole $S ptap]
        set ring [lemgen::ring::shapes [list box $hole kind ptap]]
        lappend S {*}[dict get $ring shapes] {*}[lemgen::sample::tiebars [dict get $g ties] $hole]
        set bottom [lindex [lemgen::bbox [dict get $ring shapes]] 1]
        lassign [lemgen::bbox [dict get $g shapes] xhrpoly] - by0 - by1
        set middle [expr {($by0 + $by1) / 2}]
        lassign [lemgen::bbox [dict get $g shapes] m2] left - right

        # ends below the row leave on their track outward, A to the left and
        # B to the right; an end above the row goes round the right side
        set ends [dict create]
        foreach lb [dict get $g labels] {
            lassign $lb name layer x0 y0 x1 y1
            regexp {^R([0-9]+)([AB])$} $name -> i end
            dict set ends $i$end [list $x0 $y0 $x1 $y1 [expr {$y1 < $middle ? "below" : "above"}]]
        }
        set k [llength $nets]
        set lefts {}
        set rights {}
        set aboves {}
        for {set i $k} {$i >= 1} {incr i -1} {
            lappend lefts $i
            if {[lindex [dict get $ends ${i}B] 4] eq "below"} { lappend rights $i }
        }
        for {set i 1} {$i <= $k} {incr i} {
            if {[lindex [dict get $ends ${i}B] 4] eq "above"} { lappend aboves $i }
        }
        set pins {}
        set x [expr {$left - $space - $half}]
        foreach i $lefts {
            lassign [dict get $ends ${i}A] x0 y0 x1 y1
            lemgen::rect S m2 [expr {$x - $half}] $y0 $x0 $y1
            lappend S {*}[exit $x $y1 $bottom $width]
            lappend pins [list [lindex $nets [expr {$i - 1}] 0] $x]
            set x [expr {$x - $pitch}]
        }
        set x [expr {$right + $space + $half}]
        foreach i [concat $rights $aboves] {
            lassign [dict get $ends ${i}B] x0 y0 x1 y1
            lemgen::rect S m2 $x1 $y0 [expr {$x + $half}] $y1
            lappend S {*}[exit $x $y1 $bottom $width]
            lappend pins [list [lindex $nets [expr {$i - 1}] 1] $x]
            set x [expr {$x + $pitch}]
        }
        set centre [lemgen::floorgrid [expr {([lindex $hole 0] + [lindex $hole 2]) / 2}]]
        lappend S {*}[bulkexit $ring $centre $width]
        lappend pins [list $body $centre]
        return [finish resblock $p $S $pins $width]
    }

    # MiM units of one caparray, no ring: the bottom plate leaves through a
    # tab of metal 3 below it, the top plate through metal 4 to a via stack
    # beyond the plate, kept from capm by capm.11
    variable capdefaults {cap {} nets {} width 300}

    proc capcheck {args} {
        variable capdefaults
        set p [blockparams capblock $capdefaults cap lemgen::caparray::check {T B} {*}$args]
        if {[dict get $p cap dummies]} {
            error "lemgen capblock: a caparray with dummies ties them to its bottom plate; draw it with dummies 0"
        }
        return $p
    }

    proc cap {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [capcheck $args]
        dict with p {}
        set half [expr {$width / 2}]
        set g [lemgen::caparray::shapes $cap]
        set S [dict get $g shapes]
        set plate [lemgen::bbox $S m3]
        set capm [lemgen::bbox $S mimcap]
        lassign $plate px0 py0 px1 py1
        set top [lindex [dict get $g labels] 0]
        lassign [lrange $top 2 end] bx0 bar0 bx1 bar1

        # bottom plate: tab, via2, exit
        set v2 [expr {[lemgen::rule via2_size] + 2 * [lemgen::rule m2_via2_enc]}]
        set clear [expr {[lemgen::rule capm_via2_space] - [lemgen::rule m2_via2_enc]}]
        set tab [lemgen::ongrid [expr {$v2 + 2 * $clear}]]
        set xb [expr {$px0 + $tab / 2}]
        set yb [expr {$py0 - $tab / 2}]
        lemgen::rect S m3 $px0 [expr {$py0 - $tab}] [expr {$px0 + $tab}] $py0
        set h2 [expr {$v2 / 2}]
        set e2 [expr {[lemgen::rule m2_via2_enc1] - [lemgen::rule m2_via2_enc]}]
        lemgen::rect S v2 [expr {$xb - $h2}] [expr {$yb - $h2}] [expr {$xb + $h2}] [expr {$yb + $h2}]
        lemgen::rect S m2 [expr {$xb - $h2 - $e2}] [expr {$yb - $h2}] [expr {$xb + $h2 + $e2}] [expr {$yb + $h2}]
        set bottom [expr {$py0 - $tab}]

        # top plate: metal 4 out to the via stack
        set st [lemgen::route::stack23 0 0]
        lassign [lemgen::bbox $st m3] sx0 - sx1
        set xt [lemgen::ongrid [expr {[lindex $capm 2] + [lemgen::rule capm_m3_space] - $sx0}]]
        set yt [lemgen::floorgrid [expr {($bar0 + $bar1) / 2}]]
        lappend S {*}[lemgen::move $st $xt $yt]
        lassign [lemgen::bbox [lemgen::move $st $xt $yt] m4] - - mx1
        lemgen::rect S m4 $bx1 $bar0 $mx1 $bar1

        lappend S {*}[exit $xb $yb $bottom $width] {*}[exit $xt $yt $bottom $width]
        set pins [list [list [dict get $nets B] $xb] [list [dict get $nets T] $xt]]
        return [finish capblock $p $S $pins $width]
    }

    # ccpair in the ring of its kind; S, GB and DB leave from the left
    # jumpers, GA and DA from the right, each from the outer of two columns
    variable pairdefaults {pair {} nets {} width 300}
    variable pairexits {S left GB left DB left GA right DA right}

    proc paircheck {args} {
        variable pairdefaults
        blockparams pairblock $pairdefaults pair lemgen::ccpair::check {DA DB GA GB S B} {*}$args
    }

    proc pair {args} {
        variable pairexits
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [paircheck $args]
        dict with p {}
        set g [lemgen::ccpair::shapes $pair]
        set S [dict get $g shapes]
        set low [lindex [lemgen::bbox $S] 1]
        set reach [expr {[lemgen::rule via_size] / 2 + [lemgen::rule m1_via_enc1]}]
        set yv [lemgen::floorgrid [expr {$low - [lemgen::rule m1_space] - $reach}]]
        set tops [dict create]
        foreach lb [dict get $g labels] { dict set tops [lindex $lb 0] [lindex $lb 5] }
        set vias {}
        foreach {net side} $pairexits {
            lassign [dict get $g columns $net] lx0 lx1 rx0 rx1
            set cx0 [expr {$side eq "left" ? $lx0 : $rx0}]
            set cx1 [expr {$side eq "left" ? $lx1 : $rx1}]
            set x [expr {($cx0 + $cx1) / 2}]
            lemgen::rect S m1 $cx0 [expr {$yv - $reach}] $cx1 [dict get $tops $net]
            lappend S {*}[lemgen::route::via $x $yv y y]
            lappend vias $net $x
        }
        set kind [lemgen::bulkring [dict get $pair kind]]
        set hole [lemgen::ring::hole $S $kind]
        lemgen::ring::latchup $S $hole
        set ring [lemgen::ring::shapes [list box $hole kind $kind]]
        lappend S {*}[dict get $ring shapes]
        set bottom [lindex [lemgen::bbox [dict get $ring shapes]] 1]
        set pins {}
        foreach {net x} $vias {
            lappend S {*}[exit $x $yv $bottom $width]
            lappend pins [list [dict get $nets $net] $x]
        }
        set centre [lemgen::floorgrid [expr {([lindex $hole 0] + [lindex $hole 2]) / 2}]]
        lappend S {*}[bulkexit $ring $centre $width]
        lappend pins [list [dict get $nets B] $centre]
        return [finish pairblock $p $S $pins $width]
    }

    # mirror in the ring of its kind; its straps run out to the right and
    # down, the lowest strap on the innermost column
    variable mirrordefaults {mirror {} nets {} width 300}

    proc mirrorcheck {args} {
        variable mirrordefaults
        blockparams mirrorblock $mirrordefaults mirror lemgen::mirror::check {D1 D2 S B} {*}$args
    }

    proc mirror {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [mirrorcheck $args]
        dict with p {}
        set half [expr {$width / 2}]
        set g [lemgen::mirror::shapes $mirror]
        set S [dict get $g shapes]
        set kind [lemgen::bulkring [dict get $mirror kind]]
        set hole [lemgen::ring::hole $S $kind]
        lemgen::ring::latchup $S $hole
        set ring [lemgen::ring::shapes [list box $hole kind $kind]]
        lappend S {*}[dict get $ring shapes]
        set bottom [lindex [lemgen::bbox [dict get $ring shapes]] 1]
        set right [lindex [lemgen::bbox [dict get $g shapes] m2] 2]
        set straps [lsort -integer -index 3 [dict get $g labels]]
        set x [expr {$right + [lemgen::rule m2_space] + $half}]
        set pins {}
        foreach lb $straps {
            lassign $lb name layer x0 y0 x1 y1
            lemgen::rect S m2 $x1 $y0 [expr {$x + $half}] $y1
            lappend S {*}[exit $x $y1 $bottom $width]
            lappend pins [list [dict get $nets $name] $x]
            set x [expr {$x + [pitch $width]}]
        }
        set centre [lemgen::floorgrid [expr {([lindex $hole 0] + [lindex $hole 2]) / 2}]]
        lappend S {*}[bulkexit $ring $centre $width]
        lappend pins [list [dict get $nets B] $centre]
        return [finish mirrorblock $p $S $pins $width]
    }
}
