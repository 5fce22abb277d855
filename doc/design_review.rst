Design review record
====================

Each finding of the reviews is listed with the case that fails, its
severity, the fix or the reason for none, and the test or run that covers it.
A finding is handled when a test of ``make test``, ``make check-layout`` or a
``signoff run`` in CI covers it now; otherwise the build step that will cover
it is named (lemgen architecture, section 11) and its rows stand on
``signoff/pending``.

Severity:

* high: a block would fail in use, or a run could never be signed off, with
  no check that shows it;
* medium: a check or figure would be wrong or missing, but the failure would
  show elsewhere;
* low: the plan's organisation or budget.

Review of the plan
------------------

Findings R1 to R11 of the lemgen design review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The loop probe cannot sit in the loop.
     - high
     - Pin ``VSNS``; bench ``stb`` puts Tian's probe between VOUT and VSNS.
     - Bench ``stb`` in ``signoff run signoff/ldo.toml`` (2026-12-25) at
       every corner, VIN and load; it agrees with a loop broken by an
       inductor within 0.01 degrees at tt 27 C and 20 mA (test
       ``stb-inductor``). The rows it measures are met on the schematic
       (``pm`` at least 62.5, ``pm_no_load`` 53.2 degrees, run of
       2026-12-25) and wait for the layout.
   * - R2
     - End dummies tied to the bulk fail LVS.
     - high
     - ``mos``, ``ccpair`` and ``mirror`` share one strip routine that ties
       each dummy's poly and outer diffusion to the net of the diffusion it
       abuts.
     - Tests ``extract-dummies-*`` (two ``mos`` samples with two dummies a
       side: every dummy has drain, gate and source on S or D);
       ``signoff run signoff/prims.toml`` passes LVS on all 51 samples;
       the layout checker's rule ``dummy missing``.
   * - R3
     - No load is unstable and nothing gating sees it.
     - high
     - Locked row ``pm_no_load``; the stability sketch covers no load.
     - Bench ``stb`` in ``signoff run signoff/ldo.toml`` (2026-12-25): at
       least 53.2 degrees at no load (fs 125 C) and 49.9 at VDDL 1.62 V, with
       the minimum load RL and the tracking zero; rows stand on the pending
       list only for the layout.
   * - R4
     - Cc 10 pF has no Rz window over corners.
     - high
     - The sketch carries node A's capacitance, the gate's and Rz's corners.
     - ``sizing/loop_sketch.tcl`` (test ``stb-sketch``, within 5 degrees of
       the bench at four loads) carries Rz's capacitance and MZ; Rz and Cc
       were chosen with it and with ``signoff sim`` over the corners
       (design document, section Compensation). The resistor corners act
       through the corner runs of ``stb``.
   * - R5
     - The MiM beside the circuit breaks the area stretch.
     - medium
     - The MiM lies over the OTA and pass array.
     - Open, step 9a: stretch row ``ldo:spec:area``.
   * - R6
     - Control headroom, not the pass device, sets dropout.
     - high
     - The bias is a reference from VDDL mirrored into the VIN domain by
       NMOS sinks; the pair runs in weak inversion (W/L 1600) so that its
       VGS leaves the tail its margin at fs -40 C; the cascodes' gate follows
       the tail.
     - ``tools/ldo_op.tcl headroom`` and the test ``ldo-headroom``: every
       amplifier and bias transistor keeps 50 mV of VDS - VDSAT at VIN 2.0 V,
       20 mA, ss, sf and fs at -40 and 125 C (least 55 mV, M5 at fs -40 C,
       on 2026-12-25); the ``dropout`` row is met on the schematic at every
       corner (180.6 mV worst, ``signoff run signoff/ldo.toml`` of 2026-12-25);
       cases ``ldo-check-*`` hold the check itself. The layout is open, step 9.
   * - R7
     - Good regulation is refused as a misprinted figure.
     - medium
     - ``as_printed`` on benches ``line`` and ``load``, with a hand
       calculation.
     - Tests ``ldo-line-hand`` and ``ldo-load-hand`` recompute both figures
       from the two VOUT values each bench prints at tt 27 C (1.469 mV/V and
       0.0125 mV/mA on 2026-12-24), so a factor of 1000 or a lost sign fails.
   * - R8
     - The primitive run could never pass, and LVS does not compare resistor
       bodies.
     - high
     - Locked rows ``res_value`` and ``cap_value``, met by benches ``res``
       and ``cap``, which ``layout/benches.tcl`` writes from the generated
       netlists: each resistor of the 7 ``resarray`` samples and each of the
       7 ``caparray`` samples, extracted, over the kit's devices that its
       netlist states.
     - ``signoff run signoff/prims.toml`` of 2026-12-24: ``res_value`` 1.000
       on all 15 resistors and ``cap_value`` 1.007 to 1.087 (worst
       ``min_d`` at ff -40 C) over the 15 corners; the run ends SIGNOFF PASS.
       Wire resistance is not extracted in this run, so ``res_value``
       compares the extracted segments alone.
   * - R9
     - CI reads files nothing has built.
     - medium
     - ``make build`` draws every sample, its netlist and the passive
       benches, measures the kit parameters and runs the sizing script,
       and netlists the regulator and its benches with xschem, before the
       tests; tests make extracted netlists with ``signoff extract``. LEF
       views and the compiled Verilog-A model join ``make build`` in step 10.
     - ``.ci/run`` on a clean clone (set-up, build, check-layout, tests,
       three sign-off runs).
   * - R10
     - The CI budget was stated and not counted.
     - medium
     - ``.ci/run`` prints the time of each step and of the whole run with the
       core count.
     - CI of commit 1434aca on a clean clone with an empty HOME, pinned to 2
       cores: 349 s (set-up with the cace download 23 s, build 7 s,
       check-layout 9 s, tests 67 s, prims sign-off 53 s, ls 2 s, ldo 188 s
       with its 600 mismatch runs of the vout row). At step 6c, CI of commit
       2acf537 on a clean clone with an empty HOME, 8 cores: 1241 s (set-up
       18 s, build 6 s, check-layout 7 s, tests 660 s, most of it the cace
       run at every corner, prims sign-off 26 s, ls 237 s with its 1200
       mismatch runs, ldo 287 s). ``signoff run signoff/ldo.toml`` alone,
       pinned to 2 cores with taskset on 2026-12-25: 712 s (spec 576 s, the
       faults the rest), under the 20 minutes that would call for shorter
       analyses. The whole run was not timed on 2 cores at this step. Timed
       again at each layout step. At step 8, CI of commit f337cdf on a clean
       clone with an empty HOME, 8 cores: 1830 s (set-up 17 s, build 7 s,
       check-layout 6 s, tests 537 s, prims sign-off 21 s, ls 977 s with its
       1200 mismatch runs and the fault's 1200 on the extracted netlist, ldo
       265 s).
       The project's CI of commit 830aa9f then failed: ``make test`` took
       about 1650 s and its six tests that read the cace report failed, as
       they would after the 25-minute limit that ``make cace`` then had. Run
       again here under ``cace/watch.py`` (which asks a run with no process
       and no output for 5 minutes for its threads' stacks), cace with two
       parameters at a time stopped when the iq and pm_no_load parameters
       collected their results in the same second. The stacks show one
       parameter thread in a loop (cace's logger, rich's console,
       ``sys.stdout``, cace's ``CustomPrint.write``, the logger again), the
       other parameter thread waiting for the logger's lock and the main
       thread waiting in ``join_parameters``. cace swaps the process's
       ``sys.stdout`` for that object while a parameter runs its user script
       (``cace/figures.py``) and puts back what it found afterwards; with two
       parameters doing so at once, the object can outlive its script or
       take the other thread's log lines, and from then on each log line is
       handed back to the logger without end. ``make cace`` now runs one
       parameter at a time (11 min 51 s for the whole datasheet on 8 cores on
       2026-12-25, against 9 to 10 minutes with two) and stops a run
       that has run no process and written nothing for 5 minutes, with its
       stacks in ``build/cace/cace.log``, and starts it once more; a second
       such run fails. The 25-minute limit is gone: a run beside another
       cace run and a signoff run took 22.8 minutes here.
       At build step 6d, CI of commit 12e88be on a clean clone with an
       empty HOME, pinned to 2 cores: 1,436 s, against 6,773 s at commit
       5a8375c (Review of the layout, start-up and budget plan, L1).
   * - R11
     - Steps 6 and 9 did not fit an issue.
     - low
     - Steps 6a to 6c and 9a to 9c in the build order.
     - Handled in the plan.

Second review of the plan
-------------------------

Found by reading the plan and the specification. Each case was then run in the
shortest simulation that shows it, one circuit at tt 27 C, with the kit's
models (``make studies``; decks in ``sizing/studies/``). Neither block is built
yet, so each case stands as a project row of its block's sign-off
configuration, on the pending list until the block exists.

1. **With EN low and VDDL absent, nothing holds the regulator off.** Held.
   With EN = VDDL = 0 both pull-downs of a plain cross-coupled shifter are
   off and the latch has two valid states: a 100 us ramp of VIN to 4.3 V
   brought OUT up high (enabled), and 1 fF more on OUT brought it up low; both
   states held for 2 ms. A weak long thick-oxide NMOS from OUT to ground with
   its gate at VIN (W 0.42 um, L 8 um) made the power-up state low, but it
   cannot pull down a latch that is already high when EN and VDDL fall
   together, and it draws 22.7 uA at VIN 4.3 V in normal use (OUT then 0.968
   of VIN). Rule for the shifter: a defined off state without VDDL, at power-up
   and when VDDL is lost while enabled. Rows: ``ls`` ``off_no_vddl`` and
   ``off_vddl_lost`` (bench ``off``, OUT over VIN at most 0.1, the limit of
   ``flip_low``) and ``ldo`` ``vout_off_no_vddl``.

2. **The regulator is never checked over the VDDL range that sets its bias.**
   Held. A res_high_po resistor into a diode-connected nfet_g5v0d10v5, sized
   for 10 uA from VDDL, gave 8.07, 9.99 and 11.94 uA at 1.62, 1.80 and
   1.98 V: 1.48 to 1 (the case estimated 1.44; the diode sits near 0.98 V, not
   0.8 V). The same diode fed from VIN gave 1.61 to 1 over 3.0 to 4.3 V. Rule
   for the regulator: every binding row also holds at VDDL 1.62 and 1.98 V with
   the locked limits, and the stability sketch covers both ends. Rows: ``ldo``
   ``dropout_vddl``, ``line_reg_vddl``, ``load_reg_vddl``, ``pm_vddl``,
   ``iq_vddl``, ``vout_vddl``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - 1. Nothing holds the regulator off without VDDL.
     - high
     - A defined off state of the shifter at power-up and when VDDL is lost:
       MLK pulls OUT low whenever EN is low, its gate pulled to VIN by a long
       PMOS stack that MLYN overrides only while EN is high (0.3 uA from VIN
       then, none while off).
     - ``signoff run signoff/ls.toml`` (2026-12-25): ``off_no_vddl`` and
       ``off_vddl_lost`` met on the schematic at every corner; ``signoff run
       signoff/ldo.toml``: ``vout_off_no_vddl`` met. The rows wait for the
       layouts (steps 8, 9).
   * - 2. The regulator is not checked over the VDDL range.
     - medium
     - Every binding row also at VDDL 1.62 and 1.98 V.
     - ``signoff run signoff/ldo.toml`` (2026-12-25) meets every
       ``ldo:spec:*_vddl`` row on the schematic, ``pm_vddl`` included; the
       rows wait only for the layout.

Third review: the compensated loop
----------------------------------

The change of step 6b (cascodes on the pair, the minimum load RL, the
tracking zero MZ with its drive ``ldo_zero``, Rz of 28 segments and Cc of 17
units) was reviewed once by a reviewer who saw only the specification and
the changed plan, on 2026-12-25. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - MZ turns on only 0.1 to 0.2 V under VIN 3.0 V at slow corners; below
       it the gain margin is the fixed Rz's.
     - high
     - Measured, not mended: MZ sits at node a's level and cannot turn on
       lower. The fixed Rz was cut to 28 segments so that the loop stays
       stable under it (6.3 dB, 50.3 degrees at VIN 2.2 to 2.8 V).
     - ``signoff sim ... --at vdd=2.2,2.5,2.8,2.9,3.0,3.1`` of 2026-12-25,
       design document section Compensation. Mismatch of MZ and its drive
       at VIN 2.8 to 3.2 V is not run; it stays open for the extracted
       netlist (build step 9b).
   * - Little room for extraction at no load (53.2 degrees, 49.9 at VDDL
       1.62 V).
     - high
     - Open: node a and Rz are to be kept short and small in the layout; the
       extracted run (build step 9b) decides. RL is the knob, within 11 uA
       of iq.
     - Rows ``ldo:spec:pm_no_load`` and ``pm_vddl`` stay pending for the
       layout.
   * - Node a's and Rz's parasitics cost more with Rz at 2.8 MOhm.
     - medium
     - The sketch now carries Rz's capacitance to the substrate (3.5 fF a
       segment, measured from the kit model). Layout rule for step 9a:
       M3, M4, MC2, M6, Rz and MZ together, node a out from under the MiM.
     - Test ``stb-sketch``; layout step 9a.
   * - The pair's current is halved (1 uA each), which halves the slew rate
       into Cc.
     - medium
     - Intended: with the cascodes the pair needs its VDS shared. Step,
       start-up and PSRR are benches of step 6c and are run there at the
       corners.
     - Open, step 6c: rows ``ldo:spec:undershoot``, ``startup``,
       ``psrr_1k``.
   * - The cascode bias may leave M1 and M2 too little VDS.
     - medium
     - MCD (1.75/1 um) was sized from the headroom run: M1 and M2 keep 60 mV
       over VDSAT and MC1 56 mV at VIN 2.0 V, the worst of six corners; at
       1/3 um MC1 lost 57 mV below VDSAT at sf 125 C.
     - ``ldo-headroom``, now at -40 and 125 C.
   * - Loads between 1 and 20 mA are never checked.
     - medium
     - Run at 2, 5 and 10 mA at every corner: at least 62.2 degrees and
       28.5 dB.
     - ``signoff sim ... --at iload=0.002,0.005,0.01`` of 2026-12-25; not a
       row.
   * - Device types of the new devices.
     - medium
     - Every new device in the VIN domain is ``nfet_g5v0d10v5`` or
       ``pfet_g5v0d10v5`` (size table in ``xschem/gen_ldo.tcl``).
     - ``xschem-counts`` and ``xschem-op`` against the typed topology.
   * - The MiM array and its floorplan.
     - medium
     - Layout step 9a, stretch row ``ldo:spec:area``.
     - Open, step 9a.
   * - New supply paths at power-down and dropout (MNB, the replica).
     - medium
     - MNB is mirrored from the bias line, which MOFF holds off while EN is
       low. The replica's current at dropout and ``iq_off`` come with the
       power-down of step 7.
     - Open, step 7: row ``ldo:spec:iq_off``.
   * - RL's spread (narrowest res_high_po) and its net.
     - low
     - RL is on VOUT, not VSNS (``xschem-op``). Its spread is in iq's corner
       runs (88.6 uA at worst).
     - ``signoff run signoff/ldo.toml``, rows ``iq`` and ``iq_vddl``.
   * - MiM plate orientation: the bottom plate on Rz's node couples routing
       below into a high-impedance node.
     - low
     - The sketch gives 0.8 to 1.7 degrees more with the plate on Rz's node,
       so it stays; a metal 2 shield on VIN under the array is a rule for the
       layout step.
     - Open, step 9a.
   * - Fault patches against the new netlist.
     - low
     - Both patches edit the size table and were run.
     - ``signoff run signoff/ldo.toml``: ``no_miller`` caught by
       ``pm/schematic`` (-69.8 degrees), ``pass_quarter`` by
       ``dropout/schematic`` (664.8 mV).


Fourth review: the soft start
-----------------------------

The change of step 6d (the soft start on both inputs of the pair, the tail
boost, the power-on detector ``ldo_por`` and its one-shot) was reviewed once
by a reviewer who saw only the specification and the changed plan (the plan
of the regulator with a section on the soft start), on 2026-12-25, and who
ran the schematic netlist at the corners in transients and loop-gain decks
of its own (about 680 runs). Its findings, and what was found here while
acting on them:

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - S1. A fast rise of VIN while the regulator runs fires the one-shot
       that should fire only when EN rises: CQK hung on ON, which follows
       VIN. VIN 3.0 to 4.3 V in 1 us gave a partial reset (RSTB at 1.6 to
       2.7 V) and VOUT 3.67 V at sf -40 C, 20 mA, 2.31 V at tt 125 C.
     - high
     - CQK now hangs on OFF, which falls when EN rises and stays at 0 while
       EN is high; OFF's fall takes ``kick`` below ground and MQRK, gate on
       RT and source on ``kick``, pulls RSTB low until RQK brings ``kick``
       back up to RT (2.9 to 3.7 us at five corners). A first version with
       RQK and MQRK's gate on VDDL failed the operating point at ss -40 C,
       VDDL 1.98 V, and ngspice's transient fallback returned a wrong state
       (dropout 5,238 mV); the check ``tools/op_fallback.py`` caught it.
     - Bench ``vinstep`` and project row ``vin_step_peak`` (at most 1.8136 V
       now, 3.61 V with the old one-shot); planted fault ``kick_on`` (the
       one-shot on ON again), caught by ``vin_step_peak``; the CI step
       ``op fallback`` with tests ``opfallback-*``. The reviewer's 625
       transient decks run again on the final netlist: every case but S2's
       at or under 1.832 V.
   * - S2. A dip of VIN that stays above the reset level restarts the
       regulator when VIN comes back fast (RSTB low at 120.4 us, VOUT down
       to 1.31 V at sf -40 C).
     - medium
     - Same cause as S1, and gone with it. It hid a worse fault: after a
       sag into dropout, VOUT follows VIN back up. With the one-shot on OFF
       the reviewer's case (1.85 V for 100 us, back to 4.3 V in 1 us, 20 mA)
       peaks at 2.64 to 3.72 V; the old one-shot's false reset had cut off
       only the 1 us return, and returns in 5, 20 and 100 us gave 3.70, 3.33
       and 2.11 V at sf -40 C on the schematic before the change. The pass
       gate is wound to ground in dropout and Cc lets the first stage lift it
       only at 0.08 V/us.
     - Open: bench ``sag`` and project row ``sag_peak``, missed at all
       fifteen corners at 20 mA (3.62 V at sf -40 C), on ``signoff/pending``.
       An anti-windup of the pass gate is not built yet (design document,
       Recovery from dropout).
   * - S3. The load step misses its stretch row at every corner, and the
       soft start adds about 4.6 mV to it (107.6 mV at ss 125 C without the
       sections, 112.3 mV with them).
     - low
     - Three attempts are recorded in the design document (Load step); the
       row stays on ``signoff/pending`` with its best figure.
     - Stretch row ``undershoot``, noted by ``signoff run``.
   * - S4 (not shown to do harm). The VDDL fault has no hysteresis and
       chatters three times in 2.2 us at VDDL 1.451 to 1.455 V on a 1 ms
       ramp at sf -40 C, while VOUT is still 0. A 1 ms fall of VDDL gave one
       clean edge and 1.801 V.
     - low
     - Not mended: a second fold of hysteresis made the operating point fail
       (soft start study document, Convergence of the operating point).
       Each release there restarts from a full precharge, so the peak is
       held by the rows.
     - Bench ``late`` with 1 ms edges at every corner, rows ``late_peak``.
   * - Found here: a Monte Carlo run of the start-up benches (40 and 200
       samples at tt 27 C) let the reset go at VDDL 1.04 V in 3 of 200
       samples of the 1 ms ``late`` case, and VOUT reached 1.864 V: the VDDL
       fault's tail, sink and mirror were small for the weak bias there.
     - high
     - W and L doubled on the comparators' tails, sinks and mirrors (ratios
       unchanged): 1.8256 V at most over 200 samples.
     - The run of the design document (Mismatch beyond VOUT), outside CI;
       the peak rows run without mismatch in CI.
   * - The plan holds the sinks off during reset; the detector's comparators
       run from NB, so here the sinks stay on.
     - low
     - MSG (20/0.5 um) pulls the pass gate to VIN against M7's 20 uA while
       reset is held. A version that turned NB off gave no lower peak and
       needed a bias of its own for the detector (soft start study document).
     - Rows ``startup_peak``, ``batt_peak`` and ``late_peak``.
   * - Documents said VOUT follows the exponential from release; for the
       first microseconds the pass gate is driven near ground and the
       current peaks at several times the exponential's.
     - low
     - Documents corrected.
     - Nothing: no bench prints the cell's current.

