package ifneeded lemgen 0.1 [list source [file join $dir lemgen.tcl]]
