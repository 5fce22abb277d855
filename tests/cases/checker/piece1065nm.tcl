# n5v nf2 whose thick-oxide p+ ring has 1065 nm of its left side drawn as
# thin-oxide tap: the shortest piece that Magic's hvi does not close over
# (its hvi grows 185 nm past thick diffusion and fills gaps up to 690 nm)
source [file join [file dirname [info script]] rings.tcl]
checker_thinpiece piece1065nm 1065
