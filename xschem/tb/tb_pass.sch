v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pass: VIN - VOUT of the pass part, gate grounded, 20 mA, against one kit device of MP's size} -160 -160 0 0 0.4 0.4 {}
C {ldo_pass.sym} 0 0 0 0 {name=Xdut}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=0}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=VIN}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=VOUT}
C {vsource.sym} -400 0 0 0 {name=VIN value=CACE\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l5 lab=VIN}
C {lab_pin.sym} -400 30 0 0 {name=l6 lab=0}
C {isource.sym} 240 0 0 0 {name=ILOAD value=CACE\{iload\}}
C {lab_pin.sym} 240 -30 0 1 {name=l7 lab=VOUT}
C {lab_pin.sym} 240 30 0 1 {name=l8 lab=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MREF W=2000 L=0.5 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=vref}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=0}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VIN}
C {isource.sym} 560 0 0 0 {name=IREF value=CACE\{iload\}}
C {lab_pin.sym} 560 -30 0 1 {name=l13 lab=vref}
C {lab_pin.sym} 560 30 0 1 {name=l14 lab=0}
C {code_shown.sym} -400 240 0 0 {name=measure only_toplevel=false value=".param iload=0.02
.control
op
let drop = (v(vin) - v(vout)) * 1000
let device = (v(vin) - v(vref)) * 1000
let wiring = drop - device
echo \\"drop_mv = $&drop\\"
echo \\"device_mv = $&device\\"
echo \\"wiring_mv = $&wiring\\"
.endc"}
