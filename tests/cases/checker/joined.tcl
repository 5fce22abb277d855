# p1v8 nf3 whose right dummy loses its tie contact and has its poly run down
# to the gate bar: it becomes a signal gate at the end of the strip
source [file join [file dirname [info script]] damage.tcl]
lassign [checker_plan {kind pfet_01v8 w 1000 l 150 nf 3}] device labels ring ringlabels
set fingers [checker_fingers $device 150]
set end [checker_at $device [lindex $fingers end]]
lassign [lindex $fingers end-1] signal0 signal1
lassign [lindex $fingers end] dummy0 dummy1
set bottom {}
set dummybottom {}
set kept {}
foreach shape $device {
    lassign $shape type x0 y0 x1 y1
    if {$type eq "pc" && $x0 >= $signal1} continue
    if {$type eq "poly" && $x0 == $signal0 && $x1 == $signal1} { set bottom $y0 }
    if {$type eq "poly" && $x0 == $dummy0 && $x1 == $dummy1} { set dummybottom $y0 }
    lappend kept $shape
}
lappend kept [list poly $signal0 $bottom $dummy1 $dummybottom]
checker_write joined [concat $kept $ring] [concat $labels $ringlabels]
puts "checker case joined: end gate at $end"
