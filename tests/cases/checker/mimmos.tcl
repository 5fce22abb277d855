# n1v8 nf2 in its p+ ring, wholly under one 5 um MiM unit: every shape of
# the device and ring has its edges under the capm
source [file join [file dirname [info script]] mim.tcl]
lassign [checker_plan {kind nfet_01v8 w 1000 l 150 nf 2}] device labels ring ringlabels
lassign [lemgen::bbox [concat $device $ring]] x0 y0 x1 y1
set array [lemgen::caparray::shapes {w 5000 l 5000 rows 1 cols 1}]
lassign [checker_first [dict get $array shapes]] ux0 uy0 ux1 uy1
set dx [lemgen::floorgrid [expr {($x0 + $x1 - $ux0 - $ux1) / 2}]]
set dy [lemgen::floorgrid [expr {($y0 + $y1 - $uy0 - $uy1) / 2}]]
checker_write mimmos [concat $device $ring [lemgen::move [dict get $array shapes] $dx $dy 1]] \
    [concat $labels $ringlabels [lemgen::move [dict get $array labels] $dx $dy 2]]
