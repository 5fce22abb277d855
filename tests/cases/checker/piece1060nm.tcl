# piece1065nm.tcl one 5 nm grid step shorter: Magic writes hvi over the
# piece, so the ring is thick-oxide all round
source [file join [file dirname [info script]] rings.tcl]
checker_thinpiece piece1060nm 1060
