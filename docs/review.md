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
| R2 | end dummies tied to the bulk fail LVS | `lemgen::mos`, `ccpair` and `mirror` share one strip routine that ties each dummy's poly and outer diffusion to the net of the diffusion it abuts (a drain net, DA, DB or D2, where the pattern puts a drain at the strip end). Tests `extract-dummies-*` (tests/extract.test) read `signoff extract`'s netlists of two `mos` samples with two dummies a side and find every dummy with drain, gate and source on S or D; `signoff run signoff/prims.toml` passes LVS on all 37 samples (19 `mos`, 9 `ccpair`, 9 `mirror`), where dummies are dropped only when shorted | handled |
| R3 | no load is unstable and nothing gating sees it | locked row `pm_no_load` (pending `ldo:spec:pm_no_load`); the sketch covers no load (step 6b) | open, step 6b |
| R4 | Cc 10 pF has no Rz window over corners | the sketch carries node A's capacitance, the gate's and Rz's corners (step 6b) | open, step 6b |
| R5 | the MIM beside the circuit breaks the area stretch | MIM over the OTA and pass array (step 9a); stretch row `area` pending | open, step 9 |
| R6 | control headroom, not the pass device, sets dropout | every VIN-to-GND branch works at 2.0 V at ss and sf -40 C (step 6a); row `dropout` pending | open, step 6a |
| R7 | good regulation refused as a misprinted figure | `as_printed` on benches `line` and `load`, with a hand calculation (step 6c) | open, step 6c |
| R8 | the primitive run could never pass | locked rows `res_value` and `cap_value` (pending `prims:spec:res_value`, `prims:spec:cap_value`) with benches `res` and `cap` | open, step 3 |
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
