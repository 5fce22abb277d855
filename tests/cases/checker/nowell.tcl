# island.tcl without the island: the p device stands on no nwell
source [file join [file dirname [info script]] rings.tcl]
checker_island nowell 0
