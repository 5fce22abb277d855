* OUT with 50 fF of wiring to GND
.subckt ls VIN VDDL EN OUT OUTB GND
C1 OUT__label7xt0 GND 50f
C2 OUTB GND 1f
C3 enb GND 1f
.ends
