# reslast.tcl mirrored about the diagonal: the bars lie flat, the row
# runs up, and its top bar is a signal bar
source [file join [file dirname [info script]] res.tcl]
checker_untie resturned {w 350 l 2000 counts {2 2}} last 1
