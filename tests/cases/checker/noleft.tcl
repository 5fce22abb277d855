# n5v nf3 without its left dummy: the strip starts with a signal gate
source [file join [file dirname [info script]] damage.tcl]
checker_nodummy noleft {kind nfet_g5v0d10v5 w 1000 l 500 nf 3} left
