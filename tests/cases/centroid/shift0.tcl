# n5v_nf2 as the sample draws it, no finger moved
source [file join [file dirname [info script]] shift.tcl]
centroid_shifted centroid_shift0 0 $::env(CENTROID_GDS)
