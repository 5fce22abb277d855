# n1v8 nf2 with two dummies at each end, the outer left one removed: the
# inner one keeps its tie, so the strip still starts with a dummy
source [file join [file dirname [info script]] damage.tcl]
lassign [checker_plan {kind nfet_01v8 w 1000 l 150 nf 2 dummies 2}] device labels ring ringlabels
set fingers [checker_fingers $device 150]
set device [checker_without $device [lindex $fingers 1 0] inf]
checker_write noouter [concat $device $ring] [concat $labels $ringlabels]
