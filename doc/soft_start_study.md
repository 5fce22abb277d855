# Soft start of ldo: design study

The soft start holds VOUT's peak to 1.8189 V or less in every power-up case of the study, at all fifteen corners, against 1.855 to 2.441 V on the present schematic. The start-up time after EN rises is 45 to 85 us. Every DC row stays met, iq rises by at most 2.7 uA to 91.4 uA, and the phase margins fall by 1 to 4 degrees and stay above 45 degrees. The circuit has since been built into the regulator as recommended below; the design document describes it, with the figures of `signoff run signoff/ldo.toml` on it. This document keeps the study that chose it. One change followed the study: a Monte Carlo run of the start-up benches found the VDDL fault too weak at low bias, so the detector's tails, sinks and mirrors (MQAT, MQET, MQAS, MQES, MQAV, MQAW, MQEV, MQEW) now have twice the W and twice the L given in the tables below (design document, Mismatch beyond VOUT). The figures below are from ngspice on that schematic netlist at the kit's corner models, without mismatch or layout, in a study of 2026-12-25 whose scripts and run folders are not in the repository.

## Circuit

### Soft start on both inputs of the pair

The pair's inputs each get one RC section. M1's gate (`sref`) is fed from VREF through RSS, with CSS to GND. M2's gate (`sfb`) is fed from the divider tap `fb` through RSF, with CSF from `sfb` to `fb`, so CSF carries the feedback to M2 at high frequency. Both sections have 11 segments of `res_high_po_0p35` 0.35 x 100 um and 8 `cap_mim_m3_1` units of 30 x 30 um. The RC time constant is about 17 us at tt 27 C and 12 to 22 us over the corners. These values are scaled from an RC decay run on 26 x 4 sections, which gave 14.0 us at fs -40 C, 19.6 us at tt 27 C and 25.9 us at sf 125 C. While reset is held, MSV and MSF charge both gates to VIN and MSZ holds `fb` at 0. After release both sections decay with the same time constant, one toward VREF and one toward `fb`, so the loop sets `fb` = VREF (1 - exp(-t/RC)) once it holds `fb`. Until the pass gate has left VIN, VOUT and `fb` stay at 0 while `sfb` decays toward `fb`, faster than `sref` toward VREF, so for the first microseconds after release the pair is switched fully and the pass gate is driven close to ground. VOUT jumps ahead of the exponential and follows it from a few microseconds on, up to 1.8 V. At DC no current flows in either section, so `sref` = VREF and `sfb` = `fb` exactly.

MSG (`pfet_g5v0d10v5` 20/0.5 um, gate `rstb`) pulls the pass gate to VIN while reset is held. M7 and the rest of the bias stay on during reset, because the detector's comparators run from NB. The pull-up is 20 um wide because it must overcome M7's 20 uA.

