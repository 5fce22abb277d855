v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vinstep: VIN steps from 3.0 to 4.3 V and back in tedge while the regulator runs, load iload at 1.8 V} -160 -160 0 0 0.4 0.4 {}
C {ldo.sym} 0 0 0 0 {name=Xdut}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=0}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=VREF}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=VDDL}
C {lab_pin.sym} -80 80 0 0 {name=l5 lab=VDDL}
C {lab_pin.sym} 80 0 0 1 {name=l6 lab=VOUT}
C {lab_pin.sym} 80 20 0 1 {name=l7 lab=VOUT}
C {vsource.sym} -400 0 0 0 {name=VIN value=\"pwl(0 3.0 20u 3.0 \{20u+tedge\} 4.3 170u 4.3 \{170u+tedge\} 3.0)\" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l8 lab=VIN}
C {lab_pin.sym} -400 30 0 0 {name=l9 lab=0}
C {vsource.sym} -300 0 0 0 {name=VREF value=0.9 savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} -300 30 0 0 {name=l11 lab=0}
C {vsource.sym} -400 120 0 0 {name=VDDL value=CACE\{vddl\} savecurrent=false}
C {lab_pin.sym} -400 90 0 0 {name=l12 lab=VDDL}
C {lab_pin.sym} -400 150 0 0 {name=l13 lab=0}
C {res.sym} 240 0 0 0 {name=RLOAD m=1 value=\{1.8/(iload+1n)\}}
C {lab_pin.sym} 240 -30 0 1 {name=l14 lab=VOUT}
C {lab_pin.sym} 240 30 0 1 {name=l15 lab=0}
C {capa.sym} 360 0 0 0 {name=COUT m=1 value=1u}
C {lab_pin.sym} 360 -30 0 1 {name=l16 lab=VOUT}
C {lab_pin.sym} 360 30 0 1 {name=l17 lab=esr}
C {res.sym} 360 100 0 0 {name=RESR m=1 value=0.03}
C {lab_pin.sym} 360 70 0 1 {name=l18 lab=esr}
C {lab_pin.sym} 360 130 0 1 {name=l19 lab=0}
C {code_shown.sym} -400 240 0 0 {name=measure only_toplevel=false value=".param vddl=1.8 iload=0.02 tedge=1u
.csparam tstop=\{320u + tedge\}
.control
* the largest step is VIN's edge, 1 us, with trtol 1 (not 7)
option trtol=1
tran 100n $&tstop 0 1u
meas tran vbefore avg v(vout) from=10u to=20u
meas tran vpeak max v(vout) from=20u to=$&tstop
meas tran vmin min v(vout) from=20u to=$&tstop
echo \\"vinstep_peak_v = $&vpeak\\"
echo \\"vinstep_min_v = $&vmin\\"
echo \\"vinstep_vout_before_v = $&vbefore\\"
.endc"}
