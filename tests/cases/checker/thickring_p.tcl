# thin-oxide p device in a thick-oxide n+ ring; the ring's nwell takes hvi
# over all of it, the device's gate included, so the GDS shows a
# thick-oxide device
source [file join [file dirname [info script]] damage.tcl]
lassign [checker_plan {kind pfet_01v8 w 1000 l 150 nf 2} ntap_hv] device labels ring ringlabels
checker_write thickring_p [concat $device $ring] [concat $labels $ringlabels]
