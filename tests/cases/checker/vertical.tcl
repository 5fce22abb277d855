# noright.tcl mirrored about the diagonal: the strip runs up, and its top
# gate is a signal gate
source [file join [file dirname [info script]] damage.tcl]
lassign [checker_plan {kind nfet_01v8 w 1000 l 150 nf 2}] device labels ring ringlabels
set fingers [checker_fingers $device 150]
set device [checker_without $device -inf [lindex $fingers end-1 1]]
checker_write vertical [checker_transpose [concat $device $ring]] \
    [checker_transpose [concat $labels $ringlabels] 2]
