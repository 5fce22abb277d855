* resistor 2 has ports but no segment
.subckt prim_resarray_two R1A R1B R2A R2B B
XR1_1 R1A R1B B sky130_fd_pr__res_high_po_1p41 l=5
.ends prim_resarray_two
