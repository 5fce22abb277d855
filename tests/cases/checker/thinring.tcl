# thick-oxide n device in a thin-oxide p+ ring
source [file join [file dirname [info script]] damage.tcl]
lassign [checker_plan {kind nfet_g5v0d10v5 w 1000 l 500 nf 2} ptap] device labels ring ringlabels
checker_write thinring [concat $device $ring] [concat $labels $ringlabels]
