# thin-oxide n device in a thick-oxide p+ ring
source [file join [file dirname [info script]] damage.tcl]
lassign [checker_plan {kind nfet_01v8 w 1000 l 150 nf 2} ptap_hv] device labels ring ringlabels
checker_write thickring [concat $device $ring] [concat $labels $ringlabels]
