# a bare gate as close to its p+ ring as the rules allow: diffusion 270 nm
# (difftap.3) from the ring's inner edge on every side, poly endcap 130 nm
source [file join [file dirname [info script]] damage.tcl]
set ring [dict get [lemgen::ring::shapes {box {0 0 1140 1140} kind ptap}] shapes]
checker_write near [concat {{ndiff 270 270 870 870} {poly 495 140 645 1000}} $ring] {}
