v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup: EN rises from 0 to VDDL in tedge, VIN 3.7 V, 90 Ohm load (20 mA at 1.8 V)} -160 -160 0 0 0.4 0.4 {}
C {ldo.sym} 0 0 0 0 {name=Xdut}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=0}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=VREF}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=EN}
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
C {res.sym} 240 0 0 0 {name=RLOAD m=1 value=90}
C {lab_pin.sym} 240 -30 0 1 {name=l14 lab=VOUT}
C {lab_pin.sym} 240 30 0 1 {name=l15 lab=0}
C {capa.sym} 360 0 0 0 {name=COUT m=1 value=1u}
C {lab_pin.sym} 360 -30 0 1 {name=l16 lab=VOUT}
C {lab_pin.sym} 360 30 0 1 {name=l17 lab=esr}
C {res.sym} 360 100 0 0 {name=RESR m=1 value=0.03}
C {lab_pin.sym} 360 70 0 1 {name=l18 lab=esr}
C {lab_pin.sym} 360 130 0 1 {name=l19 lab=0}
C {vsource.sym} -300 120 0 0 {name=VEN value=\"pulse(0 CACE\{vddl\} 10u \{tedge\} \{tedge\} 1 2)\" savecurrent=false}
C {lab_pin.sym} -300 90 0 0 {name=l30 lab=EN}
C {lab_pin.sym} -300 150 0 0 {name=l31 lab=0}
C {code_shown.sym} -400 240 0 0 {name=measure only_toplevel=false value=".param vddl=1.8 tedge=1u
.csparam tmid=\{10u + tedge / 2\}
.csparam tstop=\{10u + tedge + 190u\}
.csparam tlast=\{10u + tedge + 180u\}
.control
* the largest step is EN's fastest edge, 1 us; trtol 1 (not 7) sets the
* steps inside it and through the overshoot
option trtol=1
tran 20n $&tstop 0 1u
meas tran vbefore avg v(vout) from=5u to=10u
meas tran vfinal avg v(vout) from=$&tlast to=$&tstop
meas tran vpeak max v(vout) from=10u to=$&tstop
let lower = 0.98 * vfinal
let upper = 1.02 * vfinal
meas tran vmin min v(vout) from=$&tmid to=$&tstop
* the last time VOUT enters the 2 % band, from below or from above
let tstart = tmid
if vmin < lower
  meas tran tin when v(vout)=$&lower rise=last from=$&tmid to=$&tstop
  let tstart = tin
end
if vpeak > upper
  meas tran tout when v(vout)=$&upper fall=last from=$&tmid to=$&tstop
  if tout > tstart
    let tstart = tout
  end
end
let startus = (tstart - tmid) * 1e6
* the first time VOUT reaches 90 % of its final value: from there to t_start
* VOUT follows the soft start's exponential (the hand check of its RC)
let v90 = 0.9 * vfinal
meas tran t90 when v(vout)=$&v90 rise=1 from=$&tmid to=$&tstop
let t90us = (t90 - tmid) * 1e6
echo \\"t_start_us = $&startus\\"
echo \\"vout_peak_v = $&vpeak\\"
echo \\"startup_vout_off_v = $&vbefore\\"
echo \\"startup_vout_final_v = $&vfinal\\"
echo \\"startup_t90_us = $&t90us\\"
.endc"}
