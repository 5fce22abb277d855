# Regulator design

The regulator `ldo` turns one Li-ion cell (VIN 3.0 to 4.3 V) into 1.8 V for
0 to 20 mA into an external 1 uF. It is a two-stage error amplifier driving a
`pfet_g5v0d10v5` pass device of 2000 um, with VOUT divided by two and held
to the 0.9 V VREF pin. Its schematics are in `xschem/`; every size is typed
once, in the table of `xschem/gen_ldo.tcl`, which writes the schematics and
symbols.

| pin | role |
|---|---|
| VIN | battery, 3.0 to 4.3 V |
| VOUT | 1.8 V output, drain of the pass device |
| VSNS | top of the divider, joined to VOUT outside the block |
| GND | ground |
| VREF | 0.9 V reference |
| EN | enable, 1.8 V domain |
| VDDL | 1.8 V control supply, 1.62 to 1.98 V |

## Circuit

`ldo_bias` makes the reference current from VDDL: a `pfet_01v8` switch and
about 220 kOhm of `res_high_po` feed the diode-connected `nfet_g5v0d10v5` M8,
which gives 5 uA at VDDL 1.8 V, tt 27 C. EN, inverted by a `nfet_01v8` and
`pfet_01v8` inverter on VDDL, turns the switch on; while EN is low, MOFF,
driven by the level shifter's OUTB from the battery domain, holds every NMOS
sink off, with VDDL or without. Only sinks mirrored from M8
set currents in the VIN domain (design review R6). An NMOS switch in series
with M8 was tried first and left out: with its source at M8's gate it loses
its overdrive at ss -40 C and cuts the reference current.

