* Design review, second review, case 2: does a resistor-defined bias follow its supply?
*
* Shows: the current of a resistor fed diode-connected thick-oxide NMOS
* (sky130_fd_pr__nfet_g5v0d10v5, W 10 um, L 2 um) at three VDDL points
* (1.62 / 1.80 / 1.98 V) and at the two VIN ends (3.0 / 4.3 V), with the
* ratios I(1.98)/I(1.62) and I(4.3)/I(3.0).
* Resistors are the kit's sky130_fd_pr__res_high_po_0p35 (no ideal R):
*   RL l=81.5 um  -> ~82 kohm, ~10 uA at VDDL = 1.80 V
*   RH l=261  um  -> ~263 kohm, ~10 uA at VIN  = 3.60 V (cell nominal)
* Corner tt, 27 C. Single threaded (see .spiceinit beside this deck).
*
* @PDK_ROOT@ is replaced by the kit's path when `make studies` copies this
* deck into build/studies/ (ngspice does not expand environment variables).
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* branch fed from VDDL
VDDL vddl 0 1.8
XRL  vddl dl 0 sky130_fd_pr__res_high_po_0p35 l=81.5
XML  dl dl 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2

* same diode fed from VIN
VIN  vin 0 3.6
XRH  vin dh 0 sky130_fd_pr__res_high_po_0p35 l=261
XMH  dh dh 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2

.control
set num_threads=1
* nominal points (sizing check)
op
let inl = -i(vddl)
let inh = -i(vin)
echo "nominal: I(VDDL=1.80) = $&inl A, Vgs = $&v(dl) V"
echo "nominal: I(VIN=3.60)  = $&inh A, Vgs = $&v(dh) V"

* VDDL branch: 1.62, 1.80, 1.98 V
dc VDDL 1.62 1.98 0.18
let il = -i(vddl)
print vddl il v(dl)
let rl = il[2]/il[0]
* supply intercept V0 of the straight line through the end points
let v0l = (1.62*il[2] - 1.98*il[0])/(il[2] - il[0])
echo "I(1.98)/I(1.62) = $&rl   (line through the two ends meets I = 0 at VDDL = $&v0l V)"

* VIN branch: 3.0, 4.3 V
dc VIN 3.0 4.3 1.3
let ih = -i(vin)
print vin ih v(dh)
let rh = ih[1]/ih[0]
let v0h = (3.0*ih[1] - 4.3*ih[0])/(ih[1] - ih[0])
echo "I(4.3)/I(3.0) = $&rh   (line through the two ends meets I = 0 at VIN = $&v0h V)"
.endc
.end
