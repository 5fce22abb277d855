# pair.tcl with the rings swapped: n device in an n+ ring, p device in a p+ ring
source [file join [file dirname [info script]] damage.tcl]
set n [checker_plan {kind nfet_01v8 w 1000 l 150 nf 2} ntap]
set p [checker_plan {kind pfet_01v8 w 1000 l 150 nf 2} ptap]
set dx [expr {[lindex [lemgen::bbox [lindex $n 2]] 2] + 5000}]
lassign $n device labels ring ringlabels
lassign [checker_move $p $dx] pdevice plabels pring pringlabels
checker_write swapped [concat $device $ring $pdevice $pring] [concat $labels $ringlabels $plabels $pringlabels]
