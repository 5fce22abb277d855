# caparray 1 x 2 with a li1 square wholly under the first unit: the capm
# lies partly over li1, so it straddles the square's edges
source [file join [file dirname [info script]] mim.tcl]
checker_mim miminside {w 5000 l 5000 rows 1 cols 2} {{li 1000 1000 2000 2000}}
