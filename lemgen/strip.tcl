namespace eval lemgen::strip {

    # region nets for one phase
    proc regions {seq phase source drains} {
        set nf [llength $seq]
        set nets {}
        for {set j 0} {$j <= $nf} {incr j} {
            if {($j + $phase) % 2 == 0} {
                lappend nets $source
                continue
            }
            set left  [expr {$j > 0 ? [lindex $seq [expr {$j - 1}]] : ""}]
            set right [expr {$j < $nf ? [lindex $seq $j] : ""}]
            if {$left ne "" && $right ne "" && $left ne $right} { return {} }
            set dev [expr {$left ne "" ? $left : $right}]
            lappend nets [dict get $drains $dev]
        }
        return $nets
    }

    # region nets
    proc layout_nets {prim seq source drains} {
        foreach phase {0 1} {
            set nets [regions $seq $phase $source $drains]
            if {[llength $nets]} { return $nets }
        }
        error "lemgen $prim: finger order '[join $seq {}]' puts two devices on one drain region"
    }

    # poly contact to diffusion: for p diffusion Magic grows psdm round the
    # contact, so licon.9 + psd.5a sets the space, not licon.14
    proc polycont_space {kind} {
        set sp [lemgen::rule polycont_diff_space]
        if {[dict get [lemgen::kind $kind] pol] eq "p"} {
            set sp [expr {max($sp, [lemgen::rule licon_psdm_space] + [lemgen::rule psdm_diff_enc])}]
        }
        return $sp
    }

    # strip geometry; the caller draws signal poly and straps
    proc shapes {p} {
        dict with p {}
        set k [lemgen::kind $kind]
        set R lemgen::rule
        set diff  [dict get $k diff]
        set dcont [dict get $k dcont]
        set nf [llength $seq]
        set nd $dummies

        set c    [$R licon_size]
        set gs   [$R licon_gate_space]
        set sp   [polycont_space $kind]
        set m1w  [expr {[$R mcon_size] + 2 * [$R m1_mcon_enc]}]
        set vpad [expr {[$R via_size] + 2 * [$R m1_via_enc]}]
        # inner region: contact, gate spacing, met1 and li1 pitch
        set sd [expr {max(2 * $gs + $c, [$R poly_space],
                          [$R m1_space] + ($vpad + $m1w + 1) / 2 - $l,
                          [$R li_space] + [$R li_width] - $l)}]
        set sd [lemgen::ongrid $sd]
        set e  [lemgen::ongrid [expr {max($gs + $c + [$R licon_diff_enc], [$R diff_ext])}]]

        set signal [layout_nets strip $seq $source $drains]
        set ng [expr {$nf + 2 * $nd}]
        set nets {}
        for {set r 0} {$r <= $ng} {incr r} {
            set j [expr {min(max($r - $nd, 0), $nf)}]
            lappend nets [lindex $signal $j]
        }
        set S {}

        set gx {}
        for {set i 0} {$i < $ng} {incr i} {
            lappend gx [expr {$e + $i * ($l + $sd)}]
        }
        set xend [expr {[lindex $gx end] + $l + $e}]
        lemgen::rect S $diff 0 0 $xend $w

        # contact column of each region, centred in an inner region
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
                    set x0 [expr {$left + [lemgen::floorgrid [expr {($sd - $c) / 2}]]}]
                }
            }
            lappend cx [list $x0 [expr {$x0 + $c}]]
        }

        # dummy poly runs up to the tie bar on the strap side
        set endcap [$R poly_endcap]
        set pe1 [$R licon_poly_enc1]
        for {set i 0} {$i < $ng} {incr i} {
            if {$i >= $nd && $i < $nd + $nf} continue
            set x0 [lindex $gx $i]
            lemgen::rect S poly $x0 [expr {-$endcap}] [expr {$x0 + $l}] [expr {$w + $sp + $c + $pe1}]
        }

        # dummy ties to the abutted region (design review R2)
        set groups {}
        if {$nd > 0} {
            lappend groups [list 0 [expr {$nd - 1}] 0 $nd]
            lappend groups [list [expr {$nd + $nf}] [expr {$ng - 1}] [expr {$nd + $nf}] $ng]
        }
        set dpy0 [expr {$w + $sp}]
        set dpy1 [expr {$dpy0 + $c}]
        foreach grp $groups {
            lassign $grp ga gb ra rb
            lappend S {*}[dict get [gatepad $gx $l $ga $gb $dpy0] shapes]
            lemgen::rect S li [lindex $cx $ra 0] $dpy0 [lindex $cx $rb 1] $dpy1
        }

        # contacts, li1 columns, met1 columns and a via column to each strap
        set le1 [$R li_licon_enc1]
        set me  [$R m1_mcon_enc]
        set me1 [$R m1_mcon_enc1]
        set m2e [$R m2_via_enc]
        set vs  [$R via_size]
        set ve1 [$R m1_via_enc1]
        set ly0 [expr {$cy0 - $le1}]
        set ly1 [expr {$cy1 + $le1}]
        set y [expr {$dpy1 + $pe1 + [$R m2_space]}]
        set band [dict create]
        foreach net $straps {
            if {[dict exists $band $net]} {
                error "lemgen strip: net $net has two straps"
            }
            dict set band $net [list $y [expr {$y + $strap}]]
            set y [expr {$y + $strap + [$R m2_space]}]
        }
        set sx {}
        for {set r 0} {$r <= $ng} {incr r} {
            lassign [lindex $cx $r] x0 x1
            lemgen::rect S $dcont $x0 $cy0 $x1 $cy1
            set ingroup [expr {$nd > 0 && ($r <= $nd || $r >= $nd + $nf)}]
            lemgen::rect S li $x0 $ly0 $x1 [expr {$ingroup ? $dpy1 : $ly1}]
            # outer regions are reached on li1 only
            if {$r < $nd || $r > $nd + $nf} continue
            set net [lindex $nets $r]
            if {![dict exists $band $net]} {
                error "lemgen strip: region net $net has no strap"
            }
            lassign [dict get $band $net] ys0 ys1
            lemgen::rect S mcon $x0 $cy0 $x1 $cy1
            # the via column fills the strap's height (Magic places as many
            # cuts as fit), so a taller strap carries more current
            set vy0 [expr {$ys0 + $m2e}]
            set vy1 [expr {$ys1 - $m2e}]
            set vx0 [lemgen::floorgrid [expr {($x0 + $x1) / 2 - $vs / 2}]]
            set vx1 [expr {$vx0 + $vs}]
            lemgen::rect S m1 [expr {$x0 - $me}] [expr {$cy0 - $me1}] [expr {$x1 + $me}] [expr {$vy1 + $ve1}]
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
        set boxes [dict create]
        dict for {net yy} $band {
            dict set boxes $net [list $sx0 [lindex $yy 0] $sx1 [lindex $yy 1]]
        }
        return [dict create shapes $S gx $gx nets $nets xend $xend straps $boxes \
                    sp $sp dummies $nd signals $nf]
    }

    # gate pad over gates a to b
    proc gatepad {gx l a b y0} {
        set R lemgen::rule
        set c   [$R licon_size]
        set pe  [$R licon_poly_enc]
        set pe1 [$R licon_poly_enc1]
        set x0 [lindex $gx $a]
        set x1 [expr {[lindex $gx $b] + $l}]
        if {$x1 - $x0 < $c} {
            set mid [expr {($x0 + $x1) / 2}]
            set x0 [lemgen::floorgrid [expr {$mid - $c / 2}]]
            set x1 [expr {$x0 + $c}]
        }
        set y1 [expr {$y0 + $c}]
        set S {}
        lemgen::rect S poly [expr {$x0 - $pe}] [expr {$y0 - $pe1}] [expr {$x1 + $pe}] [expr {$y1 + $pe1}]
        lemgen::rect S pc $x0 $y0 $x1 $y1
        return [dict create shapes $S box [list $x0 $y0 $x1 $y1]]
    }

    # gate bar across the signal gates
    proc gatebar {st l w} {
        set R lemgen::rule
        set nd [dict get $st dummies]
        set ns [dict get $st signals]
        set gx [dict get $st gx]
        set c [$R licon_size]
        set pad [gatepad $gx $l $nd [expr {$nd + $ns - 1}] [expr {-[dict get $st sp] - $c}]]
        set S [dict get $pad shapes]
        lassign [dict get $pad box] x0 y0 x1 y1
        set le1 [$R li_licon_enc1]
        lemgen::rect S li [expr {$x0 - $le1}] $y0 [expr {$x1 + $le1}] $y1
        lemgen::rect S mcon $x0 $y0 $x1 $y1
        set bottom [expr {$y0 - [$R licon_poly_enc1]}]
        set top [expr {$w + [$R poly_endcap]}]
        for {set i $nd} {$i < $nd + $ns} {incr i} {
            set gx0 [lindex $gx $i]
            lemgen::rect S poly $gx0 $bottom [expr {$gx0 + $l}] $top
        }
        return [dict create shapes $S box [dict get $pad box]]
    }
}
