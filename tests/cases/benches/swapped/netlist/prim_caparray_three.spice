* plates in the wrong order
.subckt prim_caparray_three CBOT CTOP
XC1 CTOP CBOT sky130_fd_pr__cap_mim_m3_1 W=4 L=6 m=1
.ends prim_caparray_three
