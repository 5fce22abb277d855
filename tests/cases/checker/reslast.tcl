# resclean.tcl without the tie of its last dummy: the row ends with a
# signal bar
source [file join [file dirname [info script]] res.tcl]
checker_untie reslast {w 350 l 2000 counts {2 2}} last
