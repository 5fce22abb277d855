# n1v8 nf2 whose p+ ring loses one 5 nm grid step of tap across its left
# side, the narrowest cut that opens it
source [file join [file dirname [info script]] damage.tcl]
lassign [checker_plan {kind nfet_01v8 w 1000 l 150 nf 2}] device labels ring ringlabels
checker_write gap5nm [concat $device [checker_gap $ring [lemgen::rule grid]]] [concat $labels $ringlabels]