Checked and found sound by the reviewer: every DC row at 15 corners, both
VIN ends and both VDDL ends, ``sref`` and ``sfb`` within 0.2 mV of VREF and
the boost off at DC; phase margin at least 48.7 degrees at no load and 54.1
under load, with 1.1 to 3.4 degrees lost to the sections; EN rising, a cell
connected and VDDL with EN after VIN at 1 us and 1 ms at every corner (peaks
at most 1.8284 V); VDDL lost while EN stays high, EN toggling, dips to 1.5 V
and steps of 0.6 to 0.7 V; iq with EN low and PSRR.

Primitives
----------

Checks of the six primitives, each run by ``make test`` or by
``signoff run signoff/prims.toml`` in CI.

.. list-table::
   :header-rows: 1
   :widths: 25 8 67

   * - What is held
     - Severity
     - Covered by
   * - Every sample is clean in DRC and LVS.
     - high
     - ``signoff run signoff/prims.toml``: 19 ``mos``, 9 ``ccpair`` and 9
       ``mirror`` samples over the four device kinds (2 to 8 fingers a
       device, ratios 1 to 16), 7 ``resarray`` samples (widths 0.35, 1.41 and
       5.73 um, one to four resistors, 1 to 24 segments, the divider-like
       pair ``div`` with R1 and R2 alternating and ``pair_cc`` in the order
       12212112) and 7 ``caparray`` samples (1x1, 1x2 of 2 um units with and
       without dummies, 2x2, 3x4, a 4x4 with dummies, 2x1 of 10 um units).
   * - A and B of a ``ccpair`` have one centroid.
     - high
     - ``tools/centroid.py`` reads the GDS that Magic writes, finds the gates
       of GA and GB by connectivity from their labels, and compares the
       area-weighted centroids (limit 5 nm). Tests ``centroid-sample-*``
       find 0.00 nm on every sample. The cases in ``tests/cases/centroid/``
       move one A finger of n5v_nf2 by 10 and 15 nm; the hand calculation
       moves A's centroid by 5.0 and 7.5 nm, and the tool reads 5.00 (pass,
       at the limit) and 7.50 (fail).
   * - A and B of a ``ccpair`` see the same wiring.
     - medium
     - Tests ``symmetry-*`` compare each coupling capacitance of DA and GA in
       ``signoff extract``'s netlist with its counterpart for DB and GB;
       every sample agrees within 1 %, and made-up values 1.1 % apart fail
       with either device the larger.
   * - A ``mirror`` copies n times its reference.
     - high
     - ``tools/mirror_ratio.tcl`` runs ngspice at tt 27 C on ``signoff
       extract``'s netlist with D2 held at V(D1). Tests ``mirror-ratio-*``
       find exactly n (to four digits) on every sample; 1:4 mirrors of kit
       devices with the output 1.9 % wide or narrow pass and 2.6 % wide or
       narrow fail; a reference that is not diode-connected fails on V(D1)
       outside the supply.
   * - The passive benches read the right figures.
     - high
     - Tests ``passive-hand-*`` run ``signoff sim`` at tt 27 C. ``res``: 325
       ohm/sq times the stated squares gives 111,429 ohm for each resistor of
       ``div`` and the bench reads 130,953 ohm (1.175), 29,714 and 35,691
       ohm (1.201) for ``pair_cc``; the kit's model adds a head resistance
       and narrows the body, and the window of 25 % fails a factor of 2.
       ``cap``: 2 fF/um2 times area plus 0.19 fF/um times perimeter gives
       53.80, 215.20, 621.60 and 19.04 fF for ``u1x1``, ``a2x2``, ``a3x4``
       and ``min``; the bench reads 53.80, 216.02, 625.85 and 19.25 fF
       (within 1.1 %, window 10 %).
   * - The passive netlists state the drawn devices.
     - medium
     - Tests ``passive-net-*``: ``div`` has 24 segments, 12 a resistor,
       685.71 squares in all, and ``three`` 6 segments (3, 2, 1), 68.57
       squares, both equal to the hand count; ``a3x4`` has 12 units of
       4 x 6 um, top plate first.
   * - Bad input draws nothing.
     - medium
     - Tests ``matched-*``, ``passive-res-*``, ``passive-cap-*`` and
       ``draw-bad-*``: n 0 and 17, fingers per device 0 and 1, odd counts,
       the made-up kind ``nokit``, patterns that are not two centred rows,
       widths 5 nm off a kit width (345, 355, 1405 nm), zero segments, 0 and
       5 resistors, a length 5 nm short of 510 nm, an order that does not
       match the counts, a 0 x 1 array, a unit of 1995 nm. The bench writer
       fails on a missing, garbled or swapped netlist and writes no deck.
   * - Wider sizes (a score, not a gate).
     - medium
     - ``make sweep``, run outside CI: 205 ``mos``, 43 ``ccpair``, 38
       ``mirror``, 66 ``resarray`` and 32 ``caparray`` sizes. Its run of
       2026-12-24 found met1.3a on the 7 ``resarray`` sizes of 5.73 um with
       two dummies a side, at the thin tie between two dummy plates wider
       than 3 um. The dummies of each end are now one met1 plate, the sample
       ``wide_d2`` keeps that case in the sign-off list, and the second run
       passes DRC and LVS on all 384 cells.

