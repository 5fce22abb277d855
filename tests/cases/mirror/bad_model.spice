* 1:4 mirror drawn with a device that has no model in the kit
.subckt bad_model D1 D2 S B
XREF D1 D1 S B sky130_fd_pr__nfet_nokit L=1 W=4 nf=2 m=1
XOUT D2 D1 S B sky130_fd_pr__nfet_nokit L=1 W=16 nf=8 m=1
.ends bad_model
