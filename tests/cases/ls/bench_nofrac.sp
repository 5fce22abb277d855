* flip bench that prints no fractions
Xdut VIN VDDL EN OUT OUTB 0 ls
VIN VIN 0 {vdd}
VDDL VDDL 0 {vddl}
VEN EN 0 0
.control
op
echo "out_v = $&v(out)"
.endc
