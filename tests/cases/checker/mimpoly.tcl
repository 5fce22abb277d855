# caparray 1 x 2 with a poly line running up from below the first unit to
# its middle
source [file join [file dirname [info script]] mim.tcl]
checker_mim mimpoly {w 5000 l 5000 rows 1 cols 2} {{poly 2000 -1000 2150 2500}}
