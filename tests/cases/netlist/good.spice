* hand-written: three subcircuits, the middle one with a device of each kind
.subckt first A B
*.PININFO A:I B:O
XM1 B A GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=1
.ends

.subckt kinds VIN OUT GND
*.PININFO VIN:B OUT:O GND:B
XM1 OUT g VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' sa=0 sb=0 sd=0 mult=1 m=1
XM2 g g GND GND sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1
+ nf=1 mult=1 m=1
XR1_3 r2 OUT GND sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XR1_1 g r1 GND sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XR1_2 r1 r2 GND sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XCC1 OUT GND sky130_fd_pr__cap_mim_m3_1 W=30 L=20 MF=1 m=1
XCC3 OUT GND sky130_fd_pr__cap_mim_m3_1 W=30 L=20 MF=1 m=1
XCC2 OUT GND sky130_fd_pr__cap_mim_m3_1 W=30 L=20 MF=1 m=1
.ends

.subckt last A
XM1 A A A A sky130_fd_pr__nfet_g5v0d10v5 L=4 W=8 nf=2 m=1
.ends
