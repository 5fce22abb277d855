* two resistors of 2 and 1 segments
.subckt prim_resarray_two R1A R1B R2A R2B B
XR1_1 R1A R1_1 B sky130_fd_pr__res_high_po_1p41 l=5
XR1_2 R1_1 R1B B sky130_fd_pr__res_high_po_1p41 l=5
XR2_1 R2A R2B B sky130_fd_pr__res_high_po_1p41 l=5
.ends prim_resarray_two
