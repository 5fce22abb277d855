# n1v8 nf2 without its right dummy: the strip ends with a signal gate
source [file join [file dirname [info script]] damage.tcl]
checker_nodummy noright {kind nfet_01v8 w 1000 l 150 nf 2} right
