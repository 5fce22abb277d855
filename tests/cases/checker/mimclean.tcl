# caparray 2 x 2 with a ring of dummy units and nothing under it
source [file join [file dirname [info script]] mim.tcl]
checker_mim mimclean {w 2000 l 2000 rows 2 cols 2 dummies 1} {}
