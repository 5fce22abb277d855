# n5v_nf2 with the upper row's A finger moved 15 nm to the right
source [file join [file dirname [info script]] shift.tcl]
centroid_shifted centroid_shift15 15 $::env(CENTROID_GDS)
