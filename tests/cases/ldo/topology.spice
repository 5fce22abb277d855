* topology of the regulator, typed apart from the schematics
* The bracketed Tcl commands take their sizes from the table in xschem/gen_ldo.tcl.
* Every device is a kit device, and every res_high_po body is on GND.

.subckt ldo_bias VDDL EN OFF NB GND
* EN inverted on VDDL; the reference current from VDDL through Rb into the
* diode M8, switched by EN, and the sinks held off while EN is low
XMIP enb EN VDDL VDDL [fet MIP]
XMIN enb EN GND GND [fet MIN]
XMEN rt enb VDDL VDDL [fet MEN]
[chain RB rt NB GND]
XM8 NB NB GND GND [fet M8]
XMOFF NB OFF GND GND [fet MOFF]
.ends ldo_bias

.subckt ldo_ota VIN GND INP INN OUT NB ZG
XM1 d1 INP s GND [fet M1]
XM2 d2 INN s GND [fet M2]
* cascodes on the pair, their gate one diode above the tail, fed from VIN
XMC1 a1 vc d1 GND [fet MC1]
XMC2 a vc d2 GND [fet MC2]
XMCD vc vc s GND [fet MCD]
XMNB pb NB GND GND [fet MNB]
XMPB1 pb pb VIN VIN [fet MPB1]
XMPB2 vc pb VIN VIN [fet MPB2]
XM3 a1 a1 VIN VIN [fet M3]
XM4 a a1 VIN VIN [fet M4]
XM5 s NB GND GND [fet M5]
XM6 OUT a VIN VIN [fet M6]
XM7 OUT NB GND GND [fet M7]
* Miller compensation across the second stage: Rz then Cc
[chain RZ a c GND]
XMZ a ZG c VIN [fet MZ]
[units CC OUT c]
.ends ldo_ota

* the enable level shifter: EN from VDDL to VIN, OUT held low while EN is low
.subckt ls VIN VDDL EN OUT OUTB GND
XMLIN enb EN GND GND [fet MLIN]
XMLIP enb EN VDDL VDDL [fet MLIP]
XMLNA OUTB EN GND GND [fet MLNA]
XMLNB OUT enb GND GND [fet MLNB]
XMLPA OUTB OUT VIN VIN [fet MLPA]
XMLPB OUT OUTB VIN VIN [fet MLPB]
XMLY1 y1 EN VIN VIN [fet MLY1]
XMLY2 y2 EN y1 VIN [fet MLY2]
XMLY3 y EN y2 VIN [fet MLY3]
XMLYN y EN GND GND [fet MLYN]
XMLK OUT y GND GND [fet MLK]
.ends ls

* the zero's gate: a replica of the pass device, mirrored into two diodes from VIN
.subckt ldo_zero VIN G ZG GND
XMR rd G VIN VIN [fet MR]
XMRD rd rd GND GND [fet MRD]
XMRS ZG rd GND GND [fet MRS]
XMD1 zd zd VIN VIN [fet MD1]
XMD2 ZG ZG zd VIN [fet MD2]
.ends ldo_zero

.subckt ldo_div VSNS FB GND
[chain R2 VSNS FB GND]
[chain R1 FB GND GND]
.ends ldo_div

.subckt ldo VIN VOUT VSNS GND VREF EN VDDL
xls VIN VDDL EN on off GND ls
xbias VDDL EN off nb GND ldo_bias
* the pass gate held at VIN while EN is low
XMPU g on VIN VIN [fet MPU]
xota VIN GND VREF fb g nb zg ldo_ota
xzero VIN g zg GND ldo_zero
xdiv VSNS fb GND ldo_div
XMP VOUT g VIN VIN [fet MP]
* minimum load on VOUT
[chain RL VOUT GND GND]
.ends ldo
