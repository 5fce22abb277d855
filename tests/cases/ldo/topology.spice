* topology of the regulator, typed apart from the schematics
* The bracketed Tcl commands take their sizes from the table in xschem/gen_ldo.tcl.
* Every device is a kit device, and every res_high_po body is on GND.

.subckt ldo_bias VDDL EN OFF NB GND RT
* EN inverted on VDDL; the reference current from VDDL through Rb into the
* diode M8, switched by EN, and the sinks held off while EN is low
XMIP enb EN VDDL VDDL [fet MIP]
XMIN enb EN GND GND [fet MIN]
XMEN RT enb VDDL VDDL [fet MEN]
[chain RB RT NB GND]
XM8 NB NB GND GND [fet M8]
XMOFF NB OFF GND GND [fet MOFF]
.ends ldo_bias

.subckt ldo_ota VIN GND INP INN OUT A NB BOOST
XM1 d1 INP s GND [fet M1]
XM2 d2 INN s GND [fet M2]
* cascodes on the pair, their gate one diode above the tail, fed from VIN
XMC1 a1 vc d1 GND [fet MC1]
XMC2 A vc d2 GND [fet MC2]
XMCD vc vc s GND [fet MCD]
XMNB pb NB GND GND [fet MNB]
XMPB1 pb pb VIN VIN [fet MPB1]
XMPB2 vc pb VIN VIN [fet MPB2]
XM3 a1 a1 VIN VIN [fet M3]
XM4 A a1 VIN VIN [fet M4]
XM5 s NB GND GND [fet M5]
* more tail while the soft start runs
XMBS s BOOST bs GND [fet MBS]
XMBC bs NB GND GND [fet MBC]
XM6 OUT A VIN VIN [fet M6]
XM7 OUT NB GND GND [fet M7]
.ends ldo_ota

* Miller compensation across the second stage, from node a to the pass
* gate: Rz then Cc, with MZ across Rz
.subckt ldo_comp VIN GND A ZG G
[chain RZ A c GND]
XMZ A ZG c VIN [fet MZ]
[units CC G c]
.ends ldo_comp

* soft start: an RC section on each input of the pair, both charged to VIN
* and fb held at 0 while reset is held; the pass gate held at VIN while
* reset is held; tail boost while sref is a threshold above VREF
.subckt ldo_ss VIN GND VREF FB NB ON RST RSTB G SREF SFB BOOST
XMSG G RSTB VIN VIN [fet MSG]
[chain RSS VREF SREF GND]
[units CSS SREF GND]
[chain RSF SFB FB GND]
[units CSF SFB FB]
XMSV SREF RSTB VIN VIN [fet MSV]
XMSF SFB RSTB VIN VIN [fet MSF]
XMSZ FB RST GND GND [fet MSZ]
XMBQ bq SREF VREF GND [fet MBQ]
XMBN bqn NB GND GND [fet MBN]
XMBD bqn bqn VIN VIN [fet MBD]
XMBP bq bqn VIN VIN [fet MBP]
XMBR bq ON VIN VIN [fet MBR]
XMBI BOOST bq GND GND [fet MBI]
XMBJ BOOST bq VIN VIN [fet MBJ]
.ends ldo_ss

* the pass device and its pull-up, which holds the gate at VIN while EN is low
.subckt ldo_pass VIN G ON VOUT
XMPU G ON VIN VIN [fet MPU]
XMP VOUT G VIN VIN [fet MP]
.ends ldo_pass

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

* the divider, and the minimum load on VOUT
.subckt ldo_div VSNS VOUT FB GND
[chain R2 VSNS FB GND]
[chain R1 FB GND GND]
[chain RL VOUT GND GND]
.ends ldo_div

* power-on detector: a fault on a low VIN (with hysteresis) or a low VDDL,
* or the few microseconds after EN rises, pull RSTB low
.subckt ldo_por VIN VDDL VREF NB OFF ON RT RST RSTB GND
* VIN against VREF, the fault node fa pulled up from VDDL
XMQD dt OFF VIN VIN [fet MQD]
[chain RQA1 dt tv GND]
[chain RQA2 tv th GND]
[chain RQAH th GND GND]
XMQAH th fa GND GND [fet MQAH]
XMQA1 VIN tv as GND [fet MQA1]
XMQA2 av VREF as GND [fet MQA2]
XMQAT as NB GND GND [fet MQAT]
XMQAV av av VDDL VDDL [fet MQAV]
XMQAW fa av VDDL VDDL [fet MQAW]
XMQAS fa NB GND GND [fet MQAS]
XMQAZ fa OFF GND GND [fet MQAZ]
* VDDL (through the bias switch) against VREF, the fault node fe pulled up from VIN
[chain RQE1 RT te GND]
[chain RQE2 te GND GND]
XMQE1 VIN te es GND [fet MQE1]
XMQE2 ev VREF es GND [fet MQE2]
XMQET es NB GND GND [fet MQET]
XMQEV ev ev VIN VIN [fet MQEV]
XMQEW fe ev VIN VIN [fet MQEW]
XMQES fe NB GND GND [fet MQES]
XMQEZ fe OFF GND GND [fet MQEZ]
* one-shot after EN: OFF's fall takes kick below ground, and kick returns
* to RT through RQK
[units CQK OFF kick]
[chain RQK RT kick GND]
* reset line
XMQRN pr NB GND GND [fet MQRN]
XMQRD pr pr VIN VIN [fet MQRD]
XMQRW RSTB pr VIN VIN [fet MQRW]
XMQRU RSTB ON VIN VIN [fet MQRU]
XMQRA RSTB fa GND GND [fet MQRA]
XMQRE RSTB fe GND GND [fet MQRE]
XMQRK RSTB RT kick GND [fet MQRK]
XMQIN RST RSTB GND GND [fet MQIN]
XMQIP RST RSTB VIN VIN [fet MQIP]
.ends ldo_por

.subckt ldo VIN VOUT VSNS GND VREF EN VDDL
xls VIN VDDL EN on off GND ls
xbias VDDL EN off nb GND rt ldo_bias
xpor VIN VDDL VREF nb off on rt rst rstb GND ldo_por
xss VIN GND VREF fb nb on rst rstb g sref sfb boost ldo_ss
xota VIN GND sref sfb g a nb boost ldo_ota
xcomp VIN GND a zg g ldo_comp
xzero VIN g zg GND ldo_zero
xdiv VSNS VOUT fb GND ldo_div
xpass VIN g on VOUT ldo_pass
.ends ldo