`ldo_ota` is the error amplifier. The NMOS pair M1 and M2 (VREF on M1, the
divider's midpoint on M2, 1 uA each in weak inversion) works through the
cascodes MC1 and MC2 into the PMOS mirror M3, M4. The cascodes keep the
pair's drain and its overlap to the divider tap, about 230 fF, off node a.
Their gate sits one diode (MCD) above the tail node, fed with 0.5 uA by the
PMOS mirror MPB1, MPB2 from the sink MNB, so the pair's VDS follows the tail
over process and temperature. The tail M5 carries 2.5 uA, the pair's 2 uA and
MCD's 0.5 uA. The common-source PMOS M6 with the sink M7 (20 uA) drives the
pass gate. M6's W/L is 20 times M3's for 20 times the current, so node a sits
at the mirror diode's voltage and VOUT carries no systematic offset.

Rz (28 segments of `res_high_po` 0.35 x 100 um, about 2.8 MOhm) in series
with Cc (17 `cap_mim_m3_1` units of 30 x 30 um, 15,300 um2, about 31 pF)
sits across the second stage. The PMOS MZ (1/8 um) in parallel with Rz makes
the zero follow the load. `ldo_zero` drives its gate: the replica MR (1/0.5
um, its gate on the pass gate) carries 1/2000 of the pass current into the
mirror MRD, MRS, whose output pulls ZG down from VIN through the two PMOS
diodes MD1 and MD2. At no load ZG sits near VIN minus two thresholds and MZ
is off; as the load grows, ZG falls and MZ lowers Rz about eight times by
20 mA. The MiM's bottom plate (metal 3) faces Rz's node and its top plate
(capm, from metal 4) the pass gate; the layout keeps this (see Loop).

`ldo_div` holds R1 = R2, 16 segments of `res_high_po` 0.35 um x 10 um each,
from VSNS to ground, so VOUT = 2 VREF and about 5 uA flows at 1.8 V. RL, 3
segments of 0.35 x 13 um from VOUT to ground, is the minimum load: about
47 uA that does not depend on VDDL, which raises the pass device's gm at no
load. The level shifter `ls` and the pass gate's pull-up MPU hold the regulator
off while EN is low (section Level shifter and power-down).

### Soft start

Each input of the pair has one RC section. M1's gate (`sref`) is fed from
VREF through RSS, with CSS to ground, and M2's gate (`sfb`) from the divider
tap `fb` through RSF, with CSF from `sfb` to `fb`. Each section is 11
segments of `res_high_po_0p35` 0.35 x 100 um (1.1 MOhm) and 8 `cap_mim_m3_1`
units of 30 x 30 um (14.5 pF), about 16 us at tt 27 C. While reset is held,
MSV and MSF charge both gates to VIN, MSZ holds `fb` at 0 and MSG (20/0.5
um) pulls the pass gate to VIN against M7's 20 uA. After release both
sections decay with the same time constant, one toward VREF and one toward
`fb`, so the loop sets `fb` = VREF (1 - exp(-t/RC)) once it holds `fb`.
Until the pass gate has left VIN, VOUT and `fb` stay at 0 while `sfb` decays
toward `fb`, so for the first microseconds after release the pair is
switched fully and the pass gate is driven close to ground. VOUT jumps ahead
of the exponential and follows it from a few microseconds on (section
Start-up). At DC no current flows in either section. While `sref` is more
than a threshold above VREF, MBQ (gate on `sref`, source on VREF) and the
inverter behind it switch MBC (100/2 um from NB, five times M5's current)
onto the tail through MBS, so that the first stage can slew the pass gate at
fs -40 C within the start-up row; at DC MBQ has VGS = 0 and the boost is
off.

The power-on detector `ldo_por` holds the reset:

| pin | role |
|---|---|
| VIN, VDDL, GND | supplies |
| VREF | reference of both comparators |
| NB | bias of the tails and sinks, present while EN is high |
| OFF, ON | level shifter outputs |
| RT | VDDL through the bias switch MEN while EN is high (a port of `ldo_bias`) |
| RST, RSTB | reset, active high and active low |

A VIN divider, switched on by MQD while EN is high, feeds the NMOS pair MQA1,
MQA2 (100/0.5 um, 0.5 uA tail), which compares its tap with VREF. The tap's
upper section has a part of 4 segments that MQAH shorts while the VIN fault
is set, which gives the hysteresis. The same comparator on a VDDL divider
from RT raises a VDDL fault, without hysteresis. Either fault pulls RSTB low;
otherwise a 0.15 uA mirror holds it up, and MQRU pulls it to VIN while EN is
low. A one-shot holds the reset for a few microseconds after EN rises, which
lets the bias and both comparators settle and the precharge finish: when EN
rises, the shifter's OFF falls from VIN to 0 and pulls node `kick` through
CQK (two 30 x 30 um MiM units) below ground, so MQRK, whose gate is on RT
and whose source is `kick`, pulls RSTB low until RQK (10 segments, about
1 MOhm) brings `kick` back up to RT. With both on VDDL instead of RT the
operating point failed at ss -40 C, VDDL 1.98 V, and ngspice's transient
fallback gave a wrong state, which `tools/op_fallback.py` caught. OFF stays at 0 while EN is high, so
no step of VIN fires the one-shot. A first version fed CQK from ON, which
follows VIN while EN is high: a step of VIN from 3.0 to 4.3 V in 1 us then
fired a partial reset and carried VOUT to 3.67 V at sf -40 C (design review
record, fourth review, S1); the project row `vin_step_peak` and the planted
fault `kick_on` hold this. The detector
rests released when it has no bias, so ngspice's operating point never has
to cross the hysteresis (soft start study document, Convergence of the
operating point), and `tools/op_fallback.py` fails CI if any bench run falls
back to ngspice's transient operating point.

| threshold | rising (release) | falling (reset) |
|---|---|---|
| VIN, VDDL 1.62 to 1.98 V | 1.838 to 1.946 V | 1.662 to 1.743 V |
| VDDL with EN, VIN 3.0 and 3.7 V | 1.388 to 1.437 V | |

Thresholds where RSTB crosses, from ramps of VIN (0 to 2.4 V and back in
4 ms, 90 Ohm, at VDDL 1.62, 1.8 and 1.98 V) and of VDDL with EN (0 to 1.98 V
in 2 ms) at every corner, on the schematic of commit c26acea (ngspice runs of
2026-12-26 with the corner's model files). The VIN hysteresis is at least
172 mV (ff 125 C, VDDL 1.62 V). With EN falling with VDDL, MQRU holds RSTB
at VIN and the shifter turns the regulator off, so the VDDL ramp has no
falling threshold of the reset; the study measured 1.409 to 1.446 V with EN
held. The VIN release lies below 2.0 V, so the dropout bench near VIN 2.06 V
sees a released regulator, and high enough that a 1 ms cell ramp ends the
soft start after VIN has passed the dropout point. Every new device in the
VIN domain is thick oxide; MQAV and MQAW are `pfet_01v8` with their source on
VDDL. The plan holds the sinks off during reset; here they stay on, because
the detector's comparators run from NB, and MSG overrides M7 instead. A
version that turned NB off during reset gave no lower peak and needed a bias
of its own for the detector.

While reset is held, RSS carries (VIN - 0.9 V) / 1.1 MOhm, up to 3.1 uA, into
the VREF pin, for the 3 to 4 us of the one-shot after EN and for as long as a
cell's ramp stays under the release (under 1 uA there). VREF is an ideal
source in every bench; the on-chip reference of the next release must sink
this current or RSS needs a switch.

## Devices at tt 27 C

VIN 3.7 V, 20 mA, VDDL = EN = 1.8 V. The table is written by
`tclsh tools/ldo_op.tcl table build/netlist/ldo.spice` from ngspice's
operating point of the netlist that xschem writes; voltages are magnitudes,
and the test `ldo-doc` holds this copy to the tool's output.

| device | kind | W (um) | L (um) | fingers | I_D (uA) | VGS (V) | VDS (V) | VDSAT (V) | gm (uS) |
|---|---|---|---|---|---|---|---|---|---|
| xls.xmlin | nfet_01v8 | 1 | 0.15 | 1 | 0.000 | 1.800 | 0.000 | 0.362 | 0.00 |
| xls.xmlip | pfet_01v8 | 2 | 0.15 | 1 | 0.000 | 0.000 | 1.800 | 0.044 | 0.01 |
| xls.xmlna | nfet_g5v0d10v5 | 3 | 0.5 | 1 | 0.000 | 1.800 | 0.000 | 0.500 | 0.00 |
| xls.xmlnb | nfet_g5v0d10v5 | 3 | 0.5 | 1 | 0.000 | 0.000 | 3.700 | 0.042 | 0.00 |
| xls.xmlpa | pfet_g5v0d10v5 | 1 | 1 | 1 | 0.000 | 0.000 | 3.700 | 0.041 | 0.00 |
| xls.xmlpb | pfet_g5v0d10v5 | 1 | 1 | 1 | 0.000 | 3.700 | 0.000 | 1.675 | 0.00 |
| xls.xmly1 | pfet_g5v0d10v5 | 0.42 | 20 | 1 | 0.099 | 1.900 | 0.147 | 0.799 | 0.10 |
| xls.xmly2 | pfet_g5v0d10v5 | 0.42 | 20 | 1 | 0.099 | 1.753 | 0.196 | 0.653 | 0.14 |
| xls.xmly3 | pfet_g5v0d10v5 | 0.42 | 20 | 1 | 0.099 | 1.557 | 3.356 | 0.456 | 0.35 |
| xls.xmlyn | nfet_g5v0d10v5 | 1 | 0.5 | 1 | 0.099 | 1.800 | 0.000 | 0.512 | 0.08 |
| xls.xmlk | nfet_g5v0d10v5 | 1 | 0.5 | 1 | 0.000 | 0.000 | 3.700 | 0.042 | 0.00 |
| xbias.xmip | pfet_01v8 | 1 | 0.5 | 1 | 0.000 | 0.000 | 1.800 | 0.042 | 0.00 |
| xbias.xmin | nfet_01v8 | 0.5 | 0.5 | 1 | 0.000 | 1.800 | 0.000 | 0.695 | 0.00 |
| xbias.xmen | pfet_01v8 | 10 | 0.5 | 1 | 6.840 | 1.800 | 0.006 | 0.693 | 7.32 |
| xbias.xm8 | nfet_g5v0d10v5 | 100 | 2 | 2 | 5.046 | 0.770 | 0.770 | 0.053 | 93.46 |
| xbias.xmoff | nfet_g5v0d10v5 | 1 | 1 | 1 | 0.000 | 0.000 | 0.770 | 0.037 | 0.00 |
| xpor.xmqd | pfet_g5v0d10v5 | 2 | 0.5 | 1 | 0.836 | 3.700 | 0.003 | 1.623 | 0.18 |
| xpor.xmqah | nfet_g5v0d10v5 | 2 | 0.5 | 1 | 0.000 | 0.000 | 0.336 | 0.042 | 0.00 |
| xpor.xmqa1 | nfet_g5v0d10v5 | 100 | 0.5 | 4 | 0.519 | 0.733 | 2.668 | 0.045 | 10.67 |
| xpor.xmqa2 | nfet_g5v0d10v5 | 100 | 0.5 | 4 | 0.000 | 0.132 | 0.296 | 0.045 | 0.00 |
| xpor.xmqat | nfet_g5v0d10v5 | 20 | 4 | 1 | 0.519 | 0.770 | 1.032 | 0.058 | 9.48 |
| xpor.xmqav | pfet_01v8 | 8 | 4 | 2 | 0.000 | 0.473 | 0.473 | 0.040 | 0.00 |
| xpor.xmqaw | pfet_01v8 | 8 | 4 | 2 | 0.000 | 0.473 | 1.800 | 0.040 | 0.00 |
| xpor.xmqas | nfet_g5v0d10v5 | 14 | 4 | 1 | 0.000 | 0.770 | 0.000 | 0.058 | 0.00 |
| xpor.xmqaz | nfet_g5v0d10v5 | 1 | 1 | 1 | 0.000 | 0.000 | 0.000 | 0.037 | 0.00 |
| xpor.xmqe1 | nfet_g5v0d10v5 | 100 | 0.5 | 4 | 0.501 | 0.610 | 3.234 | 0.044 | 9.86 |
| xpor.xmqe2 | nfet_g5v0d10v5 | 100 | 0.5 | 4 | 0.011 | 0.434 | 2.346 | 0.044 | 0.23 |
| xpor.xmqet | nfet_g5v0d10v5 | 20 | 4 | 1 | 0.513 | 0.770 | 0.466 | 0.058 | 9.37 |
| xpor.xmqev | pfet_g5v0d10v5 | 8 | 4 | 2 | 0.011 | 0.888 | 0.888 | 0.044 | 0.22 |
| xpor.xmqew | pfet_g5v0d10v5 | 8 | 4 | 2 | 0.013 | 0.888 | 3.698 | 0.044 | 0.26 |
| xpor.xmqes | nfet_g5v0d10v5 | 14 | 4 | 1 | 0.013 | 0.770 | 0.002 | 0.058 | 0.20 |
| xpor.xmqez | nfet_g5v0d10v5 | 1 | 1 | 1 | 0.000 | 0.000 | 0.002 | 0.037 | 0.00 |
| xpor.xmqrn | nfet_g5v0d10v5 | 3 | 2 | 1 | 0.155 | 0.770 | 2.680 | 0.054 | 2.84 |
| xpor.xmqrd | pfet_g5v0d10v5 | 1 | 2 | 2 | 0.155 | 1.020 | 1.020 | 0.125 | 1.95 |
| xpor.xmqrw | pfet_g5v0d10v5 | 1 | 2 | 2 | 0.000 | 1.020 | 0.000 | 0.126 | 0.00 |
| xpor.xmqru | pfet_g5v0d10v5 | 1 | 0.5 | 1 | 0.000 | 0.000 | 0.000 | 0.044 | 0.00 |
| xpor.xmqra | nfet_g5v0d10v5 | 1 | 0.5 | 1 | 0.000 | 0.000 | 3.700 | 0.042 | 0.00 |
| xpor.xmqre | nfet_g5v0d10v5 | 1 | 0.5 | 1 | 0.000 | 0.002 | 3.700 | 0.042 | 0.00 |
| xpor.xmqrk | nfet_g5v0d10v5 | 1 | 0.5 | 1 | 0.000 | 0.000 | 1.907 | 0.046 | 0.00 |
| xpor.xmqin | nfet_g5v0d10v5 | 1 | 0.5 | 1 | 0.000 | 3.700 | 0.000 | 1.042 | 0.00 |
| xpor.xmqip | pfet_g5v0d10v5 | 2 | 0.5 | 1 | 0.000 | 0.000 | 3.700 | 0.042 | 0.00 |
| xss.xmsv | pfet_g5v0d10v5 | 2 | 0.5 | 1 | 0.000 | 0.000 | 2.800 | 0.042 | 0.00 |
| xss.xmsf | pfet_g5v0d10v5 | 2 | 0.5 | 1 | 0.000 | 0.000 | 2.800 | 0.042 | 0.00 |
| xss.xmsg | pfet_g5v0d10v5 | 20 | 0.5 | 1 | 0.000 | 0.000 | 1.348 | 0.041 | 0.00 |
| xss.xmsz | nfet_g5v0d10v5 | 1 | 1 | 1 | 0.000 | 0.000 | 0.900 | 0.037 | 0.00 |
| xss.xmbq | nfet_g5v0d10v5 | 2 | 1 | 1 | 0.000 | 0.000 | 2.800 | 0.042 | 0.00 |
| xss.xmbn | nfet_g5v0d10v5 | 0.42 | 8 | 1 | 0.006 | 0.770 | 2.841 | 0.061 | 0.11 |
| xss.xmbd | pfet_g5v0d10v5 | 1 | 2 | 1 | 0.006 | 0.859 | 0.859 | 0.048 | 0.12 |
| xss.xmbp | pfet_g5v0d10v5 | 1 | 2 | 1 | 0.000 | 0.859 | 0.000 | 0.048 | 0.00 |
| xss.xmbr | pfet_g5v0d10v5 | 1 | 0.5 | 1 | 0.000 | 0.000 | 0.000 | 0.044 | 0.00 |
| xss.xmbi | nfet_g5v0d10v5 | 1 | 0.5 | 1 | 0.000 | 3.700 | 0.000 | 1.042 | 0.00 |
| xss.xmbj | pfet_g5v0d10v5 | 1 | 0.5 | 1 | 0.000 | 0.000 | 3.700 | 0.044 | 0.00 |
| xota.xm1 | nfet_g5v0d10v5 | 800 | 0.5 | 16 | 0.957 | 0.592 | 0.197 | 0.043 | 18.54 |
| xota.xm2 | nfet_g5v0d10v5 | 800 | 0.5 | 16 | 0.957 | 0.592 | 0.197 | 0.043 | 18.54 |
| xota.xmc1 | nfet_g5v0d10v5 | 20 | 0.5 | 1 | 0.957 | 0.755 | 2.042 | 0.045 | 18.79 |
| xota.xmc2 | nfet_g5v0d10v5 | 20 | 0.5 | 1 | 0.957 | 0.755 | 2.049 | 0.045 | 18.78 |
| xota.xmcd | nfet_g5v0d10v5 | 1.75 | 1 | 1 | 0.564 | 0.952 | 0.952 | 0.077 | 9.76 |
| xota.xmnb | nfet_g5v0d10v5 | 10 | 2 | 1 | 0.520 | 0.770 | 2.612 | 0.053 | 9.60 |
| xota.xmpb1 | pfet_g5v0d10v5 | 4 | 2 | 1 | 0.520 | 1.088 | 1.088 | 0.113 | 6.89 |
| xota.xmpb2 | pfet_g5v0d10v5 | 4 | 2 | 1 | 0.564 | 1.088 | 2.440 | 0.113 | 7.30 |
| xota.xm3 | pfet_g5v0d10v5 | 8 | 4 | 2 | 0.957 | 1.153 | 1.153 | 0.154 | 10.80 |
| xota.xm4 | pfet_g5v0d10v5 | 8 | 4 | 2 | 0.957 | 1.153 | 1.146 | 0.154 | 10.80 |
| xota.xm5 | nfet_g5v0d10v5 | 50 | 2 | 1 | 2.479 | 0.770 | 0.308 | 0.053 | 45.90 |
| xota.xm6 | pfet_g5v0d10v5 | 40 | 1 | 1 | 20.579 | 1.146 | 1.347 | 0.140 | 256.48 |
| xota.xm7 | nfet_g5v0d10v5 | 400 | 2 | 8 | 20.578 | 0.770 | 2.352 | 0.053 | 380.25 |
| xota.xmbs | nfet_g5v0d10v5 | 2 | 1 | 1 | 0.000 | 0.000 | 0.308 | 0.038 | 0.00 |
| xota.xmbc | nfet_g5v0d10v5 | 100 | 2 | 4 | 0.000 | 0.770 | 0.000 | 0.053 | 0.00 |
| xcomp.xmz | pfet_g5v0d10v5 | 1 | 8 | 1 | 0.000 | 1.896 | 0.000 | 0.573 | 0.00 |
| xzero.xmr | pfet_g5v0d10v5 | 1 | 0.5 | 1 | 12.705 | 1.341 | 2.363 | 0.438 | 42.02 |
| xzero.xmrd | nfet_g5v0d10v5 | 2 | 2 | 2 | 12.705 | 1.323 | 1.322 | 0.381 | 45.35 |
| xzero.xmrs | nfet_g5v0d10v5 | 2 | 2 | 2 | 12.228 | 1.323 | 0.656 | 0.381 | 43.09 |
| xzero.xmd1 | pfet_g5v0d10v5 | 4 | 1 | 1 | 12.228 | 1.349 | 1.348 | 0.321 | 60.59 |
| xzero.xmd2 | pfet_g5v0d10v5 | 4 | 1 | 1 | 12.228 | 1.691 | 1.689 | 0.362 | 61.32 |
| xpass.xmpu | pfet_g5v0d10v5 | 4 | 0.5 | 1 | 0.000 | 0.000 | 1.348 | 0.042 | 0.00 |
| xpass.xmp | pfet_g5v0d10v5 | 2000 | 0.5 | 100 | 20048.300 | 1.343 | 1.891 | 0.313 | 84235.70 |

## Headroom at VIN = 2.0 V

`tclsh tools/ldo_op.tcl headroom build/netlist/ldo.spice` runs the operating
point at VIN 2.0 V and 20 mA at ss, sf and fs, -40 and 125 C, and prints
VDS - VDSAT of every transistor; the test `ldo-headroom` holds each at 50 mV
or more. The hot corners are checked because the cascodes' share of node a
moves with the tail. Not held: the pass device, in triode at VIN 2.0 V by
design (the dropout row holds it), and its replica MR, which follows it; MZ,
a resistor with no DC current; MRS, the sink of the zero's drive, which
leaves saturation below VIN of about 2.9 V by design (see Loop); the EN
switch, the inverter and MOFF. Of the soft start and `ldo_por` it does not
hold the switches of the reset (MSV, MSF, MSG, MSZ, MQD, MQAH and the holds
gated by OFF), the boost and its control (off at DC, logic levels), the sinks
that hold a fault node at 0 while released (MQAS, MQES), the reset line's
pull-up, pull-downs and inverter, each in one state or the other; each
exemption is listed with its reason in `tools/ldo_op.tcl`. It holds the
comparators' pairs, tails and mirrors. Least margins of the held devices
(`tclsh tools/ldo_op.tcl headroom`, 2026-12-25, on the schematic with the
soft start; 162 margins):

| device | least VDS - VDSAT (mV) | corner |
|---|---|---|
| M1, M2 | 60 | fs -40 C |
| MC1 | 56 | sf 125 C |
| MC2 | 101 | sf 125 C |
| M3 | 770 | fs 125 C |
| M4 | 714 | fs 125 C |
| M5 | 55 | fs -40 C |
| M6 | 1425 | fs 125 C |
| M7 | 94 | sf 125 C |
| M8 | 506 | sf 125 C |
| MCD, MNB, MPB1, MPB2 | 471 | MPB2, sf 125 C |
| MRD, MD1, MD2 | 696 | MD1, fs 125 C |
| MQA1, MQA2, MQE1, MQE2 | 307 | MQA2, sf 125 C |
| MQAT, MQET | 99 | MQAT, fs -40 C |
| MQAV, MQAW, MQEV, MQEW | 628 | MQEV, fs 125 C |

The tail M5 and the cascodes share the room under node a. At fs -40 C the
pair's threshold lies above VREF, so the pair runs deep in weak inversion
(W/L 1600) to leave the tail its 50 mV. At sf 125 C and VIN 2.0 V the loop
is 20 mV from its dropout point (VOUT 1.7947 V) and node a falls toward the
tail, which MCD's size (1.75/1 um) shares between the pair and MC1; at 1/3 um
MC1 lost 57 mV below its saturation voltage there.

## DC results on the schematic

`signoff run signoff/ldo.toml` of 2026-12-25 (with the soft start, the
schematic of commit c26acea) holds the schematic to every DC row at the
fifteen corners (the layout is not built
yet, so the rows themselves stay on the pending list). The netlist it
simulates carries the kit symbols' junction areas, perimeters and diffusion
squares; without them the model puts a square of diffusion in series with
every source and drain.

| row | limit | worst on the schematic | where |
|---|---|---|---|
| dropout | at most 300 mV | 180.6 mV | sf 125 C |
| line_reg | at most 10 mV/V | 0.11 mV/V | ff 125 C |
| load_reg | at most 0.5 mV/mA | 0.0035 mV/mA | fs 125 C |
| iq | at most 100 uA | 86.6 uA | fs 27 C, VIN 4.3 V |
| vout, 40 samples a corner | 1.746 to 1.854 V | 1.7869 to 1.81 V (600 values) | ss 125 C |
| dropout at VDDL 1.62 and 1.98 V | at most 300 mV | 180.7 mV | sf 125 C, VDDL 1.62 V |
| iq at VDDL 1.98 V | at most 100 uA | 91.6 uA | fs -40 C, VIN 4.3 V |
| vout at VDDL 1.62 and 1.98 V | 1.746 to 1.854 V | 1.7995 to 1.8000 V | ff 125 C, ss -40 C |

Most of iq is RL's 47 uA (54 uA at the low resistor corner); the rest is the
bias, the amplifier, the divider and the power-on detector (its VIN divider
and the VIN comparator's tail, about 1.5 uA at VIN 4.3 V).

At the sixteen crossings that the corner list does not name (ss and ff
transistors with the opposite resistor and capacitor corner, -40 and 125 C,
VIN 3.0 and 4.3 V, VDDL 1.62 and 1.98 V), `make crossings` gave VOUT from
1.7995 to 1.8000 V on 2026-12-25 and again on 2026-12-26 with the soft start,
all within the vout row.

## Where the sizes differ from the sizing script

| device | sizing script | schematic | why |
|---|---|---|---|
| reference | ideal 2 uA | 5 uA from VDDL through Rb | a kit-only bias from VDDL, enabled by EN |
| M1, M2 | 281 / 1 um, 1.73 uA | 800 / 0.5 um, 1 uA | the tail needs 50 mV over its VDSAT at fs -40 C, more than the 4 Ut the script keeps; 1 uA with the cascodes (see Loop) |
| M3, M4 | 1.46 / 1 um | 8 / 4 um | matching: VOUT's sigma over 40 samples at tt 27 C fell from 6.9 to 5.0 mV |
| M5 | 171 / 2 um, 3.45 uA | 50 / 2 um, 2.5 uA | mirrored from M8 at 5 uA; the pair's 2 uA and MCD's 0.5 uA |
| M6 | 16 / 1 um | 40 / 1 um | 20 times M3's W/L for 20 times its current, so the mirror is balanced |
| M7 | 950 / 2 um | 400 / 2 um | M8's density at 5 uA, not the script's weak-inversion point |
| MP | 1967 / 0.5 um | 2000 / 0.5 um | rounded |
| Cc, Rz | 0.69 pF, none | 31 pF, 2.8 MOhm beside MZ | the loop's zero below the crossover from no load to 20 mA (see Loop) |

## Loop

The bench `stb` (`xschem/tb/tb_stb.sch`) breaks the loop between VOUT and
VSNS with Tian's probe: a series source and a shunt current source, two AC
runs from 0.01 Hz to 1 GHz at 40 points a decade, combined by Middlebrook's
rule. It reads every unity-gain crossing and every crossing of -180 degrees
(modulo 360) and prints the least phase margin (`pm_deg`, with its
frequency `ugf_hz`) and the least gain margin (`gm_db`). A loop that is not
negative feedback at DC or never crosses 0 dB prints no `pm_deg`, so its row
fails as not measured. A resonance narrower than the point spacing can fall
between two points and go unseen.

At tt 27 C, VIN 3.7 V (`signoff run signoff/ldo.toml`, 2026-12-25, with the
soft start):

| load | phase margin (deg) | unity gain (Hz) | gain margin (dB) | worst phase margin over the corners and VIN | where | worst gain margin (dB) | where |
|---|---|---|---|---|---|---|---|
| 0 | 62.7 | 3.87 k | 53.6 | 51.9 | fs 125 C, VIN 4.3 V | 49.8 | sf -40 C, VIN 3.0 V |
| 0.1 mA | 74.3 | 9.03 k | 45.8 | 65.4 | fs -40 C, VIN 4.3 V | 42.7 | sf 27 C, VIN 3.0 V |
| 1 mA | 76.6 | 23.1 k | 40.8 | 67.1 | fs -40 C, VIN 4.3 V | 36.6 | sf 125 C, VIN 3.0 V |
| 20 mA | 66.7 | 38.1 k | 40.9 | 59.3 | fs -40 C, VIN 4.3 V | 27.2 | sf -40 C, VIN 3.0 V |

Before the soft start the same run gave 64.6, 77.2, 78.9 and 69.0 degrees at
tt 27 C and 53.2, 68.8, 70.8 and 62.5 at worst; the sections cost 1 to 4
degrees (soft start study document). At VDDL 1.62 and 1.98 V the least phase
margin is 48.7 degrees (fs 125 C, no load, VIN 4.3 V, VDDL 1.62 V, where the
bias and with it gm1 are lowest), 49.9 before. Every `pm`,
`pm_no_load` and `pm_vddl` value is met on the schematic, and `gain_margin`
(a stretch row) too. At tt 27 C and 20 mA a loop broken by 1 kH and closed
through 1 F gives the probe's figure within 0.01 degrees (test
`stb-inductor`).

### The first schematic

The schematic of the DC step (M1, M2 at 2 uA with no cascodes, Rz of 11
segments, Cc of 16 units, no minimum load) gave, in `signoff run
signoff/ldo.toml` of 2026-12-25 before the change: 17.3, 57.0, 82.7 and 79.0
degrees at 0, 0.1, 1 and 20 mA at tt 27 C, VIN 3.7 V, and at worst 16.1
degrees at no load (fs 27 C, VIN 4.3 V), 44.0 degrees at 0.1 mA (fs 125 C),
14.5 degrees at VDDL 1.62 V and a gain margin of 7.3 dB at 20 mA (sf -40 C,
VIN 4.3 V). Its output pole moved from 0.84 Hz to 493 Hz with the load while
the Rz-Cc zero stayed at 4.97 kHz: at no load the crossover (1.3 kHz) lay
under the zero with two poles below it, and at 20 mA the crossover (280 kHz)
neared the ring at 1.3 MHz of M6, Rz, node a and the pass gate. Node a held
0.38 pF, of which 0.23 pF was M2's drain overlap to the divider tap.

### Compensation

Above the zero the crossover is gm1 Rz beta gmp / (2 pi COUT), so it follows
the pass device's gm, which spans about 800 to 1 from no load to 20 mA. No
load wants a large Rz (its zero under a crossover of a few kHz); 20 mA wants
a small one (its crossover under the ring of node a and under Rz's own
capacitance to the substrate, about 3.5 fF a segment, which the sketch
carries). The attempts, each a `signoff sim signoff/ldo.toml stb --schematic`
run on 2026-12-25 over the fifteen corners and VIN 3.0, 3.7 and 4.3 V (netlists
written by a variant script outside the project; "low VIN" is a second run at
VIN 2.2, 2.5 and 2.8 V):

| attempt | phase margin under load (deg), worst | at no load | at VDDL 1.62 and 1.98 V | gain margin (dB) | low VIN | iq (uA) | MiM (um2) |
|---|---|---|---|---|---|---|---|
| first schematic | 44.0 (fs 125 C, 0.1 mA) | 16.1 | 14.5 | 7.3 | 20 mA stable, at least 67.6 deg | 40.7 | 14,400 |
| tracking zero only: Rz 55 segments beside MZ | 75.5 (fs -40 C, 20 mA) | 54.2 | 50.9 | 7.1 (sf -40 C, VIN 3.0 V) | not measured | not measured | 14,400 |
| the same, Rz 62 segments, MZ 1/6 | 68.7 | 58.4 | 55.1 | 11.2 | oscillates below VIN 2.9 V: -76 deg at ss -40 C, VIN 2.3 V | not measured | 14,400 |
| fixed Rz 30 segments, RL 30 uA, pair halved, M6 20/1 | -61.7 (ss -40 C, 20 mA) | 50.7 | -61.8 | -9.4 | not measured | not measured | 15,300 |
| tracking zero, Rz 25, RL 40 uA, pair halved | 56.1 | 47.9 | 44.7 | 23.3 | stable, gain margin 2.2 dB at sf -40 C, VIN 2.5 V | not measured | 15,300 |
| cascodes, fixed Rz 25, RL 47 uA | 68.8 | 49.2 | 46.0 | 7.0 | 69.4 deg, gain margin 8.5 dB | 87.6 | 15,300 |
| cascodes, tracking zero, Rz 30, RL 47 uA | 63.4 | 56.4 | 53.0 | 25.4 | 72.8 deg, gain margin 3.3 dB | not measured | 15,300 |
| cascodes, tracking zero, Rz 35, RL 47 uA | 64.0 | 62.5 | 59.1 | 24.2 | -61 deg at ss -40 C, VIN 2.2 V | not measured | 15,300 |
| chosen: cascodes, tracking zero, Rz 28, RL 47 uA | 62.5 (fs -40 C, 20 mA) | 53.2 | 49.9 | 26.8 | 50.3 deg, gain margin 6.3 dB | 88.6 | 15,300 |

The tracking zero alone met every row between VIN 3.0 and 4.3 V, but MZ sits
at node a's level, VIN minus M6's VSG, and its gate cannot go below ground:
below VIN of about 2.9 V at slow PMOS corners it stays off, and with a large
fixed Rz the loop oscillated there, at the dropout bench's own operating
points. A fixed Rz with a minimum load could not hold both ends: no load
wanted Rz of 3 MOhm or more, 20 mA a gain margin that fell under 8 dB above
2 MOhm. The cascodes gave the room: with M2's overlap off node a, 20 mA at
low VIN, where only the fixed Rz acts, stays stable. The chosen point keeps
Rz small enough for that and lets MZ and RL carry the spread between VIN 3.0
and 4.3 V. Mid loads were run as well (2, 5 and 10 mA, `--at
iload=0.002,0.005,0.01`): at least 62.2 degrees and 28.5 dB.

Below VIN 3.0 V, which the specification does not cover, the same bench at
VIN 2.2 to 3.1 V (`--at vdd=2.2,2.5,2.8,2.9,3.0,3.1`, 2026-12-25) gave:

| VIN (V) | 2.2 | 2.5 | 2.8 | 2.9 | 3.0 | 3.1 |
|---|---|---|---|---|---|---|
| least gain margin at 20 mA (dB) | 7.4 | 6.3 | 9.4 | 17.5 | 25.2 | 30.3 |
| least phase margin (deg) | 50.5 | 50.4 | 50.3 | 50.3 | 50.3 | 50.3 |

MZ turns on between 2.8 and 2.9 V at the slow corners, about 0.1 to 0.2 V
under the lowest specified VIN. The gain margin under it is the fixed Rz's.
Removing Cc still fails `pm` at every corner (fault `no_miller`: -69.8
degrees at ss -40 C, 20 mA).

### Sketch

`sizing/loop_sketch.tcl` is the loop's small-signal sketch. `op` reads
ngspice's operating point of the netlist at each load: gm, gds and the
charge derivatives of the pair, the cascodes, the mirror, M6, M7, MZ and MP,
the overlap capacitances, which the model keeps apart from them, one segment
of each resistor, its capacitance to the substrate and one MiM unit at the
same corner. `loop` puts these into an ngspice deck of controlled sources
(the pair with its mirror, node a, MZ beside Rz, Rz as four sections with
its capacitance spread along them, M6, the pass gate, Cc, the pass device,
the divider, the soft start's two sections, RL, COUT and ESR), runs AC and
the pole-zero analysis, and reads the crossings as the bench does. Corners of
Rz, Cc or any other element are set with `-set`. The test `stb-sketch` holds
it to the bench within 5 degrees at four loads.

The pair is driven by the difference of its gates. M2's gate (`sfb`) is tied
to the divider tap through RSF with CSF across it, and M1's gate (`sref`) to
VREF, an AC ground, through RSS with CSS to ground. Each gate carries
cgg - cgs and its drain overlap to ground, since the drain sits on the
cascode's source, and (cgs + cgso)/2 sits between the two gates, because the
common source follows their mean. RSF and CSF add a pole-zero doublet between
9.2 and 9.9 kHz, which costs the sketch 1.7 to 2.1 degrees at tt 27 C and the
bench 1.9 to 2.8.

| load | sketch (deg) | bench (deg) | sketch gain margin (dB) | bench gain margin (dB) |
|---|---|---|---|---|
| 0 | 64.3 | 62.7 | 39.7 | 53.5 |
| 0.1 mA | 75.8 | 74.3 | 34.2 | 45.7 |
| 1 mA | 78.3 | 76.6 | 36.4 | 40.8 |
| 20 mA | 69.3 | 66.7 | 43.7 | 40.9 |

Sketch from `tclsh sizing/loop_sketch.tcl` on the netlist with the soft start
(2026-12-25), bench from `signoff run signoff/ldo.toml` of the same day. The
sketch's gain margin is low by up to 14 dB at light loads, because four
sections spread Rz's capacitance coarsely. On the first schematic it matched
the bench within 0.3 degrees and 1.1 dB.

Poles and zeros of the sketch at tt 27 C, VIN 3.7 V (`tclsh
sizing/loop_sketch.tcl`, 2026-12-25, with the soft start), in Hz. Every load
also has the soft start's poles at 9.24 k and 9.59 k and zeros at 9.59 k and
9.9 k. ngspice's pole-zero search does not always report every root far
above the crossover.

| load | low poles | zero of Rz beside MZ with Cc | poles near the crossover's decade and above | unity gain |
|---|---|---|---|---|
| 0 | 3.2, 7.6 | 1.86 k | 2.54 M (complex pair), 2.56 M | 4.11 k |
| 0.1 mA | 3.0, 14 | 2.09 k | 2.56 M, 2.65 M (complex pair) | 9.71 k |
| 1 mA | 2.7, 59 | 4.5 k | 2.56 M, 3.79 M (complex pair) | 25.1 k |
| 20 mA | 2.2, 498 | 15.1 k | 2.56 M, 7.2 M | 41.8 k |

The zero now follows the load, 1.86 kHz to 15.1 kHz, so the crossover stays
between 4 and 45 kHz, a decade and more under the ring, which moved from
1.3 MHz to 2.5 MHz and above once the cascodes took M2's overlap off node a.

The MiM's bottom plate (metal 3) faces Rz's node and its top plate (capm,
reached from metal 4) the pass gate. With a bottom-plate parasitic of 5 % of
Cc (1.54 pF), the sketch at tt 27 C gives 67.7, 79.3, 81.1 and 72.8 degrees
at 0, 0.1, 1 and 20 mA with the plate on Rz's node, against 66.0, 78.3, 80.3
and 71.3 degrees with it on the pass gate (2026-12-25), so the plate stays on
Rz's node and the layout must keep it there. Rz's node is high impedance at
low frequency, so the layout puts a metal 2 shield on VIN under the array
against coupling from the routing below (design review record, third
review).

## Ripple, load step and start-up

Three benches in `xschem/tb/` hold the stretch rows that need no layout;
each prints its row's figure and the datasheet's others. Figures are from
`signoff run signoff/ldo.toml` on the schematic with the soft start, of
2026-12-25; their steps are set from their edges (design review record,
Review of the layout, start-up and budget plan).

| bench | what it does | tt 27 C, VIN 3.7 V | worst over the corners | row |
|---|---|---|---|---|
| `psrr` | AC from VIN to VOUT, 0.1 and 20 mA | 67.0 dB (0.1 mA), 62.1 dB (20 mA) at 1 kHz; 42.2 dB at 10 kHz and 46.6 dB at 100 kHz at 20 mA | 57.8 dB at 1 kHz, 38.9 dB at 10 kHz (ss 125 C, 20 mA) | `psrr_1k` (at least 40 dB): met |
| `step` | load 0.1 to 20 mA and back, 1 us edges | 88.7 mV under, minimum 10.9 us after the step; 61.1 mV over on the way down, back within 1 % in 297 us | 112.3 mV under (ss 125 C); 76.3 mV over, 419 us | `undershoot` (at most 50 mV): missed |
| `startup` | EN rises from 0 to VDDL, 90 Ohm load | 61.7 us to within 2 %, peak 1.7999 V | 84.0 us (sf 125 C), peak 1.8000 V | `startup` (at most 100 us): met; `startup_peak` (at most 1.854 V): met |

Each is held once against a second computation at tt 27 C by `make test`:
a transient with 10 mV of 1 kHz ripple on VIN against the bench's psrr at
1 kHz within 3 dB (`ldo-psrr-ripple`); the charge that COUT gives up while the
pass device's current ramps to the step, 19.9 mA x 10.9 us / 2 / 1 uF plus the
ESR's drop, 108.6 mV against the bench's 88.7 mV (`ldo-step-hand`); and the
start-up against the soft start's time constant (`ldo-startup-hand`, section
Start-up).

### Load step

The undershoot misses by 22 to 62 mV (72.0 to 112.3 mV). The soft start
added 4 to 5 mV to it, because the feedback now reaches M2 through CSF; the
study below was run before it, when the bench read 67.5 to 107.4 mV. A probe
of the step at tt 27 C shows that
nothing slews: M7 holds 20.6 uA throughout, M6 moves by 0.8 uA and the pair uses
0.69 uA of its 2 uA, while the pass gate falls 0.47 V as the first stage's current
flows through Rz into Cc. The dip is set by the crossover at 20 mA. With the pass
current lagging the load by tau = 1 / (2 pi f_c), COUT gives up I_step tau, so the
dip is about I_step tau / COUT + I_step ESR. That estimate is 78.1 mV at tt 27 C
(40.9 kHz) and 99.2 mV at ss 125 C (32.1 kHz), 5 to 12 % under the bench. The row
needs tau of at most 2.48 us, a crossover of at least 64 kHz at 20 mA at every
corner, so the 1 uF output capacitor does not put it out of reach.

Three changes were run on the schematic of commit c503c04, outside the project's
benches' configuration (a study with the bench decks of `build/bench/` and the
corner's model files, 2026-12-25; `signoff sim signoff/ldo.toml step iq
--schematic` for attempt 2). None is taken.

| attempt | change | undershoot, tt 27 C / worst | least pm / pm_no_load / pm_vddl | gain margin | iq, fs -40 C, 4.3 V, VDDL 1.98 V | why it is not taken |
|---|---|---|---|---|---|---|
| none | | 84.1 / 107.4 mV (ss 125 C) | 62.5 / 53.2 / 49.9 deg | 25.2 dB | 88.9 uA | |
| 1 | the replica's current, through 1 MOhm and 3.6 pF, into a 2/2 um tail beside M5 | 36.9 / 51.4 mV | 58.6 / 55.9 / 52.8 deg | 2.7 dB | 89.3 uA | misses by 1.4 mV; near dropout the replica carries far more than 1/2000 of the load, 21 devices fail the headroom test at VIN 2.0 V and dropout rises to 272 mV; unfiltered, it oscillates at 3.2 MHz through a loop that `stb` does not break |
| 2 | the first stage at twice its current (M1, M2 1600/0.5 um, MC1, MC2 40/0.5, M3, M4 16/4, M5 90/2), Cc 12 units, Rz 40 segments, MZ 1/12 | 31.1 / 39.0 mV | 66.9 / 72.7 / 62.0 deg | 12.9 dB | 91.1 uA | meets the row, but below VIN 2.9 V, where MZ cannot turn on, the fixed Rz with the doubled gm1 puts the crossover at 0.9 MHz: -36 deg at sf -40 C, VIN 2.5 V, 20 mA, and a transient there oscillates at 873 kHz; the present design holds at least 70.8 deg from VIN 2.2 to 2.9 V |
| 3 | 8 MiM units (14.6 pF) from VSNS to the cascode source d1 | 78.0 / 99.0 mV | 71.3 / 54.2 / 50.9 deg | 6.5 dB | 88.9 uA | VOUT's steepest slope, 19.9 mV/us, returns only 0.29 uA through 14.6 pF; matching the pair's 2 uA would take about 100 pF; the loaded d1 oscillates at 1.8 MHz at sf -40 C, VIN 3.0 V, no load |

The best figure is attempt 2's 39.0 mV at ss 125 C. It needs the tracking zero to
act below VIN 2.9 V (an MZ drive that does not need VIN minus two thresholds, or a
first-stage current that falls with the headroom), so the row stays pending with
that figure.

The same study placed Tian's probe at M6's gate, where it breaks every loop through
M6 (node a, Rz, Cc and the pass gate), which the `stb` bench, breaking the loop at
VSNS only, does not see. The present design holds 23.0 degrees there at 3.8 MHz
(sf -40 C, VIN 3.0 V, 20 mA) and 15.5 degrees at ss -40 C, VIN 2.2 V. A size point
between attempt 2 and the present design (Rz 20 segments) oscillated at 4.08 MHz
while `stb` reported 65.8 degrees. No bench holds this local loop yet (design
review record, Review of the layout, start-up and budget plan).

On release (20 to 0.1 mA) VOUT overshoots, because the pass device cannot sink and
only the light load, RL's 47 uA and the divider's 5 uA discharge COUT (0.15 V/ms):

| corner | overshoot | back within 1 % | back under 1.854 V |
|---|---|---|---|
| tt 27 C | 57.8 mV | 274.7 us | 33.0 us |
| ss 125 C (worst) | 72.8 mV | 394.7 us | 140.1 us |
| sf 125 C | 68.4 mV | 366.6 us | 109.4 us |
| ff -40 C | 46.2 mV | 186.2 us | never above |

Times run from the end of the load's falling edge, from the step bench (`signoff run
signoff/ldo.toml` in CI of commit 12e88be, before the soft start, the overshoot and the
time within 1 %) and the same study (the time back under 1.854 V). With the soft start
the bench gives 61.1 mV and 297 us at tt 27 C, and 76.3 mV and 419 us at ss 125 C
(`signoff run signoff/ldo.toml` of 2026-12-25). Ten of the fifteen corners leave
the vout row for up to 140 us after a full release; a load behind the regulator sees
that as part of this datasheet.

### Start-up

Start-up runs from the off state that the level shifter and the pass-gate
pull-up MPU give (section Level shifter and power-down), through the reset of
`ldo_por` and the soft start (section Soft start). Three benches cover the
ways a product powers the regulator up, each at a fast and a slow edge, and
print VOUT's peak after the event and the time to settle within 2 % of the
value at the end of the run. Every peak row is met at every corner:

| bench | event | project row | peak with the soft start | peak before it | settling, greatest |
|---|---|---|---|---|---|
| `startup` | EN rises in 1 us or 1 ms, VIN 3.7 V, 90 Ohm | `startup_peak`, `startup_peak_slow` | 1.7995 to 1.8000 V | 1.856 to 2.070 V | 84.0 us (1 us edge, sf 125 C); 236 us (1 ms edge, ss -40 C) |
| `batt` | a cell is connected: VIN 0 to 3.0 or 4.3 V in 1 us or 1 ms with EN and VDDL high, 20 mA or no load | `batt_peak` | 1.7995 to 1.8138 V (ff 125 C, no load, 1 ms to 3.0 V) | 1.818 to 2.312 V | 84.5 us (1 us); 729 us (1 ms) |
| `late` | VDDL and EN rise together in 1 us or 1 ms with VIN at 3.0 or 4.3 V, 20 mA or no load | `late_peak` | 1.7995 to 1.8325 V (fs 125 C, no load, 1 ms, 3.0 V) | 1.800 to 2.470 V | 87.0 us (1 us); 891 us (1 ms) |
| `vinstep` | VIN steps from 3.0 to 4.3 V and back in 1 us while the regulator runs, 20 mA or no load | `vin_step_peak` | 1.8006 to 1.8136 V (sf 125 C, 20 mA); least 1.7884 V after the step down (tt 125 C) | 1.7997 to 3.6122 V (sf -40 C, 20 mA), with the one-shot fed from ON | |

Figures with the soft start are from `signoff run signoff/ldo.toml` of
2026-12-25; those before it from `signoff sim signoff/ldo.toml batt late
startup` of the same day on the schematic of commit 0e31a24. Settling runs
from EN's mid-edge in `startup` and from the start of the ramp in `batt` and
`late`. On a 1 ms ramp the detector releases when VIN passes about 1.9 V, or
VDDL about 1.44 V, and the soft start then takes the time it takes after EN.
The bench `batt` uses a 10 us ramp when it runs alone, about what a cell's
contact with the input capacitor and the wiring gives; the rows take the 1 us
and 1 ms ends. The highest peaks are at no load, where the ramp's last
millivolts are not pulled back: only RL's 47 uA and the divider discharge
COUT (about 0.15 V/ms from 1 uF), so the settle time printed after such a
peak is measured against a value that is still falling.

At tt 27 C the one-shot holds the reset from 0.2 to 3.3 us after EN's
mid-edge (2.9 to 3.7 us long over five corners, in runs of the bench's deck
with RSTB written out), the pass gate then falls from VIN, and VOUT takes
36.8 us to 90 % and 61.7 us into the 2 % band. For the first microseconds
after release VOUT runs ahead of the soft start's exponential (section Soft
start); from 90 % to the band the loop follows `fb` = VREF (1 - exp(-t/RC)),
which takes RC ln 5. The hand time constant from the kit's nominal sheet
resistance of `res_high_po` (325 ohm a square, 0.35 um wide) and MiM density
(2 fF/um2 and 0.19 fF/um of edge), with the size table's 11 segments and 8
units, is 14.9 us, so the hand figure is 24.0 us against the bench's 24.9
us. The kit's models give 100.5 kOhm a segment and 1.818 pF a unit, 16.1 us,
because the model narrows the 0.35 um body. Along the exponential COUT takes
2 VREF / RC x 1 uF at its start, about 121 mA by hand, and the 90 Ohm load
20 mA more. Because VOUT runs ahead at first, the cell's current at release
peaks at several times COUT 2 VREF / RC: VOUT's steepest slope, 0.35 V/us at
release, is about 355 mA at tt 27 C and VIN 3.7 V, in a run of the bench's
deck with VOUT written out before the one-shot was fed from OFF. The peak is
higher with a full cell and at the fast corners. No row of the specification
limits it, and the start-up benches print VOUT's peak and settling time, not
the cell's current. After the first microseconds the loop is never slew
limited and VOUT approaches its final value from below: the hand peak is the
final value, and the bench reads 1.79987 V against a final 1.79986 V. The
test `ldo-startup-hand` holds the band time within 20 % of the hand figure
and the peak within 1 mV of the final value.

The bench `vinstep` steps VIN from 3.0 to 4.3 V in 1 us while the regulator
runs, and back 150 us later. With the one-shot fed from ON, the step fired a
partial reset at four corners (3.61 V at sf -40 C, 20 mA); with it fed from
OFF, no corner moves VOUT by more than 14 mV. The planted fault `kick_on`
puts the one-shot back on ON, and `vin_step_peak` catches it (3.56 V at sf
-40 C, `signoff run signoff/ldo.toml` of 2026-12-25).

### Recovery from dropout

The bench `sag` takes VIN from 3.7 to 1.85 V in 1 us, holds it there for
100 us and brings it back to 4.3 V in 10 us. 1.85 V lies between the VIN
detector's two thresholds, so the regulator stays released and in dropout.
At 20 mA VOUT then follows VIN back up and peaks at 3.04 V at tt 27 C and
3.62 V at sf -40 C; with no load the pass device stays out of dropout and the
peak is at most 1.804 V (`signoff run signoff/ldo.toml` of 2026-12-25). The
project row `sag_peak` (1.854 V) is missed at all fifteen corners at 20 mA
and stands on `signoff/pending`.

In dropout the amplifier drives the pass gate to ground through M7, and Cc
holds the charge of that state. When VIN comes back, the pass device is fully
on and VOUT follows VIN; the first stage pulls the gate up only at its tail
current over Cc, about 2.5 uA / 31 pF = 0.08 V/us, so the gate needs some
30 us to close. The same schematic before the one-shot was moved gave the
same peaks for a return in 5 to 100 us (3.70, 3.33 and 2.11 V at sf -40 C for
5, 20 and 100 us, runs of the fourth review's decks of 2026-12-25); only a
return in 1 us was cut short there, by the false reset of the one-shot. The
soft start cannot act, because the detector stays released. The fix is an
anti-windup of the pass gate, not yet built: a comparator from a tap of VOUT
at about 1.83 V that pulls the gate to VIN. It must answer within about
100 ns to hold a 10 us return, since VOUT follows VIN at 0.25 V/us, and its
threshold must sit above the highest regulated VOUT over mismatch (1.815 V)
and under 1.854 V at every temperature, which an offset set by a W ratio
(proportional to absolute temperature) does not give; a tap of the divider
does.

## Mismatch beyond VOUT

The vout row runs 40 samples at every corner in CI. Phase margin and iq were
run once over 40 samples at tt 27 C, outside CI, with rows of a scratch
configuration of `samples = 40` (`signoff sim` of 2026-12-25, VIN 3.7 V for
the loop and 4.3 V for iq):

| figure | least | greatest | mean | sigma |
|---|---|---|---|---|
| phase margin, no load | 61.4 deg | 66.3 deg | 64.5 deg | 0.9 deg |
| phase margin, 20 mA | 65.8 deg | 72.0 deg | 69.1 deg | 1.3 deg |
| iq | 71.8 uA | 73.5 uA | | |

Every sample meets its row, so none becomes a row of its own.

The start-up peaks were run over 40 samples at tt 27 C in the same way
(`signoff sim` of 2026-12-25, rows of a scratch configuration with
`samples = 40`), at no load where the peaks are highest:

| bench and case | before the detector's devices grew | now |
|---|---|---|
| `startup`, EN in 1 us, 90 Ohm | | 1.7876 to 1.8097 V |
| `batt`, 1 us and 1 ms to 3.0 and 4.3 V | 1.787 to 1.8202 V | 1.791 to 1.8155 V |
| `late`, 1 us and 1 ms, VIN 3.0 V | 1.7901 to 1.8637 V | 1.7939 to 1.8201 V |
| `late`, 1 ms, VIN 3.0 V, 200 samples | 1.7957 to 1.8637 V, 1 over 1.854 V | 1.7936 to 1.8256 V |

In the first run the VDDL fault let the reset go as early as VDDL 1.04 V in
3 of 200 samples: while NB is weak, the tail, the sink at 0.7 of it and the
PMOS mirror of the comparator (10/2, 7/2 and 2/1 um) were small enough that
their mismatch outweighed the 30 % margin between mirror and sink. The soft
start then ran with a weak bias and VOUT overshot to 1.864 V. With W and L
doubled on MQAT, MQET, MQAS, MQES, MQAV, MQAW, MQEV and MQEW (W/L and
currents unchanged) VOUT enters its 2 % band between 825 and 877 us of the
run over 200 samples, against 642 to 922 us before, the early entries being
the early releases. The
one-shot, later fed from OFF, was in place for the "now" column.

## Level shifter and power-down

`ls` takes EN from the VDDL domain to the battery domain. The thin-oxide
inverter MLIN, MLIP on VDDL makes EN's complement; the thick-oxide pull-downs
MLNA (EN) and MLNB (its complement) work against the cross-coupled PMOS loads
MLPA and MLPB on VIN. OUT is high while EN is high.

| pin | role |
|---|---|
| VIN | battery, 3.0 to 4.3 V |
| VDDL | 1.8 V control supply, 1.62 to 1.98 V |
| EN | enable, VDDL domain |
| OUT | high (VIN) while EN is high, low otherwise |
| OUTB | its complement |
| GND | ground |

| device | kind | W (um) | L (um) |
|---|---|---|---|
| MLIN | nfet_01v8 | 1 | 0.15 |
| MLIP | pfet_01v8 | 2 | 0.15 |
| MLNA, MLNB | nfet_g5v0d10v5 | 3 | 0.5 |
| MLPA, MLPB | pfet_g5v0d10v5 | 1 | 1 |
| MLY1 to MLY3 | pfet_g5v0d10v5 | 0.42 | 20 |
| MLYN, MLK | nfet_g5v0d10v5 | 1 | 0.5 |

The pull-downs see 1.62 V of gate drive at worst against loads with all of
VIN. With MLNA, MLNB at 3/0.5 um and the loads at 1/1 um, the flip fails only
once the loads are 2.5 to 3 times wider, at ss and fs -40 C, VIN 4.3 V, VDDL
1.62 V (a sweep of the load's width on a study deck, 2026-12-25); at 2/0.5 um
it failed at 2 times. So the loads have 2.5 times of margin, and four times
wider loads stop the flip, which the fault `ls_pmos_4x` relies on.

A plain latch has two states with EN = VDDL = 0 (design review record,
second review, case 1). MLK holds OUT low whenever EN is low, with VDDL or
without: its gate y follows VIN through three long PMOS (MLY1 to MLY3, their
gates on EN), and MLYN pulls y down only while EN is high. The stack passes
0.3 uA from VIN while the regulator is on and none while it is off.

In `ldo`, OUT drives the PMOS MPU (4/0.5 um), which holds the pass gate at
VIN while EN is low, and OUTB drives MOFF, which holds the bias line NB low, so
the sinks in the VIN domain stop with or without VDDL.

Figures on the schematic (`signoff run signoff/ls.toml` and `signoff run
signoff/ldo.toml` of 2026-12-25):

| row | limit | worst | where |
|---|---|---|---|
| flip_high, 40 samples a corner | at least 0.9 of VIN | 0.99996 | sf 125 C, VIN 3.0 V |
| flip_low, 40 samples a corner | at most 0.1 of VIN | 3e-8 | ss -40 C |
| off_no_vddl | at most 0.1 of VIN | 7e-9 | fs 125 C |
| off_vddl_lost | at most 0.1 of VIN | 8e-6 | tt 27 C |
| delay_up (stretch) | at most 100 ns | 6.2 ns | fs -40 C, VIN 4.3 V |
| delay_down (stretch) | at most 100 ns | 2.7 ns | ss -40 C, VIN 4.3 V |

At the sixteen crossings (ss transistors with low resistor and capacitor
corners, ff with high, -40 and 125 C, VIN 3.0 and 4.3 V, VDDL 1.62 and
1.98 V), `tclsh tools/ls_crossings.tcl build/netlist/ls.spice` on 2026-12-25
found OUT at VIN within 0.01 % after EN rose and under 5e-9 of VIN after it
fell at each.

### Layout of ls

`layout/ls.tcl` draws `build/mag/ls.mag` in Magic from `build/netlist/ls.spice`,
so each transistor has the W, L and nf that the size table gives the
schematic. It reads the netlist by instance name and places each transistor
as a `lemgen::unit`, which is a `mos` with one dummy at each end in its own
tap ring (thick-oxide rings round the 5 V devices, thin ones round MLIN and
MLIP) with its four terminals brought on met2 to the ring's edge. The units
stand in two rows about one routing channel. Neighbours in a row are 2 um
apart (nwell.8, the kit's spacing of an HV nwell to any other nwell, which
also parts the VDDL nwell of MLIP from the VIN nwells), and the channel
between the rows is 4.54 um high. The long MLY1 and MLY2 fill the upper row.
The lower row holds MLY3, MLYN and MLK, then the inverter, then the latch
(MLNB, MLNA, MLPA, MLPB) at the right end beside the output ports, so that
enb, OUT and OUTB stay short. Each net runs on a met1 track of its own in the
channel. VIN, VDDL, EN and GND leave at the left end and OUT and OUTB at the
right, labelled on met1 with the schematic's names.

| figure | value | run |
|---|---|---|
| size | 128.86 x 14.88 um | `make build`, 2026-12-25 |
| area (ls.area_um2) | 1944.5 um2 | `signoff run signoff/ls.toml`, 2026-12-25 |
| time to draw | 62 to 127 ms in Magic, 0.4 s with Magic's start-up | six runs of `layout/ls.tcl` and two of `make build`, 2026-12-25 |
| wiring capacitance of OUT, OUTB, enb | 16.6, 10.1, 8.2 fF | `tclsh tools/ls_wiring.tcl build/extracted/ls.spice` after `signoff extract signoff/ls.toml ls`, 2026-12-25 |

On the extracted netlist every row holds at all fifteen corners (`signoff run
signoff/ls.toml` of 2026-12-25, SIGNOFF PASS). flip_high is at least 0.99996
of VIN over 40 samples a corner (sf 125 C, VIN 3.0 V), flip_low at most 3e-7
of VIN (ss 125 C), off_no_vddl at most 6e-8 of VIN and off_vddl_lost at most
8e-6 of VIN. The fault `ls_pmos_4x`, which widens MLPA and MLPB in the size
table and so in both views, fails flip_high in 310 of 1200 runs.

Delays before and after extraction are given below for the worst of the
thirty points (fifteen corners, VIN 3.0 and 4.3 V, VDDL 1.62 V) and for the
points where extraction moves them most. The schematic's figures are from
`signoff sim signoff/ls.toml flip --schematic --samples 0` and the layout's
from `signoff run signoff/ls.toml`, both of 2026-12-25.

| figure | schematic | layout | change |
|---|---|---|---|
| delay_up, worst | 6.23 ns (fs -40 C, 4.3 V) | 7.08 ns (fs 125 C, 4.3 V) | |
| delay_up at sf 125 C, 3.0 V | 4.55 ns | 5.53 ns | +22 % |
| delay_up at fs 125 C, 4.3 V | 6.14 ns | 7.08 ns | +15 % |
| delay_down, worst | 2.73 ns (ss -40 C, 4.3 V) | 3.40 ns (ss -40 C, 4.3 V) | +25 % |
| delay_down at fs 27 C, 3.0 V | 0.86 ns | 1.76 ns | +104 % |

Every delay moves by more than 10 %, mostly through the wiring capacitance of
three nets against the bench's 50 fF on each output. `tools/ls_wiring.tcl`
names the share of each by running the schematic's bench with one net's
extracted capacitance added to GND inside `ls` (runs with `-schematic
build/netlist/ls.spice` at `-corner fs_27 -vin 3.0` and `-corner fs_125 -vin
4.3`, 2026-12-25).

| added to GND | delay_down at fs 27 C, 3.0 V | delay_up at fs 125 C, 4.3 V |
|---|---|---|
| nothing (the schematic) | 0.86 ns | 6.14 ns |
| enb, 8.2 fF (3.1 fF of it to GND, 2.4 fF to VDDL, 1.6 fF to OUT) | 1.36 ns | 6.14 ns |
| OUT, 16.6 fF (8.8 fF to GND) | 1.01 ns | 6.54 ns |
| OUTB, 10.1 fF (4.6 fF to VIN, 3.5 fF to GND) | 0.86 ns | 6.37 ns |
| all three | 1.52 ns | 6.80 ns |
| extracted netlist | 1.76 ns | 7.08 ns |

The slow thin PMOS MLIP charges enb and MLNB's gate, so enb's capacitance
governs delay_down at fs. MLPB (1/1 um) charges OUT after MLNA has pulled
OUTB down, so OUT's and OUTB's capacitance govern delay_up. The remainder
between the three nets together and the extracted netlist is the dummies'
junctions and the wires' resistance. The first floorplan had the latch at the
left end, so OUT and OUTB crossed the whole block (32 and 26 fF by the same
sum). Its `signoff run signoff/ls.toml` of 2026-12-25, before this floorplan
was committed, gave delay_up 8.50 ns at fs 125 C, and putting the latch
beside the output ports cut that to 7.08 ns. Both delays are stretch rows
with a 100 ns limit.

## Layout of the regulator's parts

The regulator is laid out in eight parts before its top cell is drawn, each
the layout of the schematic subcircuit of the same name and ports, so that an
LVS error at the top points at wiring. `layout/ldo.tcl` draws them in Magic
from `build/netlist/ldo.spice`, the netlist that the size table writes, and
reads it through `lemgen::netlist::read`, as `layout/ls.tcl` does. The
schematic was regrouped to match: Rz, MZ and Cc left the amplifier for
`ldo_comp`, the soft start, the gate's reset switch and the tail boost became
`ldo_ss`, MP and MPU became `ldo_pass`, and RL joined the divider. The
flattened netlists before and after the regrouping matched uniquely in
netgen.

Each part is two rows of blocks about one routing channel, as in `ls`. A
block is a `lemgen::unit` (one transistor with a dummy at each end in its own
tap ring), a `mirror`, a `ccpair`, the resistors of one `resarray` in a
p-tap ring, or a `caparray`. The floorplan in `layout/ldo.tcl` names the
blocks of each row.

| part | upper row | lower row | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|
| ldo_pass | MP, 100 fingers of 20 um | MPU | 82.16 x 47.91 | 3936.3 | 765.9 |
| ldo_ota | mirror M3/M4, MPB1, MPB2, M6, MC1, MC2, MCD | ccpair M1/M2, M5, MBS, MBC, M7, MNB | 104.15 x 158.46 | 16526.0 | 817.8 |
| ldo_comp | Cc, 17 MiM units in blocks of 3 x 3 and 2 x 4 | Rz (28 segments), MZ | 220.14 x 201.65 | 44442.9 | 478.2 |
| ldo_zero | MR, MD1, MD2 | mirror MRD/MRS | 21.78 x 15.23 | 336.5 | 50.6 |
| ldo_bias | RB, M8 | MIP, MIN, MEN, MOFF | 36.59 x 72.85 | 2679.3 | 77.8 |
| ldo_div | R1 and R2 interleaved, 1 2 2 1 ..., one dummy at each end | RL | 29.52 x 38.04 | 1139.9 | 45.7 |
| ldo_ss | CSS and CSF (8 units each), RSS and RSF in one array | the eleven switches and the boost control | 274.20 x 137.03 | 37625.0 | 586.5 |
| ldo_por | RQA1/RQA2/RQAH, RQE1/RQE2, RQK, CQK, the three mirrors | the comparators' ccpairs, sinks, switches and reset line | 205.22 x 274.65 | 56467.8 | 866.4 |

Sizes are from `make build` and areas and wiring capacitance from `signoff
run signoff/ldo_parts.toml`, both of 2026-12-26, which ended SIGNOFF PASS:
every part is clean on the kit's full DRC deck, matches its subcircuit in LVS
with pins and sizes, and is extracted with R and C. `make check-layout` finds
no open ring, no ring of the wrong kind or oxide, no missing end dummy (of a
transistor strip or of a resistor row) and no MiM that straddles an edge in
any part. Drawing all eight takes 1.41 s inside Magic and 1.85 s with
Magic's start-up (three runs of `layout/ldo.tcl`, 2026-12-26, after MPB1/MPB2
became two units).

The parts add up to 0.163 mm2 against the area stretch row's 0.02 mm2
without COUT. The MiM units alone (17 of Cc, 16 of the soft start, 2 of the
one-shot, each 30 x 30 um at a pitch of about 31 um) take about 0.034 mm2,
and each channel holds one met1 track a net, so the row is out of reach with
this floorplan. The top cell (build step 9b) will add the wiring between the
parts.

Where the size table changes the netlist (a planted fault), the floorplan
follows: a block whose devices are gone is left out, a MiM of another unit
count is drawn in blocks of its own, a device that no block names goes at the
end of a row, and a port that no device reaches gets a lone pin. Each change
is printed, so `make build` of `no_miller`, `kick_on` and `pass_quarter`
draws every part.

### Latch-up and the MiM

Every diffusion lies within 15 um of a tap of the other type (LU.2 for n
diffusion and a p tap, LU.3 for p diffusion and an n tap, in Magic's full
rules), which lemgen's ring check enforces for every block and names the rule
of the diffusion's type. The size table keeps every W and raises the finger
count where a finger was too long: MP has 100 fingers of 20 um in place of 40
of 50 um, and M3/M4, MRD/MRS and the detector's mirrors have two fingers,
because lemgen's `mirror` draws each unit as finger pairs about its drain.
MP fits one ring on VIN, because a 20 um finger puts no point more than about
12 um from the ring, so the plan's tap rows inside the array are not needed.
`pass_quarter` now cuts MP to 500 um in 25 fingers.

MPB1 and MPB2 were drawn as a `mirror` of two fingers of 2 um at first. On
the schematic that cost 2 to 4 degrees of phase margin (`signoff run
signoff/ldo.toml` of 2026-12-26: pm 55.3, pm_no_load 49.8 and pm_vddl 46.6
degrees at their worst corners, against 59.3, 51.9 and 48.7 before), and the
loop sketch at fs 125 C and fs -40 C, VIN 4.3 V, put all of it on MPB1/MPB2
alone (51.5 against 53.6 degrees with no load, 58.4 against 62.5 at 20 mA,
each of the four changes of finger count tried on its own). MPB2's current
flows through MCD into the tail node, so what it carries is taken from the
pair; with the 2 um fingers the sketch's operating point has gm1 11 % lower
at fs 125 C, VIN 4.3 V, no load. The mechanism in MPB2 was not looked into
further. They are now one finger each again, drawn as two units side by
side.

The MiM must not straddle nwell, diff, tap, poly, li1 or met1 (capm.10,
SkyWater periphery rules, MiM section), so the MiM arrays stand in the upper
row of `ldo_comp`, `ldo_ss` and `ldo_por`, over nothing, beside the
transistors and resistors of the lower row. No metal 2 shield is drawn under
them. The deck that signoff runs holds no capm.10, so `make check-layout`
checks it on every layout with a MiM (finding "mim straddle"), and the case
that puts a diffusion edge under a capm fails there; `signoff/pending` holds
the `tool:` row `deck:capm.10`.

### Current in the pass device

The pass device's source and drain straps run along the top of its fingers,
VIN's below VOUT's, and leave at opposite edges of the part as its VIN (left)
and VOUT (right) pins, labelled on the strap itself; a channel track would
carry no 20 mA. Each strap is 3.0 um of met2, as wide as met2 may be without
the wide-metal spacing to its neighbour (met2.3b), with 2.84 um of met3 over
it and a sheet of met4 above that reaches 10 um down over the fingers (VIN)
or up beyond the ring (VOUT). The layers are joined by via2 and via3 patches
every 5 um, because Magic's resistance extraction takes a via area as one
piece of its lower metal and would leave the metal above a continuous via
field out of the extracted netlist.

The kit's current-density rating is read from the DC current-density figures
of its technology LEF (`sky130_fd_sc_hd` technology LEF, LAYER sections,
DCCURRENTDENSITY, at 90 C): met1 and met2 2.8 mA/um, met3 and met4 6.8 mA/um,
via 0.29 mA, via2 and via3 0.48 mA a cut. At the pins all 20 mA pass through
met2 and met3, rated 8.4 and 19.3 mA, so 27.7 mA together; along the array
the met4 sheets (about 12.6 um, 86 mA) carry most of it. Each of the 50 drain and
51 source columns of met1 carries about 0.4 mA against 0.81 mA for its 0.29 um.

| figure | value | run |
|---|---|---|
| wiring resistance, VIN pin to the sources | 0.542 ohm | `python3 tools/pass_wiring.py build/extracted/ldo_pass.spice`, 2026-12-26 |
| wiring resistance, drains to the VOUT pin | 0.563 ohm | the same |
| drop at 20 mA by hand, 20 mA x 1.105 ohm | 22.1 mV | the same |
| drop at 20 mA on the extracted part, tt 27 C | 17.9 mV | bench `pass`, `signoff run signoff/ldo_parts.toml`, 2026-12-26 |
| the same, worst corner | 18.1 mV (sf 125 C) | the same |

The resistances are the mean over the fingers of the drop from the VIN pin to
each source and from each drain to the VOUT pin, with the 20 mA shared
equally (the tool replaces each finger by a current source). The bench
simulates the extracted part with its gate at 0 V, VIN at 3.0 V and 20 mA
out of VOUT, against one kit device of MP's size in the same deck; the
fingers nearest the pins take more than their share there, which is why it
reads 19 % below the equal-share figure. The straps alone would give about
2.9 mV by their sheet resistance (0.125 ohm/sq for met2, 0.047 for met3 and
met4, two thirds of 20 mA times 0.22 ohm for straps fed from opposite ends);
the rest is the path from each strap to its fingers, where Magic's extraction
puts 31 to 65 ohm between a strap and each finger's terminal. The project row
`pass_wiring` holds the added drop to 20 mV. Against the dropout row it adds
about 18 mV to the schematic's worst 180.6 mV, well under 300 mV.

The extraction writes each wire as a plain resistor with no temperature
coefficient, so the bench reads 17.8 to 18.1 mV at every temperature. Scaled
by the kit's first-order coefficient of met3 and met4 (3.424e-3 per K from
30 C, the greatest of the metals on the path, in the kit's resistor models),
the drop at sf 125 C would be about 23.9 mV, over the project's 20 mV. The
test `passwiring-hot` makes that estimate and is a listed miss, and
`signoff/pending` holds the `tool:` row `ldo_parts:spec:pass_wiring`. It is
not mended yet: the path from each strap to its fingers holds most of the
resistance, and a strap at both ends of the fingers would shorten it. The
current-density ratings above are the LEF's at 90 C and were not read at
125 C, and the currents in li1, licon, mcon and via1 of the fingers nearest
the pins were not checked.

### Matching

R1 and R2 share one array of 34 bars in the order 1 2 2 1 1 2 2 1 ... with a
dummy at each end. On the extracted part FB / VSNS is 0.500044 at tt 27 C, an
error of +0.0089 % (bench `div`, `signoff run signoff/ldo_parts.toml` of
2026-12-26; from +0.0074 % at sf 125 C to +0.0107 % at fs -40 C), which
lowers VOUT by 0.0089 %, 0.16 mV at 1.8 V. The project row `div_ratio` holds
it within 0.1 %.

M1 and M2 form one `ccpair`: the gates on INP and on INN share one centroid
(0.00 nm apart, `tools/centroid.py` on the extracted part's GDS, test
`symmetry-ldo-ota-centroid`). Their wiring is not the same in the part: the
channel tracks of d1 and d2, INP and INN differ in length and neighbours, so
d1 has 189.7 fF and d2 194.2 fF of wiring, INP 80.3 fF and INN 77.7 fF, and
INP alone couples to NB (1.38 fF) and to node a (0.34 fF), from `signoff
extract signoff/ldo_parts.toml` of 2026-12-26. The wiring-symmetry test
`symmetry-ldo-ota-wiring` fails and is a listed miss. These are capacitances
on the cascode's source and on the inputs, so they move no DC figure; INP's
0.34 fF to node a is a path around the amplifier that the loop sketch does
not hold.

### The loop with the parts' wiring

`make sketch-parts` adds the wiring capacitance of the extracted parts to the
loop sketch's elements (`tools/wiring_caps.py`): 58.6 fF on node a, 273.0 fF
from the pass gate to ground, 74.3 fF from the pass gate to VOUT (inside
`ldo_pass`), 108.8 fF across Cc between its plates' wiring, and 239.4 fF on
Rz's node, of which 232.5 fF is the MiM's bottom plate and its met3 to the
substrate. Capacitance to a net other than these is taken to ground.

| point | no load | 0.1 mA | 20 mA |
|---|---|---|---|
| tt 27 C, VIN 3.7 V | 64.3 / 64.7 | 75.9 / 76.1 | 69.4 / 69.6 |
| fs -40 C, VIN 4.3 V (least pm) | 61.1 / 61.5 | 67.6 / 67.9 | 62.5 / 62.9 |
| fs 125 C, VIN 4.3 V (least pm_no_load) | 53.6 / 54.0 | 70.0 / 70.3 | 68.3 / 68.6 |
| fs 125 C, VIN 4.3 V, VDDL 1.62 V (least pm_vddl) | 50.4 / 50.8 | 66.9 / 67.3 | 64.6 / 64.9 |

Phase margin in degrees by the sketch, schematic / with the parts' wiring
(`make sketch-parts`, 2026-12-26, after MPB1/MPB2 went back to one finger).
The wiring raises every margin by 0.2 to 0.4 degrees. With each addition
alone at tt 27 C, the capacitance on Rz's node gives 0.2 to 0.3 degrees of
it and the added Cc 0.1; node a's 58.6 fF moves no phase margin but takes 2
to 4 dB of gain margin, and the pass gate's under 0.5 dB. The gain margin
falls by 3 to 5 dB in all (39.6 to 37.2 dB at tt 27 C, no load); at sf
-40 C, VIN 3.0 V and 20 mA, where the gain_margin stretch row is least on
the bench, the sketch gives 24.5 dB before and 20.0 dB after, against the
row's 10 dB. At the worst corners the sketch reads 1.7 to 3.1 degrees above
the bench on the schematic (bench: pm 59.4 degrees at fs -40 C, 20 mA, VIN
4.3 V; pm_no_load 51.9 at fs 125 C, VIN 4.3 V; pm_vddl 48.7 at fs 125 C, VIN
4.3 V, VDDL 1.62 V; `signoff run signoff/ldo.toml` of 2026-12-26).

Node a and the pass gate will also run between the parts in the top cell.
From the sketch at the points where they weigh most: 200 fF more on node a
leaves 13.2 dB of gain margin at sf -40 C, VIN 3.0 V, 20 mA, and 500 fF
leaves 8.5 dB, under the row's 10 dB; 10 pF more on the pass gate lowers no
margin at fs 125 C, VDDL 1.62 V by more than 0.6 degrees. The top cell's
wiring of node a is to stay under 200 fF.

The only margin under 50 degrees is pm_vddl's at fs 125 C with no load, under
50 degrees on the schematic too (48.7 degrees on the bench, against the
project row's 45); the parts' wiring raises it in the sketch, and the bench
with the parts' extracted netlists reads 48.7 degrees there as well (below),
so no floorplan was changed for it. The floorplan was changed for MPB1 and
MPB2 (Latch-up and the MiM, above), whose two-finger mirror had cost 2 to 4
degrees at every one of these points.

### The regulator's benches with the parts extracted

`tools/parts_runs.py` takes a bench's run folder from `signoff run
signoff/ldo.toml` (the schematic run of 2026-12-26, after MPB1/MPB2 went back
to one finger), runs its deck as it stands and once more with each part's
extracted netlist (`signoff extract signoff/ldo_parts.toml`, Magic's R and C)
in place of its subcircuit, and reads the CPU seconds of each ngspice run.
One run of each bench at tt 27 C, and the `stb` bench at the points where a
margin row is least; up to eight runs at a time on the machine's eight
cores, each ngspice on one thread, 2026-12-26.

| bench | run | schematic (CPU s) | parts extracted (CPU s) | ratio | runs in the sign-off |
|---|---|---|---|---|---|
| batt | 20 mA, VIN 0 to 3.0 V in 1 ms | 1.47 | 92.06 | 63 | 120 |
| dropout | 20 mA | 3.14 | 436.63 | 139 | 45 |
| iq | VIN 3.0 V | 0.98 | 74.64 | 76 | 135 |
| iq_off | VIN 4.3 V | 0.82 | 4.75 | 6 | 15 |
| late | 20 mA, 1 ms edges, VIN 3.0 V | 2.83 | 211.08 | 75 | 120 |
| line | 20 mA | 1.45 | 141.43 | 98 | 45 |
| load | VIN 3.7 V | 0.99 | 116.35 | 117 | 45 |
| off | VIN 4.3 V | 3.22 | 47.03 | 15 | 15 |
| psrr | 0.1 mA, VIN 3.7 V | 0.78 | 49.43 | 63 | 30 |
| sag | no load | 5.65 | 109.18 | 19 | 30 |
| startup | 1 ms edge, VIN 3.7 V | 1.57 | 136.86 | 87 | 30 |
| stb | 0.1 mA, VIN 3.0 V | 1.72 | 116.56 | 68 | 540 |
| step | VIN 3.7 V | 1.58 | 141.65 | 90 | 15 |
| vinstep | no load | 1.33 | 81.07 | 61 | 30 |
| vout | 20 mA, VIN 3.0 V, sample 1 | 1.04 | 43.64 | 42 | 790 |

Each bench's count of runs times its cost here gives 2,005 runs of 1.5 CPU s
on the schematic and 94 CPU s with the parts extracted: about 190,000 CPU s,
26 hours on 2 cores, against the plan's budget of about 1.9 CPU s a run
(plan, section 9) and CI's 60 minutes. The operating point with the parts
needs ngspice's gmin stepping, and the networks are large: `ldo_pass` alone
has 4,450 resistors (1,317 of them between 100 kohm and 1 Gohm, through the
well and the taps), and the eight parts hold 14,221 resistors and 3,345
capacitors. With capacitance only (`parasitics = "c"` in a copy of the
configuration, 2026-12-26) the same runs of `iq`, `stb`, `late` and `vout`
cost 2.57, 5.66, 9.26 and 3.00 CPU s, 1.9 to 5.5 times the schematic's. The
wall-clock seconds of each run, read beside the CPU seconds, agree with them
within 1 %.

What the extracted parts change, at the same points (schematic, then parts):

| figure | point | schematic | parts extracted |
|---|---|---|---|
| dropout | tt 27 C, 20 mA | 145.4 mV | 162.2 mV |
| pm | tt 27 C, VIN 3.7 V, 20 mA | 66.8 deg | 64.5 deg |
| pm (least on the schematic) | fs -40 C, VIN 4.3 V, 20 mA | 59.4 deg | 56.7 deg |
| pm_no_load (least) | fs 125 C, VIN 4.3 V | 51.9 deg | 51.9 deg |
| pm_vddl (least) | fs 125 C, VIN 4.3 V, VDDL 1.62 V, no load | 48.7 deg | 48.7 deg |
| gain_margin (least) | sf -40 C, VIN 3.0 V, 20 mA | 27.2 dB | 24.1 dB |
| loop gain at DC | the five points above | 100 to 121 dB | 85 to 88 dB |
| line_reg, load_reg | tt 27 C | 0.023 mV/V, 0.0015 mV/mA | the same |
| VOUT | tt 27 C, VIN 3.0 V, 20 mA | 1.79994 V | 1.79978 V |
| undershoot | tt 27 C, VIN 3.7 V | 88.5 mV | 92.6 mV |
| t_start of the startup bench | tt 27 C, VIN 3.7 V, EN's edge 1 ms (the row's edge is the other) | 132.8 us | 139.3 us |

The dropout grows by 16.8 mV, the pass device's wiring (17.9 mV on its own
bench, Current in the pass device). The phase margin at 20 mA falls by 2.3
to 2.7 degrees, where the sketch, which takes capacitance only, gave a rise
of 0.4: with one part extracted at a time (tt 27 C, VIN 3.7 V, 20 mA),
`ldo_pass` alone gives 65.3 degrees (its wiring resistance), `ldo_comp` alone
67.1 (its capacitance on Rz's node, as in the sketch), and every part but
`ldo_pass` 65.9. The margins with no load do not move. The vout bench's
sample 1 read 1.79816 V and 1.80859 V, but the two are not the same sample:
the mismatch is drawn per device instance, and the extracted parts name their
devices otherwise. Every figure here is within its row of the specification.

## The regulator's top cell

`layout/ldo.tcl` draws the top cell `ldo` after its parts, from the top
subcircuit of the same netlist: the eight parts and the signed-off `ls`
stand in one row, left to right `ls`, `ldo_bias`, `ldo_por`, `ldo_ss`,
`ldo_ota`, `ldo_comp`, `ldo_zero`, `ldo_div`, `ldo_pass`, each with its
routing channel at the same height. Every port of a part leaves at its left
or right edge on a channel track; in the top cell it runs on into the gap
beside the part on met1, drops on a met2 lane to a bus below the row, and
meets the met1 track of its net there. A gap holds the lanes of the two
parts that face it, those of the part on the left in its left half. The
order puts the nets that must be short across one gap: the amplifier's A
and OUT face the compensation's A and G (node a and the pass gate), and the
soft start's SREF, SFB and BOOST face the amplifier's inputs. The pass
device stands at the right end: its VOUT strap is carried out of the cell's
right edge and its VIN strap into the gap on its left, each as met2 and
met3 3 um wide (27.7 mA by the ratings in Current in the pass device), and
the pins VIN and VOUT are labelled on them. The other five pins are on their
bus tracks at the cell's left edge. GND's trunk is 8 um of met1, 22 mA by
met1's 2.8 mA/um, although only the quiescent current flows in it; VSNS
reaches only the divider's VSNS port.

Lanes are two track pitches apart, and a ground track runs between every two
tracks of the bus. The first top cell had neither: the extracted top put
80.3 fF between the feedback node fb and the pass gate, whose tracks ran
side by side for most of the bus, and the stb bench on it read a gain
margin of 6.3 dB at sf -40 C, VIN 3.0 V, 20 mA, under the gain_margin
stretch row's 10 dB (27.2 dB on the schematic). With the ground tracks the
two nets share 0.22 fF and the same point reads 23.0 dB.

| figure | value | run |
|---|---|---|
| size | 1256.89 x 352.65 um | `make build`, 2026-12-26 |
| area | 0.443 mm2 (443,400 um2), against the area stretch row's 0.02 mm2 | `signoff run signoff/ldo_parts.toml`, `ldo.area_um2` |
| DRC, full deck; LVS against the xschem netlist's `ldo`, pins and sizes | clean, matched | the same, `--only drc,lvs`, 2026-12-26 |
| extraction, Magic's R and C | 15,647 resistors, 3,351 capacitors | `signoff extract signoff/ldo_parts.toml ldo` |
| wiring capacitance of node a, the pass gate, fb, zg (all of each net, the parts' included) | 90.0, 708.5, 439.8, 117.1 fF | the same |
| time to draw the top cell | 0.41 to 0.43 s in Magic, after 1.43 to 1.48 s for the parts | three runs of `layout/ldo.tcl`, 2026-12-26 |
| layout checker | no finding (377 gates in 75 rings, 35 MiM plates, 164 resistor bars) | `make check-layout`, 2026-12-26 |

Node a carries 90 fF in all, inside the 200 fF more than the parts' own
58.6 fF that the loop sketch allows it (The loop with the parts' wiring).

The stb bench on the extracted top cell, by `tools/parts_runs.py` with
`build/extracted/ldo.spice` in place of the subcircuit `ldo` (one run each,
2026-12-26):

| point | schematic pm / gain margin | extracted top pm / gain margin |
|---|---|---|
| tt 27 C, VIN 3.7 V, 20 mA | 66.8 deg / 40.9 dB | 64.1 deg / 37.0 dB |
| fs -40 C, VIN 4.3 V, 20 mA (least pm) | 59.4 deg / 42.1 dB | 56.2 deg / 38.4 dB |
| fs 125 C, VIN 4.3 V, VDDL 1.62 V, no load (least pm_vddl) | 48.7 deg / 58.3 dB | 48.3 deg / 55.4 dB |
| sf -40 C, VIN 3.0 V, 20 mA (least gain_margin) | 83.6 deg / 27.2 dB | 80.3 deg / 23.0 dB |

Each is within its row there. The dropout bench, a bisection of VIN by
operating points, did not end in 27 CPU minutes on the extracted top at tt
27 C (against 436.6 s with the parts extracted and 3.1 s on the schematic)
and was stopped. These are single points: the rows are not yet
judged on the extracted top at every corner, because a run on it costs
132 to 197 CPU s here against 2 to 3 s on the schematic, and
`signoff/ldo.toml` does not declare the layout until the runs fit CI (the
pending rows `ldo:drc:ldo`, `ldo:lvs:ldo` and `ldo:pex:ldo`). The top cell's
DRC, LVS and extraction run in CI in `signoff run signoff/ldo_parts.toml`,
beside its parts'.
