* made-up extraction of ldo_pass
.subckt ldo_pass VIN G ON VOUT
C0 G__label2xn1 VOUT__label3xn5 7e-15
C1 G__label2xn1 VIN__label0xn2 30e-15
.ends
