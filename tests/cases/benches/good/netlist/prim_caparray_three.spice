* three units
.subckt prim_caparray_three CTOP CBOT
XC1 CTOP CBOT sky130_fd_pr__cap_mim_m3_1 W=4 L=6 m=1
XC2 CTOP CBOT sky130_fd_pr__cap_mim_m3_1 W=4 L=6 m=1
XC3 CTOP CBOT sky130_fd_pr__cap_mim_m3_1 W=4 L=6 m=1
.ends prim_caparray_three
