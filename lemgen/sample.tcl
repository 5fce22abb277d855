# sample: a primitive drawn alone as a cell of its own, for sign-off.
#
# lemgen::sample::draw PRIM CELL DIR PARAMS draws a mos, ccpair or mirror
# inside the tap ring that is its bulk, labels its ports on metal (B on the
# ring last), saves DIR/mag/CELL.mag and writes DIR/netlist/CELL.spice.
# Nothing is saved if a check fails.

namespace eval lemgen::sample {
    variable prims {mos ccpair mirror}

    # Everything a sample needs, checked and computed, before any drawing.
    proc plan {cell params {prim mos}} {
        variable prims
        lemgen::need_choice sample primitive $prim $prims
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
            error "lemgen sample: cell name '$cell' is not a plain name"
        }
        set g [lemgen::${prim}::shapes $params]
        set p [dict get $g params]
        set rk [lemgen::bulkring [dict get $p kind]]
        set hole [lemgen::ring::hole [dict get $g shapes] $rk]
        set r [lemgen::ring::shapes [list box $hole kind $rk]]
        lemgen::ring::latchup [dict get $g shapes] $hole
        return [dict create g $g r $r text [lemgen::${prim}::netlist $cell $params]]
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
