namespace eval lemgen::mos {
    variable defaults {kind nfet_01v8 w 420 l 150 nf 1 dummies 1 gate bottom strap 400 name M1}

    proc check {args} {
        variable defaults
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [lemgen::params mos $defaults $args]
        dict with p {}
        lemgen::need_device mos $kind $w $l
        lemgen::need_count mos nf $nf 1
        lemgen::need_count mos dummies $dummies 0
        lemgen::need_choice mos gate $gate {bottom top}
        lemgen::need_strap mos $strap
        lemgen::need_name mos name $name
        return $p
    }

    proc shapes {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [check $args]
        dict with p {}
        set R lemgen::rule
        set seq [lrepeat $nf M]
        set st [lemgen::strip::shapes [dict create kind $kind w $w l $l seq $seq \
                    dummies $dummies source S drains {M D} straps {S D} strap $strap]]
        set S [dict get $st shapes]
        set bar [lemgen::strip::gatebar $st $l $w]
        lappend S {*}[dict get $bar shapes]
        lassign [dict get $bar box] pcx0 pcy0 pcx1 pcy1
        set me  [$R m1_mcon_enc]
        set me1 [$R m1_mcon_enc1]
        set gmx0 [expr {$pcx0 - $me1}]
        set gmx1 [expr {$pcx1 + $me1}]
        set gmy0 [expr {$pcy0 - $me}]
        set gmy1 [expr {$pcy1 + $me}]
        # met1.6: a short gate bar is lengthened to the minimum area
        set need [lemgen::ongrid [expr {([$R m1_area] + ($gmy1 - $gmy0) - 1) / ($gmy1 - $gmy0)}]]
        if {$gmx1 - $gmx0 < $need} {
            set grow [lemgen::ongrid [expr {($need - ($gmx1 - $gmx0) + 1) / 2}]]
            set gmx0 [expr {$gmx0 - $grow}]
            set gmx1 [expr {$gmx1 + $grow}]
        }
        lemgen::rect S m1 $gmx0 $gmy0 $gmx1 $gmy1

        set straps [dict get $st straps]
        foreach net {S D} { lemgen::rect S m2 {*}[dict get $straps $net] }
        set labels [list \
            [concat D m2 [dict get $straps D]] \
            [list G m1 $gmx0 $gmy0 $gmx1 $gmy1] \
            [concat S m2 [dict get $straps S]]]

        if {$gate eq "top"} {
            set S [lemgen::flipy $S 1]
            set labels [lemgen::flipy $labels 2]
        }
        lassign [lemgen::atorigin $S $labels] S labels
        return [dict create params $p shapes $S labels $labels]
    }

    proc netline {p {nets {D G S B}}} {
        dict with p {}
        return [lemgen::devline $name $nets $kind $l [expr {$w * $nf}] $nf]
    }

    proc netlist {cell args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [check $args]
        return [lemgen::subckt mos $cell {D G S B} "mos [dict get $p kind]" [netline $p]]
    }

    proc draw {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        return [lemgen::place mos $args]
    }
}