The first stage slews the pass gate at its tail current over Cc. At fs -40 C the slow PMOS pass device needs the widest gate swing. On its way up the tracking zero (MZ) also lifts node `c` while the pair is saturated. Without more tail current, the ramp therefore had to be slower than the 100 us start-up allows at sf 125 C. To avoid this, MBS adds MBC (100/2 um, mirrored from NB, five times M5's current) to the tail while `sref` is more than one threshold above VREF. The detector of this is MBQ, whose gate is on `sref` and whose source is on VREF. MBN, MBD and MBP provide a 5 nA pull-up, MBR holds the node up while EN is low, and MBI and MBJ form an inverter. At DC `sref` equals VREF, so MBQ has VGS = 0 and the boost is off. Its current at DC is at most 0.14 nA at 125 C.

### Power-on detector `ldo_por`

| pin | role |
|---|---|
| VIN, VDDL, GND | supplies |
| VREF | reference of both comparators |
| NB | bias of tails and sinks, present while EN is high |
| OFF, ON | level shifter outputs |
| RT | VDDL through MEN while EN is high (a new port of `ldo_bias`) |
| RST, RSTB | reset, active high and active low |

A VIN divider is switched on by MQD while EN is high. It has 23 segments above the tap, 17 below, and RQAH, 4 segments, which MQAH shorts while the VIN fault is set. The divider feeds the NMOS pair MQA1 and MQA2 (100/0.5 um), which compares the tap with VREF on a tail of 0.5 uA. The VREF-side current is mirrored from VDDL by thin-oxide `pfet_01v8` devices (MQAV, MQAW) onto the fault node `fa`. MQAS sinks 0.7 of the tail from `fa`. `fa` is therefore high when VIN is low, and with VDDL, VREF and NB present it is high for any VIN, including 0 V. The same comparator on a VDDL divider from RT raises the fault `fe` from VIN, with its mirror MQEV and MQEW. Either fault pulls RSTB low through MQRA and MQRE. RSTB is otherwise held up by a 0.15 uA mirror (MQRN, MQRD, MQRW). MQRU pulls it to VIN while EN is low. CQK (15 x 15 um MiM from ON) and its NB sink MQKS form a one-shot that holds reset for 3.7 to 7.5 us after EN rises, which lets the precharge complete. Every node that would float while EN is low is held by a device gated by OFF or ON.

The detector rests released when it has no bias. This property is what gives a robust DC operating point (see the design section on convergence). Only the VIN detector has hysteresis. The VDDL check has none, because a second fold made the operating point fail at sf -40 C.

| fault | release (rising) | reset (falling) | runs |
|---|---|---|---|
| VIN, VDDL 1.62 / 1.8 / 1.98 V | 1.838 to 1.904 / 1.869 to 1.926 / 1.893 to 1.944 V | 1.674 to 1.714 / 1.702 to 1.733 / 1.725 to 1.749 V | VIN 0 to 2.4 to 0 V over 4 ms, 90 Ohm |
| VDDL (= EN), VIN 3.0 / 3.7 V | 1.411 to 1.433 / 1.430 to 1.448 V | 1.409 to 1.431 / 1.427 to 1.446 V | VDDL 0 to 1.98 to 0 V over 4 ms |

The VIN release is below 2.0 V at every corner, temperature and VDDL (highest 1.944 V, sf -40 C, VDDL 1.98 V). The hysteresis is at least 164 mV. The release must not fall much lower, because the soft start must end after VIN has risen past the dropout point on a 1 ms battery ramp. With a behavioural detector releasing at 1.3, 1.5 and 1.7 V, the 1 ms ramp peaked at 1.99, 1.96 and 1.858 V, against 1.82 V when it released at 1.9 V.

### The change

The change of the sources, now in the regulator:

| file | change |
|---|---|
| `xschem/gen_ldo.tcl` | 33 rows in the size table, the cell `ldo_por`, port RT of `ldo_bias`, port BOOST and parts MBS, MBC of `ldo_ota`, 16 parts of `ldo`, a comment |
| `xschem/*.sch`, `*.sym`, `ldo_por.*` | written by the script |
| `xschem/Makefile.inc` | `ldo_por` in LDO_CELLS |
| `tools/ldo_op.tcl` | exemptions of the new switches, logic and sinks from the headroom rule |

Rows added to the size table (W and L in um, count of segments or units):

| parts | kind | W | L | fingers or count |
|---|---|---|---|---|
| MSV, MSF | pfet_g5v0d10v5 | 2 | 0.5 | 1 |
| MSG | pfet_g5v0d10v5 | 20 | 0.5 | 1 |
| MSZ | nfet_g5v0d10v5 | 1 | 1 | 1 |
| MBQ | nfet_g5v0d10v5 | 2 | 1 | 1 |
| MBN | nfet_g5v0d10v5 | 0.42 | 8 | 1 |
| MBD, MBP | pfet_g5v0d10v5 | 1 | 2 | 1 |
| MBR, MBJ | pfet_g5v0d10v5 | 1 | 0.5 | 1 |
| MBI | nfet_g5v0d10v5 | 1 | 0.5 | 1 |
| MBS | nfet_g5v0d10v5 | 2 | 1 | 1 |
| MBC | nfet_g5v0d10v5 | 100 | 2 | 4 |
| MQD | pfet_g5v0d10v5 | 2 | 0.5 | 1 |
| MQAH | nfet_g5v0d10v5 | 2 | 0.5 | 1 |
| MQA1, MQA2, MQE1, MQE2 | nfet_g5v0d10v5 | 100 | 0.5 | 4 |
| MQAT, MQET | nfet_g5v0d10v5 | 10 | 2 | 1 |
| MQAV, MQAW | pfet_01v8 (VDDL side) | 2 | 1 | 1 |
| MQEV, MQEW | pfet_g5v0d10v5 | 2 | 1 | 1 |
| MQAS, MQES | nfet_g5v0d10v5 | 7 | 2 | 1 |
| MQAZ, MQEZ, MQKZ | nfet_g5v0d10v5 | 1 | 1 | 1 |
| MQKS | nfet_g5v0d10v5 | 6 | 2 | 1 |
| MQRN | nfet_g5v0d10v5 | 3 | 2 | 1 |
| MQRD, MQRW | pfet_g5v0d10v5 | 1 | 2 | 1 |
| MQRU | pfet_g5v0d10v5 | 1 | 0.5 | 1 |
| MQRA, MQRE, MQRK, MQIN | nfet_g5v0d10v5 | 1 | 0.5 | 1 |
| MQIP | pfet_g5v0d10v5 | 2 | 0.5 | 1 |
| RSS, RSF | res_high_po_0p35 | - | 100 | 11 |
| CSS, CSF | cap_mim_m3_1 | 30 | 30 | 8 |
| RQA1, RQA2, RQAH | res_high_po_0p35 | - | 100 | 23, 17, 4 |
| RQE1, RQE2 | res_high_po_0p35 | - | 200 | 2, 3 |
| CQK | cap_mim_m3_1 | 15 | 15 | 1 |

The new MiM area is 14,625 um2, about as much as Cc. The new `res_high_po` is 22 segments of 100 um for the soft start, 44 of 100 um and 5 of 200 um for the dividers. Every new device in the VIN domain is thick oxide. The only thin-oxide devices are MQAV and MQAW, whose source is VDDL and whose nodes stay below VDDL.

Instances and the new lines of `ldo` in `build/netlist/ldo.spice`, without the junction parameters:

    xbias VDDL EN off nb GND rt ldo_bias
    xpor VIN VDDL VREF nb off on rt rst rstb GND ldo_por
    XRSS1 VREF rss1 GND sky130_fd_pr__res_high_po_0p35 L=100 mult=1 m=1   (11 segments to sref)
    XCSS1 sref GND sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1           (8 units)
    XRSF1 sfb rsf1 GND sky130_fd_pr__res_high_po_0p35 L=100 mult=1 m=1    (11 segments to fb)
    XCSF1 sfb fb sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1             (8 units)
    XMSV sref rstb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
    XMSF sfb rstb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
    XMSG g rstb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=1
    XMSZ fb rst GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1
    XMBQ bq sref VREF GND sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1
    XMBI boost bq GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
    xota VIN GND sref sfb g nb zg boost ldo_ota
    (in ldo_ota) XMBS s BOOST bs GND ... L=1 W=2;  XMBC bs NB GND GND ... L=2 W=100 nf=4

## Power-up results

Each case is a transient of the study's own deck on `build/netlist/ldo.spice`. The deck includes only the corner's model files, as `tools/corners.tcl` gives them. Runs are single-threaded, four at a time, with COUT 1 uF and 30 mOhm ESR. The peak is the largest VOUT over the whole run. The settling time runs from the event (EN's mid-edge, or the start of the VIN or VDDL ramp) to the last entry into the 2 % band around the mean of the last 10 us. The cases are:

| case | VIN | VDDL, EN | load |
|---|---|---|---|
| en | 3.7 V | VDDL 1.8 V, EN 0 to 1.8 V in 1 us | 90 Ohm, or none (`_noload`, only the internal 47 uA) |
| vin10 | 0 to 4.3 V in 10 us | 1.8 V | 90 Ohm or none |
| vin1m | 0 to 4.3 V in 1 ms | 1.8 V | 90 Ohm or none |
| vin3 | 0 to 3.0 V in 10 us | 1.8 V | 90 Ohm or none |
| vddl1u | 3.7 V | both 0 to 1.8 V in 1 us | 90 Ohm or none |
| vddl1m | 3.7 V | both 0 to 1.8 V in 1 ms | 90 Ohm or none |

Peak VOUT (V):

| corner | en | en no load | vin10 | vin10 no load | vin1m | vin1m no load | vin3 | vin3 no load | vddl1u | vddl1u no load | vddl1m | vddl1m no load |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 1.8000 | 1.8041 | 1.8000 | 1.8042 | 1.8006 | 1.8025 | 1.8000 | 1.8040 | 1.8000 | 1.8041 | 1.8004 | 1.8049 |
| tt 27 C | 1.7999 | 1.8056 | 1.7999 | 1.8057 | 1.8008 | 1.8048 | 1.7998 | 1.8055 | 1.7999 | 1.8056 | 1.8004 | 1.8072 |
| tt 125 C | 1.7997 | 1.8081 | 1.7997 | 1.8082 | 1.8013 | 1.8072 | 1.7996 | 1.8080 | 1.7997 | 1.8081 | 1.8003 | 1.8102 |
| ss -40 C | 1.8000 | 1.8042 | 1.8000 | 1.8044 | 1.8007 | 1.8019 | 1.8000 | 1.8042 | 1.8000 | 1.8042 | 1.8005 | 1.8050 |
| ss 27 C | 1.7999 | 1.8057 | 1.7999 | 1.8059 | 1.8008 | 1.8032 | 1.7999 | 1.8056 | 1.7999 | 1.8057 | 1.8005 | 1.8069 |
| ss 125 C | 1.7997 | 1.8084 | 1.7998 | 1.8086 | 1.8012 | 1.8055 | 1.7996 | 1.8083 | 1.7997 | 1.8084 | 1.8005 | 1.8098 |
| ff -40 C | 1.8000 | 1.8043 | 1.8000 | 1.8045 | 1.8008 | 1.8042 | 1.7999 | 1.8041 | 1.8000 | 1.8043 | 1.8003 | 1.8047 |
| ff 27 C | 1.7999 | 1.8059 | 1.7999 | 1.8061 | 1.8024 | 1.8095 | 1.7998 | 1.8057 | 1.7999 | 1.8059 | 1.8003 | 1.8087 |
| ff 125 C | 1.7996 | 1.8081 | 1.7997 | 1.8083 | 1.8056 | 1.8132 | 1.7995 | 1.8080 | 1.7996 | 1.8081 | 1.8002 | 1.8126 |
| sf -40 C | 1.8000 | 1.8033 | 1.8000 | 1.8033 | 1.8006 | 1.8023 | 1.8000 | 1.8035 | 1.8000 | 1.8033 | 1.8004 | 1.8038 |
| sf 27 C | 1.7999 | 1.8047 | 1.7999 | 1.8048 | 1.8008 | 1.8036 | 1.7999 | 1.8048 | 1.7999 | 1.8047 | 1.8004 | 1.8055 |
| sf 125 C | 1.7997 | 1.8073 | 1.7998 | 1.8073 | 1.8011 | 1.8046 | 1.7997 | 1.8073 | 1.7997 | 1.8073 | 1.8003 | 1.8082 |
| fs -40 C | 1.8000 | 1.8059 | 1.8000 | 1.8063 | 1.8007 | 1.8044 | 1.8000 | 1.8056 | 1.8000 | 1.8059 | 1.8004 | 1.8064 |
| fs 27 C | 1.7999 | 1.8072 | 1.7999 | 1.8073 | 1.8010 | 1.8081 | 1.7998 | 1.8069 | 1.7999 | 1.8072 | 1.8004 | 1.8135 |
| fs 125 C | 1.7996 | 1.8095 | 1.7997 | 1.8095 | 1.8041 | 1.8124 | 1.7995 | 1.8093 | 1.7996 | 1.8095 | 1.8003 | 1.8189 |

Settling time (us):

| corner | en | en no load | vin10 | vin10 no load | vin1m | vin1m no load | vin3 | vin3 no load | vddl1u | vddl1u no load | vddl1m | vddl1m no load |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 63.0 | 59.3 | 63.0 | 59.5 | 513.5 | 509.1 | 63.8 | 59.7 | 63.0 | 59.3 | 854.1 | 851.4 |
| tt 27 C | 63.2 | 58.4 | 63.4 | 58.6 | 509.2 | 505.6 | 63.8 | 59.0 | 63.4 | 58.6 | 851.9 | 848.9 |
| tt 125 C | 64.7 | 58.8 | 64.6 | 58.8 | 510.0 | 504.0 | 65.0 | 59.8 | 64.5 | 58.7 | 853.3 | 848.6 |
| ss -40 C | 78.9 | 74.3 | 75.3 | 70.5 | 530.2 | 525.0 | 78.9 | 72.8 | 78.5 | 73.9 | 869.5 | 864.4 |
| ss 27 C | 79.1 | 73.3 | 77.5 | 71.6 | 529.8 | 523.9 | 78.8 | 72.6 | 79.1 | 73.4 | 866.2 | 862.3 |
| ss 125 C | 81.2 | 75.1 | 79.1 | 72.7 | 536.3 | 524.2 | 80.8 | 74.8 | 81.4 | 75.1 | 867.9 | 862.3 |
| ff -40 C | 48.5 | 45.8 | 50.0 | 47.8 | 493.8 | 493.5 | 50.4 | 47.3 | 48.9 | 46.2 | 840.8 | 839.8 |
| ff 27 C | 48.5 | 44.7 | 50.4 | 46.7 | 489.3 | 488.4 | 49.9 | 46.4 | 48.6 | 44.8 | 838.7 | 837.6 |
| ff 125 C | 48.2 | 43.0 | 50.3 | 44.9 | 486.4 | 482.3 | 49.8 | 45.4 | 48.5 | 43.5 | 839.9 | 836.3 |
| sf -40 C | 80.8 | 77.0 | 80.5 | 76.3 | 527.0 | 524.5 | 82.6 | 76.7 | 81.3 | 77.2 | 872.2 | 867.9 |
| sf 27 C | 81.9 | 76.8 | 81.0 | 75.9 | 524.6 | 520.9 | 82.4 | 76.1 | 82.5 | 77.4 | 867.7 | 865.5 |
| sf 125 C | 84.8 | 78.8 | 83.1 | 77.3 | 530.0 | 522.5 | 84.6 | 79.0 | 85.0 | 78.9 | 870.5 | 865.6 |
| fs -40 C | 46.9 | 43.8 | 48.8 | 46.0 | 491.0 | 489.4 | 47.7 | 44.3 | 47.0 | 43.9 | 839.4 | 837.2 |
| fs 27 C | 46.0 | 41.9 | 48.4 | 43.2 | 492.7 | 490.7 | 46.9 | 43.0 | 46.3 | 42.2 | 838.8 | 836.5 |
| fs 125 C | 45.2 | 40.0 | 46.0 | 40.6 | 490.6 | 485.6 | 46.2 | 41.7 | 45.4 | 40.4 | 839.0 | 835.4 |

The 1 ms cases settle about 500 and 830 us after the ramp starts. They release when VIN reaches about 1.9 V, or when VDDL reaches about 1.44 V, and then take the same time as the EN case. The project's own `startup` bench (`build/bench/startup.sp`, VIN 3.7 V, 90 Ohm) gives 45.3 to 84.7 us and a peak of at most 1.8000 V on the new netlist. On the present netlist it gives 33.0 to 53.5 us and 1.86 to 2.07 V. The 100 us limit is met with 15 us to spare, at sf 125 C, where the resistors are high and hot.

Peak VOUT of the present schematic in the same runs, for comparison (V):

| corner | en | en no load | vin10 | vin10 no load | vin1m | vin1m no load | vin3 | vin3 no load | vddl1u | vddl1u no load | vddl1m | vddl1m no load |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 C | 1.9946 | 2.0597 | 2.0186 | 2.0795 | 1.9041 | 1.9450 | 1.8828 | 1.9515 | 1.9946 | 2.0597 | 2.1260 | 2.3283 |
| least over the corners | 1.8554 | 1.8955 | 1.9769 | 2.0339 | 1.8820 | 1.9127 | 1.8379 | 1.9005 | 1.8554 | 1.8955 | 2.0593 | 2.2163 |
| greatest over the corners | 2.0689 | 2.1443 | 2.0711 | 2.1373 | 1.9300 | 1.9857 | 1.9410 | 2.0111 | 2.0689 | 2.1444 | 2.1980 | 2.4405 |

### Further cases

Further cases were run beyond those above, with the same measures. The `toggle20` case holds EN low for 20 us after 290 us of regulation. The `dip` case takes VIN from 3.7 to 1.5 V and back in 30 us. The `sag` case takes VIN to 1.8 V, which is between the thresholds, for 18 us.

| case | peak, least to greatest (V) | settling, greatest (us) |
|---|---|---|
| EN at VIN 3.0 V, 90 Ohm | 1.7995 to 1.8000 | 88.6 (sf -40 C) |
| EN at VIN 4.3 V, no load | 1.8033 to 1.8095 | 78.9 |
| EN at VDDL 1.62 V, 90 Ohm / no load | 1.7996 to 1.8000 / 1.8042 to 1.8112 | 85.0 / 77.7 |
| EN at VDDL 1.98 V, 90 Ohm | 1.7996 to 1.8000 | 85.0 |
| toggle20, 90 Ohm / no load | 1.7996 to 1.8000 / 1.8033 to 1.8095 | 82.0 / within 2 % throughout |
| dip, 90 Ohm / no load | 1.7998 to 1.8074 / 1.8041 to 1.8095 | 78.9 / within 2 % throughout |
| sag, 90 Ohm | 1.8862 to 1.9534 (ff -40 C) | 30.3 |

The sag case is not a power-up. The detector stays released, and VOUT overshoots as VIN comes out of dropout, as on the present schematic (1.917 to 2.069 V). The cause is the windup of node `a` and Cc in dropout, which is covered under Open points. After a restart at no load, VOUT sits near its pre-start value, drifts as low as 1.78 V for some hundred microseconds, and stays within 2 %. On the 1 ms battery ramp at no load, VOUT stays at or below 22 mV until the release, because the detector holds reset from VIN = 0.

## DC rows, loop and transients

The DC rows were run with the project's bench decks (`build/bench/*.sp`, the lines before xschem's expansion). Each deck has the corner's model files and the netlist included, at all fifteen corners. Present is the netlist of commit c503c04.

| row | conditions | present | with the soft start |
|---|---|---|---|
| vout | VIN 3.0 V, 20 mA, VDDL 1.62/1.8/1.98 V | 1.7995 to 1.8000 V | 1.7995 to 1.8000 V |
| dropout | 20 mA, VDDL 1.62/1.8/1.98 V | 114.6 to 180.65 mV | 120.8 to 180.73 mV |
| line_reg | 20 mA | at most 0.115 mV/V | at most 0.115 mV/V |
| load_reg | VIN 3.7 V | at most 0.0035 mV/mA | at most 0.0035 mV/mA |
| iq | VIN 3.0/3.7/4.3 V, VDDL 1.62/1.98 V | at most 88.89 uA (fs -40 C, 4.3 V, 1.98 V) | at most 91.41 uA (fs -40 C, 4.3 V, 1.98 V), largest rise 2.71 uA (ff 125 C) |
| iq with EN low | VIN 4.3 V, VDDL 0 and 1.98 V | at most 0.043 uA (fs 125 C) | at most 0.048 uA (fs 125 C) |
| off | VIN 0 to 4.3 V in 100 us, EN = VDDL = 0 | at most 16 uV | at most 9 uV |

The lowest dropout figures rise at fast corners, because their true dropout point (1.88 V) lies below the detector's release. The bench's bisection then reads the release edge instead, still 119 mV under the row's 300 mV. The extra iq is the VIN divider (about 1 uA at 4.3 V) and the VIN comparator's tail (0.5 uA through MQA1). The E comparator's tail also draws from VIN while VDDL is good.

Headroom at VIN 2.0 V and 20 mA (`tclsh tools/ldo_op.tcl headroom`, six corners, with the new exemptions) passes. It holds 162 margins, all at 50 mV or more. The margins of the present devices are unchanged (least 55.3 mV at M5, fs -40 C). Among the new held devices the least is 108.7 mV at MQAT, fs -40 C. VOUT at VIN 2.0 V is 1.7988 to 1.7999 V, the detector being released at every one of the six corners.

The loop was run with the `stb` bench at all fifteen corners, VIN 3.0, 3.7 and 4.3 V, VDDL 1.62, 1.8 and 1.98 V, and loads of 0, 0.1, 1 and 20 mA (540 runs each).

| load | tt 27 C, VIN 3.7 V: present / soft start (deg) | least at VDDL 1.8 V: present / soft start | least at VDDL 1.62 or 1.98 V: present / soft start |
|---|---|---|---|
| 0 | 64.6 / 62.7 | 53.2 / 51.9 (fs 125 C, 4.3 V) | 49.9 / 48.7 (fs 125 C, 4.3 V, 1.62 V) |
| 0.1 mA | 77.2 / 74.3 | 68.8 / 65.4 (fs -40 C) | 61.7 / 58.7 |
| 1 mA | 78.9 / 76.6 | 70.8 / 67.1 (fs -40 C) | 64.8 / 60.8 |
| 20 mA | 69.0 / 66.7 | 62.5 / 59.3 (fs -40 C, 4.3 V) | 57.6 / 54.1 |

The least gain margin is 25.6 dB, against 25.2 dB before (sf -40 C, VIN 3.0 V, 20 mA, VDDL 1.98 V). The unity-gain frequency at 20 mA, tt 27 C falls from 40.9 to 38.1 kHz. The margin is lost in the sections themselves. At the loop's crossover, CSF and M2's gate capacitance form a divider on the feedback, and `sref` is not a perfect AC ground. Both sections sit in the loop only at AC and carry no DC current. The loss shrinks with more capacitance for the same RC. With 4 units and 22 segments the 20 mA figure at VDDL 1.62 V was 50.8 degrees, and at tt 27 C 64.4 degrees at 20 mA and 60.8 at no load.

| bench (all corners) | present | soft start |
|---|---|---|
| step, undershoot 0.1 to 20 mA | 67.5 to 107.4 mV (84.1 at tt 27 C) | 72.0 to 112.3 mV (88.7 at tt 27 C) |
| step, overshoot on the way down | 46.2 to 72.8 mV | 49.3 to 76.3 mV |
| psrr at 10 kHz, 20 mA | 39.5 dB least (ss 125 C) | 38.9 dB least |
| psrr at 1 kHz | 57.9 dB least | 57.8 dB least |

The load step is 4 to 5 mV worse, because the feedback reaches M2 through the section. The undershoot row (50 mV) was already missed and is missed by more.

### Convergence of the operating point

A detector with hysteresis has two states over a range of VIN. The first versions used CMOS logic behind comparators with active-high outputs. Their unbiased state was "reset", so ngspice's gmin and source stepping had to cross the fold of the hysteresis on the way to an operating point. The detector then switched the whole regulator at once. Direct Newton, gmin stepping and source stepping all failed at 15 of 240 operating points (VIN 2.0 V, no load), and ngspice fell back to its transient operating point. That fallback is far too short for the 17 us soft-start sections and for COUT, so it returned a wrong state. In the dropout bench this read 363 mV at ss -40 C, VDDL 1.62 V. The present detector rests released when it has no bias, so the stepping never crosses the fold.

Several parts mattered. The VDDL threshold had to move from 1.51-1.56 V down to 1.41-1.45 V, to be clear of VDDL 1.62 V. The VDDL check lost its hysteresis, and the pull-up of RSTB is at most 0.15 uA. With these settings, no run fell back to the transient operating point. The runs checked were 360 operating points (all corners, VIN 2.0, 3.0, 3.7 and 4.3 V, 0 and 20 mA, three VDDL values), the 315 DC-row runs, the 540 stb runs, and the step, psrr and startup benches. The margin is not large. A RSTB pull-up of 0.25 uA gave 2 stb runs out of 540 that fell back to the transient operating point. With the VDDL threshold at 1.51 to 1.56 V and the same pull-up, 52 of 360 operating points failed. The base netlist needs no stepping at all. The netlist should therefore be treated as sensitive to changes of the detector. A check that no bench falls back to the transient operating point would catch this.

## Circuits tried

Each variant was a netlist edit of the present netlist, with a behavioural reset or a transistor detector, run with the same decks, often at five to seven corners first. An earlier version of the behavioural reset ran the RC-on-M1 variants. That version reset on VIN below 1.9 V only, without the pulse after EN.

| circuit | result | verdict |
|---|---|---|
| RC (20 to 40 segments, 4 to 6 units) from VREF to M1's gate only, discharged while reset, weak sink (0.42/10 um from NB) on node a | EN peak 2.00 V (30 x 4) and 1.94 V (40 x 6) at fs -40 C. The pair stays dead until M1's gate reaches 0.67 V there, and the loop then catches a step of 1.34 V. Settling up to 235 us | rejected |
| Matched sections on both inputs charged to VIN, fb free during reset, 26 x 4 | Battery cases at most 1.82 V. EN case up to 2.09 V: charging `sfb` kicked `fb` to 3.4 V through CSF, and `fb` had not recovered when the reset ended | fb must be held |
| The same with fb held at 0 (MFZ), 20, 23 and 26 segments x 4 | 26 x 4 met everything to 1.808 V, even at VDDL 1.62 V, but settled in 98 us at sf 125 C. 23 x 4 settled in 86 us but reached 1.86 to 1.89 V at fs -40 C, VDDL 1.62 V | slew limited |
| The same with MZ held off | 20 x 4 at VDDL 1.62 V peaked at 1.815 V instead of 1.95 to 2.00 V, so the zero transistor's kick on node c causes most of the lag | explains the limit |
| MZ forced on while `sref` is high | 1.86 to 2.23 V | rejected |
| Two RC sections per input (ladders) | no better than one section for the same settling time | rejected |
| Rs opened during reset instead of holding fb | needs a reset of 4 to 5 us for `fb` to settle. With 1.2 us the EN case reached 1.97 to 2.13 V | rejected for a held fb |
| NB killed during reset (sinks off) | no gain in peak. The detector then needs a bias of its own | not kept |
| Tail boost enabled by `sref` through two NMOS | fixes fs -40 C at VDDL 1.62 V, but conducts 0.55 to 1.9 uA at DC (20 to 70 % of the tail) | rejected |
| Boost enabled by `sref` above VREF (MBQ) | off at DC (at most 0.14 nA) | kept, with MBC 100/2 |
| Detector with CMOS NAND logic, comparators with active-high "good" outputs, divider hysteresis | thresholds 1.898 to 1.906 V rising, 1.718 to 1.725 V falling, all power-up cases under 1.82 V. Operating point failed at 15 of 240 points (above). iq with EN low 22 uA at sf 125 C from a floating inverter in the boost control (fixed with MBR) | rejected for convergence |
| The same with the hysteresis switches behind a follower | 8 of 240 failed, release fell to 1.74 V at cold corners with 1.85 V peaks | rejected |
| Faults raised from a VDDL mirror against sinks (`ldo_por` above), 4 units x 22 segments | meets all cases, PM lower by up to 6.8 degrees | kept in smaller form |
| The same with 8 units x 11 segments | PM lower by at most 4.0 degrees | recommended |

## What was not run

- Mismatch was not run. Neither were the offset of the two comparators nor the matching of the `sref` and `sfb` sections, which sets the first part of the ramp.
- Layout and extraction were not run. The CSF bottom plate must face `fb` and its top plate `sfb`, as in the netlist.
- `make test`, `signoff` and `make cace` were not run, because they call signoff.
- The test `ldo-doc`, the design document's tables and the cace datasheet were not updated.
- stb was not run at middle loads (2, 5, 10 mA) or below VIN 3.0 V.
- VREF was an ideal source throughout. While reset is held, RSS puts up to (VIN - 0.9 V)/1 MOhm, about 3 uA, into VREF for a few microseconds. In a battery ramp at VIN under 1.9 V it puts under 1 uA for as long as the ramp lasts. An on-chip reference must sink this or have a switch in RSS. A reference that is still starting when VIN passes 1.9 V would release the detector early.
- VDDL falling while EN stays high was run only in the threshold sweep. The reset follows it down to the level shifter's own threshold.

## Recommendation

Adopt the matched two-input soft start with the tail boost and `ldo_por` with 8 units x 11 segments per section. The recommendation covers the `tools/ldo_op.tcl` exemptions as well. It meets the start-up peak at every corner in every way of powering up that was run, with a greatest peak of 1.8189 V (vddl1m at no load, fs 125 C). In the cases with a load the peak is at most 1.8056 V. Start-up takes at most 84.8 us, and the VIN release is at most 1.944 V with at least 164 mV of hysteresis. iq stays at or under 91.41 uA, and iq with EN low at or under 0.048 uA. The phase margins stay at 48.7 degrees or more, 1.2 to 4.0 degrees under the present ones.

Before sign-off, six points need work:

- a check in CI that no operating point falls back to ngspice's transient operating point;
- a Monte Carlo run of the detector thresholds and of the section matching;
- an exemption review of the new devices in `ldo-headroom`;
- the updates of the design document and of the test `ldo-doc`;
- a decision on the current into VREF during reset;
- an anti-windup for the dropout recovery (the sag case), which no soft start reaches.

## Open points

A VIN sag into dropout and back overshoots VOUT by 86 to 153 mV with the soft start and by 117 to 269 mV on the present schematic. The soft start is not involved, because the detector stays released. In dropout the first stage drives node `a` and Cc to VIN, and recovery then takes the pair's current through Rz and Cc. On a 1 ms battery ramp the present detector avoids this by releasing above 1.84 V. Releasing at 1.7 V or lower brought it back, to a peak of 1.858 V at ff 125 C.
