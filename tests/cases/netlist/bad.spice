* hand-written: one subcircuit a faulty case
.subckt mos_m A
XM1 A A A A sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=2
.ends
.subckt res_mult A
XR1_1 A b GND sky130_fd_pr__res_high_po_0p35 L=10 mult=2 m=1
.ends
.subckt cap_m A
XC1 A GND sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=2
.ends
.subckt mos_m_caps A
XM1 A A A A sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 M=2
.ends
.subckt mos_mult_spaced A
XM1 A A A A sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 mult = 2
.ends
.subckt nf_half A
XM1 A A A A sky130_fd_pr__nfet_g5v0d10v5 L=1 W=3 nf=1.5 m=1
.ends
.subckt w_fine A
XM1 A A A A sky130_fd_pr__nfet_g5v0d10v5 L=1 W=3.0004 nf=1 m=1
.ends
.subckt no_l A
XM1 A A A A sky130_fd_pr__nfet_g5v0d10v5 W=1 nf=1 m=1
.ends
.subckt res_no_l A
XR1_1 A b GND sky130_fd_pr__res_high_po_0p35 W=0.35 mult=1 m=1
.ends
.subckt gap A
XR1_1 A b GND sky130_fd_pr__res_high_po_0p35 L=10 m=1
XR1_3 b c GND sky130_fd_pr__res_high_po_0p35 L=10 m=1
.ends
.subckt res_sizes A
XR1_1 A b GND sky130_fd_pr__res_high_po_0p35 L=10 m=1
XR1_2 b c GND sky130_fd_pr__res_high_po_0p35 L=20 m=1
.ends
.subckt cap_sizes A
XCC1 A GND sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1
XCC2 A GND sky130_fd_pr__cap_mim_m3_1 W=30 L=20 m=1
.ends
.subckt cap_apart A
XCC1 A GND sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1
XCC2 A c sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1
.ends
.subckt cap_swapped A
XCC1 A GND sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1
XCC2 GND A sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1
.ends
.subckt chain_broken A
XR1_1 A b GND sky130_fd_pr__res_high_po_0p35 L=10 m=1
XR1_2 c d GND sky130_fd_pr__res_high_po_0p35 L=10 m=1
.ends
.subckt bodies A
XR1_1 A b GND sky130_fd_pr__res_high_po_0p35 L=10 m=1
XR1_2 b c VSS sky130_fd_pr__res_high_po_0p35 L=10 m=1
.ends
.subckt mixed A
XR1_1 A b GND sky130_fd_pr__res_high_po_0p35 L=10 m=1
XR1_2 b c GND sky130_fd_pr__res_high_po_0p69 L=10 m=1
.ends
.subckt both A
XR1 A A A A sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=1
XR1_1 A b GND sky130_fd_pr__res_high_po_0p35 L=10 m=1
XR1_2 b c GND sky130_fd_pr__res_high_po_0p35 L=10 m=1
.ends
.subckt mos_twice A
XM1 A A A A sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=1
XM1 A A A A sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=1
.ends
.subckt res_twice A
XR1_1 A b GND sky130_fd_pr__res_high_po_0p35 L=10 m=1
XR1_2 b c GND sky130_fd_pr__res_high_po_0p35 L=10 m=1
XR1_1 A b GND sky130_fd_pr__res_high_po_0p35 L=10 m=1
.ends
.subckt cap_twice A
XCC1 A GND sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1
XCC2 A GND sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1
XCC2 A GND sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1
.ends
.subckt unknown A
XQ1 A b GND sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
.ends
.subckt plain A
R1 A GND 1k
.ends
.subckt res_no_number A
XRA A GND GND sky130_fd_pr__res_high_po_0p35 L=10 m=1
.ends
.subckt empty A
*.PININFO A:B
.ends
