# thick-oxide p device in a thin-oxide n+ ring; Magic writes hvi over the
# whole nwell that holds thick-oxide diffusion, the ring's tap included, so
# the GDS shows a thick-oxide ring
source [file join [file dirname [info script]] damage.tcl]
lassign [checker_plan {kind pfet_g5v0d10v5 w 1000 l 500 nf 2} ntap] device labels ring ringlabels
checker_write thinring_p [concat $device $ring] [concat $labels $ringlabels]
