# one signal gate, no dummies, in its ring
source [file join [file dirname [info script]] damage.tcl]
lassign [checker_plan {kind nfet_01v8 w 420 l 150 nf 1 dummies 0}] device labels ring ringlabels
checker_write single [concat $device $ring] [concat $labels $ringlabels]
