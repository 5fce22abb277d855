namespace eval lemgen::ring {
    variable defaults {box {0 0 0 0} kind ptap width {}}

    proc minwidth {} {
        return [expr {[lemgen::rule licon_size] + 2 * [lemgen::rule licon_tap_enc1]}]
    }

    # smallest hole
    proc minhole {} {
        set gap [expr {max([lemgen::rule licon_space], [lemgen::rule mcon_space])}]
        return [expr {[lemgen::rule licon_size] + 2 * $gap}]
    }

    proc check {args} {
        variable defaults
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [lemgen::params ring $defaults $args]
        if {[dict get $p width] eq ""} { dict set p width [minwidth] }
        dict with p {}
        if {![dict exists $::lemgen::ringkinds $kind]} {
            error "lemgen ring: unknown ring kind '$kind' (allowed: [join [dict keys $::lemgen::ringkinds] {, }])"
        }
        if {[llength $box] != 4} {
            error "lemgen ring: parameter box = '$box' is not {x0 y0 x1 y1}"
        }
        foreach n {x0 y0 x1 y1} v $box {
            lemgen::need_coord ring "box $n" $v
        }
        lassign $box x0 y0 x1 y1
        set h [minhole]
        if {$x1 - $x0 < $h || $y1 - $y0 < $h} {
            error "lemgen ring: parameter box = {$box} is smaller than the minimum hole of $h x $h nm"
        }
        lemgen::need_length ring width $width [minwidth] \
            " ([lemgen::rulename licon_size] + 2 x [lemgen::rulename licon_tap_enc1])"
        return $p
    }

    proc shapes {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [check $args]
        dict with p {}
        set rk [dict get $::lemgen::ringkinds $kind]
        set tap [dict get $rk tap]
        set tc  [dict get $rk tcont]
        lassign $box a0 b0 a1 b1
        set rw $width
        set c [lemgen::rule licon_size]
        set o [lemgen::floorgrid [expr {($rw - $c) / 2}]]
        set gap [expr {max([lemgen::rule licon_space], [lemgen::rule mcon_space])}]
        set S {}
        # four sides of tap, li1 and met1
        set sides [list \
            [list [expr {$a0-$rw}] [expr {$b0-$rw}] [expr {$a1+$rw}] $b0] \
            [list [expr {$a0-$rw}] $b1 [expr {$a1+$rw}] [expr {$b1+$rw}]] \
            [list [expr {$a0-$rw}] $b0 $a0 $b1] \
            [list $a1 $b0 [expr {$a1+$rw}] $b1]]
        foreach t [list $tap li m1] {
            foreach sd $sides { lemgen::rect S $t {*}$sd }
        }
        # contact strips: full length at bottom and top, shorter at the sides
        set strips [list \
            [list [expr {$a0-$rw+$o}] [expr {$b0-$rw+$o}] [expr {$a1+$rw-$o}] [expr {$b0-$rw+$o+$c}]] \
            [list [expr {$a0-$rw+$o}] [expr {$b1+$rw-$o-$c}] [expr {$a1+$rw-$o}] [expr {$b1+$rw-$o}]] \
            [list [expr {$a0-$rw+$o}] [expr {$b0-$rw+$o+$c+$gap}] [expr {$a0-$rw+$o+$c}] [expr {$b1+$rw-$o-$c-$gap}]] \
            [list [expr {$a1+$rw-$o-$c}] [expr {$b0-$rw+$o+$c+$gap}] [expr {$a1+$rw-$o}] [expr {$b1+$rw-$o-$c-$gap}]]]
        foreach st $strips {
            lemgen::rect S $tc {*}$st
            lemgen::rect S mcon {*}$st
        }
        set well [dict get $rk well]
        if {$well ne ""} {
            set en [lemgen::rule [expr {[dict get $rk hv] ? "hv_nwell_ntap_enc" : "nwell_ntap_enc"}]]
            lemgen::rect S $well [expr {$a0-$rw-$en}] [expr {$b0-$rw-$en}] \
                                 [expr {$a1+$rw+$en}] [expr {$b1+$rw+$en}]
        }
        set labels [list [concat B m1 [lindex $sides 0]]]
        return [dict create params $p shapes $S labels $labels]
    }

    # hole round the enclosed shapes
    proc hole {shapes kind} {
        set rk [dict get $::lemgen::ringkinds $kind]
        set hv [dict get $rk hv]
        set dtap [lemgen::rule diff_tap_space]
        if {$hv} { set dtap [expr {max($dtap, [lemgen::rule hv_ndiff_ptap_space])}] }
        # a poly contact keeps licon.14 from any tap, and from a p+ tap the
        # psdm that Magic grows around it (licon.9 + psd.5a)
        set pct [lemgen::rule polycont_diff_space]
        if {[string match ptap* $kind]} {
            set pct [expr {max($pct, [lemgen::rule licon_psdm_space] + [lemgen::rule psdm_diff_enc])}]
        }
        set clear [list \
            {ndiff pdiff mvndiff mvpdiff} $dtap \
            {ndc pdc mvndc mvpdc} [expr {max($dtap, [lemgen::rule licon_space])}] \
            {poly} [lemgen::rule poly_tap_space] \
            {xhrpoly xpc} [lemgen::rule res_diff_space] \
            {pc} $pct \
            {li} [lemgen::rule li_space] \
            {m1 mcon v1} [lemgen::rule m1_space]]
        set hole {}
        foreach {types d} $clear {
            set bb [lemgen::bbox $shapes $types]
            if {$bb eq {}} continue
            lassign $bb x0 y0 x1 y1
            set g [list [expr {$x0-$d}] [expr {$y0-$d}] [expr {$x1+$d}] [expr {$y1+$d}]]
            if {$hole eq {}} { set hole $g; continue }
            lassign $hole a b c e
            set hole [list [expr {min($a,[lindex $g 0])}] [expr {min($b,[lindex $g 1])}] \
                           [expr {max($c,[lindex $g 2])}] [expr {max($e,[lindex $g 3])}]]
        }
        return $hole
    }

    # latch-up distance (LU.2, LU.3)
    proc latchup {shapes hole} {
        set worst 0
        foreach {types rule} {{ndiff mvndiff} latchup_ptap_dist {pdiff mvpdiff} latchup_ntap_dist} {
            set bb [lemgen::bbox $shapes $types]
            if {$bb eq {}} continue
            lassign $bb dx0 dy0 dx1 dy1
            lassign $hole hx0 hy0 hx1 hy1
            # max over the diffusion of the distance to the nearest hole
            # edge, taken separately in x and y: the point nearest the
            # hole's centre line
            set far {}
            foreach {d0 d1 h0 h1} [list $dx0 $dx1 $hx0 $hx1 $dy0 $dy1 $hy0 $hy1] {
                set c [expr {($h0 + $h1) / 2.0}]
                set p [expr {min(max($c, $d0), $d1)}]
                lappend far [expr {min($p - $h0, $h1 - $p)}]
            }
            set dist [expr {min([lindex $far 0], [lindex $far 1])}]
            set lim [lemgen::rule $rule]
            if {$dist >= $lim} {
                error "lemgen ring: diffusion lies [expr {round($dist)}] nm from the ring, at or beyond the $lim nm of [lemgen::rulename $rule]"
            }
            set worst [expr {max($worst, $dist)}]
        }
        return $worst
    }

    proc netlist {args} {
        error "lemgen ring: a ring has no devices; it is the bulk terminal of what it encloses"
    }

    proc draw {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set g [shapes $args]
        lemgen::paint [dict get $g shapes]
        set terms [dict create]
        foreach lb [dict get $g labels] { dict set terms [lindex $lb 0] [lrange $lb 1 end] }
        return [dict create bbox [lemgen::bbox [dict get $g shapes]] terminals $terms \
                    netline "" shapes [dict get $g shapes] params [dict get $g params]]
    }
}