Layout checker
--------------

``checker/check_layout.py`` reads a GDS, flattens its top cell and finds
every MOS gate (poly over diff) with its kind from the implant that covers
most of it. A gate must lie in a hole of a closed tap ring of its own kind
(p+ tap outside nwell for an n gate, n+ tap inside nwell for a p gate). A
diffusion strip with two or more signal gates must end in a dummy at each
side: a gate with diffusion on both sides whose poly and both diffusion
pieces are on one net, in KLayout's extraction from diff up to met5. A
diode-connected end finger is therefore a signal gate. A strip with one
signal gate needs no dummy, but one that ends in a dummy at one side only
is reported too, because lemgen draws dummies in pairs and a lone one means
the other was lost. A row of resistor bars (poly under the resistor marker,
bodies sharing their lower and upper edges) is held to the same rule, a bar
being a dummy when both its ends are on one net. A MiM plate must lie wholly
inside or wholly outside nwell, diff, tap, poly, li1 and met1 (capm.10).
``make check-layout`` runs it on every built layout: the 51 samples, ``ls``,
the eight parts of the regulator and its top cell. A layout with no gate, no MiM and no
resistor bar is refused (exit 2).

The cases are Magic Tcl recipes in ``tests/cases/checker/`` that plan a
``mos`` sample with lemgen, edit its shapes and write a GDS; tests
``checker-*`` hold each to its exit status, its last line and its findings.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Case
     - Severity
     - Expected
     - Test
   * - A 1 um gap in the ring; one 5 nm grid step of tap cut across the
       ring's width; the ring deleted.
     - high
     - ``ring open`` on every gate, exit 1.
     - ``checker-case-gap1u``, ``gap5nm``, ``noring``
   * - 1 um of tap cut with one 5 nm step left along the inner edge.
     - high
     - Clean: the ring is still closed.
     - ``checker-case-notch``
   * - A thin-oxide and a thick-oxide n device in an n+ ring; an n device in
       an n+ ring beside a p device in a p+ ring.
     - high
     - ``ring open``, naming the wrong kind of ring.
     - ``checker-case-wrongkind``, ``wrongkind_hv``, ``swapped``
   * - The left dummy removed, the right dummy removed (also on a strip that
       runs upward), a dummy's tie cut and its poly joined to the gate bar.
     - high
     - ``dummy missing`` at the end gate that the recipe names, exit 1.
     - ``checker-case-noleft``, ``noright``, ``vertical``, ``joined`` and
       ``checker-where-*``
   * - Clean layouts: an n and a p device each in its own ring, one signal
       gate with no dummies, a gate touching the ring's inner edge, diffusion
       270 nm from the ring, two dummies a side with the outer one removed.
     - medium
     - No finding, exit 0.
     - ``checker-case-pair``, ``single``, ``edge``, ``near``, ``noouter``
   * - Every MOS sample of the sign-off list.
     - high
     - No finding, exit 0.
     - ``checker-sample-*``, ``make check-layout``
   * - Counts against the hand count: ``n5v_nf16`` 16 signal gates and 2
       dummies in 1 ring and 1 strip; ``p5v_nf16_d2`` 20 gates; a ``ccpair``
       with 2 strips of 4 gates; ``mirror_n5v_1`` 6 gates.
     - medium
     - The last line and the ``--list`` line of each strip.
     - ``checker-count-*``
   * - A missing file, a garbled file, a layout with no gate (``caparray``,
       ``resarray``), a gate under both implants, no cell, two top cells, an
       absent named cell, no arguments.
     - medium
     - Exit 2, naming the cause.
     - ``checker-cannot-*``

