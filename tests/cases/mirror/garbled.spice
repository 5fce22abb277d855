this is not a netlist
XREF D1 D1 S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4
