* Design review, second review, case 1b: level shifter with a weak pull-down on OUT
*
* Adds MW (nfet_g5v0d10v5 W 0.42 L 8, OUT -> GND, gate at VIN) to the cell
* of ls_cell.inc and shows:
*   W0 : VDDL = 0, EN = 0, VIN ramp 0 -> 4.3 V in 100 us: where OUT settles
*   W1a/W1b : as W0 with 6 fF / 7 fF extra on OUTB (a load imbalance that
*        pushes towards OUT high): how much imbalance does MW absorb?
*   W2 : VDDL = 0, EN = 0, VIN = 4.3 V, started with OUT = VIN (.nodeset/.ic):
*        can MW pull an OUT-high state down, or only bias the power-up?
*   P3/W3 : VIN 4.3, VDDL 1.62, EN high, static: OUT/VIN and the current
*        MW costs (plain cell P3 against cell with MW, W3)
*   P4/W4 : VIN 4.3, VDDL 1.62, EN pulsed 0 -> 1.62 -> 0: does MW fight
*        the normal flip? (delays EN 50 % -> OUT 50 % of VIN)
*   W5 : VIN 4.3, EN tied to VDDL, VDDL falls 1.62 -> 0 (300..400 us):
*        state of OUT after VDDL is lost with the block enabled
* Copies are independent; they only share the ideal test sources.
* Corner tt, 27 C. Single threaded (see .spiceinit beside this deck).
*
* @PDK_ROOT@ is replaced by the kit's path when `make studies` copies this
* deck into build/studies/ (ngspice does not expand environment variables).
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ls_cell.inc
.temp 27
* Leakage-level nodes: keep gmin below the devices' off currents (see case1a).
.option gmin=1e-15 abstol=1e-16

* weak pull-down MW, gate at VIN
.subckt wpd vin out
XMW out vin 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8
.ends wpd

* sources
V0    z     0 0
VINR  vinr  0 pwl(0 0 100u 4.3)
VIN   vin   0 4.3
VINP3 vinp3 0 4.3
VINW3 vinw3 0 4.3
VDDL  vddl  0 1.62
VENP  enp   0 pulse(0 1.62 20u 1n 1n 20u 100u)
VDDLD vddld 0 pwl(0 1.62 300u 1.62 400u 0)

* W0, W1a, W1b: power-up ramp without VDDL
X0   vinr z z out0 outb0 ls_en
XW0  vinr out0 wpd
X1a  vinr z z out1a outb1a ls_en
XW1a vinr out1a wpd
CB1a outb1a 0 6f
X1b  vinr z z out1b outb1b ls_en
XW1b vinr out1b wpd
CB1b outb1b 0 7f
* W2: VDDL absent, forced OUT-high start
X2  vin z z out2 outb2 ls_en
XW2 vin out2 wpd
.nodeset v(out2)=4.3 v(outb2)=0
.ic      v(out2)=4.3 v(outb2)=0
* P3, W3: static, EN high, VDDL 1.62
XP3 vinp3 vddl vddl outp3 outbp3 ls_en
X3  vinw3 vddl vddl out3 outb3 ls_en
VSW3 out3 mw3 0
XW3 vinw3 mw3 wpd
* P4, W4: normal flip at VDDL 1.62
XP4 vin vddl enp outp4 outbp4 ls_en
X4  vin vddl enp out4 outb4 ls_en
XW4 vin out4 wpd
* W5: VDDL lost while enabled (EN = VDDL)
X5  vin vddld vddld out5 outb5 ls_en
XW5 vin out5 wpd

.control
set num_threads=1
op
let ip3 = -i(vinp3)
let iw3 = -i(vinw3)
let imw = i(vsw3)
let rat = v(out3)/4.3
echo "op VIN 4.3, VDDL 1.62, EN high:"
echo "  plain P3 : OUT = $&v(outp3) V, OUTB = $&v(outbp3) V, I(VIN) = $&ip3 A"
echo "  + MW  W3 : OUT = $&v(out3) V, OUTB = $&v(outb3) V, I(VIN) = $&iw3 A"
echo "  MW drain current = $&imw A, OUT/VIN = $&rat"
echo "op VIN 4.3, VDDL 0, EN 0, nodeset OUT = VIN:"
echo "  W2 : OUT = $&v(out2) V, OUTB = $&v(outb2) V"

tran 20n 600u
* W0, W1 power-up without VDDL
meas tran out0_100u find v(out0) at=100u
meas tran outb0_100u find v(outb0) at=100u
meas tran out1a_100u find v(out1a) at=100u
meas tran out1b_100u find v(out1b) at=100u
meas tran out0_end find v(out0) at=600u
meas tran out1a_end find v(out1a) at=600u
meas tran out1b_end find v(out1b) at=600u
* W2 forced OUT high, VDDL absent
meas tran out2_end find v(out2) at=600u
* P4, W4 flip: EN rises at 20 us, falls at 40 us
meas tran tup_p4 trig v(enp) val=0.81 rise=1 targ v(outp4) val=2.15 rise=1
meas tran tup_w4 trig v(enp) val=0.81 rise=1 targ v(out4)  val=2.15 rise=1
meas tran tdn_p4 trig v(enp) val=0.81 fall=1 targ v(outp4) val=2.15 fall=1
meas tran tdn_w4 trig v(enp) val=0.81 fall=1 targ v(out4)  val=2.15 fall=1
meas tran out4_hi find v(out4) at=38u
meas tran out4_lo find v(out4) at=58u
* W5 VDDL lost with EN high
meas tran out5_before find v(out5) at=290u
meas tran out5_end    find v(out5) at=600u
meas tran outb5_end   find v(outb5) at=600u
.endc
.end