The checker also holds a p gate's nwell to be the nwell that its n+ ring sits
in (``ring well``) and a ring's tap to be of the gate's oxide, hvi 75/20
(``ring oxide``); see the review of the checks below.

Review of the checks, tests and documents
-----------------------------------------

A review of the project's own checks, tests and documents at commit 21b0e3d.
Each finding with its failing case, severity, fix and the test that now
covers it:

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - ``ldo_op.tcl check`` passed the margin ``nan`` (``string is double``
       takes it, and ``nan < limit`` is false), and ``inf``.
     - high
     - A margin that is not a finite number is garbled: exit 2.
     - ``ldo-check-margins_nan``, ``ldo-check-margins_inf``
   * - Exempt devices were matched by bare instance name, so an ``XMP`` in
       any subcircuit went unheld.
     - medium
     - Exemptions by hierarchical path (``xdut.xmp`` and so on).
     - ``ldo-check-margins_same_name`` (``xdut.xota.xmp`` at 10 mV fails)
   * - The headroom margins and the operating-point table were held only to
       the tool's own output.
     - medium
     - A plain op deck written by the test gives the node voltages: VDS of M5
       and M7 agree within 1 mV at tt 27 C, VIN 3.7 V and ss -40 C, VIN 2.0 V;
       Kirchhoff's law on the table: tail = M1 + M2 + MCD, M6 = M7, pass =
       20 mA + divider + RL, within 1 %, 1 % and 0.1 %.
     - ``ldo-op-vds-tt_27``, ``ldo-op-vds-ss_m40``, ``ldo-op-kcl``
   * - ``crossings`` had no test, and its vout limits were typed in.
     - medium
     - The limits come from the vout row of the locked limits file
       (``-limits FILE``, default ``signoff/ldo.limits.toml``).
     - ``ldo-crossings-tight`` (a row just above VOUT fails),
       ``ldo-crossings-nomax``, ``-nolimits``, ``-novout``, ``-nobench``
   * - ``pending_check.py`` skipped rows it could not place
       (``ldoo:spec:dropout``, ``stretch:spek:noise``).
     - medium
     - A row must name a configuration (or one of the project's own parts:
       cace, views, mc200, next) and one of its checks.
     - ``files-pending-unknown-config``, ``files-pending-unknown-check``;
       the area branch: ``files-pending-area-built``, ``-area-unbuilt``
   * - The current halves of ``sizing-op-M8`` and ``sizing-op-MP`` could not
       fail (the deck forces those currents).
     - medium
     - Renamed ``sizing-op-M8-id-forced`` and ``sizing-op-MP-id-forced``;
       they hold the script's VGS of M8 and VSG of MP to ngspice within 5 %
       (0.7184 against 0.7205 V, 1.4015 against 1.3487 V, ``make test`` of
       2026-12-25).
     - ``sizing-op-M8-id-forced``, ``sizing-op-MP-id-forced``
   * - The sizing chain had no case past its tail check, for either W/L rule
       winning, for the gm1 raise, for VSG below Vth, or for a repeated
       parameter line (accepted silently, the last one kept).
     - medium
     - Cases one step past each limit and on both sides of each choice; a
       repeated parameter or target line now fails with its line numbers.
     - ``sizing-tail-over``, ``sizing-tail-limit``, ``sizing-pair-rule``,
       ``sizing-gm1-raised``, ``sizing-gm1-kept``, ``sizing-pass-vth-over``,
       ``sizing-pass-vth-inside``, ``sizing-bad-params_duplicate``,
       ``sizing-bad-targets_duplicate``
   * - A p device in an nwell island of its own inside its n+ ring, or on no
       nwell, passed the layout checker.
     - medium
     - The gate's nwell must be the ring's nwell: finding ``ring well``.
     - ``checker-case-island``, ``island5nm`` (5 nm apart), ``nowell``;
       ``islandbridge`` clean
   * - A thick-oxide device in a thin ring, or the reverse, passed.
     - medium
     - hvi over the ring's tap is compared with the gate's oxide: finding
       ``ring oxide``, naming the part of the other oxide.
     - ``checker-case-thinring``, ``thickring``, ``piece1065nm``; ``piece1060nm``
       clean. The p versions are listed misses (``tests/misses``): Magic writes
       hvi over the whole nwell of any thick diffusion, so the GDS shows one
       oxide for device and ring.
   * - ``mirror_ratio.tcl`` took ``abs(i(vout))``, which hid an output current
       flowing the wrong way.
     - medium
     - The output source is turned so that a mirror reads positive in both
       polarities; the signed current is used.
     - ``mirror-case-reversed``
   * - Figures that named no run, the plan cited two ways, a stale status of
       the second review's case 2.
     - low
     - Figures in README.md and ``doc/`` name their command and date or were
       reworded; the plan is cited as "lemgen architecture, section N".
     - Reading of README.md and ``doc/``; not a test
   * - House style: usage docstrings at the top of six files, short names in
       ``lemgen/mos.tcl``, ``lemgen/ccpair.tcl`` and ``sizing/size_ldo.tcl``,
       capitalised comments, the corner list typed four times, five exit-status
       wrappers, 325.0 typed again.
     - low
     - Usage moved into the message on bad arguments and into README.md;
       whole-word names (the 51 samples' layouts are unchanged but for Magic's
       timestamp lines); one corner list in ``tools/corners.tcl``; the wrappers
       use ``runcmd`` of ``tests/lib.tcl``; the sheet-resistance variable.
     - ``make test`` and ``make check-layout`` as before

