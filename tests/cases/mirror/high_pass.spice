* 1:4 mirror whose output is 1.9 % wide (W 16.3 um for 16 um): inside the 2 % limit
.subckt high_pass D1 D2 S B
XREF D1 D1 S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=2 m=1
XOUT D2 D1 S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=16.3 nf=8 m=1
.ends high_pass
