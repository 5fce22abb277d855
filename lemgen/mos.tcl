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
        lemgen::kind $kind
        lemgen::need_length mos w $w [lemgen::minwidth $kind] \
            " ([lemgen::rulename gate_width])"
        set lmin [lemgen::minlength $kind]
        set lrule [expr {[dict get [lemgen::kind $kind] hv] ? "hv_gate_length" : "poly_width"}]
        lemgen::need_length mos l $l $lmin " ([lemgen::rulename $lrule])"
        if {$l > [lemgen::maxlength $kind]} {
            error "lemgen mos: parameter l = $l nm is above the maximum [lemgen::maxlength $kind] nm (the longest gate the kit's models bin)"
        }
        lemgen::need_count mos nf $nf 1
        lemgen::need_count mos dummies $dummies 0
        lemgen::need_choice mos gate $gate {bottom top}
        set smin [expr {[lemgen::rule via_size] + 2 * [lemgen::rule m2_via_enc]}]
        lemgen::need_length mos strap $strap $smin \
            " ([lemgen::rulename via_size] + 2 x [lemgen::rulename m2_via_enc])"
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "lemgen mos: parameter name = '$name' is not a plain instance name"
        }
        return $p
    }

    # Net of diffusion region r (0 .. nf + 2 dummies).
    proc regionnet {r nf nd} {
        if {$r <= $nd} { return S }
        if {$r >= $nd + $nf} { set r [expr {$nd + $nf}] }
        return [expr {(($r - $nd) % 2) == 0 ? "S" : "D"}]
    }

    # Geometry: returns dict with shapes, labels (terminal boxes), extents.
    proc shapes {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [check $args]
        dict with p {}
        set k [lemgen::kind $kind]
        set R lemgen::rule
        set diff  [dict get $k diff]
        set dcont [dict get $k dcont]

        set c    [$R licon_size]
        set gs   [$R licon_gate_space]
        # poly contact to diffusion: licon.14, and for p diffusion the psdm
        # that Magic grows around it (licon.9 + psd.5a).
        set sp   [$R polycont_diff_space]
        if {[dict get $k pol] eq "p"} {
            set sp [expr {max($sp, [$R licon_psdm_space] + [$R psdm_diff_enc])}]
        }
        set m1w  [expr {[$R mcon_size] + 2 * [$R m1_mcon_enc]}]
        set vpad [expr {[$R via_size] + 2 * [$R m1_via_enc]}]
        # width of an inner diffusion region between two gates
        set sd [expr {max(2 * $gs + $c, [$R poly_space],
                          [$R m1_space] + ($vpad + $m1w + 1) / 2 - $l,
                          [$R li_space] + [$R li_width] - $l)}]
        set sd [lemgen::ongrid $sd]
        # width of an end region
        set e  [lemgen::ongrid [expr {max($gs + $c + [$R licon_diff_enc], [$R diff_ext])}]]

        set nd $dummies
        set ng [expr {$nf + 2 * $nd}]
        set S {}

        # gate x positions
        set gx {}
        for {set i 0} {$i < $ng} {incr i} {
            lappend gx [expr {$e + $i * ($l + $sd)}]
        }
        set xend [expr {[lindex $gx end] + $l + $e}]

        # diffusion strip
        lemgen::rect S $diff 0 0 $xend $w

        # contact columns: x range of each region's licon
        set cy0 [$R licon_diff_enc1]
        set cy1 [expr {$w - $cy0}]
        set cx {}
        for {set r 0} {$r <= $ng} {incr r} {
            if {$r == 0} {
                set x0 [expr {$e - $gs - $c}]
            } else {
                set left [expr {[lindex $gx [expr {$r - 1}]] + $l}]
                set x0 [expr {$left + $gs}]
                if {$r < $ng} {
                    # centre the contact in a wider inner region
                    set x0 [expr {$left + [lemgen::floorgrid [expr {($sd - $c) / 2}]]}]
                }
            }
            lappend cx [list $x0 [expr {$x0 + $c}]]
        }

        # ---- gate strap (drawn at the bottom; mirrored later for top) --------
        set g0 [lindex $gx $nd]
        set g1 [expr {[lindex $gx [expr {$nd + $nf - 1}]] + $l}]
        set pcx0 $g0; set pcx1 $g1
        if {$pcx1 - $pcx0 < $c} {
            set mid [expr {($pcx0 + $pcx1) / 2}]
            set pcx0 [lemgen::floorgrid [expr {$mid - $c / 2}]]
            set pcx1 [expr {$pcx0 + $c}]
        }
        set pcy1 [expr {-$sp}]
        set pcy0 [expr {$pcy1 - $c}]
        set pe  [$R licon_poly_enc]
        set pe1 [$R licon_poly_enc1]
        set bary0 [expr {$pcy0 - $pe1}]
        lemgen::rect S poly [expr {$pcx0 - $pe}] $bary0 [expr {$pcx1 + $pe}] [expr {$pcy1 + $pe1}]
        lemgen::rect S pc $pcx0 $pcy0 $pcx1 $pcy1
        set le1 [$R li_licon_enc1]
        lemgen::rect S li [expr {$pcx0 - $le1}] $pcy0 [expr {$pcx1 + $le1}] $pcy1
        lemgen::rect S mcon $pcx0 $pcy0 $pcx1 $pcy1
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
        set glabel [list m1 $gmx0 $gmy0 $gmx1 $gmy1]

        # ---- gates ----------------------------------------------------------
        set endcap [$R poly_endcap]
        for {set i 0} {$i < $ng} {incr i} {
            set x0 [lindex $gx $i]
            set x1 [expr {$x0 + $l}]
            if {$i >= $nd && $i < $nd + $nf} {
                lemgen::rect S poly $x0 $bary0 $x1 [expr {$w + $endcap}]
            } else {
                # dummy: poly runs up to the dummy bar on the strap side
                lemgen::rect S poly $x0 [expr {-$endcap}] $x1 [expr {$w + $sp + $c + $pe1}]
            }
        }

        # ---- dummy groups: poly bar, poly contact, li1 bar --------------------
        # left group: gates 0 .. nd-1, regions 0 .. nd; right group: gates
        # nd+nf .. ng-1, regions nd+nf .. ng
        set groups {}
        if {$nd > 0} {
            lappend groups [list 0 [expr {$nd - 1}] 0 $nd]
            lappend groups [list [expr {$nd + $nf}] [expr {$ng - 1}] [expr {$nd + $nf}] $ng]
        }
        set dpy0 [expr {$w + $sp}]
        set dpy1 [expr {$dpy0 + $c}]
        foreach grp $groups {
            lassign $grp ga gb ra rb
            set x0 [lindex $gx $ga]
            set x1 [expr {[lindex $gx $gb] + $l}]
            if {$x1 - $x0 < $c} {
                set mid [expr {($x0 + $x1) / 2}]
                set x0 [lemgen::floorgrid [expr {$mid - $c / 2}]]
                set x1 [expr {$x0 + $c}]
            }
            lemgen::rect S poly [expr {$x0 - $pe}] [expr {$dpy0 - $pe1}] [expr {$x1 + $pe}] [expr {$dpy1 + $pe1}]
            lemgen::rect S pc $x0 $dpy0 $x1 $dpy1
            set lx0 [lindex $cx $ra 0]
            set lx1 [lindex $cx $rb 1]
            lemgen::rect S li $lx0 $dpy0 $lx1 $dpy1
        }

        # ---- diffusion contacts, li1 columns, met1 strips, straps -------------
        set ly0 [expr {$cy0 - $le1}]
        set ly1 [expr {$cy1 + $le1}]
        set strapy0 [expr {$dpy1 + $pe1 + [$R m2_space]}]
        set ys0 $strapy0
        set ys1 [expr {$ys0 + $strap}]
        set yd0 [expr {$ys1 + [$R m2_space]}]
        set yd1 [expr {$yd0 + $strap}]
        set vs [$R via_size]
        set ve1 [$R m1_via_enc1]
        set sx {}
        for {set r 0} {$r <= $ng} {incr r} {
            lassign [lindex $cx $r] x0 x1
            lemgen::rect S $dcont $x0 $cy0 $x1 $cy1
            set ingroup [expr {$nd > 0 && ($r <= $nd || $r >= $nd + $nf)}]
            set top $ly1
            if {$ingroup} { set top $dpy1 }
            lemgen::rect S li $x0 $ly0 $x1 $top
            # outer regions are reached on li1 only
            if {$r < $nd || $r > $nd + $nf} continue
            set net [regionnet $r $nf $nd]
            lemgen::rect S mcon $x0 $cy0 $x1 $cy1
            set mx0 [expr {$x0 - $me}]
            set mx1 [expr {$x1 + $me}]
            # the via column fills the strap's height (Magic places as many
            # cuts as fit), so a taller strap carries more current
            set m2e [$R m2_via_enc]
            if {$net eq "S"} {
                set vy0 [expr {$ys0 + $m2e}]; set vy1 [expr {$ys1 - $m2e}]
            } else {
                set vy0 [expr {$yd0 + $m2e}]; set vy1 [expr {$yd1 - $m2e}]
            }
            set vx0 [lemgen::floorgrid [expr {($x0 + $x1) / 2 - $vs / 2}]]
            set vx1 [expr {$vx0 + $vs}]
            lemgen::rect S m1 $mx0 [expr {$cy0 - $me1}] $mx1 [expr {$vy1 + $ve1}]
            lemgen::rect S m1 [expr {$vx0 - [$R m1_via_enc]}] [expr {$vy0 - $ve1}] \
                              [expr {$vx1 + [$R m1_via_enc]}] [expr {$vy1 + $ve1}]
            lemgen::via1 S $vx0 $vy0 $vx1 $vy1
            lappend sx [expr {$vx0 - [$R m2_via_enc1]}] [expr {$vx1 + [$R m2_via_enc1]}]
        }
        set sx0 [tcl::mathfunc::min {*}$sx]
        set sx1 [tcl::mathfunc::max {*}$sx]
        # met2.6: a short strap is lengthened to the minimum area
        set need [lemgen::ongrid [expr {([$R m2_area] + $strap - 1) / $strap}]]
        if {$sx1 - $sx0 < $need} {
            set grow [lemgen::ongrid [expr {($need - ($sx1 - $sx0) + 1) / 2}]]
            set sx0 [expr {$sx0 - $grow}]
            set sx1 [expr {$sx1 + $grow}]
        }
        lemgen::rect S m2 $sx0 $ys0 $sx1 $ys1
        lemgen::rect S m2 $sx0 $yd0 $sx1 $yd1

        set labels [list \
            [list D m2 $sx0 $yd0 $sx1 $yd1] \
            [concat G $glabel] \
            [list S m2 $sx0 $ys0 $sx1 $ys1]]

        if {$gate eq "top"} {
            set S [lemgen::flipy $S 1]
            set labels [lemgen::flipy $labels 2]
        }
        # origin at the lower left corner of the bounding box
        lassign [lemgen::bbox $S] bx0 by0
        set S [lemgen::move $S [expr {-$bx0}] [expr {-$by0}] 1]
        set labels [lemgen::move $labels [expr {-$bx0}] [expr {-$by0}] 2]
        return [dict create params $p shapes $S labels $labels]
    }

    # SPICE instance line with the sizes as the kit's models take them:
    # W is the total width of all fingers, nf the finger count.
    proc netline {p {nets {D G S B}}} {
        dict with p {}
        set model [dict get [lemgen::kind $kind] model]
        return "X$name [join $nets { }] $model L=[lemgen::um $l] W=[lemgen::um [expr {$w * $nf}]] nf=$nf m=1"
    }

    proc netlist {cell args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [check $args]
        return [join [list \
            "* $cell: lemgen mos [dict get $p kind], generated by lemgen::mos::netlist" \
            ".subckt $cell D G S B" \
            [netline $p] \
            ".ends $cell" ""] \n]
    }

    # Check, then paint into the edit cell with the lower left corner at
    # `at {x y}` nm (default 0 0). Returns a dict:
    # bbox, terminals {name {layer x0 y0 x1 y1}}, netline, shapes.
    proc draw {args} {
        set x 0; set y 0
        if {[llength $args] == 1} { set args [lindex $args 0] }
        if {[llength $args] % 2 == 0 && [dict exists $args at]} {
            set at [dict get $args at]
            dict unset args at
            if {[llength $at] != 2} {
                error "lemgen mos: parameter at = '$at' is not {x y}"
            }
            lassign $at x y
            lemgen::need_coord mos "at x" $x
            lemgen::need_coord mos "at y" $y
        }
        set g [shapes $args]
        set S [lemgen::move [dict get $g shapes] $x $y 1]
        set L [lemgen::move [dict get $g labels] $x $y 2]
        lemgen::paint $S
        set terms [dict create]
        foreach lb $L { dict set terms [lindex $lb 0] [lrange $lb 1 end] }
        return [dict create bbox [lemgen::bbox $S] terminals $terms \
                    netline [netline [dict get $g params]] shapes $S \
                    params [dict get $g params]]
    }
}

namespace eval lemgen {
    # nm to a micrometre string for SPICE: 1260 -> 1.26
    proc um {nm} {
        set s [format %.3f [expr {$nm / 1000.0}]]
        set s [string trimright $s 0]
        return [string trimright $s .]
    }
}
