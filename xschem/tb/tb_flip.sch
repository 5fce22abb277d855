v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flip: EN pulses from 0 to VDDL; OUT over VIN 1 us after each edge} -160 -160 0 0 0.4 0.4 {}
C {ls.sym} 0 0 0 0 {name=Xdut}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=VDDL}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=EN}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=0}
C {lab_pin.sym} 80 0 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 80 20 0 1 {name=l6 lab=OUTB}
C {vsource.sym} -400 0 0 0 {name=VIN value=CACE\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l20 lab=VIN}
C {lab_pin.sym} -400 30 0 0 {name=l21 lab=0}
C {vsource.sym} -300 0 0 0 {name=VDDL value=CACE\{vddl\} savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l22 lab=VDDL}
C {lab_pin.sym} -300 30 0 0 {name=l23 lab=0}
C {vsource.sym} -200 0 0 0 {name=VEN value=\"pulse(0 CACE\{vddl\} 2u 10n 10n 3u 10u)\" savecurrent=false}
C {lab_pin.sym} -200 -30 0 0 {name=l24 lab=EN}
C {lab_pin.sym} -200 30 0 0 {name=l25 lab=0}
C {capa.sym} 240 0 0 0 {name=COUT m=1 value=50f}
C {lab_pin.sym} 240 -30 0 1 {name=l26 lab=OUT}
C {lab_pin.sym} 240 30 0 1 {name=l27 lab=0}
C {capa.sym} 360 0 0 0 {name=COUTB m=1 value=50f}
C {lab_pin.sym} 360 -30 0 1 {name=l28 lab=OUTB}
C {lab_pin.sym} 360 30 0 1 {name=l29 lab=0}
C {code_shown.sym} -400 240 0 0 {name=measure only_toplevel=false value=".param vddl=1.62
.control
* the largest step is EN's 10 ns edge; the truncation error taken at its
* face value (trtol 1, not 7) sets the steps inside it, where the delays lie
option trtol=1
tran 1n 8u 0 10n
meas tran vhigh find v(out) at=3.01u
meas tran vlow find v(out) at=6.02u
meas tran vsupply find v(vin) at=1u
let highfrac = vhigh / vsupply
let lowfrac = vlow / vsupply
meas tran vlow_side find v(vddl) at=1u
let halfin = vlow_side / 2
let halfout = vsupply / 2
* a shifter that does not flip has no delay: the fractions are printed
* first, and a delay only where its measure found one
let tup = 0
let tdown = 0
meas tran tup trig v(en) val=$&halfin rise=1 targ v(out) val=$&halfout rise=1
meas tran tdown trig v(en) val=$&halfin fall=1 targ v(out) val=$&halfout fall=1
echo \\"high_frac = $&highfrac\\"
echo \\"low_frac = $&lowfrac\\"
if tup > 0
  let upns = tup * 1e9
  echo \\"t_up_ns = $&upns\\"
end
if tdown > 0
  let downns = tdown * 1e9
  echo \\"t_down_ns = $&downns\\"
end
.endc"}
