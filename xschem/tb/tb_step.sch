v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {step: load from 0.1 to 20 mA and back, 1 us edges, VIN 3.7 V} -160 -160 0 0 0.4 0.4 {}
C {ldo.sym} 0 0 0 0 {name=Xdut}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=0}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=VREF}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=VDDL}
C {lab_pin.sym} -80 80 0 0 {name=l5 lab=VDDL}
C {lab_pin.sym} 80 0 0 1 {name=l6 lab=VOUT}
C {lab_pin.sym} 80 20 0 1 {name=l7 lab=VOUT}
C {vsource.sym} -400 0 0 0 {name=VIN value=CACE\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l8 lab=VIN}
C {lab_pin.sym} -400 30 0 0 {name=l9 lab=0}
C {vsource.sym} -300 0 0 0 {name=VREF value=0.9 savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} -300 30 0 0 {name=l11 lab=0}
C {vsource.sym} -400 120 0 0 {name=VDDL value=CACE\{vddl\} savecurrent=false}
C {lab_pin.sym} -400 90 0 0 {name=l12 lab=VDDL}
C {lab_pin.sym} -400 150 0 0 {name=l13 lab=0}
C {isource.sym} 240 0 0 0 {name=ILOAD value=\"pulse(0.0001 0.02 100u 1u 1u 200u 1)\"}
C {lab_pin.sym} 240 -30 0 1 {name=l14 lab=VOUT}
C {lab_pin.sym} 240 30 0 1 {name=l15 lab=0}
C {capa.sym} 360 0 0 0 {name=COUT m=1 value=1u}
C {lab_pin.sym} 360 -30 0 1 {name=l16 lab=VOUT}
C {lab_pin.sym} 360 30 0 1 {name=l17 lab=esr}
C {res.sym} 360 100 0 0 {name=RESR m=1 value=0.03}
C {lab_pin.sym} 360 70 0 1 {name=l18 lab=esr}
C {lab_pin.sym} 360 130 0 1 {name=l19 lab=0}
C {code_shown.sym} -400 240 0 0 {name=measure only_toplevel=false value=".param vddl=1.8
.control
* the step down is slow to settle: the pass device cannot sink, so VOUT
* falls back only as fast as the light load discharges the 1 uF
* the largest step is the load's 1 us edge, with trtol 1 (not 7)
option trtol=1
tran 10n 1.3m 0 1u
meas tran vbefore avg v(vout) from=90u to=100u
meas tran vlow min v(vout) from=100u to=300u
let near = vlow + 1e-4
meas tran tlow when v(vout)=$&near fall=1 from=100u to=300u
meas tran vhigh max v(vout) from=301u to=1.3m
meas tran vend avg v(vout) from=1.29m to=1.3m
let undershoot = (vbefore - vlow) * 1000
let overshoot = (vhigh - vbefore) * 1000
let above = vbefore * 1.01
meas tran tsettle when v(vout)=$&above fall=last from=301u to=1.3m
let settle = (tsettle - 301e-6) * 1e6
let tlowus = (tlow - 100e-6) * 1e6
echo \\"undershoot_mv = $&undershoot\\"
echo \\"overshoot_mv = $&overshoot\\"
echo \\"settle_us = $&settle\\"
echo \\"step_vlow_v = $&vlow\\"
echo \\"step_tlow_us = $&tlowus\\"
echo \\"step_vend_v = $&vend\\"
.endc"}
