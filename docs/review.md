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
| R2 | end dummies tied to the bulk fail LVS | `lemgen::mos` ties each dummy's poly and outer diffusion to the net of the diffusion it abuts. Tests `extract-dummies-*` (tests/extract.test) read `signoff extract`'s netlists of two samples with two dummies a side and find every dummy with drain, gate and source on S or D; `signoff run signoff/prims.toml` passes LVS on all 19 `mos` samples, where dummies are dropped only when shorted | handled |
| R3 | no load is unstable and nothing gating sees it | locked row `pm_no_load` (pending `ldo:spec:pm_no_load`); the sketch covers no load (step 6b) | open, step 6b |
| R4 | Cc 10 pF has no Rz window over corners | the sketch carries node A's capacitance, the gate's and Rz's corners (step 6b) | open, step 6b |
| R5 | the MIM beside the circuit breaks the area stretch | MIM over the OTA and pass array (step 9a); stretch row `area` pending | open, step 9 |
| R6 | control headroom, not the pass device, sets dropout | every VIN-to-GND branch works at 2.0 V at ss and sf -40 C (step 6a); row `dropout` pending | open, step 6a |
| R7 | good regulation refused as a misprinted figure | `as_printed` on benches `line` and `load`, with a hand calculation (step 6c) | open, step 6c |
| R8 | the primitive run could never pass | locked rows `res_value` and `cap_value` (pending `prims:spec:res_value`, `prims:spec:cap_value`) with benches `res` and `cap` | open, step 3 |
| R9 | CI reads files nothing has built | `make build` draws every sample and its netlist before the tests; `make test` depends on `make build`; .ci/run runs set-up, build, tests, then the three sign-off runs; the dummy test makes its extracted netlists with `signoff extract`. The LEF views and the compiled Verilog-A model join `make build` in step 10 | handled for what exists now |
| R10 | the CI budget was stated and not counted | .ci/run prints the time of each step and the whole run with the core count; the closing note of each step that changes the flow gives the whole CI run's time. Counted now: `make build` under 1 s, the tests about 8 s, `signoff run signoff/prims.toml` about 25 s with its planted fault; ldo and ls have no runs yet. The ngspice budget (about 4,300 runs) is counted at step 6c | handled for the core; timed again at 6c and each layout step |
| R11 | steps 6 and 9 did not fit an issue | steps 6a to 6c and 9a to 9c in the build order | handled in the plan |

## Second review of the plan

Found by reading the plan and the specification; each was then simulated in the
shortest form that shows it, at tt 27 C (`make studies`, decks in
`sizing/studies/`). Neither block is built yet, so each case is a project row of
its block's configuration, pending until the block exists.

| case | what was seen (run: `make studies`) | rule for the part | row |
|---|---|---|---|
| 1. With EN low and VDDL absent nothing holds the regulator off | a plain cross-coupled shifter with EN = VDDL = 0 has two valid states: a 100 us VIN ramp to 4.3 V brings OUT up high (enabled); 1 fF more on OUT brings it up low; both states hold for 2 ms. A weak long NMOS from OUT to GND with its gate at VIN (W 0.42 um, L 8 um) brings it up low, but cannot reset a latch that is already high when VDDL is lost, and costs 22.7 uA at 4.3 V | `ls` has a defined off state without VDDL, both at power-up and when EN and VDDL fall together while enabled; the weak pull-down alone does not meet the second | `ls:spec:off_no_vddl`, `ls:spec:off_vddl_lost` (bench `off`), `ldo:spec:vout_off_no_vddl` |
| 2. The regulator is never checked over the VDDL range that sets its bias | a res_high_po resistor into a diode-connected nfet_g5v0d10v5 (10 uA) from VDDL gives 8.07, 9.99 and 11.94 uA at 1.62, 1.80 and 1.98 V: 1.48 to 1 (the case estimated 1.44); the same from VIN gives 1.61 to 1 over 3.0 to 4.3 V | every binding `ldo` row is also held at VDDL 1.62 and 1.98 V with the locked limits; the stability sketch includes both VDDL ends | `ldo:spec:dropout_vddl`, `line_reg_vddl`, `load_reg_vddl`, `pm_vddl`, `iq_vddl`, `vout_vddl` |
