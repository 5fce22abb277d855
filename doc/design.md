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
`pfet_01v8` inverter on VDDL, turns the switch on and releases M8's gate;
while EN is low, MOFF holds every NMOS sink off. Only the sinks M5 and M7,
mirrored from M8, carry current from VIN, so every branch from VIN to ground
holds one VGS and one saturation voltage at most (design review R6). An NMOS
switch in series with M8 was tried first: with its source at M8's gate
(0.88 V at ss -40 C) it lost its overdrive and cut the reference to 0.14 uA.

`ldo_ota` is the reference design's amplifier. The NMOS pair M1 and M2 (VREF
on M1, the divider's midpoint on M2) works into the PMOS mirror M3, M4 with
the tail M5. The common-source PMOS M6 with the sink M7 drives the pass gate.
Rz (11 segments of `res_high_po`, about 1.2 MOhm) in series with Cc (16
`cap_mim_m3_1` units of 30 x 30 um, about 29 pF) sits across the second
stage. These are the plan's first values; the stability step sets them.

`ldo_div` holds R1 = R2, 16 segments of `res_high_po` 0.35 um x 10 um each,
from VSNS to ground, so VOUT = 2 VREF and about 5 uA flows at 1.8 V. The
level shifter and the pull-up of the pass gate come with the level shifter
step; until then VOUT is not held off while EN is low.

## Devices at tt 27 C

VIN 3.7 V, 20 mA, VDDL = EN = 1.8 V. The table is written by
`tclsh tools/ldo_op.tcl table build/netlist/ldo.spice` from ngspice's
operating point of the netlist that xschem writes; voltages are magnitudes,
and the test `ldo-doc` holds this copy to the tool's output.

| device | kind | W (um) | L (um) | fingers | I_D (uA) | VGS (V) | VDS (V) | VDSAT (V) | gm (uS) |
|---|---|---|---|---|---|---|---|---|---|
| xbias.xmip | pfet_01v8 | 1 | 0.5 | 1 | 0.000 | 0.000 | 1.800 | 0.042 | 0.00 |
| xbias.xmin | nfet_01v8 | 0.5 | 0.5 | 1 | 0.000 | 1.800 | 0.000 | 0.695 | 0.00 |
| xbias.xmen | pfet_01v8 | 10 | 0.5 | 1 | 5.054 | 1.800 | 0.005 | 0.693 | 5.41 |
| xbias.xm8 | nfet_g5v0d10v5 | 100 | 2 | 2 | 5.054 | 0.770 | 0.770 | 0.053 | 93.61 |
| xbias.xmoff | nfet_g5v0d10v5 | 1 | 1 | 1 | 0.000 | 0.000 | 0.770 | 0.037 | 0.00 |
| xota.xm1 | nfet_g5v0d10v5 | 800 | 0.5 | 16 | 1.994 | 0.564 | 2.123 | 0.043 | 38.72 |
| xota.xm2 | nfet_g5v0d10v5 | 800 | 0.5 | 16 | 1.990 | 0.562 | 2.217 | 0.043 | 38.64 |
| xota.xm3 | pfet_g5v0d10v5 | 8 | 4 | 1 | 1.994 | 1.240 | 1.240 | 0.210 | 16.72 |
| xota.xm4 | pfet_g5v0d10v5 | 8 | 4 | 1 | 1.990 | 1.240 | 1.146 | 0.210 | 16.69 |
| xota.xm5 | nfet_g5v0d10v5 | 80 | 2 | 2 | 3.984 | 0.770 | 0.336 | 0.053 | 73.78 |
| xota.xm6 | pfet_g5v0d10v5 | 40 | 1 | 1 | 20.613 | 1.146 | 1.347 | 0.140 | 256.76 |
| xota.xm7 | nfet_g5v0d10v5 | 400 | 2 | 8 | 20.612 | 0.770 | 2.352 | 0.053 | 380.86 |
| xmp | pfet_g5v0d10v5 | 2000 | 0.5 | 40 | 20005.100 | 1.343 | 1.896 | 0.312 | 84214.20 |

## Headroom at VIN = 2.0 V

