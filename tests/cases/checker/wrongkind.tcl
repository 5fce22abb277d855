# thin-oxide n device in an n+ ring, which draws its nwell over the device
source [file join [file dirname [info script]] damage.tcl]
lassign [checker_plan {kind nfet_01v8 w 1000 l 150 nf 2} ntap] device labels ring ringlabels
checker_write wrongkind [concat $device $ring] [concat $labels $ringlabels]
