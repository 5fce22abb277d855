# lemgen

lemgen is a library of Magic Tcl procs that draw SKY130 layout primitives: a
multi-finger MOS device with dummies, a tap guard ring, and (in later steps) a
common-centroid pair, a ratioed mirror, an interdigitated `res_high_po` array and
a MiM capacitor array. It is proven on two blocks: a 1.8 V low-dropout regulator
fed by one Li-ion cell (3.0 to 4.3 V, 0 to 20 mA into 1 uF) and its enable level
shifter.

- **Layout designers** take the primitives: `package require lemgen` in headless
  Magic, then `lemgen::mos::draw`, `lemgen::ring::draw` and the like.
- **Product teams** take the blocks (`ldo`, `ls`) once they are signed off.

## What is built now

| part | state |
|---|---|
| `lemgen` core: rule table, grid and parameter checks, `mos`, `ring` | built; 19 `mos` samples over the four device kinds pass DRC and LVS in `signoff run signoff/prims.toml` |
| `ccpair`, `mirror`, `resarray`, `caparray` | not built yet |
| `ldo`, `ls` | not built yet |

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
- tclsh 8.6 with tcltest, Python 3.11 or newer, GNU make.

## The two commands

    make         # set-up, build, sign-off of every block; prints each step's time
    make test    # all tests; the last line is "N passed, N failed"

Both do all the set-up they need on a fresh machine. Other targets: `make setup`,
`make build`, `make signoff`, `make studies` (the small ngspice studies behind the
design review record), `make clean`.

## Using the primitives

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    % lappend auto_path /path/to/lemgen/lemgen
    % package require lemgen
    % set d [lemgen::mos::draw {kind nfet_g5v0d10v5 w 2000 l 500 nf 4 dummies 1}]
    % dict get $d terminals      ;# D, G, S with their layer and box, in nm
    % dict get $d netline        ;# XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=4 m=1

Lengths are integer nanometres on the 5 nm grid; `w` is the width of one
finger. Every parameter is checked before anything is drawn: a value off the
grid, below the kit's minimum, an unknown kind or a count out of range is a Tcl
error naming the parameter, its value and the limit, and nothing is drawn.
`lemgen::sample::mos CELL DIR PARAMS` draws a device inside the tap ring that is
its bulk and writes `DIR/mag/CELL.mag` and `DIR/netlist/CELL.spice`.

## Folders

| folder | holds |
|---|---|
| `lemgen/` | the Tcl package: `rules.tcl` (every rule number, with its name in the SkyWater SKY130 periphery rules), `kinds.tcl`, `geom.tcl`, `mos.tcl`, `ring.tcl`, `sample.tcl` |
| `layout/` | Magic scripts that draw cells: `prims.tcl` draws the primitive samples |
| `signoff/` | sign-off configurations, the locked limits files, and `pending` |
| `tests/` | `all.tcl` (tcltest runner) and `*.test`; `cases/` holds inputs written here (sample tables, bad tables, pending-check cases); `faults/` holds planted faults as patches; `misses` lists known failing cases |
| `tools/` | the project's own checks: `pending_check.py` |
| `sizing/studies/` | small ngspice decks behind the design review record |
| `docs/`, `doc/` | `review.md`, the review table; `design_review.rst`, the design review record of later reviews |
| `build/` | everything generated (not committed) |
