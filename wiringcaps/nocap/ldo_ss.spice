* made-up extraction of ldo_ss
.subckt ldo_ss VIN GND VREF FB NB ON RST RSTB G SREF SFB BOOST
C0 G__label8xn1 RSTB 0.25e-15
.ends
