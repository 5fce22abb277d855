# one segment and no dummies: a lone signal bar needs none
source [file join [file dirname [info script]] res.tcl]
checker_resdrop reslone {w 350 l 2000 counts {1}} {0 2}
