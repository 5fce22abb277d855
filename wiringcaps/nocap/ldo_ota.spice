* made-up extraction of ldo_ota
.subckt ldo_ota VIN GND INP INN OUT A NB BOOST
C0 A__label1xn1 GND 1e-15
C1 A__label1xn1 OUT__label2xn3 2e-15
C2 OUT__label2xn3 VIN 4e-15
C3 A__label1xn1 A__label1xn2 8e-15
.ends
