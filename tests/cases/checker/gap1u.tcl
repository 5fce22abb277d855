# n1v8 nf2 whose p+ ring loses 1 um of tap across its left side
source [file join [file dirname [info script]] damage.tcl]
lassign [checker_plan {kind nfet_01v8 w 1000 l 150 nf 2}] device labels ring ringlabels
checker_write gap1u [concat $device [checker_gap $ring 1000]] [concat $labels $ringlabels]
