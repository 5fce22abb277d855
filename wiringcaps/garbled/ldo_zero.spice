* made-up extraction of ldo_zero
.subckt ldo_zero VIN G ZG GND
C0 G VIN 0.5e-15
.ends
