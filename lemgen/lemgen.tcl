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
source [file join $lemgen::dir route.tcl]
source [file join $lemgen::dir unit.tcl]
source [file join $lemgen::dir channel.tcl]
source [file join $lemgen::dir block.tcl]
source [file join $lemgen::dir sample.tcl]
source [file join $lemgen::dir netlist.tcl]
