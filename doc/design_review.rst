Design review, second round: cases that held for the plan
==========================================================

The second review read the plan and the specification without simulating. Each case below is written in the
project's own words with what was found when it was checked against the design, and where it now stands.
The state words are the ones the review asked for: fixed, already handled, not built yet, still open
(listed on ``signoff/pending``), or wrong.

1. No analog headroom at full scale
-----------------------------------

*Case.* At x1 = +1 every residue is 2 x - 1 = 1, the very edge of the range. The opamp's offset is not
cancelled, so a small positive offset makes the residues of an input just below full scale grow from step to
step (1 + e, 1 + 2 e, 1 + 4 e, ...) until the opamp clips; the injections add up to at most +1, so the top
16 codes of headroom cannot be reached and a full-scale sine loses a few codes at one sigma of offset.

*Check.* The stage arithmetic in the design confirms it: for x above 3/8 the stage injects +1 and the residue
of x = 1 + d is 1 + 2 d, so any positive d doubles every step. The opamp's offset in this first cut
(amp_loop, 30 samples at tt: sigma 1.5 mV after the fix recorded in doc/failures.md, 4.0 mV before) stays
uncancelled, so the case holds as written. The eight DC levels stop at +-7/8 and the model (which would run the full-scale sine) is not built.

*State.* Still open, listed (``issue4_headroom``). The rule goes into the model's description: the model adds a
three-sigma opamp offset and runs the full-scale sine with it; the remedy in the plan (sample the input on
about 31/32 of pair A's capacitance, the rest on vcm, and rescale the code) is to be taken with the model.

2. SNDR and INL could pass with the calibration not working
-----------------------------------------------------------

*Case.* With g and h taken from block simulations without mismatch, both pairs are nearly alike and the
weights frozen at their reset value already give INL within 1 LSB, so a slow, biased or dead correlator would
pass the SNDR and INL rows.

*Check.* Holds for the plan: the residue bench of this first cut gives the two pairs' gain errors within a
few hundredths of a percent of each other (the schematic has no capacitor mismatch), so frozen weights lose
almost nothing.

*State.* Not built yet (the model and the correlator are a later issue), listed (``issue4_adverse_mismatch``).
Rule for the model: a fixed adverse capacitor mismatch, pairs at opposite ends of the 2 % limit plus a C1/C2
mismatch, with SNDR and INL judged from reset weights after the calibrating conversions.

3. In test mode the first decision followed the input pins
----------------------------------------------------------

*Case.* In test mode pair A samples vcm, but the comparators still looked at the input pins in cycle 0: a
driven input then gives a first decision that does not belong to the held sample, and pair A's steps stop
dithering.

*Check.* Holds for the plan's conversion table.

*State.* Fixed in the circuit: the comparator input mux of ``cells/mdac.sp`` has a third input, vcm, selected in
cycle 0 when the logic's ``zero`` level is set (test_en, loaded at the dclk that starts cycle 0 and held for
the conversion), and the phases block gates the mux so that in cycle 0 it selects the pins only when ``zero``
is low. Shown on transistors by the bench
``testmode`` (written by ``benches/gen_testmode.py``): the analog top with its real phases, the pins at
x = +0.5 throughout, the comparators left at -0.5 VREF by the cycle before. In the test-mode cycle 0 two
comparators trip (vcm, x = 0), in a normal cycle 0 at the same pins all four; pair A's first step after the
test-mode sample reads a few millivolts (it would read about +800 mV had it sampled the pins). Rows
``testmode_mux``, ``testmode_contrast`` and ``testmode_sample``, met at tt, ss_cold and ff_hot (bench testmode,
sign-off run of commit ce85a0b; the figures are in the datasheet). Test mode's dithering rule and its port still come with the correlator.
