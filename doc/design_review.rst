Design review record
====================

The plan's own review round (findings R1 to R11) is the lemgen design review
document; the project's review table names the test or run that handles each
finding. This record holds the cases of later reviews that held for the plan.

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
