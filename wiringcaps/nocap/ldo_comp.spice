* made-up extraction of ldo_comp
.subckt ldo_comp VIN GND A ZG G
C0 c__label0xn1 GND 100e-15
C1 c__label0xn1 G__label5xn2 10e-15
C2 A__label3xn4 c__label0xn1 3e-15
C3 G__label5xn2 GND 20e-15
.ends