Found while doing this and not mended: the sizing chain's VGS of the pair is
about 80 mV lower than ngspice's at tt 27 C (0.617 against 0.696 V), because
the kit parameters are measured with source and bulk tied; the chain's tail
check is optimistic by that much, and the schematic's tail is held by
``ldo-headroom`` instead.

Review of the level shifter's layout
------------------------------------

A review of the routing procs, ``layout/ls.tcl``, their tests and the
layout's documents before they were committed, by a reviewer who read the
change and ran the planning procs in tclsh (spacing of met1 and met2 on the
plan of ``ls`` and on 40 random two-row plans at 300 nm wires, a sweep of the
wire width). Magic's DRC, the tests and the layout checker were left to the
sign-off run and ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - Wires 200 to 250 nm wide gave via pads wider than their wire, closer
       than met1.2 and met2.2 to a neighbour, with no error. 140 to 170 nm
       failed on the stub's area, and a port whose one exit lay at the
       plan's edge got a track of no length at 320 nm and more.
     - high
     - Units and channels take no wire narrower than the via pad (260 nm). A
       port's track is at least a width long.
     - ``unit-width-pad``, ``channel-plan-width-pad``,
       ``channel-plan-edge-port``; ``lslayout-spacing`` measures met1 and
       met2 spacing on the plan of ``ls``
   * - A net given twice in ``ports`` was painted and then refused with a
       wrong message about port numbers.
     - medium
     - ``channel::check`` refuses it, and the labels are checked before
       anything is painted.
     - ``channel-plan-ports-bad``
   * - The document's area was a placeholder, the time to draw and one
       capacitance disagreed with the runs, and the capacitance study named
       no command.
     - medium
     - The figures are taken from the runs named beside them, and the study
       is ``tools/ls_wiring.tcl``, with cases.
     - ``ls-wiring-sums`` (hand sums), ``ls-wiring-second`` (50 fF added on
       OUT inside ``ls`` against the bench's load raised by 50 fF, within 1 %)
   * - ``layout/ls.tcl`` took nf = 0 or 2.0 with a Tcl arithmetic error, let a
       repeated instance overwrite the first and ignored ``m=``.
     - low
     - Each is refused with the instance's name.
     - ``lslayout-nf``, ``lslayout-repeat``, ``lslayout-mult``,
       ``lslayout-fingers``, ``lslayout-twice``, ``lslayout-empty``
   * - Cases missing for a bad pin layer or box, a bad met2 direction, a
       wire just under met2.6, a unit given ``at``, a bad net name, a strap
       lower than the wire, exits within a pitch, a multi-finger pfet, and a
       width mismatch in either direction and either row.
     - low
     - Added.
     - ``route-pin-layer``, ``route-pin-garbled``, ``route-via-direction``,
       ``route-wire-area``, ``unit-at``, ``unit-net-name``,
       ``unit-strap-narrow``, ``unit-exits-close``, ``unit-pins-multi``,
       ``channel-plan-width``, ``channel-plan-garbled``, ``channel-plan-steps``
   * - Comments in capitals and whole sentences, a usage header in
       ``layout/ls.tcl``, short names (``rk``, ``rw``, ``mosp``), semicolons
       in the documents.
     - low
     - Reworded and renamed.
     - Reading of the files; not a test

Review of the layout, start-up and budget plan
----------------------------------------------

Findings L1 to L5 of the lemgen design review of the plan, section "Review
of the layout, start-up and budget plan". L1 is handled at the first part of
build step 6d and L5 at its second; the others stand for the steps named.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The regulator's extracted runs would not fit the CI budget: at the
       level shifter's 4.7 times its schematic cost, about 90 minutes on 2
       cores. CI of commit 5a8375c already took 113 minutes on 2 cores.
     - medium
     - Every transient bench takes its largest step from its own edges and
       takes the truncation error at its face value (``trtol`` 1 in place
       of 7); the stb bench reads only the points where the gain or the
       phase turns; the whole cace datasheet runs outside CI (``make cace``,
       its summary committed as the cace datasheet report of ldo) and
       ``make test`` runs cace at tt 27 C alone (``make cace-typical``).
       Tables below.
     - ``.ci/run`` pinned to 2 cores (below); tests ``runcost-*`` (the
       counting tool), ``cace-doc`` (the committed report names its run and
       holds every row). The cost of a regulator run with the parts
       extracted was measured at build step 9a (``tools/parts_runs.py``,
       tests ``partsruns-*``; design document, The regulator's benches with
       the parts extracted): with Magic's R and C a run costs 6 to 139 times
       its schematic run, 94 CPU s on average over the sign-off's 2,005 runs
       against about 1.9, and with capacitance only 1.9 to 5.5 times at four
       points. Open for build step 9b: the row ``ldo:pex:ldo`` on
       ``signoff/pending`` says so.
   * - L2
     - The pass device of 40 fingers of 50 um breaks the latch-up rule.
     - high
     - Fingers of about 25 um in rows with tap rows between them (plan,
       section 7). Built at step 9a with the finger count raised in the size
       table and W unchanged: MP has 100 fingers of 20 um in one ring on VIN,
       which puts no point more than about 12 um from a tap, so no tap row is
       needed inside it; M3/M4, MRD/MRS and the detector's mirrors have two
       fingers. lemgen's refusal names LU.2 for n diffusion and LU.3 for p
       diffusion.
     - lemgen's ring check on every block of ``make build`` (a block that
       breaks LU.2 or LU.3 is not drawn); tests ``checks-latchup-*``;
       ``signoff run signoff/ldo_parts.toml`` (full DRC deck, LVS with sizes,
       SIGNOFF PASS); ``make check-layout`` on the eight parts;
       ``pass_quarter`` still cuts MP to a quarter (500 um in 25 fingers)
       and builds.
   * - L3
     - A MiM over circuits breaks capm.10, which signoff's deck does not
       hold.
     - high
     - The MiM beside the circuits; the project checks capm.10 itself. At
       step 9a the MiM arrays of ``ldo_comp``, ``ldo_ss`` and ``ldo_por``
       stand in the upper row over nothing, with no shield under them.
     - ``make check-layout`` (finding "mim straddle") on every layout with a
       MiM, with the cases ``mimdiff`` (a diffusion edge under a capm, must
       fail), ``mimpoly``, ``mimmet1``, ``mimmos``, ``miminside``,
       ``mimplane`` and ``mimclean``; the ``tool:`` row ``deck:capm.10`` on
       ``signoff/pending``. The top cell's wiring under the MiM is build step
       9b's.
   * - L4
     - The no-load current at the resistor-low crossing.
     - none
     - Not a fault: signoff's decks load low resistors at ff and fs.
     - ``make crossings`` runs the vout bench at the crossings; iq is not
       run there yet.
   * - L5
     - Connecting the battery with VDDL and EN high turns the pass device
       fully on.
     - high
     - A soft start reset by a power-on detector on VIN (plan, section 1.1).
     - Benches ``batt`` (a cell connected, VIN 0 to 3.0 or 4.3 V in 1 us or
       1 ms with EN and VDDL high, at 20 mA and no load), ``late`` (VDDL
       and EN together after VIN, 1 us and 1 ms) and ``startup`` with EN's
       edge at 1 us and 1 ms, in ``signoff run signoff/ldo.toml``; project
       rows ``startup_peak``, ``startup_peak_slow``, ``batt_peak`` and
       ``late_peak`` hold each peak to 1.854 V. Before the soft start
       they read 2.069, 2.070, 2.312 and 2.470 V at their worst corners
       (``signoff sim`` of 2026-12-25). With the soft start and its
       power-on detector ``ldo_por`` (design document, Soft start) every one
       is met at every corner (``signoff run signoff/ldo.toml``, figures in
       the design document, Start-up), and the rows stand on
       ``signoff/pending`` only for the layout. The plan holds the sinks
       off during reset; the detector's comparators run from NB, so the
       sinks stay on and MSG overrides M7 (fourth review, below).

