* a capacitor whose value is no number
.subckt ls VIN VDDL EN OUT OUTB GND
C1 OUT GND 1x
.ends
