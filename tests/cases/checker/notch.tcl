# gap1u.tcl with one 5 nm grid step of tap left along the ring's inner
# edge: the ring stays closed
source [file join [file dirname [info script]] damage.tcl]
lassign [checker_plan {kind nfet_01v8 w 1000 l 150 nf 2}] device labels ring ringlabels
checker_write notch [concat $device [checker_gap $ring 1000 [lemgen::rule grid]]] [concat $labels $ringlabels]
