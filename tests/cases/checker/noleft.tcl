# n5v nf3 without its left dummy: the strip starts with a signal gate
source [file join [file dirname [info script]] damage.tcl]
lassign [checker_plan {kind nfet_g5v0d10v5 w 1000 l 500 nf 3}] device labels ring ringlabels
set fingers [checker_fingers $device 500]
set end [checker_at $device [lindex $fingers 1]]
set device [checker_without $device [lindex $fingers 1 0] inf]
checker_write noleft [concat $device $ring] [concat $labels $ringlabels]
puts "checker case noleft: end gate at $end"
