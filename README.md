# lemgen

lemgen is a library of Magic Tcl procs that draw SKY130 layout primitives: a
multi-finger MOS device with dummies, a common-centroid pair, a ratioed current
mirror, a tap guard ring, an interdigitated `res_high_po` array and a MiM
capacitor array. It is proven on two blocks: a 1.8 V low-dropout regulator
fed by one Li-ion cell (3.0 to 4.3 V, 0 to 20 mA into 1 uF) and its enable level
shifter.

- **Layout designers** take the primitives: `package require lemgen` in headless
  Magic, then `lemgen::mos::draw`, `lemgen::ccpair::draw`, `lemgen::mirror::draw`,
  `lemgen::ring::draw` and the like.
- **Product teams** take the blocks (`ldo`, `ls`) once they are signed off.

## What is built now

| part | state |
|---|---|
| `lemgen` core: rule table, grid and parameter checks, `mos`, `ring` | built; 19 `mos` samples over the four device kinds pass DRC and LVS in `signoff run signoff/prims.toml` |
| `ccpair`, `mirror` | built; 9 samples of each over the four device kinds pass DRC and LVS in the same run |
| `resarray`, `caparray` | built; 7 samples of each pass DRC and LVS, and their values meet the rows `res_value` and `cap_value` at every corner; `signoff run signoff/prims.toml` ends SIGNOFF PASS |
| sizing | `sizing/kit_params.sp` measures the kit's device parameters with ngspice and `sizing/size_ldo.tcl` runs the reference design's sizing chain on them; ngspice's operating point of the sized circuit agrees within 4 % (the currents the deck does not force) and 11 % (gm); for M8 and MP, whose currents the deck forces, VGS and VSG agree within 0.3 % and 4 % (`make test`, 2026-12-25) |
| `ldo` schematic | xschem schematics of the regulator (bias, amplifier, divider, pass device, level shifter, soft start with its power-on detector) with fifteen benches; `signoff run signoff/ldo.toml` holds the schematic to every row at all fifteen corners and both VDDL ends; every start-up peak row is met in every order of the supplies; the load step's undershoot is missed and pending with three recorded attempts, and the recovery from a sag of VIN into dropout (row `sag_peak`) is missed and pending until an anti-windup of the pass gate is built |
| `ldo` layout | `layout/ldo.tcl` draws the eight parts of the regulator (`ldo_pass`, `ldo_ota`, `ldo_comp`, `ldo_zero`, `ldo_bias`, `ldo_div`, `ldo_ss`, `ldo_por`) from the netlist's sizes, each the layout of the schematic subcircuit of the same name; `signoff run signoff/ldo_parts.toml` ends SIGNOFF PASS (DRC, LVS, extraction, and the rows `pass_wiring` and `div_ratio` on the extracted parts at all fifteen corners); `signoff/pending` holds `ldo_parts:spec:pass_wiring` (the extraction gives the wiring no temperature coefficient: about 23.9 mV at 125 C by hand against the project's 20 mV) and, in `ldo:pex:ldo`, the cost of a regulator run with the parts extracted (about 94 CPU s against the plan's 1.9); it then draws the top cell `ldo`, the parts and `ls` in one row joined by lanes and a bus below them, which `signoff run signoff/ldo_parts.toml` also holds to DRC, LVS against the xschem netlist and extraction; `signoff/ldo.toml` does not judge the rows on its extracted netlist yet |
| routing: `route`, `unit`, `channel` | built; a via stack, a wire between two points and a pin label on met1 and met2, a transistor in its own ring with every terminal brought to one edge, and two rows of such units about one routing channel; met3 over a met2 strap joined by via2 patches, a met4 sheet over it, and a via2 and via3 stack |
| blocks: `block`, `netlist` | built; a resistor array, a MiM array, a `ccpair` and a `mirror` as channel blocks in their rings, and the reader of xschem's netlist that both layout scripts use |
| `ls` | schematic and layout; `layout/ls.tcl` draws it from the netlist's sizes with `unit` and `channel`, and `signoff run signoff/ls.toml` holds the extracted netlist to every row at all fifteen corners and 40 samples, with the fault `ls_pmos_4x` caught |

Everything not built or not met is a row of `signoff/pending`, which CI prints.

## Tools it needs

- Magic 8.3 (layout, extraction, Magic's DRC), netgen (LVS), KLayout 0.30 (the
  kit's DRC deck), ngspice, xschem, OpenVAF, and the SKY130 kit (`sky130A`) under
  `$PDK_ROOT`.
- cace, installed from PyPI into the project's own virtual environment `.venv`
  by `make setup`.
- `signoff`, the sign-off command. It judges DRC, LVS, extraction, the
  specification over corners and mismatch, and the planted faults. Only its last
  line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything
  that failed is on the pending list.
- tclsh 8.6 with tcltest, Python 3.11 or newer, GNU make, and a Python with
  KLayout's `klayout.db` module (`$PYTHON_EXE`, default `/opt/eda/bin/python`)
  for the centroid check and the layout checker.

## The two commands

    make         # set-up, build, layout check, sign-off of every block; prints each step's time
    make test    # all tests; the last line is "N passed, N failed"

Both do all the set-up they need on a fresh machine. Other targets: `make setup`,
`make build`, `make check-layout` (the layout checker on every built layout),
`make signoff`, `make studies` (the small ngspice studies behind the
design review record), `make sweep` (a wider size sweep, a score and not a
gate), `make crossings` (the vout bench at the corner crossings), `make sketch` (the loop's small-signal sketch at tt 27 C), `make sketch-parts` (the sketch with the extracted parts' wiring capacitance at tt 27 C and the corners where the margins are least, outside CI), `make parts-runs` (the regulator's benches at tt 27 C with the extracted parts in place of their subcircuits, and their CPU seconds, from the run folders of the last `signoff run signoff/ldo.toml`, outside CI; minutes a run), `make cace` (the cace datasheet `cace/ldo.yaml` on the schematic at every corner, outside CI; report in `build/cace/runs/RUN_*/summary.md` and, committed with the run it names, in the report "cace datasheet of ldo on the schematic" in `doc/`; log in `build/cace/cace.log`; one parameter at a time), `make cace-typical` (the rows that `make test` compares with signoff, at tt 27 C alone, in `build/cace-typical`), `make clean`.

## Using the primitives

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    % lappend auto_path /path/to/lemgen/lemgen
    % package require lemgen
    % set d [lemgen::mos::draw {kind nfet_g5v0d10v5 w 2000 l 500 nf 4 dummies 1}]
    % dict get $d terminals      ;# D, G, S with their layer and box, in nm
    % dict get $d netline        ;# XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=4 m=1

    % set p [lemgen::ccpair::draw {kind nfet_g5v0d10v5 w 5000 l 1000 nf 4 at {0 20000}}]
    % dict get $p netline        ;# XMA DA GA S B ... W=20 nf=4 m=1, XMB DB GB S B ...
    % set m [lemgen::mirror::draw {kind pfet_g5v0d10v5 w 2000 l 1000 n 4 at {0 40000}}]
    % dict keys [dict get $m terminals]   ;# D1 D2 S

    % set r [lemgen::resarray::draw {w 350 l 10000 counts {12 12} at {0 60000}}]
    % dict get $r ties           ;# met1 of the dummy segments, to be tied to the substrate
    % set c [lemgen::caparray::draw {w 5000 l 5000 rows 4 cols 4 dummies 1 at {0 90000}}]

Lengths are integer nanometres on the 5 nm grid; `w` is the width of one
finger. Every parameter is checked before anything is drawn: a value off the
grid, below the kit's minimum, an unknown kind or a count out of range is a Tcl
error naming the parameter, its value and the limit, and nothing is drawn.
`lemgen::sample::draw PRIM CELL DIR PARAMS` draws any of the five inside the
tap ring that is its bulk (a p+ ring round a `resarray`, with its dummies tied
to it; none round a `caparray`) and writes `DIR/mag/CELL.mag` and
`DIR/netlist/CELL.spice`.

| primitive | parameters (lengths in nm) | ports |
|---|---|---|
| `mos` | `kind w l nf dummies gate strap name` | D G S |
| `ccpair` | `kind w l nf dummies pattern strap names`; `nf` is each device's finger count and must be even | DA DB GA GB S |
| `mirror` | `kind w l n nf dummies strap names`; ratio 1:`n` (1 to 16) in units of `nf` fingers (even) | D1 (reference drain and gate) D2 S |
| `resarray` | `w l counts order dummies`; `w` a kit width (350, 690, 1410, 2850, 5730), `l` one segment's length as the model takes it (at least 510), `counts` the segments of each of 1 to 4 resistors, `order` the resistor of each segment (default: interleaved in proportion) | R1A R1B ... R4A R4B, B |
| `caparray` | `w l rows cols dummies`; one unit of `cap_mim_m3_1`, at least 2000 x 2000; `dummies 1` adds a ring of dummy units tied to the bottom plate | CTOP (met4) CBOT (met3) |

`resarray` stands its segments side by side and joins each resistor's segments
in series on met2 tracks of its own above and below the row, so every resistor
has the same kind of strap at every joint. `caparray` reaches each top plate
through a strip one via3 wide rather than covering it with met4, because
Magic's extraction counts met4 over met3 as plate capacitance even through the
MiM layer, so a full cover would count the same area twice.

`ccpair` places A and B in two strips, ABBA over BAAB by default (`pattern` takes
two rows of A and B instead). Their centroids coincide, and A and B have the same
wiring: the straps of each strip lie outside, the gate contacts of both strips face
each other, and every net crosses between the strips on a met1 jumper at each end,
in opposite orders at the two ends. `mirror` places its fingers as a palindrome,
so the reference sits at the centroid of the outputs for every ratio. Both keep to
met1 and met2, and their dummies are tied to the drain or source they abut.

## Routing a block

`lemgen::route::via X Y ?M1DIR? ?M2DIR?` gives a via from met1 to met2 whose
pads reach the wider enclosure along the given directions,
`lemgen::route::wire LAYER WIDTH POINTS` a Manhattan wire on met1 or met2
through two points or more, and `lemgen::route::pin TEXT LAYER BOX ?PORT?` a
label, a port when PORT is 1 or more. `lemgen::route::labels` paints a list
of them and refuses port numbers with a gap. Each returns shapes or records,
so a block is planned whole and painted only once every check has passed.

`lemgen::unit::shapes {mos PARAMS nets {D n G n S n B n} width 300}` draws a
`mos` in its own tap ring and brings its four terminals on met2 to the ring's
lower edge: source, bulk, gate and drain from left to right, a wire pitch
apart. Wires are 300 nm wide by default and no narrower than a via pad
(260 nm), so a pad never reaches past its wire's side. `lemgen::channel::draw {top UNITS bottom UNITS ports {NET SIDE ...}}`
sets the units in two rows about one channel, the lower row mirrored, with
the nwell.8 spacing (2 um) between neighbours. The lower row is shifted in
50 nm steps until no exit of one row faces an exit of the other, so every
vertical wire on met2 reaches its own met1 track without a crossing. Each net
gets a track. A port's track runs to the channel's left or right end, where
its label is, numbered in the order given.

## Folders

| folder | holds |
|---|---|
| `lemgen/` | the Tcl package: `rules.tcl` (every rule number, with its name in the SkyWater SKY130 periphery rules), `kinds.tcl`, `geom.tcl`, `strip.tcl`, `mos.tcl`, `ccpair.tcl`, `mirror.tcl`, `resarray.tcl`, `caparray.tcl`, `ring.tcl`, `route.tcl`, `unit.tcl`, `channel.tcl`, `block.tcl`, `netlist.tcl`, `sample.tcl` |
| `layout/` | Magic scripts that draw cells: `prims.tcl` draws the primitive samples, `ls.tcl` the level shifter into `build/mag/ls.mag`, `ldo.tcl` the regulator's parts into `build/mag/ldo_*.mag`, `sweep.tcl` a wider sweep; `benches.tcl` (tclsh) writes the `res` and `cap` decks from the samples' netlists |
| `signoff/` | sign-off configurations, the locked limits files, and `pending` |
| `tests/` | `all.tcl` (tcltest runner) and `*.test`; `cases/` holds inputs written here (sample tables, bad tables, pending-check cases, shifted-pair recipes for the centroid check, mirror netlists for the ratio check, netlists for the bench writer); `faults/` holds planted faults as patches; `misses` lists known failing cases |
| `tools/` | the project's own checks: `pending_check.py` (the pending list against the configurations), `centroid.py` (gate-area centroids of a pair, from a GDS), `mirror_ratio.tcl` (a mirror's current ratio in ngspice at tt 27 C), `ldo_op.tcl` (the regulator's operating points: the headroom at VIN 2.0 V, the device table, the crossings), `corners.tcl` (the model files of each corner, and the loop over the corner crossings that `ldo_op.tcl` and `ls_crossings.tcl` share), `run_cost.py` (the runs and seconds a run of each bench, from a sign-off's run folders), `op_fallback.py` (the bench runs whose operating point came from ngspice's transient fallback, from a sign-off's run logs), `pass_wiring.py` (the wiring resistance of the extracted pass part and the drop it gives), `wiring_caps.py` (the extracted parts' wiring capacitance on the loop sketch's nodes), `parts_runs.py` (the regulator's benches at tt 27 C with the extracted parts in place of their subcircuits, and their CPU seconds) |
| `xschem/` | `gen_ldo.tcl`, the size table and topology of the regulator, and the schematics and symbols it writes (`ldo`, `ldo_bias`, `ldo_ota`, `ldo_comp`, `ldo_ss`, `ldo_zero`, `ldo_div`, `ldo_pass`, the power-on detector `ldo_por`, and the level shifter `ls`), which `make build` writes again when the table changes; `tb/`, the testbenches from which `make build` writes the signoff decks; `xschemrc` |
| `sizing/` | `kit_params.sp` (kit parameters into `build/sizing/kit_params.txt`), `size_ldo.tcl` and `targets.txt` (the first sizing cut into `build/sizing/`); `loop_sketch.tcl`, the loop's small-signal sketch (`op NETLIST` writes its element values from ngspice's operating point at each load, `loop PARAMS ?-set {NAME VALUE ...}? ?-add {NAME VALUE ...}?` prints its phase margin, gain margin, poles and zeros); `studies/`, small ngspice decks behind the design review record |
| `doc/` | `design_review.rst`, the review table: every finding with its severity, fix and the test or run that covers it; `sizing.md`, the first sizing cut; `design.md`, the regulator's design; `cace_ldo.md`, the summary of the last `make cace`; `soft_start_study.md`, the design study that chose the soft start |
| `cace/` | the cace datasheet `ldo.yaml` (the ldo rows of the locked limits at all fifteen corners) and four small scripts: `benches.py` copies each bench of `xschem/tb` with the models, the ldo netlist and the temperature that signoff would add in its own deck header, and writes a corner library with the project's resistor and capacitor corners; `figures.py` hands the benches' printed figures to cace in SI units. `run.py` starts cace's command line so that it writes its threads' stacks on SIGTERM or SIGUSR1, and `watch.py` runs it with its output in `build/cace/cace.log`, stops a run that has run no process and written nothing for 5 minutes (cace stopped that way when two parameters ran their user script at once, so `make cace` runs one parameter at a time) and starts it once more; a second such run fails `make cace`. With `--typical PARAMETER ...`, `benches.py` also writes a datasheet of those rows at tt 27 C alone. `make test` holds cace's figures at tt 27 C to signoff's within 1 % and runs `make cace-typical` first when its report is missing or older than the benches |
| `checker/` | `check_layout.py`, the layout checker (closed tap rings of the gate's kind, the ring's nwell under a p gate and the ring's oxide, end dummies of transistor strips and resistor rows, and capm.10: no MiM across an edge of nwell, diff, tap, poly, li1 or met1, read from a GDS); `gds.tcl` writes the GDS of every built layout |
| `build/` | everything generated (not committed) |

## The project's own tools

Each prints its usage when called without arguments or with a wrong one. Exit
status 0 is a pass, 1 a finding, 2 an input that cannot be read or a run that
cannot finish.

    tclsh tools/ldo_op.tcl headroom NETLIST ?-dir RUNDIR? ?-limit VOLTS?
    tclsh tools/ldo_op.tcl check MARGINS ?-limit VOLTS?
    tclsh tools/ldo_op.tcl table NETLIST ?-dir RUNDIR?
    tclsh tools/ldo_op.tcl crossings NETLIST ?-dir RUNDIR? ?-bench DECK? ?-limits FILE?
    tclsh tools/mirror_ratio.tcl NETLIST CELL KIND N ?-iref AMPS? ?-tol FRACTION? ?-dir RUNDIR?
    python3 tools/pending_check.py PENDING CONFIG.toml [CONFIG.toml ...]
    python3 tools/run_cost.py FOLDER [FOLDER ...]
    tclsh sizing/loop_sketch.tcl op NETLIST ?-corner C? ?-vin V? ?-vddl V? ?-loads LIST? ?-dir DIR?
    tclsh sizing/loop_sketch.tcl loop PARAMS ?-dir DIR? ?-set {NAME VALUE ...}? ?-add {NAME VALUE ...}?
    python3 tools/pass_wiring.py NETLIST [CURRENT]
    python3 tools/wiring_caps.py FOLDER
    python3 tools/parts_runs.py RUNS EXTRACTED OUT [--point BENCH/RUN ...]
    tclsh xschem/gen_ldo.tcl ?DIR?
    tclsh tools/ls_crossings.tcl NETLIST ?-bench DECK? ?-dir RUNDIR?
    tclsh tools/ls_wiring.tcl EXTRACTED ?-nets NETS? ?-schematic NETLIST? ?-corner C? ?-vin V? ?-bench DECK? ?-dir RUNDIR?
    tclsh sizing/size_ldo.tcl PARAMS TARGETS ?OUTDIR?
    $PYTHON_EXE checker/check_layout.py FILE.gds [TOP] [--list]

`ldo_op.tcl headroom` holds every amplifier and bias transistor of the
regulator at 50 mV of VDS - VDSAT at VIN 2.0 V, 20 mA, at six corners;
`crossings` runs the vout bench at the corner crossings against the vout row
of the locked limits. `mirror_ratio.tcl` measures a mirror cell's output
current over its reference at tt 27 C with the output held at the diode's
voltage; a current that flows the wrong way fails. `size_ldo.tcl` sizes the
regulator on kit parameters (lines of `kind corner name:L value unit`, as
`build/sizing/kit_params.txt`) for targets (lines of `name value unit`, as
`sizing/targets.txt`) and writes `sized.txt`, `sized.sp` and `table.md` into
OUTDIR (default `build/sizing`). `ls_crossings.tcl` runs the shifter's flip bench at the sixteen corner
crossings that the corner list does not name (`tclsh tools/ls_crossings.tcl
build/netlist/ls.spice`, outside CI). `ls_wiring.tcl` sums an extracted
netlist's capacitors by net and, given the schematic, runs the flip bench with
each net's sum added to GND inside `ls`, which shows which net's wiring moves
a delay. `tools/corners.tcl` holds
the kit's model files of each corner for every deck the project writes.
`run_cost.py` reads a sign-off's run folders (`build/signoff/CELL`, or the
`--out` folder of `signoff sim`) and prints, for each check and bench, the
runs and the seconds a run took, from the time between each run's deck and
the end of its log. That is the run's CPU time when no more runs than cores
share the machine.
