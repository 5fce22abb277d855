# resclean.tcl without the tie of its first dummy: the row starts with a
# signal bar
source [file join [file dirname [info script]] res.tcl]
checker_untie resfirst {w 350 l 2000 counts {2 2}} first
