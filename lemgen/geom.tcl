namespace eval lemgen {

    # parameter checks

    # parameters over defaults
    proc params {prim defaults given} {
        if {[llength $given] % 2} {
            error "lemgen $prim: parameters must be name value pairs, got '$given'"
        }
        set p $defaults
        dict for {k v} $given {
            if {![dict exists $defaults $k]} {
                error "lemgen $prim: unknown parameter '$k' (allowed: [join [dict keys $defaults] {, }])"
            }
            dict set p $k $v
        }
        return $p
    }

    # coordinate on the grid
    proc need_coord {prim name value} {
        if {![string is entier -strict $value]} {
            error "lemgen $prim: parameter $name = '$value' is not a whole number of nanometres"
        }
        set g [rule grid]
        if {$value % $g != 0} {
            error "lemgen $prim: parameter $name = $value nm is off the $g nm manufacturing grid ([rulename grid])"
        }
        return $value
    }

    # length on the grid, not below min
    proc need_length {prim name value min {why ""}} {
        need_coord $prim $name $value
        if {$value < $min} {
            error "lemgen $prim: parameter $name = $value nm is below the minimum $min nm$why"
        }
        return $value
    }

    # count within limits
    proc need_count {prim name value min {max ""}} {
        if {![string is entier -strict $value]} {
            error "lemgen $prim: parameter $name = '$value' is not a whole number"
        }
        if {$value < $min} {
            error "lemgen $prim: parameter $name = $value is below the minimum $min"
        }
        if {$max ne "" && $value > $max} {
            error "lemgen $prim: parameter $name = $value is above the maximum $max"
        }
        return $value
    }

    proc need_choice {prim name value choices} {
        if {$value ni $choices} {
            error "lemgen $prim: parameter $name = '$value' is not one of: [join $choices {, }]"
        }
        return $value
    }

    # device kind, width and length
    proc need_device {prim kind w l} {
        kind $kind
        need_length $prim w $w [minwidth $kind] " ([rulename gate_width])"
        set lrule [expr {[dict get [kind $kind] hv] ? "hv_gate_length" : "poly_width"}]
        need_length $prim l $l [minlength $kind] " ([rulename $lrule])"
        if {$l > [maxlength $kind]} {
            error "lemgen $prim: parameter l = $l nm is above the maximum [maxlength $kind] nm (the longest gate the kit's models bin)"
        }
    }

    # metal-2 strap height
    proc need_strap {prim strap} {
        set smin [expr {[rule via_size] + 2 * [rule m2_via_enc]}]
        need_length $prim strap $strap $smin \
            " ([rulename via_size] + 2 x [rulename m2_via_enc])"
    }

    # two instance names
    proc need_names {prim names} {
        if {[llength $names] != 2} {
            error "lemgen $prim: parameter names = '$names' is not two instance names"
        }
        foreach name $names { need_name $prim names $name }
        return $names
    }

    proc need_name {prim param value} {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
            error "lemgen $prim: parameter $param = '$value' is not a plain instance name"
        }
        return $value
    }

    # grid rounding
    proc floorgrid {v} {
        set g [rule grid]
        return [expr {int(floor(double($v) / $g)) * $g}]
    }

    proc ongrid {v} {
        set g [rule grid]
        return [expr {(($v + $g - 1) / $g) * $g}]
    }

    # shape lists

    proc rect {var type x0 y0 x1 y1} {
        upvar 1 $var s
        if {$x1 <= $x0 || $y1 <= $y0} {
            error "lemgen: empty $type rectangle {$x0 $y0 $x1 $y1}"
        }
        foreach v [list $x0 $y0 $x1 $y1] {
            if {$v % [rule grid] != 0} {
                error "lemgen: $type rectangle {$x0 $y0 $x1 $y1} is off the grid"
            }
        }
        lappend s [list $type $x0 $y0 $x1 $y1]
    }

    # bounding box
    proc bbox {shapes {types {}}} {
        set bb {}
        foreach sh $shapes {
            lassign $sh t x0 y0 x1 y1
            if {[llength $types] && $t ni $types} continue
            if {$bb eq {}} {
                set bb [list $x0 $y0 $x1 $y1]
            } else {
                lassign $bb a b c d
                set bb [list [expr {min($a,$x0)}] [expr {min($b,$y0)}] \
                            [expr {max($c,$x1)}] [expr {max($d,$y1)}]]
            }
        }
        return $bb
    }

    # move shapes or labels
    proc move {shapes dx dy {first 1}} {
        set out {}
        foreach sh $shapes {
            set head [lrange $sh 0 [expr {$first - 1}]]
            lassign [lrange $sh $first end] x0 y0 x1 y1
            lappend out [concat $head [list [expr {$x0+$dx}] [expr {$y0+$dy}] \
                                          [expr {$x1+$dx}] [expr {$y1+$dy}]]]
        }
        return $out
    }

    # mirror about y = 0
    proc flipy {shapes {first 1}} {
        set out {}
        foreach sh $shapes {
            set head [lrange $sh 0 [expr {$first - 1}]]
            lassign [lrange $sh $first end] x0 y0 x1 y1
            lappend out [concat $head [list $x0 [expr {-$y1}] $x1 [expr {-$y0}]]]
        }
        return $out
    }

    # contacts
    # Magic's kit deck draws licon and mcon as the cut area and generates the
    # cuts; via1 is drawn as the cut grown by its met1 enclosure (via.4a).

    # via1 strip
    proc via1 {var x0 y0 x1 y1} {
        upvar 1 $var s
        set e [rule m1_via_enc]
        rect s v1 [expr {$x0-$e}] [expr {$y0-$e}] [expr {$x1+$e}] [expr {$y1+$e}]
    }

    # painting (Magic only)

    # paint wells and diffusion before poly, because poly painted over
    # diffusion is what makes Magic's transistor.
    variable order {nwell
        ndiff pdiff mvndiff mvpdiff psd nsd mvpsd mvnsd
        poly xhrpoly
        ndc pdc mvndc mvpdc psc nsc mvpsc mvnsc pc xpc
        li mcon m1 v1 m2 v2 m3 mimcap mimcc via3 m4}

    proc rank {type} {
        variable order
        set i [lsearch -exact $order $type]
        if {$i < 0} { error "lemgen: no paint order for type '$type'" }
        return $i
    }

    proc nm2int {v} {
        set g [rule grid]
        if {$v % $g} { error "lemgen: $v nm is off the grid" }
        return [expr {$v / $g}]
    }

    # under the kit's magicrc (scalegrid 1 2) one internal unit is 5 nm; the
    # caller's units setting is restored afterwards.
    proc ininternal {body} {
        set saved [magic::units]
        magic::units internal
        set rc [catch {uplevel 1 $body} res opts]
        magic::units $saved
        return -options $opts $res
    }

    proc paint {shapes} {
        set sorted [lsort -command {apply {{a b} {
            expr {[lemgen::rank [lindex $a 0]] - [lemgen::rank [lindex $b 0]]}}}} $shapes]
        ininternal {
            foreach sh $sorted {
                lassign $sh t x0 y0 x1 y1
                magic::box values [nm2int $x0] [nm2int $y0] [nm2int $x1] [nm2int $y1]
                magic::paint $t
            }
        }
    }

    # checked placement into the edit cell
    proc place {prim given} {
        set x 0; set y 0
        if {[llength $given] % 2 == 0 && [dict exists $given at]} {
            set at [dict get $given at]
            dict unset given at
            if {[llength $at] != 2} {
                error "lemgen $prim: parameter at = '$at' is not {x y}"
            }
            lassign $at x y
            need_coord $prim "at x" $x
            need_coord $prim "at y" $y
        }
        set g [${prim}::shapes $given]
        set S [move [dict get $g shapes] $x $y 1]
        set L [move [dict get $g labels] $x $y 2]
        paint $S
        set terms [dict create]
        foreach lb $L { dict set terms [lindex $lb 0] [lrange $lb 1 end] }
        set ties {}
        if {[dict exists $g ties]} { set ties [move [dict get $g ties] $x $y 1] }
        return [dict create bbox [bbox $S] terminals $terms ties $ties \
                    netline [${prim}::netline [dict get $g params]] shapes $S \
                    params [dict get $g params]]
    }

    # move to the origin
    proc atorigin {shapes labels} {
        lassign [bbox $shapes] x0 y0
        return [list [move $shapes [expr {-$x0}] [expr {-$y0}] 1] \
                     [move $labels [expr {-$x0}] [expr {-$y0}] 2]]
    }

    # nm to um for SPICE
    proc um {nm} {
        set s [format %.3f [expr {$nm / 1000.0}]]
        set s [string trimright $s 0]
        return [string trimright $s .]
    }

    # kit device line; W is the total of all fingers
    proc devline {name nets kind l wtotal nf} {
        set model [dict get [kind $kind] model]
        return "X$name [join $nets { }] $model L=[um $l] W=[um $wtotal] nf=$nf m=1"
    }

    # subcircuit text
    proc subckt {prim cell ports what lines} {
        return [join [list \
            "* $cell: lemgen $what, generated by lemgen::${prim}::netlist" \
            ".subckt $cell [join $ports { }]" \
            $lines \
            ".ends $cell" ""] \n]
    }

    # port labels, in order
    proc labels {labels} {
        set i 1
        ininternal {
            foreach lb $labels {
                lassign $lb text t x0 y0 x1 y1
                magic::box values [nm2int $x0] [nm2int $y0] [nm2int $x1] [nm2int $y1]
                magic::label $text c $t
                magic::port make $i
                incr i
            }
        }
    }
}
