Design review table
===================

Each finding of the design reviews: the failing case, its severity, the fix (or the reason for none), the test or
run that covers it, and its state. DR1..DR11: first review of the architecture; DR12..DR18, C3 and R1..R9: second
review (the first cut read and run, and the revised plan worked through; DR12, DR13 and C3 are its cases 1 to 3);
R10..R16: third review (the drawn core, and the plan of the model, the correlator and CI's budget); R17..R23: fourth
review (the model, the logic and the flow); R24: the whole converter restarted from full supply. Severity: high (a limit of the specification fails or a figure is void),
medium (a margin or a figure is wrong), low (style or upkeep).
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
     - logic_tb (test-mode frame decoded field by field; both weights and both update counts move with zero input);
       make model_testmode
     - fixed: step 1 injects 0 undithered on every other test conversion; logic_tb test_mode: updates 155688 and
       98269, both weights within 4.9e-4 of their values (logic_tb, 1e8f3b9); model test mode from 0.5 on pairs at
       +-2 %: both weights within 4.9e-4 of 1/rho after 2^16 conversions, the frame decoded from tdo, every field
       equal to the logic's registers (make model_testmode, 25d1c15)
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
     - fixed; the model's noise from .noise (model_loop): input 111.7 / 87.2 / 134.7 uV, each step 461 / 328 / 568
       uV rms (tt / ss_cold / ff_hot); sndr 58.54 / 59.03 / 57.68 dB with step 1's share of the spare step's
       output (sign-off run of 5c16ca1; sndr pending at ff_hot)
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
     - fixed; model sine at full scale with a three-sigma offset: sndr 59.99 / 60.58 / 59.40 dB (tt / ss_cold /
       ff_hot, sign-off run of 07a4720)
   * - DR6
     - 200 kHz at 0.5 MS/s gives five distinct samples.
     - medium
     - Coherent tone 3277/8192 fs.
     - model bench
     - fixed; bench model calibrates on the same sine, 3277/8192 of fs, 8192-point FFT; the 1 MS/s sine at 1639/8192
       of fs (sign-off run of 5c16ca1)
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
     - logic_tb (hold: weights frozen at every dclk, moving on release); converter_dc's replay (presets only in
       correct.sv's product; driven levels checked against the transistor run)
     - fixed: hold input; the d_cosim wrapper ties it to 1 (logic_tb, 3442596; converter_dc, sign-off run of
       07a4720)
   * - DR9
     - Power-up: CMFB capacitors at 0 V; first conversion after start reaches valid.
     - high
     - Reset precharges the CMFB; no valid for the first conversion after reset or start rise; no update from the
       pass during it, nor hit count in it.
     - amp_powerup (opamp_powerup_cm), logic_tb, converter_dc output CM check and valid_codes (R24)
     - fixed; amp_powerup 10.2 / 9.1 / 14.1 mV (tt / ss_cold / ff_hot, sign-off run of 07a4720); logic_tb checks
       every update strobe and no valid for the first conversion after each of two resets and a start rise (a02c7c8)
   * - DR10
     - amp_loop and .noise on a failed operating point print passing figures.
     - high
     - DC paths on capacitor-only nodes; operating point checked before any figure.
     - amp_loop; the model's .noise runs
     - fixed: amp_loop and model_loop (.noise of both sampling states) check the operating point before any figure,
       extracted core (sign-off run of 07a4720)
   * - DR11
     - CI over 60 minutes.
     - medium
     - One transient a corner, eight levels chained; one ngspice a bench run.
     - ``.ci/run`` prints its duration
     - superseded by R10: .ci/run 101 min 36 s (sign-off run of 5c16ca1)
   * - DR12
     - At x = +1 every residue sits at the range edge; a three-sigma opamp offset makes full-scale inputs diverge.
     - high
     - Pair A samples on 31/32 of its capacitance (Cu/8 slice on vcm in cycle 0); code = 512 + 512 x1.
     - converter_dc at +-1; model sine with a three-sigma offset
     - fixed; converter_dc codes at +-1: 16, 1008 / 16, 1008 / 16, 1007 (tt / ss_cold / ff_hot); the model's sine
       with a three-sigma offset in the headroom's direction: sndr 58.54 / 59.03 / 57.68 dB (sign-off run of
       5c16ca1); the ff_hot miss is step 1's share of the spare step's output, not the headroom (59.33 dB without
       it on 07a4720's figures, scratch model run; failure notes, SNDR at ff_hot)
   * - DR13
     - Pairs alike without mismatch: a dead correlator passes SNDR and INL.
     - high
     - The model's sndr and inl runs carry pairs at +2 % and -2 % with a C1/C2 mismatch, from reset weights.
     - model bench
     - fixed; sndr and inl runs from reset weights with pairs at +2 % and -2 % and C1/C2 at 0.25 %: sndr 58.54 /
       59.03 / 57.68 dB, inl 0.205 / 0.150 / 0.137 LSB (sign-off run of 5c16ca1); with the weights held at 0.5 the
       same sine read 38.1 dB (model step, scratch run of 2fccd48)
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
     - fixed; residue prints s_a1: 0.9718 / 0.9683 / 0.9732 (tt / ss_cold / ff_hot, extracted core, scratch runs of
       7c8c16b)
   * - DR15
     - Device probes are ngspice errors on an extracted netlist and void amp_loop.
     - high
     - Sign-off checks by inner nets and the loop's low-frequency gain; device margins in a schematic-only bench.
     - amp_loop on the extracted core
     - fixed: amp_loop printed pm_deg on the extracted opamp and mdac at every corner (sign-off run of 49fa2a5);
       device margins in amp_op (schematic only, make amp_op)
   * - DR16
     - Mismatch samples, model corners and converter_fast push CI far beyond an hour.
     - medium
     - One run per row and corner in CI; sweeps are make targets with recorded results.
     - ``make mismatch``, ``make crossings``; CI's duration
     - make mismatch rerun on 0e449ee (extracted core, tt): dc_levels_mismatch 0.842 / 0.425 / 0.802 LSB, met; make
       crossings recorded (ca9e1b1); make converter_fast (361804c): max_err_lsb 0.691 at tt and ff_hot, no figure at
       ss_cold (failure notes, 1 MS/s stretch)
   * - DR17
     - model_match with the adverse cases moves every code by 7 to 10 LSB.
     - medium
     - model_match takes only the transistor run's own figures.
     - converter_dc's model_diff_lsb
     - met; model_diff_lsb 1 / 0 / 0 (tt / ss_cold / ff_hot, sign-off run of 78770c6, the spare step amplifying
       zero); 1 / 1 / 1 on 5c16ca1 with k_a1 in the model (failure notes, Model against transistors)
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
     - fixed; amp_loop 62.4 / 71.8 / 57.4 deg (tt / ss_cold / ff_hot, extracted core, the opamp on the bias block's
       current, sign-off run of 78770c6); comp_load simulates the load: 212 to 214 fF a side at 30 MHz (25d1c15)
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
     - fixed: planted faults ladder_tap_moved (comp_thresholds), ladder_tap_three_up (model sndr),
       correlator_d_present (logic_tb), mdac_unit_off_plate (lvs); Icarus reset test logic_reset (every planted
       fault caught, sign-off run of 07a4720)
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
     - Thick-oxide devices where a terminal pair exceeds vdd + 0.1 V (R23): the discharge cascode and its gate network.
     - bootstrap
     - fixed with R23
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
     - partly: with the zero spare step recover_err_lsb 4.28 / 21.28 / 1.28 and -1.15 read 0 / 192 / 0 (tt / ss_cold
       / ff_hot, sign-off run of 78770c6; 7.28 / 202.72 / 7.28 and 376 on 5c16ca1); at ss_cold stage 1 leaves its rail
       too slowly; four attempts recorded (failure notes, Over-range recovery); overrange rows pending (R18)
   * - R10
     - CI takes 70 to 82 min (about 410 core-minutes); with the model, its fault, the flow and the Icarus test, 105
       to 115 min against CI's limit of 120.
     - high
     - converter_dc: residue deck beside the transient on the reset presets, codes by replaying the recorded
       decisions through the RTL with the residue weights, the replay's driven levels checked; overrange on the same
       replay; ten- and nine-decision threshold searches; a compact five-group residue deck for the model; both
       configurations run at once; minutes keys.
     - .ci/run's duration; the core-minute table in the datasheet
     - fixed with R19: CI 55 min 30 s on 8 cores (sign-off run of 78770c6; 101 min 36 s on 5c16ca1; table in the
       datasheet, CI's cost)
   * - R11
     - mismatch_dc_levels: one sample of three at 4.9 LSB, cause not analysed (run before the flush).
     - medium
     - Rerun on the current design; the old miss's mechanism from both runs' residue samples.
     - make mismatch; residue at sample 1 on 16df10a and 0e449ee
     - fixed: 0.484 / 0.515 / 0.589 LSB (make mismatch, tt, extracted core, 25d1c15; 0.842 / 0.425 / 0.802 on
       0e449ee); on 16df10a step 1 alone misfit by up to 45 mV after the spare step, which the flush cured (failure
       notes, Whole converter under mismatch)
   * - R12
     - A model on exactly 31/32 without offsets misses the transistors by 1.6 LSB at +1 (tt), 2.3 at ff_hot.
     - high
     - The model takes g, h, c of each pair and s_a1, c_a1 from its corner's residue run; model_match adds no
       separate offset; converter_dc prints c_a, c_b, s_a1, c_a1; the spare step amplifies zero (R17; k_a1 before).
     - converter_dc's model_diff_lsb at every corner
     - fixed: model_diff_lsb 1 / 0 / 0 (tt / ss_cold / ff_hot, sign-off run of 78770c6, the spare step amplifying
       zero and no k_a1); 1 / 1 / 1 on 5c16ca1; 1 / 1 / 2 on 07a4720 (failure notes, Model against transistors)
   * - R13
     - The correlator takes d(k) of conversion n during n+1, when the encoder's PN belongs to n+1: no restoring
       force.
     - high
     - d(1..7) pipeline beside the injections; updates gated by DR9's suppression.
     - logic_tb convergence from reset weights; planted slip correlator_d_present
     - fixed: converge case a_A -1.41e-4, a_B -7.6e-5 from 1/rho after 2^20 conversions; the slip gives 3432756
       failures (logic_tb, 3442596); caught in sign-off run of 07a4720
   * - R14
     - A floored update at 28 fractional bits biases both weights about 1e-3.
     - medium
     - Rounded update, 32 fractional bits; mu from 2^-8 halving at each doubling of the pass count to 2^-21
       (doc/logic.md); the update correlates d with D(k) less the step's base injection (the same fixed point, less
       noise).
     - logic_tb: final weights within 2e-4 of 1/rho
     - fixed: a_A +7.4e-5, a_B +1.0e-4 from 1/rho after 2^20 conversions (logic_tb converge, 1e8f3b9); the spread
       after 2^20 conversions is about 1.1e-4 and 1.3e-4, so 2e-4 is under two sd: another seed may miss it
   * - R15
     - A ladder tap one unit off stays inside the redundancy: the model's fault is not caught.
     - medium
     - ladder_tap_three_up.patch: t105 three units up (150 mV) in cells/ladder.sp; comp_thresholds searches +-256 mV
       so the model bench reads the moved trips.
     - signoff's faults check: own test tests/ladder_sndr.py (comp_thresholds at tt, the model's sine on an ideal
       stage)
     - fixed, then not judged: trips +-456.25 mV and the model step's sndr 37.46 dB at tt (scratch runs of b2fcbef,
       cd4ba38); caught in the sign-off run of 07a4720 (sndr 37.45 dB at tt with the slip); in those of 1e8f3b9
       and 5c16ca1 signoff could not judge it, as sndr failed at ff_hot without the slip; caught by its own test in the
       sign-off run of 78770c6 (41.25 dB with the slip against 61.65 clean, scratch runs at tt)
   * - R16
     - Over-range recovery depends on the depth: deeper than the bench's +-1.15 VREF leaves the next code 17 LSB off
       at tt and folds a positive one back at ss_cold.
     - medium
     - The zero spare step (R17); the bench's second depth +-1.5 VREF; a stage-1 clamp next.
     - overrange at +-1.15 and +-1.5 VREF
     - partly: the codes no longer depend on the depth (320, 192, 724 at ss_cold at both; 302 / 303 at tt, sign-off run
       of 78770c6); the rows stay pending (R18)
   * - R17
     - sndr 57.68 dB at ff_hot: step 1 kept k_a1 = +0.0042 of the spare step's output through the extracted core's
       coupling, and that output followed the conversion before.
     - high
     - Pair B samples zero in cycle 11 (bzero: Cf to vcm through two new mdac switches, C1 and C2 through their
       DAC, top plates on vcmi; Cf back on the output with the swap, a latch in phases); the spare step amplifies it
       with injection 0; k_a1 out of the fit and the model; pair A fitted where pair B samples the output (groups of
       six cycles).
     - residue fit's step1_memory_mv; model sndr at every corner; the slip ladder_tap_three_up
     - fixed: sndr 59.91 / 60.38 / 59.37 dB (tt / ss_cold / ff_hot, 57.68 at ff_hot on 5c16ca1); step1_memory_mv
       0.152 / 0.152 / 0.134 (compact deck, bench model) and 0.055 / 0.159 / 0.073 (residue); fast_sndr 60.05 / 60.58
       / 59.38; model_diff_lsb 1 / 0 / 0; the slip caught by its own test (sign-off run of 78770c6)
   * - R18
     - Over-range at ss_cold: -1.15 VREF reads 376 and the next code misses by 203 LSB; deeper over-range breaks
       the next code.
     - medium
     - The zero spare step gives the opamp cycle 0 to leave the rails; a second depth (+-1.5 VREF) in the bench.
       A stage-1 clamp is the next step.
     - overrange at +-1.15 and +-1.5 VREF, every corner
     - pending: clip_low 192 at ss_cold at both depths, recover_err_lsb 4.28 / 21.28 / 1.28 (tt / ss_cold / ff_hot,
       sign-off run of 78770c6; 7.28 / 202.72 / 7.28 and 376 on 5c16ca1); the depth no longer moves the codes; at
       ss_cold the spare step still ends at +0.88 VREF with the CM at 0.39 V after a railed conversion (failure notes,
       Over-range recovery, attempt 4)
   * - R19
     - CI 104 min on a clean clone; the model's slip reran the model bench for 28 minutes.
     - high
     - The slip as a short own test (tests/ladder_sndr.py: comp_thresholds at tt and the model's sine on an ideal
       stage); converter_dc on the compact residue deck, its levels in two transients side by side, each from its
       own reset and replayed on its own; overrange's two depths side by side.
     - .ci/run's duration within 80 min; the core-minute table in the datasheet
     - fixed: .ci/run 55 min 30 s on a clean clone (sign-off run of 78770c6; 101 min 36 s on 5c16ca1): rows end at
       52.5 min, faults 2.9 min; core-minute table in the datasheet (CI's cost)
   * - R20
     - core_pm judged on the schematic only: its bench held undrawn blocks.
     - medium
     - core_loop (core.toml): the opamp and mdac alone, the comparators', bootstrap's and bias block's loads and
       current as comp_load simulates them at each corner (213 fF a side at 30 MHz, not 80 fF); amp_loop, amp_settle,
       amp_op and model_loop take the bias block's current too.
     - core.toml's core_pm on the extracted core; comp_load
     - fixed: core_pm 62.38 / 71.77 / 57.39 deg on the extracted core alone (core.toml in the sign-off run of 78770c6,
       SIGNOFF PASS); comparator load 212 to 214 fF a side at 30 MHz (comp_load, 25d1c15)
   * - R21
     - benches/model.py imported converter_dc.py for its ngspice plumbing; converter_dc.py held five jobs.
     - low
     - benches/ngspice_run.py (decks at the corner, jobs, logs, figures, wrdata vectors) for converter_dc, overrange
       and the model; residue_fit.run_figures for the residue runs.
     - reading benches/
     - fixed
   * - R22
     - mismatch, crossings and converter_fast not rerun since 5c16ca1; the model's test mode ended before its frame
       and never read tdo.
     - medium
     - Rerun after the zero spare step; test mode runs to the frame's end and decodes it from tdo.
     - make mismatch, make crossings, make converter_fast, make model_testmode
     - fixed: make mismatch (25d1c15: dc_levels 0.484 to 0.589 LSB, gain errors met), make crossings (23ae494: every
       row met at every crossing, the comparator deciding at all eight), make converter_fast (25d1c15: 0.484 / no
       figure / 0.300 LSB, ss_cold pending with its mechanism), make model_testmode (25d1c15: the frame decoded from
       tdo, every field equal to the logic's registers); datasheet sections Mismatch, Crossed corners, Converter
   * - R23
     - R7's wording picks the bootstrap's main switch for thick oxide, whose Vgs and Vgd stay near vdd.
     - medium
     - Devices chosen by the voltages across their terminals: thick oxide for the discharge cascode mng1.
     - bootstrap at every corner and crossing
     - fixed: bootstrap_stress +0.026 / +0.019 / +0.046 V (sign-off run of 78770c6), +0.013 V at the worst crossing;
       Ron 117 / 116 / 134 ohm, 164 ohm at the worst crossing; the bench now probes every device of all three switches
       by oxide class (it had missed mp5 at 2.40 V at tt)
   * - R24
     - The first conversion after reset carried valid: 4.0 LSB off the line at ss_cold.
     - high
     - valid only after a conversion that ran.
     - converter_dc's restart piece (valid_codes)
     - fixed: valid_err_lsb 0.484 / 0.277 / 0.300, restart piece 0.234 / 0.192 / 0.063 (sign-off run of ecd2687)
