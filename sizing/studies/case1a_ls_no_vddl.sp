* Design review, second review, case 1a: level shifter state when VDDL is absent
*
* Shows: with VDDL = 0 and EN = 0 both pull-downs are off, so nothing in
* the circuit chooses the latch state.
*   X0: VIN ramped 0 -> 4.3 V in 100 us; where do OUT/OUTB settle?
*   X1: VIN = 4.3 V, .op with no hint
*   X2: VIN = 4.3 V, .op with .nodeset OUT = 0     (and .ic OUT = 0 in tran)
*   X3: VIN = 4.3 V, .op with .nodeset OUT = 4.3 V (and .ic OUT = 4.3 in tran)
*   X4: as X0 with 1 fF more on OUT (e.g. the next gate): does the result flip?
* If X2 and X3 both converge and hold, the latch has two valid states and
* its power-up state is undefined (set by mismatch, coupling, history).
* Copies are independent; they only share the ideal test sources.
* Corner tt, 27 C. Single threaded (see .spiceinit beside this deck).
*
* @PDK_ROOT@ is replaced by the kit's path when `make studies` copies this
* deck into build/studies/ (ngspice does not expand environment variables).
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ls_cell.inc
.temp 27
* The nodes studied here move on fA-to-pA leakage. The default gmin (1e-12 S,
* placed across every junction) injects pA of its own and would set the
* "low" node near 1.07 V; gmin 1e-15 S leaves the kit's device leakage in
* charge. abstol lowered to match.
.option gmin=1e-15 abstol=1e-16

VDDL vddl 0 0
VEN  en   0 0
VINR vinr 0 pwl(0 0 100u 4.3)
VIN  vin  0 4.3

X0 vinr vddl en out0 outb0 ls_en
X1 vin  vddl en out1 outb1 ls_en
X2 vin  vddl en out2 outb2 ls_en
X3 vin  vddl en out3 outb3 ls_en
X4 vinr vddl en out4 outb4 ls_en
CL4 out4 0 1f

.nodeset v(out2)=0   v(outb2)=4.3
.nodeset v(out3)=4.3 v(outb3)=0
.ic v(out2)=0   v(outb2)=4.3
.ic v(out3)=4.3 v(outb3)=0

.control
set num_threads=1
op
echo "op, VIN 4.3 V, VDDL 0, EN 0:"
echo "  X1 no hint     : OUT = $&v(out1) V  OUTB = $&v(outb1) V  ENB = $&v(x1.enb) V"
echo "  X2 nodeset 0   : OUT = $&v(out2) V  OUTB = $&v(outb2) V"
echo "  X3 nodeset VIN : OUT = $&v(out3) V  OUTB = $&v(outb3) V"
let iin = -i(vin)
echo "  VIN current, three copies: $&iin A"

tran 100n 2m
* ramp copy X0: at the end of the ramp and after 1.9 ms at VIN 4.3 V
meas tran out0_100u  find v(out0)  at=100u
meas tran outb0_100u find v(outb0) at=100u
meas tran out0_2m    find v(out0)  at=2m
meas tran outb0_2m   find v(outb0) at=2m
* where the two ramp nodes part (if they do)
let dsplit0 = abs(v(out0) - v(outb0))
meas tran vin_split0 find v(vinr) when dsplit0=0.5 rise=1
* ramp copy X4 (1 fF extra on OUT)
meas tran out4_100u  find v(out4)  at=100u
meas tran outb4_100u find v(outb4) at=100u
meas tran out4_2m    find v(out4)  at=2m
meas tran outb4_2m   find v(outb4) at=2m
let dsplit4 = abs(v(out4) - v(outb4))
meas tran vin_split4 find v(vinr) when dsplit4=0.5 rise=1
* copies started at their op point (X1) or at .ic (X2, X3): do they hold?
meas tran out1_2m  find v(out1)  at=2m
meas tran outb1_2m find v(outb1) at=2m
meas tran out2_2m  find v(out2)  at=2m
meas tran outb2_2m find v(outb2) at=2m
meas tran out3_2m  find v(out3)  at=2m
meas tran outb3_2m find v(outb3) at=2m
.endc
.end
