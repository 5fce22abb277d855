* a few capacitors of an extracted ls, hand-summed in tests/ls.test
.subckt ls VIN VDDL EN OUT OUTB GND
C1 OUT__label7xt0 GND 1f
C2 OUT OUTB__label8xn3 2.5e-15
C3 OUT__label7xn2 OUT__label7xn5 3f
C4 enb 0 0.5f
.ends