`tclsh tools/ldo_op.tcl headroom build/netlist/ldo.spice` runs the operating
point at VIN 2.0 V and 20 mA at ss, sf and fs -40 C and prints VDS - VDSAT
of every transistor; the test `ldo-headroom` holds each at 50 mV or more.
The pass device is not held, because at VIN 2.0 V it runs in triode by
design (the dropout row holds it), nor are the EN switch, the inverter and
MOFF, which are switches. Least margins on 2026-12-24:

| device | least VDS - VDSAT (mV) | corner |
|---|---|---|
| M1 | 309 | sf -40 C |
| M2 | 374 | sf -40 C |
| M3 | 1065 | fs -40 C |
| M4 | 994 | fs -40 C |
| M5 | 60 | fs -40 C |
| M6 | 1408 | fs -40 C |
| M7 | 232 | sf -40 C |
| M8 | 760 | sf -40 C |

The tail M5 is the tight one: at fs -40 C the pair's threshold lies above
VREF, so the pair must run deep in weak inversion (W/L 1600) for its VGS to
leave the tail 103 mV.

## DC results on the schematic

`signoff run signoff/ldo.toml` of 2026-12-25 holds the schematic to every DC
row at the fifteen corners (the layout is not built yet, so the rows
themselves stay on the pending list). The netlist it simulates carries the
kit symbols' junction areas, perimeters and diffusion squares; without them
the model puts a square of diffusion in series with every source and drain,
and dropout at sf 125 C read 178.3 mV on 2026-12-24.

| row | limit | worst on the schematic | where |
|---|---|---|---|
| dropout | at most 300 mV | 182.5 mV | sf 125 C |
| line_reg | at most 10 mV/V | 2.75 mV/V | ff 125 C |
| load_reg | at most 0.5 mV/mA | 0.034 mV/mA | ff 125 C |
| iq | at most 100 uA | 36.2 uA | ff 125 C, VIN 4.3 V |
| vout, 40 samples a corner | 1.746 to 1.854 V | 1.7785 V (600 values up to 1.8162 V) | ff 125 C |
| dropout at VDDL 1.62 and 1.98 V | at most 300 mV | 182.9 mV | sf 125 C, VDDL 1.98 V |
| iq at VDDL 1.98 V | at most 100 uA | 40.7 uA | ff 125 C, VIN 4.3 V |
| vout at VDDL 1.62 and 1.98 V | 1.746 to 1.854 V | 1.7890 V | ff 125 C |

At the sixteen crossings that the corner list does not name (ss and ff
transistors with the opposite resistor and capacitor corner, -40 and 125 C,
VIN 3.0 and 4.3 V, VDDL 1.62 and 1.98 V), `make crossings` gave VOUT from
1.7900 to 1.7981 V on 2026-12-24, all within the vout row.

## Where the sizes differ from the sizing script

| device | sizing script | schematic | why |
|---|---|---|---|
| reference | ideal 2 uA | 5 uA from VDDL through Rb | a kit-only bias from VDDL, enabled by EN |
| M1, M2 | 281 / 1 um, 1.73 uA | 800 / 0.5 um, 2 uA | the tail needs 50 mV over its VDSAT at fs -40 C, more than the 4 Ut the script keeps |
| M3, M4 | 1.46 / 1 um | 8 / 4 um | matching: VOUT's sigma over 40 samples at tt 27 C fell from 6.9 to 5.0 mV |
| M5 | 171 / 2 um, 3.45 uA | 80 / 2 um, 4 uA | mirrored from M8 at 5 uA |
| M6 | 16 / 1 um | 40 / 1 um | ten times M3's W/L for 20 uA |
| M7 | 950 / 2 um | 400 / 2 um | M8's density at 5 uA, not the script's weak-inversion point |
| MP | 1967 / 0.5 um | 2000 / 0.5 um | rounded |
| Cc, Rz | 0.69 pF, none | 29 pF, 1.2 MOhm | the plan's first values for a loop whose dominant pole is the output |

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

At tt 27 C, VIN 3.7 V (`signoff run signoff/ldo.toml`, 2026-12-25):

