v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stb: loop gain by Tian's probe between VOUT and VSNS, 1 uF with 30 mOhm ESR} -160 -160 0 0 0.4 0.4 {}
C {ldo.sym} 0 0 0 0 {name=Xdut}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=0}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=VREF}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=VDDL}
C {lab_pin.sym} -80 80 0 0 {name=l5 lab=VDDL}
C {lab_pin.sym} 80 0 0 1 {name=l6 lab=VOUT}
C {lab_pin.sym} 80 20 0 1 {name=l7 lab=VSNS}
C {vsource.sym} -400 0 0 0 {name=VIN value=CACE\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l8 lab=VIN}
C {lab_pin.sym} -400 30 0 0 {name=l9 lab=0}
C {vsource.sym} -300 0 0 0 {name=VREF value=0.9 savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} -300 30 0 0 {name=l11 lab=0}
C {vsource.sym} -400 120 0 0 {name=VDDL value=CACE\{vddl\} savecurrent=false}
C {lab_pin.sym} -400 90 0 0 {name=l12 lab=VDDL}
C {lab_pin.sym} -400 150 0 0 {name=l13 lab=0}
C {isource.sym} 240 0 0 0 {name=ILOAD value=CACE\{iload\}}
C {lab_pin.sym} 240 -30 0 1 {name=l14 lab=VOUT}
C {lab_pin.sym} 240 30 0 1 {name=l15 lab=0}
C {capa.sym} 360 0 0 0 {name=COUT m=1 value=1u}
C {lab_pin.sym} 360 -30 0 1 {name=l16 lab=VOUT}
C {lab_pin.sym} 360 30 0 1 {name=l17 lab=esr}
C {res.sym} 360 100 0 0 {name=RESR m=1 value=0.03}
C {lab_pin.sym} 360 70 0 1 {name=l18 lab=esr}
C {lab_pin.sym} 360 130 0 1 {name=l19 lab=0}
C {vsource.sym} 480 0 0 0 {name=Vprb value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 480 -30 0 1 {name=l20 lab=VSNS}
C {lab_pin.sym} 480 30 0 1 {name=l21 lab=VOUT}
C {isource.sym} 600 0 0 0 {name=Iprb value="dc 0 ac 0"}
C {lab_pin.sym} 600 -30 0 1 {name=l22 lab=0}
C {lab_pin.sym} 600 30 0 1 {name=l23 lab=VOUT}
C {code_shown.sym} -400 240 0 0 {name=measure only_toplevel=false value=".param vddl=1.8 iload=0
.control
* two runs of Tian's probe: the series source, then the shunt current
ac dec 40 0.01 1e9
set vrun = $curplot
alter @vprb[acmag] = 0
alter @iprb[acmag] = 1
ac dec 40 0.01 1e9
set irun = $curplot
* the voltage and current return ratios, combined by Middlebrook's rule
let tv = -\{$vrun\}.v(vout) / \{$vrun\}.v(vsns)
let ti = -(1 + \{$irun\}.i(vprb)) / \{$irun\}.i(vprb)
let loop = (tv * ti - 1) / (tv + ti + 2)
let mag = db(loop)
let phase = 180 / pi * cph(loop)
let freq = real(frequency)
let points = length(freq)
let dcgain = mag[0]
let dcphase = phase[0]
echo \\"stb_dc_gain_db = $&dcgain\\"
echo \\"stb_dc_phase_deg = $&dcphase\\"
* every unity-gain crossing gives a phase margin, every -180 degree
* crossing (modulo 360) a gain margin; the least of each is printed
let pm = 1e6
let fpm = 0
let gm = 1e6
let unity = 0
let turns = 0
* each point is read only where the sign of the gain or the turn of the
* phase changes, which whole-vector operations find first, because the
* interpreted loop is most of the bench's time
let above = mag ge 0
let turn = floor((phase + 180) / 360)
let edge = abs(above[1, points - 1] - above[0, points - 2]) + abs(turn[1, points - 1] - turn[0, points - 2])
let i = 1
while i < points
  if edge[i - 1] > 0
    let a = mag[i - 1]
    let b = mag[i]
    if (a >= 0 and b < 0) or (a < 0 and b >= 0)
      let x = a / (a - b)
      let p = 180 + phase[i - 1] + x * (phase[i] - phase[i - 1])
      let unity = unity + 1
      if p < pm
        let pm = p
        let fpm = exp(ln(freq[i - 1]) + x * (ln(freq[i]) - ln(freq[i - 1])))
      end
    end
    let u = floor((phase[i - 1] + 180) / 360)
    let w = floor((phase[i] + 180) / 360)
    if u ne w
      let k = u
      if w > u
        let k = w
      end
      let x = (phase[i - 1] - (360 * k - 180)) / (phase[i - 1] - phase[i])
      let g = -(a + x * (b - a))
      let turns = turns + 1
      if g < gm
        let gm = g
      end
    end
  end
  let i = i + 1
end
echo \\"unity_crossings = $&unity\\"
echo \\"phase_crossings = $&turns\\"
* a loop that is not negative feedback at DC, or that never crosses
* 0 dB, gets no phase margin, so that its row fails; a condition that
* ngspice cannot evaluate counts as false, so the margins are printed
* only from inside conditions that held
let pmok = 0
if unity > 0
  if dcgain > 0
    if abs(dcphase) <= 90
      let pmok = 1
    end
  end
end
let gmok = 0
if turns > 0
  let gmok = 1
end
if pmok > 0
  echo \\"pm_deg = $&pm\\"
  echo \\"ugf_hz = $&fpm\\"
else
  echo \\"stb: no phase margin: DC gain $&dcgain dB, DC phase $&dcphase degrees, $&unity unity-gain crossings\\"
end
if gmok > 0
  echo \\"gm_db = $&gm\\"
else
  echo \\"stb: no gain margin: the phase never reaches -180 degrees below 1 GHz\\"
end
.endc"}
