v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls off: VIN ramps with EN = VDDL = 0 (A); EN and VDDL fall together while OUT is high (B)} -160 -160 0 0 0.4 0.4 {}
C {ls.sym} 0 0 0 0 {name=Xramp}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=VA}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=0}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=0}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=0}
C {lab_pin.sym} 80 0 0 1 {name=l5 lab=OA}
C {lab_pin.sym} 80 20 0 1 {name=l6 lab=OBA}
C {ls.sym} 0 200 0 0 {name=Xlost}
C {lab_pin.sym} -80 200 0 0 {name=l7 lab=VIN}
C {lab_pin.sym} -80 220 0 0 {name=l8 lab=VDB}
C {lab_pin.sym} -80 240 0 0 {name=l9 lab=VDB}
C {lab_pin.sym} -80 260 0 0 {name=l10 lab=0}
C {lab_pin.sym} 80 200 0 1 {name=l11 lab=OB}
C {lab_pin.sym} 80 220 0 1 {name=l12 lab=OBB}
C {vsource.sym} -400 0 0 0 {name=VINA value=\"pwl(0 0 100u CACE\{vdd\})\" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l40 lab=VA}
C {lab_pin.sym} -400 30 0 0 {name=l41 lab=0}
C {vsource.sym} -300 0 0 0 {name=VIN value=CACE\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l42 lab=VIN}
C {lab_pin.sym} -300 30 0 0 {name=l43 lab=0}
C {vsource.sym} -200 0 0 0 {name=VDB value=\"pwl(0 CACE\{vddl\} 20u CACE\{vddl\} 20.1u 0)\" savecurrent=false}
C {lab_pin.sym} -200 -30 0 0 {name=l44 lab=VDB}
C {lab_pin.sym} -200 30 0 0 {name=l45 lab=0}
C {capa.sym} 240 0 0 0 {name=CA m=1 value=50f}
C {lab_pin.sym} 240 -30 0 1 {name=l46 lab=OA}
C {lab_pin.sym} 240 30 0 1 {name=l47 lab=0}
C {capa.sym} 360 0 0 0 {name=CB m=1 value=50f}
C {lab_pin.sym} 360 -30 0 1 {name=l48 lab=OB}
C {lab_pin.sym} 360 30 0 1 {name=l49 lab=0}
C {code_shown.sym} -400 240 0 0 {name=measure only_toplevel=false value=".param vddl=1.62
.control
* the largest step is VDDL's 100 ns fall; trtol 1 (not 7) keeps OUT's
* error after it under a microvolt
option trtol=1
tran 10n 130u 0 100n
meas tran vramp find v(oa) at=125u
meas tran vbefore find v(ob) at=19u
meas tran vlost find v(ob) at=30.1u
meas tran vsupply find v(vin) at=1u
let lowfrac = vramp / vsupply
let lostfrac = vlost / vsupply
let beforefrac = vbefore / vsupply
echo \\"low_frac = $&lowfrac\\"
echo \\"lost_frac = $&lostfrac\\"
echo \\"before_frac = $&beforefrac\\"
.endc"}
