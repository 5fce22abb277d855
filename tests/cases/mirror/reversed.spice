* a 1:4 "mirror" whose output pushes 40 uA out of D2 instead of sinking it:
* the magnitude is right and the sense is wrong
.subckt reversed D1 D2 S B
XREF D1 D1 S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=2 m=1
IREV S D2 40u
.ends reversed
