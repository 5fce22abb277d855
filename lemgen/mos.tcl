namespace eval lemgen::mos {
    variable defaults {kind nfet_01v8 w 420 l 150 nf 1 dummies 1 gate bottom strap 400 name M1}

    proc check {args} {
        variable defaults
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set params [lemgen::params mos $defaults $args]
        dict with params {}
        lemgen::need_device mos $kind $w $l
        lemgen::need_count mos nf $nf 1
        lemgen::need_count mos dummies $dummies 0
        lemgen::need_choice mos gate $gate {bottom top}
        lemgen::need_strap mos $strap
        lemgen::need_name mos name $name
        return $params
    }

    proc shapes {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set params [check $args]
        dict with params {}
        set rule lemgen::rule
        set seq [lrepeat $nf M]
        set strip [lemgen::strip::shapes [dict create kind $kind w $w l $l seq $seq \
                    dummies $dummies source S drains {M D} straps {S D} strap $strap]]
        set shapes [dict get $strip shapes]
        set bar [lemgen::strip::gatebar $strip $l $w]
        lappend shapes {*}[dict get $bar shapes]
        lassign [dict get $bar box] contact_x0 contact_y0 contact_x1 contact_y1
        set mcon_enclosure [$rule m1_mcon_enc]
        set mcon_end_enclosure [$rule m1_mcon_enc1]
        set gate_x0 [expr {$contact_x0 - $mcon_end_enclosure}]
        set gate_x1 [expr {$contact_x1 + $mcon_end_enclosure}]
        set gate_y0 [expr {$contact_y0 - $mcon_enclosure}]
        set gate_y1 [expr {$contact_y1 + $mcon_enclosure}]
        # met1.6: a short gate bar is lengthened to the minimum area
        set need [lemgen::ongrid [expr {([$rule m1_area] + ($gate_y1 - $gate_y0) - 1) / ($gate_y1 - $gate_y0)}]]
        if {$gate_x1 - $gate_x0 < $need} {
            set grow [lemgen::ongrid [expr {($need - ($gate_x1 - $gate_x0) + 1) / 2}]]
            set gate_x0 [expr {$gate_x0 - $grow}]
            set gate_x1 [expr {$gate_x1 + $grow}]
        }
        lemgen::rect shapes m1 $gate_x0 $gate_y0 $gate_x1 $gate_y1

        set straps [dict get $strip straps]
        foreach net {S D} { lemgen::rect shapes m2 {*}[dict get $straps $net] }
        set labels [list \
            [concat D m2 [dict get $straps D]] \
            [list G m1 $gate_x0 $gate_y0 $gate_x1 $gate_y1] \
            [concat S m2 [dict get $straps S]]]

        if {$gate eq "top"} {
            set shapes [lemgen::flipy $shapes 1]
            set labels [lemgen::flipy $labels 2]
        }
        lassign [lemgen::atorigin $shapes $labels] shapes labels
        return [dict create params $params shapes $shapes labels $labels]
    }

    proc netline {params {nets {D G S B}}} {
        dict with params {}
        return [lemgen::devline $name $nets $kind $l [expr {$w * $nf}] $nf]
    }

    proc netlist {cell args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set params [check $args]
        return [lemgen::subckt mos $cell {D G S B} "mos [dict get $params kind]" [netline $params]]
    }

    proc draw {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        return [lemgen::place mos $args]
    }
}
