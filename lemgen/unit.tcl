namespace eval lemgen::unit {
    variable defaults {mos {} nets {} width 300 stack 0}

    proc check {args} {
        variable defaults
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [lemgen::params unit $defaults $args]
        dict with p {}
        if {[llength $mos] % 2} {
            error "lemgen unit: parameter mos = '$mos' is not name value pairs"
        }
        if {[dict exists $mos gate] && [dict get $mos gate] ne "bottom"} {
            error "lemgen unit: parameter mos gives gate = '[dict get $mos gate]'; a unit brings the gate to its channel side, gate bottom"
        }
        if {[dict exists $mos at]} {
            error "lemgen unit: parameter mos gives at; a unit is placed by the caller"
        }
        dict set p mos [lemgen::mos::check [dict merge $mos {gate bottom}]]
        if {[llength $nets] % 2} {
            error "lemgen unit: parameter nets = '$nets' is not terminal net pairs"
        }
        foreach t {D G S B} {
            if {![dict exists $nets $t]} {
                error "lemgen unit: parameter nets = '$nets' has no net for terminal $t"
            }
            lemgen::need_name unit "nets $t" [dict get $nets $t]
        }
        foreach t [dict keys $nets] {
            if {$t ni {D G S B}} {
                error "lemgen unit: parameter nets names terminal '$t' (allowed: D, G, S, B)"
            }
        }
        lemgen::route::need_trackwidth unit $width
        lemgen::need_choice unit stack $stack {0 1}
        if {$stack && [dict get $p mos strap] > [lemgen::rule m2_wide]} {
            error "lemgen unit: a stacked strap of [dict get $p mos strap] nm is wider than the [lemgen::rule m2_wide] nm that keeps [lemgen::rulename m2_space] ([lemgen::rulename m2_wide])"
        }
        return $p
    }

    # centre to centre of two vertical wires
    proc pitch {width} {
        return [expr {$width + [lemgen::rule m2_space]}]
    }

    # the gate goes straight down, the bulk from the ring's lower left
    # corner, source and drain out of the ring's sides and down
    proc shapes {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [check $args]
        dict with p {}
        set half [expr {$width / 2}]
        set g [lemgen::mos::shapes $mos]
        set S [dict get $g shapes]
        set terms [dict create]
        foreach lb [dict get $g labels] { dict set terms [lindex $lb 0] [lrange $lb 2 end] }
        if {$stack} {
            foreach t {S D} { lappend S {*}[lemgen::route::stack [dict get $terms $t]] }
        }

        # gate via inside the ring, counted in its hole
        lassign [dict get $terms G] gx0 gy0 gx1 gy1
        set gx [lemgen::floorgrid [expr {($gx0 + $gx1) / 2}]]
        set gy [lemgen::floorgrid [expr {($gy0 + $gy1) / 2}]]
        set gatevia [lemgen::route::via $gx $gy x y]
        lappend S {*}$gatevia

        set kind [dict get $mos kind]
        set ringkind [lemgen::bulkring $kind]
        set hole [lemgen::ring::hole $S $ringkind]
        set ring [lemgen::ring::shapes [list box $hole kind $ringkind]]
        lemgen::ring::latchup $S $hole
        set ringwidth [dict get $ring params width]
        lappend S {*}[dict get $ring shapes]
        lassign [lemgen::bbox [dict get $ring shapes] m1] rx0 ry0 rx1 ry1
        set edge [lindex [lemgen::bbox $S] 1]

        # bulk via in the lower left corner of the ring
        set bx [lemgen::floorgrid [expr {$rx0 + $ringwidth / 2}]]
        set by [lemgen::floorgrid [expr {$ry0 + $ringwidth / 2}]]
        lappend S {*}[lemgen::route::via $bx $by x y]
        set side [pitch $width]
        set xs [lemgen::floorgrid [expr {$bx - $side}]]
        set xd [lemgen::ongrid [expr {$rx1 - $ringwidth / 2 + $side}]]

        set W {}
        lappend W {*}[lemgen::route::wire m2 $width [list [list $bx $by] [list $bx $edge]]]
        lappend W {*}[lemgen::route::wire m2 $width [list [list $gx $gy] [list $gx $edge]]]
        foreach t {S D} x [list $xs $xd] {
            lassign [dict get $terms $t] sx0 sy0 sx1 sy1
            if {$sy1 - $sy0 < $width} {
                error "lemgen unit: the $t strap is [expr {$sy1 - $sy0}] nm high, below the wire width $width nm"
            }
            set y [lemgen::floorgrid [expr {($sy0 + $sy1) / 2}]]
            set inner [expr {$t eq "S" ? $sx0 + $half : $sx1 - $half}]
            lappend W {*}[lemgen::route::wire m2 $width [list [list $inner $y] [list $x $y] [list $x $edge]]]
        }
        lappend S {*}$W

        set pins [list [list [dict get $nets S] $xs] [list [dict get $nets B] $bx] \
                       [list [dict get $nets G] $gx] [list [dict get $nets D] $xd]]
        set sorted [lsort -integer [lmap pin $pins {lindex $pin 1}]]
        for {set i 1} {$i < 4} {incr i} {
            set gap [expr {[lindex $sorted $i] - [lindex $sorted [expr {$i - 1}]]}]
            if {$gap < [pitch $width]} {
                error "lemgen unit: two exits of [dict get $mos name] lie $gap nm apart, below the pitch [pitch $width] nm of $width nm wires"
            }
        }
        # origin at the lower left of the device and its ring
        set body [lemgen::bbox [lrange $S 0 end-[llength $W]]]
        set dx [expr {-[lindex $body 0]}]
        set S [lemgen::move $S $dx [expr {-$edge}]]
        set pins [lmap pin $pins {list [lindex $pin 0] [expr {[lindex $pin 1] + $dx}]}]
        set straps [dict create]
        foreach t {S D} {
            dict set straps $t [lrange [lindex [lemgen::move [list [concat m2 [dict get $terms $t]]] $dx [expr {-$edge}]] 0] 1 end]
        }
        return [dict create params $p shapes $S pins $pins bbox [lemgen::bbox $S] straps $straps \
                    kind $kind ring $ringkind netline [lemgen::mos::netline $mos \
                    [lmap t {D G S B} {dict get $nets $t}]]]
    }
}
