# p1v8 nf1 without its left dummy: one signal gate, a dummy at the right end only
source [file join [file dirname [info script]] damage.tcl]
checker_nodummy loneright {kind pfet_01v8 w 1000 l 150 nf 1} left
