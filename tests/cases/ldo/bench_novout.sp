* bench vout with no vout_v line
Xdut VIN VOUT VOUT 0 VREF VDDL VDDL ldo
VIN VIN 0 {vdd}
VREF VREF 0 0.9
VDDL VDDL 0 {vddl}
ILOAD VOUT 0 {iload}
.control
op
echo "vout_mv = $&v(vout)"
.endc
