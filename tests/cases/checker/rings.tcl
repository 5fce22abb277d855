# Shared by the cases that redraw a sample's ring: its nwell apart from the
# device's, or a length of its tap in the other oxide. Lengths in nm.

source [file join [file dirname [info script]] damage.tcl]

# a box grown on every side
proc checker_grow {box distance} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $distance}] [expr {$y0 - $distance}] \
                 [expr {$x1 + $distance}] [expr {$y1 + $distance}]]
}

# p1v8 nf2 in an n+ ring whose hole is widened by 1.5 um a side, so that an
# nwell island 1.27 um (nwell.2a) inside the ring's own nwell still encloses
# the diffusion; the island stands gap nm inside the ring's nwell, a bridge
# of the given width joins the two on the left, and with no gap the device
# gets no nwell at all
proc checker_island {case gap {bridge 0}} {
    lassign [checker_plan {kind pfet_01v8 w 1000 l 150 nf 2}] device labels
    set hole [checker_grow [lemgen::ring::hole $device ntap] 1500]
    set r [lemgen::ring::shapes [list box $hole kind ntap]]
    set ring [lsearch -all -inline -not -index 0 [dict get $r shapes] nwell]

    # ring's nwell, four sides
    set enclosure [lemgen::rule nwell_ntap_enc]
    lassign [checker_grow [lemgen::bbox $ring nsd] $enclosure] ax0 ay0 ax1 ay1
    lassign [checker_grow $hole -$enclosure] bx0 by0 bx1 by1
    set well {}
    lemgen::rect well nwell $ax0 $ay0 $ax1 $by0
    lemgen::rect well nwell $ax0 $by1 $ax1 $ay1
    lemgen::rect well nwell $ax0 $by0 $bx0 $by1
    lemgen::rect well nwell $bx1 $by0 $ax1 $by1

    # island and bridge
    if {$gap} {
        set ix0 [expr {$bx0 + $gap}]
        lemgen::rect well nwell $ix0 [expr {$by0 + $gap}] [expr {$bx1 - $gap}] [expr {$by1 - $gap}]
        if {$bridge} {
            set y [lemgen::floorgrid [expr {($by0 + $by1) / 2}]]
            lemgen::rect well nwell $bx0 $y $ix0 [expr {$y + $bridge}]
        }
    }
    checker_write $case [concat $device $ring $well] [concat $labels [dict get $r labels]]
}

# n5v nf2 in its thick-oxide p+ ring with a length of the ring's left side
# redrawn as thin-oxide p+ tap, halfway up
proc checker_thinpiece {case length} {
    lassign [checker_plan {kind nfet_g5v0d10v5 w 1000 l 500 nf 2}] device labels ring ringlabels
    lassign [lemgen::bbox $ring mvpsd] x0 y0 x1 y1
    set inner [expr {$x0 + [lemgen::ring::minwidth]}]
    set y [lemgen::floorgrid [expr {($y0 + $y1 - $length) / 2}]]
    set box [list $x0 $y $inner [expr {$y + $length}]]
    set ring [checker_cut $ring $::checker_taps $box]
    lappend ring [concat psd $box]
    checker_write $case [concat $device $ring] [concat $labels $ringlabels]
}