| load | phase margin (deg) | unity gain (Hz) | gain margin (dB) | worst phase margin over the corners and VIN | where | worst gain margin (dB) | where |
|---|---|---|---|---|---|---|---|
| 0 | 17.3 | 1.33 k | 71.6 | 16.1 | fs 27 C, VIN 4.3 V | 67.7 | sf -40 C |
| 0.1 mA | 57.0 | 7.61 k | 46.0 | 44.0 | fs 125 C, VIN 3.7 V | 41.5 | sf -40 C |
| 1 mA | 82.7 | 49.3 k | 27.5 | 78.3 | fs 125 C, VIN 3.0 V | 23.5 | sf -40 C |
| 20 mA | 79.0 | 277 k | 11.5 | 70.4 | sf -40 C, VIN 4.3 V | 7.3 | sf -40 C, VIN 4.3 V |

At VDDL 1.62 V no load falls to 14.5 degrees and 0.1 mA to 41.0 degrees
(fs 27 C and fs 125 C). `pm`, `pm_no_load` and `pm_vddl` are missed on the
schematic and `gain_margin` (a stretch row) too; the compensation step
chooses from here. At tt 27 C and 20 mA a loop broken by 1 kH and closed
through 1 F gives 79.05 degrees, as the probe does (test `stb-inductor`).

### Sketch

`sizing/loop_sketch.tcl` is the loop's small-signal sketch. `op` reads
ngspice's operating point of the netlist at each load: gm, gds and the
charge derivatives of M1 to M7 and MP, the overlap capacitances, which the
model keeps apart from them, one resistor segment and one MiM unit at the
same corner. `loop` puts these into an ngspice deck of controlled sources
(the pair with its mirror, node a, M6, the pass gate, Rz and Cc, the pass
device, the divider with the pair's gate on its tap, COUT and ESR), runs
AC and the pole-zero analysis, and reads the crossings as the bench does.
Corners of Rz, Cc or any other element are set with `-set`.

| load | sketch (deg) | bench (deg) | sketch gain margin (dB) | bench gain margin (dB) |
|---|---|---|---|---|
| 0 | 17.3 | 17.3 | 72.7 | 71.6 |
| 0.1 mA | 57.0 | 57.0 | 46.9 | 46.0 |
| 1 mA | 82.7 | 82.7 | 28.4 | 27.5 |
| 20 mA | 79.3 | 79.0 | 12.0 | 11.5 |

Poles and zeros of the sketch at tt 27 C, VIN 3.7 V (`make sketch`,
2026-12-25), in Hz. ngspice's pole-zero search does not always report
every root far above the crossover.

| load | output pole | pass gate pole | Rz-Cc zero | pair of complex poles | other zeros |
|---|---|---|---|---|---|
| 0 | 0.84 | 53 | 4.97 k | 1.61 M, 8.2 M | 5.3 M, 10 M, 17 M |
| 0.1 mA | 7.5 | 45 | 4.97 k | 1.54 M, 8.2 M | 5.3 M, 10 M, 17 M |
| 1 mA | 40 | 54 | 4.97 k | 1.47 M, 8.2 M | 5.3 M, 10 M, 17 M |
| 20 mA | 493 | 32 | 4.97 k | 1.34 M | 5.3 M, 10 M, 17 M |

The output pole moves with the pass device's conductance, 0.84 Hz to
493 Hz, while the Rz-Cc zero stays at 4.97 kHz. At no load the crossover
(1.3 kHz) lies under the zero with two poles below it, hence 17 degrees.
At 20 mA the crossover (280 kHz) nears the complex pair at 1.3 MHz, the
local loop of M6, Rz, node a and the pass gate, which sets the gain margin.
Node a holds 0.38 pF at tt 27 C and 20 mA: M2's drain junction, M6's gate,
and the overlap of M2's drain to its gate on the divider's tap, which acts
as Miller capacitance on node a.

The MiM's bottom plate (metal 3) faces Rz's node and its top plate (capm,
reached from metal 4) the pass gate. With a bottom-plate parasitic of 5 %
of Cc (1.45 pF), the sketch at tt 27 C gives 18.0, 58.9, 82.9 and 76.8
degrees at 0, 0.1, 1 and 20 mA with the plate on Rz's node, against 17.3,
57.0, 82.5 and 77.7 degrees with it on the pass gate (2026-12-25). No load
and 0.1 mA bind, so the plate stays on Rz's node, and the layout must keep
it there.
