* made-up extraction of ldo_zero
.subckt ldo_zero VIN G ZG GND

.ends
