# a bare gate whose top and bottom edges lie on the inner edge of its p+
# ring: diffusion and poly both fill the hole's height
source [file join [file dirname [info script]] damage.tcl]
set ring [dict get [lemgen::ring::shapes {box {0 0 1000 600} kind ptap}] shapes]
checker_write edge [concat {{ndiff 200 0 800 600} {poly 425 0 575 600}} $ring] {}
