# caparray 2 x 2 wholly over nwell, li1 and met1 planes that reach 1 um
# beyond its bottom plate
source [file join [file dirname [info script]] mim.tcl]
set params {w 5000 l 5000 rows 2 cols 2}
set planes {}
foreach type {nwell li m1} { lappend planes [checker_plane $type $params 1000] }
checker_mim mimplane $params $planes
