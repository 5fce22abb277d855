* a level shifter whose OUT is tied low through a kit device that never turns off
.subckt ls VIN VDDL EN OUT OUTB GND
XMN OUT VIN GND GND sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
XMP OUTB GND VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
.ends ls