Found while working on L1 and L5, and not mended: the ``stb`` bench breaks
the loop at VSNS only, so the local loop of M6 with node a, Rz, Cc and the
pass gate is not held by any bench. Tian's probe at M6's gate, run in a study
of the load step on the schematic (design document, Load step), gives the
present design 23.0 degrees at 3.8 MHz (sf -40 C, VIN 3.0 V, 20 mA), and a
size point near it oscillated at 4.08 MHz in a transient while ``stb`` read
65.8 degrees. No bench holds that loop yet. It is not a row of the
specification, so it stands here and in the design document, to be built
with the next change of the amplifier.

Benches and their steps
~~~~~~~~~~~~~~~~~~~~~~~

A figure read from a transient is as good as the steps around the event that
makes it. Each bench now sets its largest step from its fastest edge, and
``trtol`` 1 lets the truncation error set the steps inside the edge. The
reference is the same deck with a step a tenth or less of the new one, run
once at each point below. Before: the bench of commit 5a8375c; after: commit
f75da03. The ``flip`` and ``off`` rows of ``ls`` are on the extracted
netlist, the others on the schematic. Figures from single runs of each deck
with one ngspice thread on 2026-12-25, and for the worst corners from the
sign-off runs named below.

.. list-table::
   :header-rows: 1
   :widths: 14 20 16 25 25

   * - Bench
     - Largest step, before and after
     - Figure
     - tt 27 C: before, after, reference
     - Worst corner: before, after, reference
   * - ``flip`` (``ls``)
     - 1 ns (the print step); 10 ns, EN's edge
     - ``t_up_ns``
     - VIN 3.0 V: 6.043, 5.985, 5.983 (0.05 ns)
     - fs 125 C, VIN 4.3 V: 7.082, 7.106, 7.106
   * -
     -
     - ``t_down_ns``
     - VIN 3.0 V: 1.834, 1.741, 1.726
     - ss -40 C, VIN 4.3 V: 3.398, 3.394, 3.384
   * - ``off`` (``ls``)
     - 10 ns; 100 ns, VDDL's fall
     - ``lost_frac``
     - VIN 3.0 V: -3.4e-6, 7.3e-7, 5.8e-7 (5 ns)
     - largest: 8.1e-6 (ss -40 C, 4.3 V), 6.8e-6 (ss 125 C, 3.0 V); fs 27 C, 3.0 V: reference 7.8e-7, after 5.2e-7
   * -
     -
     - ``low_frac``
     - VIN 3.0 V: 6.89e-9, 6.89e-9, 6.89e-9
     - sf 125 C, 3.0 V: 5.936e-8, 5.935e-8, 5.936e-8
   * - ``off`` (``ldo``)
     - 100 ns; 1 us, a hundredth of VIN's 100 us ramp
     - ``vout_v``
     - VIN 4.3 V: 3.438, 3.437, 3.437 uV (10 ns)
     - fs 125 C: 15.69, 15.73, 15.80 uV
   * - ``startup``
     - 50 ns; 1 us, EN's edge
     - ``t_start_us``
     - 38.527, 38.551, 38.517 (20 ns)
     - fs -40 C: 53.281, 53.474, 53.269
   * -
     -
     - ``vout_peak_v``
     - 1.99451, 1.99489, 1.99452
     - fs -40 C: 2.06889, 2.06884, 2.06884
   * - ``step``
     - 20 ns; 1 us, the load's edge
     - ``undershoot_mv``
     - 84.032, 84.066, 84.032 (20 ns)
     - ss 125 C: 107.388, 107.420, 107.388

Over seven ``flip`` decks (five corners and two mismatch samples) the old
1 ns step was within 16 % of the reference (``t_down_ns`` 1.789 against
1.540 at ss 125 C, sample 7) and the new bench is within 0.9 %; a 10 ns step
without ``trtol`` 1 was off by up to 30 % (``t_down_ns`` 1.907 against 1.470
at sf 125 C). Both the old and the new ``off`` bench of ``ls`` put OUT within
1e-5 VIN of 0 once VDDL is lost, against the 0.1 VIN of its row; a 100 ns
step without ``trtol`` 1 left 3e-3 VIN of noise there. Every other figure
moved by less than a step of the new bench (at most 0.9 us of
``t_start_us``, at ff 125 C, at a 1 us step) or by less than 0.2 %. No row's verdict changed: ``ls`` signs off
as before, every binding row of ``ldo`` is met on the schematic at every
corner, and of its stretch and project rows ``undershoot`` and
``startup_peak`` are still missed at every corner and the rest met
(``signoff run`` of both in CI of commit 12e88be, below, against the runs of
5a8375c).

Runs and their cost
~~~~~~~~~~~~~~~~~~~

Runs and CPU seconds a run of each bench, read by ``tools/run_cost.py`` from
the run folders of CI of commit 12e88be pinned to 2 cores (so two runs shared
two cores), and for ``ls`` on the schematic from ``signoff sim
signoff/ls.toml flip off --schematic`` pinned to the same 2 cores.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 14 16 16

   * - Configuration
     - Bench
     - Netlist
     - Runs, spec
     - s a run
     - Runs, faults
     - s a run
   * - ``prims``
     - ``res``, ``cap``
     - extracted
     - 15, 15
     - 0.60, 0.55
     -
     -
   * - ``ls``
     - ``flip``
     - extracted
     - 1230
     - 0.51
     - 1230 (``ls_pmos_4x``)
     - 0.59
   * -
     - ``off``
     - extracted
     - 60
     - 1.15
     - 60
     - 1.27
   * -
     - ``flip``, ``off``
     - schematic
     - 1230, 60
     - 0.24, 0.32
     -
     -
   * - ``ldo``
     - ``vout``
     - schematic
     - 790
     - 0.31
     -
     -
   * -
     - ``stb``
     - schematic
     - 540
     - 0.49
     - 135 (``no_miller``)
     - 0.97
   * -
     - ``iq``
     - schematic
     - 135
     - 0.30
     -
     -
   * -
     - ``dropout``
     - schematic
     - 45
     - 0.56
     - 15 (``pass_quarter``)
     - 1.12
   * -
     - ``line``, ``load``
     - schematic
     - 45, 45
     - 0.35, 0.34
     -
     -
   * -
     - ``psrr``
     - schematic
     - 30
     - 0.30
     -
     -
   * -
     - ``step``, ``startup``, ``off``, ``iq_off``
     - schematic
     - 15 each
     - 0.54, 0.38, 0.30, 0.25
     -
     -
   * -
     - all of ``ldo``
     - schematic
     - 1690
     - 0.38
     - 150
     - 0.98

