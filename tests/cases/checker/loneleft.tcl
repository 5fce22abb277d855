# n5v nf1 without its right dummy: one signal gate, a dummy at the left end only
source [file join [file dirname [info script]] damage.tcl]
checker_nodummy loneleft {kind nfet_g5v0d10v5 w 1000 l 500 nf 1} right
