# n1v8 nf2 without its right dummy: the strip ends with a signal gate
source [file join [file dirname [info script]] damage.tcl]
lassign [checker_plan {kind nfet_01v8 w 1000 l 150 nf 2}] device labels ring ringlabels
set fingers [checker_fingers $device 150]
set end [checker_at $device [lindex $fingers end-1]]
set device [checker_without $device -inf [lindex $fingers end-1 1]]
checker_write noright [concat $device $ring] [concat $labels $ringlabels]
puts "checker case noright: end gate at $end"