About 0.25 s of every run is the loading of the corner's model files, so the
regulator's operating-point benches (``vout``, ``iq``, ``line``, ``load``)
have little left to save.

The extracted ``flip`` run now costs 2.1 times its schematic run (0.51
against 0.24 s), against the 4.7 times measured with the old bench, because
the old bench's thousands of fixed steps paid for every extracted node. The
``stb`` bench went from 0.71 to 0.39 s a run at tt 27 C with the same
figures (its loop over every frequency point was most of its time), and
``step`` from 11.5 to 0.5 s.

CI pinned to 2 cores
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Step
     - Commit 5a8375c (issue's run, ``taskset -c 6,7``)
     - Commit 12e88be (``taskset -c 0,1``)
   * - tools, ``make setup``, ``make build``, ``make check-layout``
     - not given apart
     - 29 s
   * - ``make test``
     - 1,555 s (with the whole cace datasheet)
     - 145 s (cace at tt 27 C)
   * - ``signoff run signoff/prims.toml``
     - not given apart
     - 41 s
   * - ``signoff run signoff/ls.toml``
     - 4,347 s
     - 801 s (spec 369 s, faults 432 s)
   * - ``signoff run signoff/ldo.toml``
     - 782 s
     - 420 s
   * - whole run
     - 6,773 s
     - 1,436 s (23.9 minutes)

Both runs on a clean clone with an empty HOME, the second on 2026-12-25 with
other work on the machine's other cores. ``make cace``, outside CI, took about
9 minutes on 6 cores on the same day (the run that the cace datasheet report
names).

The target of 30 minutes on 2 cores, before the regulator's extraction, is
met with 6 minutes left of it. The ``ls`` sign-off holds most of the
time: 2,460 ``flip`` runs on the extracted netlist (the spec and the fault
``ls_pmos_4x``, 40 samples at each of 15 corners and both VIN ends), which
the locked rows ask for. The regulator's sign-off on the schematic takes
7 minutes; at the ratio that ``flip`` now shows (2.1), its extracted
runs would take about 14 minutes on 2 cores, inside the other 30. That
ratio is the level shifter's; build step 9a measures the regulator's own.
The start-up benches of build step 6d (``batt`` and ``late``, 120 runs each,
and ``startup`` at a second edge, 15 more) add 255 runs of about 0.5 s each to
the regulator's sign-off, about 65 s on 2 cores (``signoff run
signoff/ldo.toml`` of 2026-12-25 on 4 cores, read by ``tools/run_cost.py``). CI
of commit dfb529b, with those benches, on a clean clone with an empty HOME
pinned to 2 cores: 1,504 s (set-up, build and check-layout 32 s, ``make
test`` 143 s, ``prims`` 41 s, ``ls`` 800 s, ``ldo`` 488 s).

The soft start (build step 6d, commit 853ad4d) adds ``ldo_por``, the two RC
sections and the boost to every regulator run, two benches (``vinstep`` and
``sag``, 30 runs each), the fault ``kick_on`` (30 runs of ``vinstep``) and the
step ``op fallback``. CI of commit 853ad4d on a clean clone with an empty
HOME, pinned to cores 0 and 1, on 2026-12-26, with ``make cace`` running on
cores 2 to 7 at the same time: 2,246 s (37.4 minutes), green.
CI of commit c26acea (the same circuit; comments and documents changed) with
nothing else on the machine: 2,141 s, green (set-up, build and check-layout
33 s, ``make test`` 216 s, ``prims`` 43 s, ``ls`` 810 s, ``ldo`` 1,039 s).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Step
     - Commit dfb529b
     - Commit 853ad4d
   * - tools, ``make setup``, ``make build``, ``make check-layout``
     - 32 s
     - 33 s
   * - ``make test``
     - 143 s
     - 221 s
   * - ``signoff run signoff/prims.toml``
     - 41 s
     - 47 s
   * - ``signoff run signoff/ls.toml``
     - 800 s
     - 847 s
   * - ``signoff run signoff/ldo.toml``
     - 488 s
     - 1,097 s
   * - ``op fallback``
     -
     - under 1 s
   * - whole run
     - 1,504 s
     - 2,246 s

Read by ``tools/run_cost.py`` from the same CI's run folders, the regulator's
2,185 runs cost 1.01 s each on average, against 0.38 s before: ``vout`` 0.68
s a run (0.31 before), ``stb`` 1.14 s (0.49), ``batt`` 0.95 s, ``late`` 1.16 s,
``vinstep`` 0.92 s, ``sag`` 0.87 s; the faults ``kick_on`` 2.13 s, ``no_miller``
2.29 s and ``pass_quarter`` 3.40 s a run. The netlist has 39 transistors and
81 resistor segments and 18 MiM units more than before, most of them in
the detector's dividers and the soft start's sections. At twice the cost a
run, the estimate for the extracted regulator of build step 9a (L1) doubles
as well; the slower runs of ``make cace`` on the other cores may have added
to these figures, which were not timed apart.

