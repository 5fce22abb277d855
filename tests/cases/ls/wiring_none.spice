* no capacitor at all
.subckt ls VIN VDDL EN OUT OUTB GND
.ends
