namespace eval lemgen::mirror {
    variable defaults {kind nfet_g5v0d10v5 w 1000 l 1000 n 1 nf 2 dummies 1 strap 400 names {MREF MOUT}}

    # finger order, a palindrome
    proc order {n nf} {
        set rp [expr {$nf / 2}]
        set op [expr {$n * $nf / 2}]
        set ends {}
        if {$rp % 2 && $op % 2} {
            set ends O
            incr op -1
        }
        set half [concat [lrepeat [expr {$op / 2}] {O O}] [lrepeat [expr {$rp / 2}] {R R}]]
        set middle {}
        if {$rp % 2} { set middle {{R R}} } elseif {$op % 2} { set middle {{O O}} }
        set pairs [concat $half $middle [lreverse $half]]
        return [concat $ends {*}$pairs $ends]
    }

    proc check {args} {
        variable defaults
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [lemgen::params mirror $defaults $args]
        dict with p {}
        lemgen::need_device mirror $kind $w $l
        lemgen::need_count mirror n $n 1 16
        lemgen::need_count mirror nf $nf 2
        if {$nf % 2} {
            error "lemgen mirror: parameter nf = $nf is odd: a unit is made of finger pairs around its drain"
        }
        lemgen::need_count mirror dummies $dummies 1
        lemgen::need_strap mirror $strap
        lemgen::need_names mirror $names
        return $p
    }

    proc shapes {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [check $args]
        dict with p {}
        set R lemgen::rule
        set seq [order $n $nf]
        set st [lemgen::strip::shapes [dict create kind $kind w $w l $l seq $seq \
                    dummies $dummies source S drains {R D1 O D2} straps {S D1 D2} strap $strap]]
        set S [dict get $st shapes]
        set bar [lemgen::strip::gatebar $st $l $w]
        lappend S {*}[dict get $bar shapes]
        lassign [dict get $bar box] pcx0 pcy0 pcx1 pcy1

        # diode: the gate bar's met1 runs left into a jumper up to the D1
        # strap, outside the strip and clear of its met1
        set vs  [$R via_size]
        set jw  [expr {$vs + 2 * [$R m1_via_enc]}]
        set m1 [lemgen::bbox $S m1]
        set jx1 [expr {min([lindex $m1 0], 0) - [$R m1_space]}]
        set jx0 [expr {$jx1 - $jw}]
        set vx0 [expr {($jx0 + $jx1) / 2 - $vs / 2}]
        set vx1 [expr {$vx0 + $vs}]
        set me  [$R m1_mcon_enc]
        set me1 [$R m1_mcon_enc1]
        lemgen::rect S m1 $jx0 [expr {$pcy0 - $me}] [expr {$pcx1 + $me1}] [expr {$pcy1 + $me}]

        set straps [dict get $st straps]
        set m2e [$R m2_via_enc]
        lassign [dict get $straps D1] x0 y0 x1 y1
        set x0 [expr {min($x0, $vx0 - [$R m2_via_enc1])}]
        dict set straps D1 [list $x0 $y0 $x1 $y1]
        lemgen::via1 S $vx0 [expr {$y0 + $m2e}] $vx1 [expr {$y1 - $m2e}]
        lemgen::rect S m1 $jx0 [expr {$pcy0 - $me}] $jx1 [expr {$y1 - $m2e + [$R m1_via_enc1]}]
        foreach net {S D1 D2} { lemgen::rect S m2 {*}[dict get $straps $net] }
        set labels [list \
            [concat D1 m2 [dict get $straps D1]] \
            [concat D2 m2 [dict get $straps D2]] \
            [concat S m2 [dict get $straps S]]]

        lassign [lemgen::atorigin $S $labels] S labels
        return [dict create params $p shapes $S labels $labels]
    }

    # reference and output lines
    proc netline {p} {
        dict with p {}
        lassign $names ref out
        set no [expr {$n * $nf}]
        return [join [list \
            [lemgen::devline $ref {D1 D1 S B} $kind $l [expr {$w * $nf}] $nf] \
            [lemgen::devline $out {D2 D1 S B} $kind $l [expr {$w * $no}] $no]] \n]
    }

    proc netlist {cell args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [check $args]
        return [lemgen::subckt mirror $cell {D1 D2 S B} "mirror [dict get $p kind] 1:[dict get $p n]" [netline $p]]
    }

    proc draw {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        return [lemgen::place mirror $args]
    }
}
