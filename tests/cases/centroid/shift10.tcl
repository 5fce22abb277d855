# n5v_nf2 with the upper row's A finger moved 10 nm to the right
source [file join [file dirname [info script]] shift.tcl]
centroid_shifted centroid_shift10 10 $::env(CENTROID_GDS)
