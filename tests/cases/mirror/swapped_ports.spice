* 1:4 mirror with its drains in the other order: the ports are not D1 D2 S B
.subckt swapped_ports D2 D1 S B
XREF D1 D1 S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=2 m=1
XOUT D2 D1 S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=16 nf=8 m=1
.ends swapped_ports
