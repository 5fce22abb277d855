* 1:4 mirror whose reference is not diode-connected: its drain is driven by
* the reference current alone, so the operating point means nothing
.subckt not_diode D1 D2 S B
XREF D1 G S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=2 m=1
XOUT D2 G S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=16 nf=8 m=1
.ends not_diode
