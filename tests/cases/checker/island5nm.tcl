# island.tcl with the island grown to one 5 nm grid step from the ring's
# nwell all round, the narrowest space that keeps the two wells apart
source [file join [file dirname [info script]] rings.tcl]
checker_island island5nm [lemgen::rule grid]
