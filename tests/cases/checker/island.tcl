# p1v8 nf2 in an nwell island of its own, 1.27 um (nwell.2a) from the nwell
# of its n+ ring
source [file join [file dirname [info script]] rings.tcl]
checker_island island 1270
