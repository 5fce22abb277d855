# lemgen: Magic Tcl procs that draw SKY130 layout primitives.
#
# Load in headless Magic with the kit's magicrc, then `package require lemgen`.
# Coordinates and sizes are integer nanometres on the 5 nm manufacturing grid;
# Magic's internal unit under the kit's magicrc (scalegrid 1 2) is 5 nm, and the
# only conversion happens in lemgen::paint and lemgen::label.
#
# Each primitive lives in its own namespace lemgen::<prim> with the procs
#   check   refuse a bad parameter with a Tcl error; nothing is drawn
#   shapes  the geometry as a list of {type x0 y0 x1 y1} in nm (pure Tcl)
#   draw    check, then paint the shapes into the edit cell; returns a dict
#   netlist the SPICE subcircuit with the sizes as the kit's models take them

package provide lemgen 0.1

namespace eval lemgen {
    variable dir [file dirname [file normalize [info script]]]
}

source [file join $lemgen::dir rules.tcl]
source [file join $lemgen::dir kinds.tcl]
source [file join $lemgen::dir geom.tcl]
source [file join $lemgen::dir strip.tcl]
source [file join $lemgen::dir mos.tcl]
source [file join $lemgen::dir ccpair.tcl]
source [file join $lemgen::dir mirror.tcl]
source [file join $lemgen::dir resarray.tcl]
source [file join $lemgen::dir caparray.tcl]
source [file join $lemgen::dir ring.tcl]
source [file join $lemgen::dir sample.tcl]
