# caparray 1 x 2 with a met1 line across the whole row, through both units
source [file join [file dirname [info script]] mim.tcl]
checker_mim mimmet1 {w 5000 l 5000 rows 1 cols 2} {{m1 -1000 2000 12000 2300}}
