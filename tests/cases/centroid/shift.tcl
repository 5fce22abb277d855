# The ccpair sample n5v_nf2, drawn as lemgen::sample::draw draws it (pair in
# its tap ring, ports labelled) but with the upper row's A finger moved dx nm
# to the right, and written as GDS. Only the finger's poly rectangle moves.
# Its gate pad reaches licon.8 (50 nm) beyond it on each side, so the finger
# stays on its pad for |dx| up to 50 nm.

lappend auto_path [file join [pwd] lemgen]
package require lemgen

proc centroid_shifted {cell dx gds} {
    set l 500
    set params [list kind nfet_g5v0d10v5 w 1000 l $l nf 2 dummies 1 strap 400]
    set pad [lemgen::rule licon_poly_enc]
    if {abs($dx) > $pad} {
        error "shift $dx nm takes the finger off its $pad nm pad"
    }
    set plan [lemgen::sample::plan $cell $params ccpair]
    set g [dict get $plan g]
    set ring [dict get $plan r]
    set shapes [dict get $g shapes]

    # the two diffusion strips, lower first
    set rows [lsort -integer -index 2 [lsearch -all -inline -index 0 $shapes mvndiff]]
    if {[llength $rows] != 2} {
        error "found [llength $rows] diffusion strips, not 2"
    }
    set centres {}
    foreach row $rows {
        lappend centres [expr {([lindex $row 2] + [lindex $row 4]) / 2.0}]
    }
    puts "$cell: diffusion centres at y = $centres nm"
    set uy0 [lindex $rows 1 2]
    set uy1 [lindex $rows 1 4]

    # signal fingers of the upper row: they come up from their pads below
    # and stop one endcap above the diffusion, the dummies run on to their
    # tie bar; the pattern is AB, so A is the left one
    set fingers {}
    set i 0
    foreach shape $shapes {
        lassign $shape type x0 y0 x1 y1
        if {$type eq "poly" && $x1 - $x0 == $l && $y0 < $uy0
                && $y1 == $uy1 + [lemgen::rule poly_endcap]} {
            lappend fingers [list $x0 $i]
        }
        incr i
    }
    if {[llength $fingers] != 2} {
        error "found [llength $fingers] signal fingers in the upper row, not 2"
    }
    set i [lindex [lsort -integer -index 0 $fingers] 0 1]
    lassign [lindex $shapes $i] type x0 y0 x1 y1
    lset shapes $i [list poly [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1]

    magic::cellname create $cell
    magic::load $cell
    lemgen::paint [concat $shapes [dict get $ring shapes]]
    lemgen::labels [concat [dict get $g labels] [dict get $ring labels]]
    magic::gds write $gds
}
