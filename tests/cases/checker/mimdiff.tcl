# caparray 1 x 2 with an ndiff rectangle half under the first unit's left
# edge
source [file join [file dirname [info script]] mim.tcl]
checker_mim mimdiff {w 5000 l 5000 rows 1 cols 2} {{ndiff -1000 1000 1000 2000}}
