# island5nm.tcl with the space bridged on the left by nwell one 5 nm grid
# step wide: one well again
source [file join [file dirname [info script]] rings.tcl]
checker_island islandbridge [lemgen::rule grid] [lemgen::rule grid]
