# a bare gate 5 nm from its p+ ring above and below: the psdm that Magic
# grows round the tap covers the gate as well as the nsdm round the
# diffusion, so the gate's kind cannot be told
source [file join [file dirname [info script]] damage.tcl]
set ring [dict get [lemgen::ring::shapes {box {0 -5 1000 605} kind ptap}] shapes]
checker_write implants [concat {{ndiff 200 0 800 600} {poly 425 0 575 600}} $ring] {}
