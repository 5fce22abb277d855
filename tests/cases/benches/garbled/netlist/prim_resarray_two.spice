* no subcircuit line
XR1_1 R1A R1B B sky130_fd_pr__res_high_po_1p41 l=5
