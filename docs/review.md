# lemgen: review table

Each finding of the design review (the plan's review round, findings R1 to R11)
and each case of the second review of the plan, with the test or run that
handles it, or the build step that will. "Handled" here means a test or a
`signoff run` in CI checks it now; "step N" refers to the build order in the
architecture document, section 11.

## Findings of the design review

| id | finding | handled by | state |
|---|---|---|---|
| R1 | the loop probe cannot sit in the loop | pin `VSNS`; bench `stb` with Tian's probe between VOUT and VSNS (step 6b); rows `ldo:spec:pm`, `ldo:spec:pm_no_load` pending | open, step 6b |
| R2 | end dummies tied to the bulk fail LVS | `lemgen::mos`, `ccpair` and `mirror` share one strip routine that ties each dummy's poly and outer diffusion to the net of the diffusion it abuts (a drain net, DA, DB or D2, where the pattern puts a drain at the strip end). Tests `extract-dummies-*` (tests/extract.test) read `signoff extract`'s netlists of two `mos` samples with two dummies a side and find every dummy with drain, gate and source on S or D; `signoff run signoff/prims.toml` passes LVS on all 51 samples (19 `mos`, 9 `ccpair`, 9 `mirror`, 7 `resarray`, 7 `caparray`), where dummies are dropped only when shorted | handled |
| R3 | no load is unstable and nothing gating sees it | locked row `pm_no_load` (pending `ldo:spec:pm_no_load`); the sketch covers no load (step 6b) | open, step 6b |
| R4 | Cc 10 pF has no Rz window over corners | the sketch carries node A's capacitance, the gate's and Rz's corners (step 6b) | open, step 6b |
| R5 | the MIM beside the circuit breaks the area stretch | MIM over the OTA and pass array (step 9a); stretch row `area` pending | open, step 9 |
| R6 | control headroom, not the pass device, sets dropout | every VIN-to-GND branch works at 2.0 V at ss and sf -40 C (step 6a); row `dropout` pending | open, step 6a |
| R7 | good regulation refused as a misprinted figure | `as_printed` on benches `line` and `load`, with a hand calculation (step 6c) | open, step 6c |
| R8 | the primitive run could never pass | locked rows `res_value` and `cap_value`, met by benches `res` and `cap` (layout/benches.tcl writes them from the generated netlists): each resistor of the 7 `resarray` samples and each of the 7 `caparray` samples, extracted, over the kit's devices that its netlist states. `signoff run signoff/prims.toml` on 2026-12-24: `res_value` 1.000 on all 15 resistors and `cap_value` 1.007 to 1.087 (worst `min_d` at ff -40 C) over the 15 corners; wire resistance is not extracted in this run, so `res_value` compares the extracted segments alone, and the run ends SIGNOFF PASS | handled |
| R9 | CI reads files nothing has built | `make build` draws every sample and its netlist before the tests; `make test` depends on `make build`; .ci/run runs set-up, build, tests, then the three sign-off runs; the dummy test makes its extracted netlists with `signoff extract`. The LEF views and the compiled Verilog-A model join `make build` in step 10 | handled for what exists now |
| R10 | the CI budget was stated and not counted | .ci/run prints the time at each step and of the whole run with the core count. Whole CI runs of commit efc1822 on clean clones with an empty HOME: 52 s on 8 cores (set-up with the cace download 24 s, build 1 s, tests 7 s, `signoff run` of prims with its planted fault 15 s, ls 1 s, ldo 4 s) and 63 s pinned to 2 cores (prims 27 s). ldo and ls have no simulations yet; the ngspice budget (about 4,300 runs) is counted again at step 6c and at each layout step | handled for the core; timed again at 6c and each layout step |
| R11 | steps 6 and 9 did not fit an issue | steps 6a to 6c and 9a to 9c in the build order | handled in the plan |

## Second review of the plan

The cases, what the shortest simulation of each showed, and the rule each puts
on its part are in the design review record (section "Second review of the
plan"). Both blocks are unbuilt, so each case is a project row of its block's
configuration, on the pending list.

| case | rows | state |
|---|---|---|
| 1. With EN low and VDDL absent nothing holds the regulator off | `ls:spec:off_no_vddl`, `ls:spec:off_vddl_lost`, `ldo:spec:vout_off_no_vddl` | held in simulation; open, step 7 |
| 2. The regulator is never checked over the VDDL range that sets its bias | `ldo:spec:dropout_vddl`, `line_reg_vddl`, `load_reg_vddl`, `pm_vddl`, `iq_vddl`, `vout_vddl` | held in simulation; open, steps 6b and 6c |

## Matched primitives (build step 2)

The checks that the issue for `ccpair` and `mirror` asked for, each run by
`make test` or by `signoff run signoff/prims.toml` in CI.

| what is held | how | state |
|---|---|---|
| every `ccpair` and `mirror` sample is clean in DRC and LVS | `signoff run signoff/prims.toml`: 9 samples of each over the four device kinds, 2 to 8 fingers a device, ratios 1 to 16 | handled |
| A and B of a `ccpair` have one centroid | `tools/centroid.py` reads the GDS that Magic writes, finds the gates of GA and GB by connectivity from their labels, and compares the area-weighted centroids (limit 5 nm). Tests `centroid-sample-*` find 0.00 nm on every sample. The cases in `tests/cases/centroid/` move one A finger of n5v_nf2 by 10 and 15 nm; by hand A's centroid then moves 5.0 and 7.5 nm, and the tool reads 5.00 (pass, at the limit) and 7.50 (fail) | handled |
| A and B of a `ccpair` see the same wiring | tests `symmetry-*` compare each coupling capacitance of DA and GA in `signoff extract`'s netlist with its counterpart for DB and GB; every sample agrees within 1 %, and made-up values 1.1 % apart fail with either device the larger | handled |
| a `mirror` copies n times its reference | `tools/mirror_ratio.tcl` runs ngspice at tt 27 C on `signoff extract`'s netlist with D2 held at V(D1). Tests `mirror-ratio-*` find exactly n (to four digits) on every sample; 1:4 mirrors of kit devices with the output 1.9 % wide or narrow pass and 2.6 % wide or narrow fail; a reference that is not diode-connected fails on V(D1) outside the supply | handled |
| bad input draws nothing | tests `matched-*` and `draw-bad-*`: n 0 and 17, fingers per device 0 and 1, odd counts, the made-up kind `nokit`, and patterns that are not two centred rows | handled |
| wider sizes | `make sweep` (a score, not a gate): 205 `mos`, 43 `ccpair` and 38 `mirror` sizes all pass DRC and LVS | run once outside CI |

## Passive primitives (build step 3)

The checks that the issue for `resarray` and `caparray` asked for, each run by
`make test` or by `signoff run signoff/prims.toml` in CI.

| what is held | how | state |
|---|---|---|
| every `resarray` and `caparray` sample is clean in DRC and LVS | `signoff run signoff/prims.toml`: 7 `resarray` samples (widths 0.35, 1.41 and 5.73 um, one to four resistors, 1 to 24 segments, the divider-like pair `div` with R1 and R2 alternating and `pair_cc` in the order 12212112) and 7 `caparray` samples (1x1, 1x2 of 2 um units with and without dummies, 2x2, 3x4, a 4x4 with dummies, 2x1 of 10 um units) | handled |
| resistor and capacitor values (LVS does not compare them) | rows `res_value` and `cap_value`, see R8 | handled |
| the benches read the right figures | tests `passive-hand-*` run `signoff sim` at tt 27 C. `res`: 325 ohm/sq times the stated squares gives 111,429 ohm for each resistor of `div` and the bench reads 130,953 ohm (1.175), 29,714 and 35,691 ohm (1.201) for `pair_cc`; the kit's model adds a head resistance and narrows the body, and the test's window of 25 % fails a factor of 2. `cap`: 2 fF/um2 times area plus 0.19 fF/um times perimeter gives 53.80, 215.20, 621.60 and 19.04 fF for `u1x1`, `a2x2`, `a3x4` and `min`; the bench reads 53.80, 216.02, 625.85 and 19.25 fF (within 1.1 %, window 10 %) | handled |
| the netlists state the drawn devices | tests `passive-net-*`: `div` has 24 segments, 12 a resistor, 685.71 squares in all, and `three` 6 segments (3, 2, 1), 68.57 squares, as counted by hand; `a3x4` has 12 units of 4 x 6 um, top plate first | handled |
| bad input draws nothing | tests `passive-res-*`, `passive-cap-*` and `draw-bad-res_*`, `draw-bad-cap_*`: widths 5 nm off a kit width (345, 355, 1405 nm), zero segments, 0 and 5 resistors, a length 5 nm short of 510 nm, no dummies, an order that does not match the counts, a 0 x 1 array, a unit of 1995 nm; the bench writer fails on a missing, garbled or swapped netlist and writes no deck | handled |
| wider sizes | `make sweep` (a score, not a gate) adds 66 `resarray` sizes over the five kit widths and 32 `caparray` sizes. Its first run on 2026-12-24 found met1.3a on the 7 sizes of 5.73 um with two dummies a side: the thin tie joining two dummy plates wider than 3 um. The dummies of each end are now one met1 plate, the sample `wide_d2` keeps that case in the sign-off list, and the second run passes DRC and LVS on all 384 cells | run twice outside CI |