The regulator's parts (build step 9a) add ``signoff run
signoff/ldo_parts.toml`` to CI. CI of commit b317fe0 (the parts, with the
fix of the partsruns cases' folder) on a clean clone with an empty HOME,
pinned to cores 0 and 1, on 2026-12-26: 3,415 s (56.9 minutes), green, but
with other work on cores 2 to 7 for most of it (the whole test suite, three
sign-off runs and up to eight ngspice runs of the parts' study), which
slowed the pinned runs: ``ls`` took 1,393 s against 810 s in the quiet CI of
c26acea.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Step
     - Commit b317fe0
   * - tools, ``make setup``, ``make build``, ``make check-layout``
     - 54 s
   * - ``make test``
     - 310 s
   * - ``signoff run signoff/prims.toml``
     - 57 s
   * - ``signoff run signoff/ls.toml``
     - 1,393 s (spec 548 s, faults 844 s)
   * - ``signoff run signoff/ldo_parts.toml``
     - 80 s
   * - ``signoff run signoff/ldo.toml``
     - 1,520 s (spec 1,299 s, faults 220 s)
   * - ``op fallback``
     - 1 s
   * - whole run
     - 3,415 s

The top cell (build step 9b, first part) adds its DRC, LVS and extraction to
``signoff run signoff/ldo_parts.toml``. CI of commit fac0a92 on a clean
clone with an empty HOME, pinned to cores 0 and 1, with nothing else on the
machine, 2026-12-26: 3,121 s (52.0 minutes), green, 8 minutes inside the 60.
``ls`` took 1,142 s (spec 534 s, faults 607 s) with no change to ``ls``
since the CI of c26acea, where it took 810 s; the cause was not looked into.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Step
     - Commit fac0a92
   * - tools, ``make setup``, ``make build``, ``make check-layout``
     - 51 s
   * - ``make test``
     - 307 s
   * - ``signoff run signoff/prims.toml``
     - 57 s
   * - ``signoff run signoff/ls.toml``
     - 1,142 s (spec 534 s, faults 607 s)
   * - ``signoff run signoff/ldo_parts.toml``
     - 110 s (the top cell's DRC, LVS and extraction among them)
   * - ``signoff run signoff/ldo.toml``
     - 1,453 s (spec 1,232 s, faults 220 s)
   * - ``op fallback``
     - 1 s
   * - whole run
     - 3,121 s

Review of the regulator's parts
-------------------------------

The floorplan of the parts (design document, Layout of the regulator's parts,
with its subsections) was reviewed by a reviewer who read only the
specification (the locked limits of ``ldo`` and ``ls``), the plan and that
section, and ran nothing. Findings P1 to P10, in the reviewer's order; the
last column says what covers each now, or what is open.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Id
     - Finding
     - Severity
     - Fix or reason
     - Covered by
   * - P1
     - The margins with the parts' wiring come from the loop sketch, at
       points where the rows are least on the schematic, and the section
       explained the sketch's rise of 0.3 to 0.5 degrees by the added Cc,
       which moves the zero by 0.36 % only.
     - high
     - The explanation was wrong and is replaced: with each addition alone
       (tt 27 C, ``loop_sketch.tcl loop -add``), Rz's node (cbp) gives 0.2
       to 0.3 degrees and Cc's 0.1; node a (ca) takes 2 to 4 dB of gain
       margin and no phase. The sketch is within 5 degrees of the bench at
       tt 27 C (test ``stb-sketch``); at the worst corners it reads 1.7 to
       3.1 degrees above the bench. The ``stb`` bench itself was then run
       with the parts' extracted netlists at the worst point of each margin
       row and at tt 27 C: at 20 mA the margin falls by 2.3 to 2.7 degrees
       (59.4 to 56.7 at fs -40 C, VIN 4.3 V), which the sketch, holding
       capacitance only, does not show; 1.5 degrees of it is ``ldo_pass``'s
       resistance. With no load nothing moves (51.9 and 48.7 degrees).
     - ``tools/parts_runs.py --point`` (design document, The regulator's
       benches with the parts extracted), outside CI; ``make sketch-parts``
       (outside CI); every corner on the extracted top is build step 9b.
   * - P2
     - Node a and the pass gate will run between parts at the top level,
       and no budget of their wiring capacitance exists.
     - high
     - Budget from the sketch at the points where gain margin and
       pm_vddl are least: 200 fF more on node a than the parts' 58.6 fF
       leaves 13.2 dB of gain margin at sf -40 C, VIN 3.0 V, 20 mA, and 500
       fF leaves 8.5 dB against the stretch row's 10; 10 pF more on the pass
       gate moves no phase margin by more than 0.6 degrees. Node a's top
       wiring is held under 200 fF at build step 9b.
     - Open: build step 9b (top cell and its extraction).
   * - P3
     - The planted faults follow the netlist into the layout; a fault that
       opens the divider could pass LVS with the layout drawn from it.
     - high
     - The layout is drawn from the netlist that the size table writes, so
       a patch of the table changes the layout too. ``divider_open`` and
       ``no_guard_ring`` must patch the layout or the LVS netlist, and are
       not built yet.
     - ``no_miller``, ``kick_on`` and ``pass_quarter`` build and are caught
       in ``signoff run signoff/ldo.toml``; ``divider_open_lvs``,
       ``divider_open_vout`` and ``no_guard_ring`` stand on
       ``signoff/pending`` for build step 9c.
   * - P4
     - The cost of a run with the parts extracted was not measured.
     - high
     - Measured: see L1 above.
     - ``tools/parts_runs.py`` (tests ``partsruns-*``), table in Runs and
       their cost.
   * - P5
     - The pass device's wiring drop is read at every temperature with the
       same resistance, and the current-density ratings are the LEF's 90 C
       figures.
     - medium
     - True: signoff's extraction writes plain resistors. Scaled by the
       kit's tc1 of met3, the drop at sf 125 C is 23.9 mV against the
       project's 20 mV. The ratings at 125 C and the currents in li1,
       licon, mcon and via1 of the fingers nearest the pins are not checked.
     - Test ``passwiring-hot`` (a listed miss); the ``tool:`` row
       ``ldo_parts:spec:pass_wiring``; the rest open.
   * - P6
     - The loop near dropout (VIN 2.1 to 2.9 V, where only the fixed Rz
       acts) is not run after the parts' wiring, which takes 3 to 5 dB of
       gain margin.
     - medium
     - No bench runs ``stb`` below VIN 3.0 V; the specification's rows
       start at 3.0 V.
     - Open: not run.
   * - P7
     - LU.3 holds with about 3 um to spare in MP, and the p+ drain on VOUT
       injects when VIN falls below VOUT.
     - medium
     - Every block is held to LU.2 and LU.3 by lemgen. No collector ring
       about the pass device's nwell is drawn and no bench drives VIN
       below VOUT with the well diode's current read.
     - Tests ``checks-latchup-*``; the injection is open.
   * - P8
     - No met2 shield under the MiM, and the top's met1 could cross a MiM.
     - medium
     - The plan's shield was not drawn; Rz's node carries 232.5 fF of
       bottom plate to the substrate, which the sketch holds. The capm.10
       check runs on every layout, the top's included, when it is drawn.
     - ``make check-layout`` ("mim straddle"); the shield is open.
   * - P9
     - The pair's wiring differs (d1 189.7 against d2 194.2 fF, INP 80.3
       against INN 77.7 fF, INP alone to NB and node a), and the vout row
       with mismatch was not run on the parts.
     - low
     - The centroid is shared (0.00 nm); the wiring is not mirrored.
     - Test ``symmetry-ldo-ota-centroid``; ``symmetry-ldo-ota-wiring`` (a
       listed miss); vout with mismatch after extraction is build step 9b.
   * - P10
     - The area row is out of reach, and the rules between parts (nwell
       spacing between the VIN and VDDL domains, capm spacing) are not yet
       checked.
     - low
     - The parts add up to 0.163 mm2 against 0.02 mm2; the row stands on
       ``signoff/pending``. The rules between parts are checked when the
       top is drawn.
     - ``signoff run signoff/ldo_parts.toml`` (each part's area); open:
       build step 9b.

The regulator's top cell
------------------------

The first part of build step 9b: the top cell drawn, clean in DRC and LVS
and extracted. Its floorplan departs from the plan's (section 7) and is
defended here; the findings are the project's own, from the runs named.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix or reason
     - Covered by
   * - The plan puts the pass array along a VIN/VOUT edge with the
       amplifier, bias and MiM grouped away from it; the top cell puts the
       parts in one row, joined by lanes and a bus, 0.443 mm2.
     - low
     - One row lets every part keep its channel at one height and every
       port leave at an edge, so the top needs no router: the pass device
       stands at the row's right end with VOUT at the cell's edge, node a
       and the pass gate cross one gap between the amplifier and the
       compensation, and the MiM stays inside its parts beside Rz and MZ.
       The area stretch row was out of reach with the parts alone (0.163
       mm2).
     - ``signoff run signoff/ldo_parts.toml`` (DRC, LVS with pins and
       sizes, extraction of ``ldo``); tests ``ldolayout-topnets*``, ``ldolayout-topplan*``,
       ``ldolayout-magcell*``
   * - The bus ran the feedback node fb beside the pass gate: 80.3 fF
       between them in the extracted top, and the gain margin at sf -40 C,
       VIN 3.0 V, 20 mA fell from 27.2 to 6.3 dB, under the stretch row's
       10 dB.
     - high
     - A ground track between every two tracks of the bus and lanes two
       pitches apart: 0.22 fF, 23.0 dB.
     - The ``stb`` bench on the extracted top at that point
       (``tools/parts_runs.py --point``, outside CI; design document, The
       regulator's top cell). No test holds the coupling itself; every
       corner on the extracted top is open (``ldo:pex:ldo``).
   * - No VIN shield under the MiM, as in the parts.
     - medium
     - Not drawn; the top adds no metal over or under a MiM (``make
       check-layout`` finds no straddle in ``ldo``).
     - Open, as P8.
   * - The rows are not judged on the extracted top: a run costs 132 to
       197 CPU s at the points run, so ``signoff/ldo.toml`` does not declare
       the layout.
     - high
     - Not mended: the benches must become about 50 times cheaper first
       (L1). KLU in place of ngspice's default solver made one operating
       point of ``iq`` with the parts extracted 6.5 times faster (74.6 to
       11.5 CPU s, the same figure); the rest is the operating point's
       1,475 iterations of gmin stepping, which the schematic needs as well
       (3,078).
     - Open: ``ldo:pex:ldo`` on ``signoff/pending``.
