Design review table
===================

Each finding of the design reviews: the failing case, its severity, the fix (or the reason for none), the test or
run that covers it, and its state. DR1..DR11: first review of the architecture; DR12..DR18, C3 and R1..R9: second
review (the first cut read and run, and the revised plan worked through; DR12, DR13 and C3 are its cases 1 to 3). Severity: high (a limit of the
specification fails or a figure is void), medium (a margin or a figure is wrong), low (style or upkeep).
States name the run that showed them: bench, corner, commit. "Pending" rows stand on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 18 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - DR1
     - Test mode (input at vcm): step 1 dithers to +-1/2, so pair B never dithers and its weight never moves.
     - high
     - Test mode injects 0 without dither at step 1 on every other conversion; the frame carries update counts.
     - logic_tb (both weights and counts move); model run of test mode
     - not built yet (test_port, correlator)
   * - DR2
     - A flip-around hold ran the opamp at twice the MDAC's beta, unmeasured.
     - high
     - No flip-around hold: d1 decided on the input through the comparator mux; one feedback configuration.
     - amp_loop in the MDAC state with the real load
     - fixed; amp_loop on the extracted core at every corner (sign-off run of 49fa2a5)
   * - DR3
     - Noise: x1 sampled twice (4.8 N0).
     - medium
     - x1 sampled once, on pair A.
     - model's noise from .noise; sndr row
     - design done; noise figure not built yet (model)
   * - DR4
     - dclk and swap race at ss_cold; a swap from clk eats settling.
     - high
     - dclk <= clk + 10 ns; swap from dclk through >= 6 ns; non-overlap >= 1 ns.
     - phases (rows phase_*), converter_dc at ss_cold
     - fixed; phases at every corner, settle_ns 145.06 at ss_cold (sign-off run of 49fa2a5)
   * - DR5
     - Full scale without headroom: clipping and 56.6 dB SNDR.
     - high
     - Codes 16..1008 for +-VREF; opamp offset sigma <= 2 mV.
     - logic_tb ramp; converter_dc levels; model sine
     - logic and DC levels covered; model sine not built yet
   * - DR6
     - 200 kHz at 0.5 MS/s gives five distinct samples.
     - medium
     - Coherent tone 3277/8192 fs.
     - model bench
     - not built yet (model)
   * - DR7
     - +-3/8 comparators: a low-offset pair steers fully at 0.3 V and moves the threshold.
     - high
     - Degenerated preamp pairs linear over >= 0.35 V.
     - comp_thresholds (<= 25 mV, every corner), comp_preamp, comp_offset
     - fixed
   * - DR8
     - Preset weights drift with a free correlator.
     - medium
     - Calibration hold for benches; presets after reset.
     - converter_dc prints the weights; logic_tb
     - preset weights only (no correlator yet)
   * - DR9
     - Power-up: CMFB capacitors at 0 V; first conversion after start reaches valid.
     - high
     - Reset precharges the CMFB; valid off for the first conversion.
     - amp_powerup (opamp_powerup_cm), logic_tb, converter_dc output CM check
     - fixed; extracted core 10.2 / 9.0 / 14.1 mV (amp_powerup, tt / ss_cold / ff_hot, scratch runs of 7c8c16b)
   * - DR10
     - amp_loop and .noise on a failed operating point print passing figures.
     - high
     - DC paths on capacitor-only nodes; operating point checked before any figure.
     - amp_loop; the model's .noise runs
     - fixed for amp_loop; .noise not built yet
   * - DR11
     - CI over 60 minutes.
     - medium
     - One transient a corner, eight levels chained; one ngspice a bench run.
     - ``.ci/run`` prints its duration
     - CI with the extracted core: 68 min 13 s (sign-off run of 49fa2a5); converter_dc's finer step control still
       to be timed on a full run
   * - DR12
     - At x = +1 every residue sits at the range edge; a three-sigma opamp offset makes full-scale inputs diverge.
     - high
     - Pair A samples on 31/32 of its capacitance (Cu/8 slice on vcm in cycle 0); code = 512 + 512 x1.
     - converter_dc at +-1; model sine with a three-sigma offset
     - fixed in the circuit (slice in cells/mdac.sp, drawn) and the logic (code = 512 + 256 D1); model sine not built yet (headroom_sine)
   * - DR13
     - Pairs alike without mismatch: a dead correlator passes SNDR and INL.
     - high
     - The model's sndr and inl runs carry pairs at +2 % and -2 % with a C1/C2 mismatch, from reset weights.
     - model bench
     - not built yet (adverse_mismatch)
   * - C3
     - Second review, case 3: in test mode the first decision followed the input pins, not the held sample.
     - high
     - The comparator mux takes vcm in a test-mode cycle 0 (cells/mdac.sp, cells/phases.sp).
     - testmode (rows testmode_mux, testmode_contrast, testmode_sample)
     - fixed
   * - DR14
     - Step 1 fitted as a pair A step reads an ideal stage as -1.67 % and sets the presets 1.8 % off.
     - high
     - Pair A fitted from step 3 (samples the output), step 1 apart with its scale s (figure s_a1).
     - residue (benches/residue_fit.py)
     - fixed; residue prints s_a1: 0.9718 / 0.9683 / 0.9732 (tt / ss_cold / ff_hot, extracted core, scratch runs of 7c8c16b)
   * - DR15
     - Device probes are ngspice errors on an extracted netlist and void amp_loop.
     - high
     - Sign-off checks by inner nets and the loop's low-frequency gain; device margins in a schematic-only bench.
     - amp_loop on the extracted core
     - fixed: amp_loop printed pm_deg on the extracted opamp and mdac at every corner (sign-off run of 49fa2a5); device margins in amp_op (schematic only, make amp_op)
   * - DR16
     - Mismatch samples, model corners and converter_fast push CI far beyond an hour.
     - medium
     - One run per row and corner in CI; sweeps are make targets with recorded results.
     - ``make mismatch``, ``make crossings``; CI's duration
     - make mismatch recorded in the datasheet (16df10a: dc_levels_mismatch missed at one of three samples, listed); make crossings recorded in the datasheet
   * - DR17
     - model_match with the adverse cases moves every code by 7 to 10 LSB.
     - medium
     - model_match takes only the transistor run's own figures.
     - converter_dc's model_diff_lsb
     - not built yet (model)
   * - DR18
     - A level near a threshold makes d2 hang on sub-millivolt details.
     - medium
     - First four decisions >= 20 mV from a threshold for both PN; x1 >= 1/64 from the 1/16 grid.
     - converter_dc (refuses a level that breaks the rule)
     - fixed
   * - R1
     - The opamp benches load the output with 80 fF stand-ins; real comparators take 2 deg at ff_hot.
     - medium
     - Four real comparators through the mux in amp_loop, amp_settle, amp_powerup.
     - amp_loop at every corner
     - fixed; amp_loop 62.8 / 70.9 / 58.1 deg (tt / ss_cold / ff_hot, extracted core, sign-off run of 49fa2a5)
   * - R2
     - No schematic carries an estimated wire load.
     - medium
     - Estimates from one rule (datasheet, "Wire loads") in every undrawn cell; drawn cells extracted.
     - every bench
     - fixed; rule and table in the datasheet (Wire loads)
   * - R3
     - No planted fault; signoff prints faults N/A.
     - medium
     - Faults as patches on copies, each with the part it tests.
     - signoff's faults check
     - ladder tap fault (comp_thresholds) and mdac unit fault (lvs) built; model, logic and Icarus reset cases pending (not built)
   * - R4
     - Project files speak of issues.
     - low
     - The design's own terms.
     - reading README, pending, doc/
     - fixed
   * - R5
     - Two document folders; the review table split in two.
     - low
     - doc/ only; this table.
     - reading doc/
     - fixed
   * - R6
     - Cell comments carry history and rejected alternatives.
     - low
     - Reasons beside sizes; history in the failure notes.
     - reading cells/
     - fixed for every cell
   * - R7
     - bootstrap_stress -0.34 V at ss_cold after three attempts.
     - medium
     - Thick-oxide devices where the gate reaches vin + vdd, once the specification is built.
     - bootstrap
     - pending (bootstrap_stress)
   * - R8
     - Levels on the 1/8 grid stopping at 7/8.
     - medium
     - Levels -1, -0.688, -0.43, -0.172 and their mirrors (DR18's rule).
     - converter_dc
     - fixed
   * - R9
     - Over-range input breaks the conversions after it.
     - high
     - The flush: from the strobe that ends cycle 0 until step 1, pair B's top plates go to vcmi while still on the
       summing nodes, which held about 225 fC of stray differential charge from the railed stage (phases).
     - overrange
     - partly: recover_err_lsb 3.28 / 203 / 4.28 and -1.15 read 0 / 368 / 0 (tt / ss_cold / ff_hot, extracted core,
       sign-off run of 893866c); at ss_cold stage 1 leaves its rail too slowly for step 1 to settle; three attempts
       recorded (failure notes, Over-range recovery); overrange rows pending
