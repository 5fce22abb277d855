# one segment with its right dummy only: the left one was lost
source [file join [file dirname [info script]] res.tcl]
checker_resdrop resonedummy {w 350 l 2000 counts {1}} {0}
