# resarray of two interleaved resistors, each end group of dummies tied
# to the ring
source [file join [file dirname [info script]] res.tcl]
lassign [checker_resplan {w 350 l 2000 counts {2 2}}] shapes labels
checker_write resclean $shapes $labels
