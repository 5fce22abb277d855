namespace eval lemgen::sample {
    variable prims {mos ccpair mirror resarray caparray}

    # ring kind: none round a MiM array
    proc ringkind {prim p} {
        switch $prim {
            resarray { return ptap }
            caparray { return "" }
            default  { return [lemgen::bulkring [dict get $p kind]] }
        }
    }

    # checked plan, before any drawing
    proc plan {cell params {prim mos}} {
        variable prims
        lemgen::need_choice sample primitive $prim $prims
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
            error "lemgen sample: cell name '$cell' is not a plain name"
        }
        set g [lemgen::${prim}::shapes $params]
        set p [dict get $g params]
        set rk [ringkind $prim $p]
        set r [dict create shapes {} labels {}]
        if {$rk ne ""} {
            set hole [lemgen::ring::hole [dict get $g shapes] $rk]
            set r [lemgen::ring::shapes [list box $hole kind $rk]]
            lemgen::ring::latchup [dict get $g shapes] $hole
            if {[dict exists $g ties]} {
                dict lappend r shapes {*}[tiebars [dict get $g ties] $hole]
            }
        }
        return [dict create g $g r $r text [lemgen::${prim}::netlist $cell $params]]
    }

    # tie bars to the nearer ring side
    proc tiebars {ties hole} {
        lassign $hole hx0 hy0 hx1 hy1
        set h [expr {[lemgen::rule via_size] + 2 * [lemgen::rule m1_via_enc]}]
        set bars {}
        foreach tie $ties {
            lassign $tie type x0 y0 x1 y1
            set y [lemgen::floorgrid [expr {($y0 + $y1 - $h) / 2}]]
            if {$x0 - $hx0 < $hx1 - $x1} {
                lappend bars [list m1 $hx0 $y $x1 [expr {$y + $h}]]
            } else {
                lappend bars [list m1 $x0 $y $hx1 [expr {$y + $h}]]
            }
        }
        return $bars
    }

    proc draw {prim cell dir params} {
        # check everything first: a bad parameter draws nothing
        set pl [plan $cell $params $prim]
        set g [dict get $pl g]
        set r [dict get $pl r]
        set text [dict get $pl text]
        set p [dict get $g params]

        if {[magic::cellname list exists $cell] ne "0"} {
            error "lemgen sample: cell $cell exists already in this session"
        }
        magic::cellname create $cell
        magic::load $cell
        lemgen::paint [concat [dict get $g shapes] [dict get $r shapes]]
        lemgen::labels [concat [dict get $g labels] [dict get $r labels]]
        file mkdir [file join $dir mag] [file join $dir netlist]
        magic::save [file join $dir mag $cell.mag]
        set f [open [file join $dir netlist $cell.spice] w]
        puts -nonewline $f $text
        close $f
        return [dict create cell $cell bbox [lemgen::bbox [concat [dict get $g shapes] [dict get $r shapes]]] \
                    netline [lemgen::${prim}::netline $p]]
    }

    proc mos {cell dir params} {
        return [draw mos $cell $dir $params]
    }
}
