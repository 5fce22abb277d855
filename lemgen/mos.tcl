# mos: a multi-finger MOS device with dummy gates, shared diffusion, source and
# drain straps on metal 2, a gate strap on poly, li1 and metal 1.
#
# Parameters (lengths in nm):
#   kind      nfet_01v8 pfet_01v8 nfet_g5v0d10v5 pfet_g5v0d10v5
#   w         width of one finger
#   l         gate length
#   nf        number of fingers (signal gates)
#   dummies   dummy gates at each end of the strip (default 1)
#   gate      side of the gate strap: bottom (default) or top; the source and
#             drain straps lie on the other side
#   strap     height of the metal-2 source and drain straps (default 400);
#             each finger's via column fills it
#   name      instance name in the netlist (default M1)
#
# Layout, gate strap at the bottom (x across the fingers, y along the width):
#
#          D strap (met2) ==========================
#          S strap (met2) ==========================
#   dummy    |    |    |    |    |    |    dummy      met1 strips, one a region
#   poly+pc  |    |    |    |    |    |    poly+pc    (outer regions: li only)
#   [diff | d | S | g | D | g | S | ... | d | diff]   y = 0 .. w
#                 gate poly bar, poly contacts, li1, met1 (G)
#
# Diffusion regions alternate S, D, S, ... from the first signal gate. Each
# dummy's poly and the diffusion beyond it are joined on li1 to the region it
# abuts, so a dummy has drain, gate and source on one net (design review R2).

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

    # Geometry: returns dict with shapes, labels (terminal boxes), params.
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

    # Check, then paint into the edit cell with the lower left corner at
    # `at {x y}` nm (default 0 0). Returns a dict:
    # bbox, terminals {name {layer x0 y0 x1 y1}}, netline, shapes.
    proc draw {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        return [lemgen::place mos $args]
    }
}
