# n1v8 nf2 without its ring
source [file join [file dirname [info script]] damage.tcl]
lassign [checker_plan {kind nfet_01v8 w 1000 l 150 nf 2}] device labels
checker_write noring $device $labels
