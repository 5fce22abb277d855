* 1:4 mirror whose output is 2.6 % narrow (W 15.6 um for 16 um): just past the 2 % limit
.subckt low_fail D1 D2 S B
XREF D1 D1 S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=2 m=1
XOUT D2 D1 S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=15.6 nf=8 m=1
.ends low_fail
