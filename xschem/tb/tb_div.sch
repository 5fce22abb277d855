v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div: FB / VSNS of the divider part, and the current of its load RL} -160 -160 0 0 0.4 0.4 {}
C {ldo_div.sym} 0 0 0 0 {name=Xdut}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=VSNS}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=VOUT}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=0}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=FB}
C {vsource.sym} -400 0 0 0 {name=VSNS value=1.8 savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l5 lab=VSNS}
C {lab_pin.sym} -400 30 0 0 {name=l6 lab=0}
C {vsource.sym} -300 0 0 0 {name=VOUT value=1.8 savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l7 lab=VOUT}
C {lab_pin.sym} -300 30 0 0 {name=l8 lab=0}
C {code_shown.sym} -400 240 0 0 {name=measure only_toplevel=false value=".control
op
let ratio = v(fb) / v(vsns)
let error = (ratio / 0.5 - 1) * 100
let rdiv = v(vsns) / (-i(vsns)) / 1000
let rload = v(vout) / (-i(vout)) / 1000
echo \\"ratio = $&ratio\\"
echo \\"ratio_error_pct = $&error\\"
echo \\"r_divider_kohm = $&rdiv\\"
echo \\"r_load_kohm = $&rload\\"
.endc"}
