# lawfulresidue datasheet

10-bit, 0.5 MS/s cyclic ADC on SKY130, one opamp and two alternating capacitor pairs, a dithered 1.5-bit MDAC
every cycle (6 MHz clock, 12 cycles a conversion), each pair's weight learned by a shift-and-add correlator from
signal-dependent PN dither. The opamp and the mdac are drawn and every bench simulates their extracted netlists;
the real-number model runs the same logic with each corner's block figures for the long calibrating runs.

Unless a section names another run, every figure below comes from **the sign-off run `make test` of commit
5c16ca1 on a clean clone** (`.ci/run`, 101 min 36 s on 8 cores), at the corner named in its column, with the opamp and
the mdac extracted (capacitance) and the other blocks' schematics with their estimated wire loads. Each figure says
whether it comes from the model, the transistors or the logic's flow, and which bench printed it. Corners: tt (1.8
V, 27 C), ss_cold (ss, 1.7 V, -40 C, R and C high), ff_hot (ff, 1.9 V, 105 C, R and C low). Min, typ and max are the
worst, typical and best of the three corners. That run ended SIGNOFF OPEN for both configurations: every failure
stands on `signoff/pending` with its reason, among them the planted fault ladder_tap_three_up, which signoff cannot
judge while its row, sndr, fails at ff_hot without it. Later commits: documents, plots and `signoff/pending`.

## Converter

| figure | source | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| SNDR, full-scale 200.01 kHz sine after calibration from reset weights, dB | model (bench model) | 58.54 | 59.03 | 57.68 (**not met**, pending) | >= 58 (sndr) |
| INL after 2^20 calibrating conversions, LSB | model | 0.205 | 0.150 | 0.137 | <= 1 (inl; stretch 0.5) |
| DNL, LSB | model | 0.147 | 0.135 | 0.199 | |
| eight DC levels: worst distance from a fitted line, LSB | transistors (converter_dc) | 0.842 | 0.277 | 0.976 | <= 3 (dc_levels) |
| model against transistors on those levels, LSB | model and transistors (converter_dc) | 1 | 1 | 1 | <= 1 (model_match) |
| analog power (vdd, refp, refn), mW | transistors (converter_dc) | 1.031 | 0.713 | 1.539 | <= 4 at tt (power) |
| logic power, mW | logic flow (typical library, activity of the routed netlist) | 0.393 | | | budget 0.3: **not met** (pending) |
| whole IP at tt, mW | transistors and logic flow | 1.424 | | | <= 4 (total_power_mw) |
| rate | | 0.5 MS/s: 6 MHz clock, 12 cycles a conversion; code 24 dclk cycles (4 us) after its sample | | | |
| SNDR at 1 MS/s (12 MHz clock), 200.07 kHz sine, dB | model, 12 MHz residue figures | 58.28 | 56.78 | 57.70 | stretch >= 58 (fast_sndr): not met at ss_cold and ff_hot |
| eight DC levels at 1 MS/s, LSB | transistors (`make converter_fast`, 361804c) | 0.691 | no figure (output CM 430.6 mV off) | 0.691 | stretch <= 3 (fast_dc_levels) |
| analog power at 1 MS/s, mW | transistors (same runs) | 1.077 | 0.846 | 1.588 | |

SNDR and INL carry every adverse case at once (design review DR12, DR13): an opamp offset of 3 x 2 mV added to the
fitted offsets in the direction that eats the headroom at full scale, thresholds moved by 3 x 6 mV outward at
+-3/8 and inward at +-1/8, pair A at +2 % and pair B at -2 % of gain, C1/C2 mismatch 0.25 % (three sigma of the kit's
sign-off MIM model, 0.47 %um over the square root of the area: 0.06 % for a 7.9 um unit; the tool notes), weights
from their reset value 0.5, and step 1's share k_a1 of the spare step's output (below). The noise is an estimate
from .noise (ngspice has no periodic noise). Min / typ / max of SNDR: 57.68 (ff_hot) / 58.54 (tt) / 59.03 (ss_cold)
dB; of INL: 0.205 (tt) / 0.205 (tt) / 0.137 (ff_hot) LSB. The ramp's edges: the outermost codes holding at
least half the median count, and any stray hit beyond them, are left out as partial (before 5c16ca1 the first and
last codes hit were, and one stray hit at ff_hot made INL read 0.880 on the ramp's partial bottom code; failure
notes, INL at the ramp's edge).

Step 1 and the spare step: step 1 keeps a share k_a1 of the output of pair B's spare step (residue bench: +0.0037 /
+0.0035 / +0.0042 at tt / ss_cold / ff_hot). Every other step starts from its own input, where its fitted g holds
that share. The spare output follows the last residue of the conversion before, so to the code it is noise. What is
left of k_a1 is the extracted core's wiring from the summing nodes and pair A's top plates to nodes that follow the
output (at ff_hot: opamp inputs to outputs +0.0020, pair A's top plates to pair B's plates +0.0014, summing nodes to
outputs +0.0010; scratch runs of the compact residue deck on 5c16ca1's netlists, each with one group of extracted
couplings removed). Until 5c16ca1 pair B's Cf switches opened with its top-plate switches and added a larger
negative share (-0.0049 / -0.0044 / -0.0013 in all at ff_hot / tt / ss_cold, residue bench, 1e8f3b9; -0.0113 at
ff_hot on the schematics, scratch); pair B's Cf now stays on the output in every phase (+0.0003 on the schematics).
The spare step injects (t - 2)/2 without dither, which keeps its output within about 1/4 of VREF. The model carries
k_a1 in every run: sndr 57.68 dB at ff_hot, 0.32 dB short, on `signoff/pending` (sndr) with three attempts recorded
(failure notes, SNDR at ff_hot).

![Spectrum at the worst corner](img/spectrum.png) ![INL and DNL](img/inl_dnl.png)

## Calibration and test port

Correlator (rtl/correlate.sv, doc/logic.md): on each dithered step k <= 7, a_X += mu d(k) (D(k) - b(k)), b(k) the
step's base injection; rounded, 32 fractional bits, weights held within 1/4..3/4; mu = 2^-8 for the first 256
passes, halving at each doubling of the pass count, 2^-21 from 2^20 on; hold freezes it (the transistor benches hold
it at presets from the residue run). Weights in the model's sine run (after 2^20 conversions from 0.5, against the adverse stage's 1/rho: a_A 0.474682 against 0.474649, a_B 0.531354 against 0.531133 at tt; 0.473658 against
0.473570 and 0.531548 against 0.531593 at ff_hot); their trajectory:

![Weights converging](img/weights.png)

Test mode (test_en): pair A samples vcm, step 1 injects 0 undithered on every other conversion (DR1), the correlator
runs 2^16 conversions from the presets, then tdo shifts a 200-bit frame with tframe high, one bit a dclk, MSB first:
sync 0xB4E2, a_A, a_B (32 bits each, 30 fractional), each pair's update count and each comparator's count of ones (20
bits each); tframe rises 786457 dclks after reset with test_en and start high (logic_tb, 3442596). On the model, pairs
at +-2 % from 0.5: both weights within 7.3e-4 of their values after 2^16 test conversions (make model_testmode,
2fccd48). With a silent input in normal mode pair B's steps never dither and its weight holds its last value.

## Pins

| pin | kind | range / rule |
|---|---|---|
| vinp, vinn | analog in | 0.9 V +- 0.4 V each (1.6 Vpp differential = +-VREF), 200 ohm source each |
| refp, refn | reference | 1.3 V, 0.5 V (VREF = 0.8 V); also feed the comparator ladder |
| clk | digital in | 6 MHz, 1 ns edges, 50 % |
| reset, start, test_en | digital in | reset asynchronous, active high; start high = convert continuously; test_en: pair A samples vcm |
| code[9:0], valid | digital out | code = clip(round(512 + 512 x1)), pair A holding x1 = (31/32) x: +-VREF on 16..1008; valid one clock a conversion, none for the first conversion after reset or start |
| tdo, tframe | digital out | serial test port: a 200-bit frame after a test-mode run (Calibration and test port) |
| vdd, vss | supply | 1.7 to 1.9 V |

## Whole converter on transistors (bench converter_dc)

Eight DC levels x = -1, -0.688, -0.43, -0.172, +0.172, +0.43, +0.688, +1 (design review DR18's rule) chained in one
transient from a vdd ramp and reset, the logic through d_cosim on its reset presets, calibration held; beside it the
residue deck of the same corner. The codes come from replaying the transient's decisions through the RTL with the
weights a_A = h_B/(h_A g_B), a_B = h_A/(h_B g_A) of that residue run (the replay's driven levels checked against the
transistor run's); the model's codes from the same fit, presets and LFSR seed (doc/converter_dc.md).

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| max_err_lsb | 0.842 | 0.277 | 0.976 | <= 3 (dc_levels; dc_levels_tt at tt) |
| model_diff_lsb | 1 | 1 | 1 | <= 1 (model_match) |
| codes (transistors) | 16 171 299 427 597 725 852 1008 | 16 171 299 427 597 725 853 1008 | 16 172 298 427 597 725 853 1007 | |
| codes (model) | 16 171 298 427 597 725 853 1007 | 16 171 298 427 598 725 853 1008 | 16 171 299 427 597 725 853 1008 | |
| power_mw | 1.031 | 0.713 | 1.539 | <= 4 at tt (power) |
| out_cm_mv | 18.9 | 25.6 | 20.7 | the bench refuses > 50 |
| a_A / a_B (from its residue run) | 0.50389 / 0.50028 | 0.50435 / 0.49966 | 0.50277 / 0.50070 | |
| c_a / c_b (VREF a step) | -0.00065 / -0.00044 | -0.00029 / -0.00038 | -0.00063 / +0.00078 | |
| s_a1 / c_a1 / k_a1 | 0.9674 / -0.0003 / +0.0037 | 0.9658 / -0.0001 / +0.0035 | 0.9674 / -0.0005 / +0.0042 | |

model_diff_lsb read 1 / 1 / 2 on 07a4720, before the model took k_a1 and the spare step its undithered injection
(failure notes, Model against transistors, attempts 2 and 3); max_err_lsb 0.515 / 0.277 / 0.435 on 1e8f3b9, before
pair B's Cf was held on the output.

![DC levels](img/dc_levels.png)

## Model (bench model)

Block runs at each corner through the corner's netlist (extracted opamp and mdac), side by side: a compact residue
deck (five of the residue bench's nine groups), the comp_thresholds deck, model_loop (the opamp's gain against output
level, the feedback factor, .noise of both sampling states); then the model with the adverse cases (Converter)
(doc/model.md).

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| sndr_db | 58.54 | 59.03 | 57.68 | >= 58 (sndr): **not met** at ff_hot (pending) |
| inl_lsb / dnl_lsb | 0.205 / 0.147 | 0.150 / 0.135 | 0.137 / 0.199 | <= 1 (inl); stretch 0.5 |
| sndr_fast_db (1 MS/s, 12 MHz residue figures) | 58.28 | 56.78 | 57.70 | stretch >= 58 (fast_sndr) |
| a_A / a_B learned (2^20 conversions from 0.5) | 0.474682 / 0.531354 | 0.475139 / 0.530400 | 0.473658 / 0.531548 | |
| a_A / a_B ideal (1/rho of the adverse stage) | 0.474649 / 0.531133 | 0.475175 / 0.530556 | 0.473570 / 0.531593 | |
| g_a / g_b (compact deck) | 1.9963 / 1.9878 | 1.9942 / 1.9899 | 2.0009 / 1.9861 | |
| k_a1 (compact deck; at 12 MHz) | +0.00394; +0.00423 | +0.00379; +0.00676 | +0.00457; +0.00455 | |
| beta / a0_db / y_sat_vref | 0.284 / 102.2 / 2.00 | 0.308 / 104.9 / 1.75 | 0.256 / 97.4 / 2.00 | |
| noise, input sample / each later sample, uV rms (.noise estimate) | 111.7 / 461.0 | 87.2 / 327.9 | 134.7 / 568.4 | |
| ramp hits a code, least | 115 | 117 | 108 | the bench's aim 64 |
| block runs (CPU s) / model run (s, one core) | 1692 / 128.0 | 1737 / 114.7 | 1569 / 79.0 | |

The model's 2^20 calibrating conversions plus capture and ramp (1 187 847 conversions) take 79 to 128 s on one core
in that run (8 cores shared); the 2^20 calibrating conversions, 88 % of those, about 70 to 113 s, under two minutes
(at the rate of the whole run); the 1 MS/s sine runs beside it; the block runs now include the
compact deck at 12 MHz. Planted circuit slip `tests/faults/ladder_tap_three_up.patch`
(the +3/8 tap three units up, 150 mV): comp_thresholds reads the trips at +-456.25 mV and the model's sndr falls to
37.46 dB at tt (scratch runs of b2fcbef and cd4ba38); signoff's faults check caught it in the sign-off run of 07a4720 (sndr 37.45 dB at tt with the slip); in that of
1e8f3b9 and of 5c16ca1 it could not judge it, since sndr fails at ff_hot without the slip (pending until sndr is
met).

## MDAC steps (bench residue)

The analog top with its real phases through 9 groups of four cycles of known steps; g, h and c fitted per pair
(y = g x - h inj + c, units of VREF) from the steps that sample the output, step 1 apart with its scale s_a1
(pair A samples the input on 31/32 of its capacitance).

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| out_cm_mv, extracted core (the bench refuses > 50) | 20.3 | 21.8 | 20.8 | |
| gain_err_a_pct / gain_err_b_pct, extracted core | -0.197 / -0.632 | -0.287 / -0.510 | +0.019 / -0.708 | within +-2 |
| fit_rms_mv / s_a1 / k_a1, extracted core | 0.32 / 0.9674 / +0.0037 | 0.33 / 0.9658 / +0.0035 | 0.35 / 0.9674 / +0.0042 | |
| c_a / c_b / c_a1 (VREF a step), extracted core | -0.00065 / -0.00044 / -0.00030 | -0.00029 / -0.00038 / -0.00008 | -0.00063 / +0.00078 / -0.00049 | |
| gain_err_a_pct / gain_err_b_pct, mdac extracted, opamp schematic (scratch runs of the mdac's drawing before 0a2d4d8) | -0.479 / -0.538 | -0.411 / -0.392 | -0.467 / -0.685 | within +-2 |
| fit_rms_mv, same runs | 1.45 | 0.79 | 1.45 | |
| gain_err_a_pct / gain_err_b_pct, schematic (same scratch runs) | -0.457 / -0.677 | -0.314 / -0.557 | -0.587 / -0.884 | within +-2 |
| s_a1, schematic (scratch run at tt) | 0.9758 | | | about 31/32 |

The bench runs one conversion of zero groups after reset before the groups it reads (the converter discards its
first conversion after reset); without it the CMFBs' settling from reset reached the first samples (245 mV at
ss_cold).

## Opamp (benches amp_loop, amp_settle, amp_powerup)

Fully differential two-stage Miller opamp, folded-cascode first stage with PMOS lvt input pair, Miller capacitor
550 fF with a 7 kohm nulling resistor. Output CMFB: switched capacitors onto the stage-2 loads' gate vcp, referred
to vrep, the gate voltage of a stage-2 replica (two m5 units at vcn1 into four m7 units as a diode); stage-1 CM from
its own switched-capacitor averager onto the sinks (vcn1); reset precharges both. amp_loop breaks the loop at the
opamp output in the MDAC state with the real mdac load (pair A amplifying, pair B sampling, mux on the output to
the four real comparators with their ladder and bias, strobe held low); its operating point is checked on inner
nets and by the loop's own DC gain (>= 90 dB), so it runs on the extracted core. Figures: the sign-off run above,
opamp and mdac extracted.

| figure | tt | ss_cold | ff_hot | limit or budget |
|---|---|---|---|---|
| pm_deg | 63.0 | 69.7 | 59.8 | >= 55 (opamp_pm) |
| ugf_mhz | 32.4 | 38.7 | 26.3 | |
| a0_db / a0_swing_db (+-0.4 V a side) | 102.2 / 100.8 | 104.9 / 103.4 | 97.4 / 95.7 | >= 70 / >= 66 |
| tau_ns (closed loop, amp_settle) | 4.99 | 6.07 | 5.45 | <= 8 |
| cm_err_mv 1 us after reset (amp_powerup) | 10.2 | 9.1 | 14.1 | <= 20 |
| power_mw | 0.55 | 0.50 | 0.59 | budget 1.2 |
| offset sigma, 30 samples (amp_loop, tt) | 1.69 mV | | | <= 2 |

History of the drawn opamp's common mode (reference, width bins, the stage-1 averager's clock coupling): failure
notes, Drawn core in the benches.

## Comparators and ladder (benches comp_offset, comp_thresholds, comp_preamp, ladder)

| figure | tt | ss_cold | ff_hot | limit or budget |
|---|---|---|---|---|
| offset sigma at +3/8, 50 samples | 3.00 mV | | | <= 6 (comp_offset_sigma) |
| trips (mV) at -3/8, -1/8, +1/8, +3/8 | -299.75, -99.75, 100.25, 300.25 | -299.75, -99.75, 100.25, 300.25 | -299.75, -99.75, 100.25, 300.25 | worst error <= 25 |
| t_decide_ns (about 1 mV overdrive) | 0.955 | 1.148 | 0.792 | <= 4 |
| preamp gain at 0.35 V over gain at 0 V (DR7) | 0.90 | 0.91 | 0.88 | >= 0.5 |
| power a comparator, uW | 95.7 | 86.7 | 104.2 | budget 120 |
| ladder current, uA | 25.0 | 22.7 | 27.9 | <= 40 |

Both benches search the trip in one transient (doc/thresholds.md): comp_thresholds in ten decisions of 0.5 mV
over +-256 mV, comp_offset in nine of 0.1 mV, so the trips read within a quarter millivolt of ideal. t_decide_ns now
runs at ngspice's trtol of 1 under XSPICE devices; the slow-ramp deck before it read 0.76 / 0.99 / 0.73 at a looser
step (failure notes, Comparator). The latch has its own
strobe buffer (two inverters, 5b8d03b): with the bench's 1 ns strobe edge and no buffer, decisions at 1.9 V and
-40 C (sf, fs, ss) inverted within 6 mV of the threshold. Planted fault
`tests/faults/ladder_tap_moved.patch` (the +3/8 tap one unit up): comp_thresholds must fail (signoff's faults
check; see the run's verdict).

## Phases, bootstrap, bias (benches phases, bootstrap, bias)

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| dclk_ns (clk to dclk) | 5.63 | 7.39 | 4.50 | <= 10 |
| swap_ns (dclk to the swap) | 8.47 | 10.67 | 6.79 | >= 6 |
| nonoverlap_ns | 1.69 | 2.17 | 1.38 | >= 1 |
| settle_ns (new pair in feedback to the next clk) | 150.3 | 145.06 | 153.5 | >= 145 |
| bottom_lag_ns (bottom plates after top plates) | 0.84 | 1.04 | 0.71 | >= 0.5 |
| strobe_lag_ns (comparators after the top plates) | 0.53 | 0.64 | 0.45 | >= 0.2 |
| bootstrap ron_max_ohm over 0.5..1.3 V | 115 | 113 | 132 | <= 200 |
| bootstrap stress margin (vdd + 0.1 V - largest device voltage) | -0.20 V | -0.34 V | +0.02 V | >= 0: **not met** (pending) |
| bias output current, uA (start within 2 us: start_us) | 5.16 (0) | 3.64 (0) | 7.35 (0) | start <= 2 us |
| bias power, uW | 66 | 44 | 100 | |

settle_ns at ss_cold keeps 0.06 ns over its limit.

## Test mode's cycle 0 (bench testmode)

Pins at x = +0.5; in a test-mode cycle 0 the comparators see vcm (two trip) and pair A samples vcm; in a normal
cycle 0 at the same pins all four trip.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| testmode_ok, normal_ok | 1, 1 | 1, 1 | 1, 1 | 1 |
| pair A's first step after the test-mode sample, mV | 1.6 | 1.3 | 2.0 | <= 20 |

## Over-range (bench overrange)

The converter deck at +1.15, -0.43, -1.15, +0.43 VREF (one conversion a level after a warm-up), weights 1/2;
ideal code of an in-range level 512 + 496 x; the codes from the transient's decisions replayed through the RTL
(converter_dc's replay). Figures: the sign-off run above.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| code at +1.15 / at -1.15 | 1023 / 0 | 1023 / 376 | 1023 / 0 | >= 1000 / <= 24: **not met** at ss_cold |
| code of -0.43 after +1.15 / of +0.43 after -1.15 | 306 / 719 | 384 / 928 | 306 / 719 | about 299 / 725 |
| recover_err_lsb | 7.28 | 202.72 | 7.28 | <= 3: **not met** (pending, design review R9, R16) |
| recover_cm_mv (output CM in those conversions) | 699 | 632 | 151 | |

Before pair B's Cf was held on the output (sign-off run of 1e8f3b9) recover_err_lsb read 6.28 / 202.72 / 3.28; with
the spare step dithered (07a4720) 3.28 / 202.72 / 4.28 and -1.15 read 368 at ss_cold.

The flush (phases, 5b8d03b): from the strobe that ends cycle 0 until pair A amplifies, pair B's top plates go to
vcmi while still on the summing nodes. Before it (sign-off run of 9073020) recover_err_lsb read 213 / 235 / 213.
On the schematics (scratch `signoff sim ... overrange --schematic` runs, 16df10a with the flush) 2.72 / 213 /
0.72. At ss_cold stage 1 leaves its rail too slowly and the output CM ends step 1 near 0.25 V.

## Logic (benches logic_tb, logic_reset, logic_flow)

| figure | value | limit |
|---|---|---|
| logic_tb failures (ideal and skewed stages, convergence from reset weights on pairs at +-2 %, hold, DR9, test mode and its frame) | 0 of 14317101 cases | 0 (logic_tests) |
| logic_reset failures (Icarus: outputs 0 or 1 during and after reset) | 0 of 488 | 0 |
| weights after 2^20 conversions, error from 1/rho (logic_tb converge) | a_A +7.4e-5, a_B +1.0e-4 | 2e-4 (the bench's own) |
| setup slack at 12 MHz, slow / fast library, ns | +0.320 / +3.591 | >= 0 |
| hold slack, slow / fast library, ns | +0.969 / +0.136 | >= 0 |
| routing / antenna violations | 0 / 0 | 0 |
| power at 6 MHz, typical library, activity of the routed netlist (384 conversions, 4611 dclks, calibration on), mW | 0.393 | budget 0.3: **not met** (pending) |
| the same, vectorless (0.1 on the inputs, propagated), mW | 0.738 | |

Power: the activity comes from the routed netlist with the kit's cell models in Icarus (flops unit delay, gates zero
delay, so no glitch power) on a 0.95 full-scale sine against the converge run's skewed stage; the flow stops unless
its codes equal the RTL's. Clock gates (`cgate`) on the weights, the pass registers, the d pipeline, the correlator's
copies and the test port, open while reset is high. 1.222 mW vectorless with no gates on 07a4720; three attempts in
the failure notes (Logic power).

Flow settings and the constraints' reasons: doc/logic.md (Flow). Planted slip
`tests/faults/correlator_d_present.patch` (the correlator takes d from the conversion now running, design review
R13): logic_tb must fail (3433077 failures in a scratch run of 17894fb); signoff's faults check: caught (sign-off run of 5c16ca1), as were ladder_tap_moved
(comp_thresholds) and the core's mdac_unit_off_plate (lvs); ladder_tap_three_up could not be judged (Model).

## CI's cost

The sign-off run of 5c16ca1 (`.ci/run` on a clean clone, 8 cores): 101 min 36 s in all. Each bench's runs from their
run folders (first to last file written: wall minutes on a machine running eight or more jobs at once; for
converter_dc, overrange and model also their ngspice processes' CPU):

| bench | runs | wall minutes, sum / longest | start / end of its runs, min | note |
|---|---|---|---|---|
| converter_dc | 3 | 178.3 / 60.2 | 2.5 / 62.7 | residue deck and transient side by side: 167.2 min of ngspice CPU |
| overrange | 3 | 94.3 / 31.9 | 32.8 / 64.9 | 66.9 min of ngspice CPU |
| residue | 3 | 92.2 / 31.2 | 2.4 / 33.6 | |
| model | 3 | 68.5 / 24.9 | 2.5 / 46.2 | both compact decks, thresholds, model_loop: 83.3 min of ngspice CPU; the model about 2 min a corner |
| logic_flow | 1 | 39.1 / 39.1 | 27.4 / 66.6 | four threads; routing, antenna repair, the activity run |
| amp_settle, testmode, amp_loop (33 runs), comp_offset (50 runs), amp_powerup | | 19.6, 13.6, 12.8, 10.8, 10.4 | | |
| comp_thresholds, logic_tb, phases | | 5.2, 3.5, 3.0 | | |
| the rest (bias, bootstrap, ladder, comp_preamp, logic_reset) | | under 0.3 each | | |
| planted faults: ladder_tap_three_up (model, 3 corners), ladder_tap_moved (comp_thresholds, 3), correlator_d_present (logic_tb) | | 29.9 min of wall time | 71.7 / 101.6 | after all rows; the two short ones ended at 74.9 |

About 550 wall minutes of runs in all. The rows ended 72 minutes after the start (the flow, first among the
project's rows, started at 27 minutes, when the specification's own rows freed their slots; converter_dc's longest
corner alone took 60 minutes); the planted faults ran after them, the model's slip rerunning the model bench at
every corner (29.9 min); the core configuration runs beside them. Over the architecture's 60-minute aim, inside
CI's 120-minute limit: converter_dc's longest run plus the model's fault rerun are 90 minutes on any number of cores.

## Wire loads

The cells not yet drawn (phases, comparator, bootstrap, ladder, bias) carry estimated wire loads, capacitors to vss
in the cell that drives the route (the comparators hold their share of the mux's route), at one rule: 0.1 fF per um
of metal route, about a minimum-width metal 1 to 3 wire with its fringe. Lengths from this floor plan of the core:
the mdac (205 x 70 um as drawn) with the opamp (89 x 119 um) abutting its right side, phases in a strip under
the mdac's switch edge, the four comparators in a row about 200 um long under the opamp, the bootstrap pair at the
mdac's left edge by the input pins, ladder and bias beside the comparators, the logic under phases. The drawn cells
(opamp, mdac) carry none: their extracted capacitance replaces it.

| net | route | load |
|---|---|---|
| each gate line from phases into the mdac | 100 um | 10 fF |
| strobe (phases to the comparator row) | 300 um | 30 fF |
| dclk (to the logic); ck1, ck2, rst (to the opamp); bsen, bsenb (to the bootstrap pair) | 200 um | 20 fF |
| comparator inputs (a quarter of the mux's 250 um route along the row) | 60 um | 6 fF a comparator |
| comparator output q (to the logic) | 200 um | 20 fF |
| ladder taps (to the comparator row); bias outputs (to the opamp and comparators) | 200 um | 20 fF |
| vcm, vcmi (ladder to the mdac and opamp) | 300 um | 30 fF |
| bootstrap output (the sampling bus, to the mdac's edge) | 100 um | 10 fF |

## Drawn core (layout/core.py, configuration signoff/core.toml)

The opamp and the mdac, drawn by `layout/core.py` (`make layout`, klayout.db, devices from Magic's generators),
abut at the summing nodes and outputs; Magic extracts capacitance only, and every bench of
`signoff/lawfulresidue.toml` simulates the extracted opamp and mdac. Figures: `signoff run signoff/core.toml` on
commit 7c8c16b (opamp) and of the sign-off run named above (mdac, unchanged since).

| cell | size | area_um2 | wiring_fF | drc (KLayout, Magic) | lvs |
|---|---|---|---|---|---|
| opamp | 88.82 x 123.54 um | 10973 | 1084 | no violation | 86 devices, 11 ports match |
| mdac | 205.00 x 69.91 um | 14332 | 1663 | no violation | 122 devices, 64 ports match |

Planted layout fault `tests/faults/mdac_unit_off_plate.patch` (a Cf unit's bottom plate left off its net): caught
by lvs. The core configuration's row core_pm stands open: its loop bench holds the undrawn comparators, ladder,
bias and bootstrap, so signoff judges it on the schematic (59.8 deg at its worst corner with the drawn opamp and
mdac extracted, 7c8c16b).

![Opamp layout](img/opamp_layout.png) ![Mdac layout](img/mdac_layout.png)

## Crossed corners (make crossings, outside CI)

Each block's shortest bench at the crossings that the specification's ranges allow (`sweeps/crossings.toml`),
on the schematics, commit 23ae494 (pair B sampling zero in cycle 11, the opamp benches on the bias block's
current), command `make crossings SWEEP_CORES=3`: `signoff sim sweeps/crossings.toml bias ladder bootstrap phases
comp_thresholds amp_loop residue --corner ... --samples 0 -j 3 --schematic`, about 25 minutes on 8 cores shared with
other runs. The bootstrap rows: the same sweep's bootstrap bench alone (`signoff sim sweeps/crossings.toml bootstrap
--corner ... --samples 0 -j 2 --schematic`) on 2e7bfc8's cell (the 5 V-class discharge path, every device probed by
oxide class).

| block | figure (unit, limit) | sf 1.7 V 105 C | fs 1.7 V 105 C | sf 1.9 V -40 C | fs 1.9 V -40 C | ff 1.7 V 105 C | ss 1.9 V -40 C | ss 1.7 V -40 C, RC low | ff 1.9 V 105 C, RC high |
|---|---|---|---|---|---|---|---|---|---|
| bias | start_us (<= 2) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ladder | ladder_ua (<= 40) | 23.9 | 23.9 | 25.7 | 25.7 | 23.8 | 25.8 | 30.2 | 21.0 |
| bootstrap | ron_max_ohm (<= 200) | 145 | 164 | 84 | 93 | 147 | 100 | 119 | 131 |
| bootstrap | stress_margin_v (>= 0) | +0.047 | +0.013 | +0.040 | +0.027 | +0.037 | +0.029 | +0.019 | +0.034 |
| phases | dclk_ns (<= 10) | 5.51 | 7.18 | 4.58 | 5.84 | 6.12 | 5.38 | 4.88 | 7.26 |
| phases | swap_ns (>= 6) | 8.30 | 7.56 | 6.95 | 7.77 | 8.56 | 7.99 | 7.06 | 10.81 |
| phases | nonoverlap_ns (>= 1) | 2.10 | 1.90 | 1.50 | 1.31 | 1.69 | 1.58 | 2.17 | 1.38 |
| phases | settle_ns (>= 145) | 149.0 | 146.5 | 150.5 | 150.4 | 149.2 | 150.5 | 151.6 | 146.6 |
| phases | bottom_lag_ns (>= 0.5) | 1.07 | 1.03 | 0.73 | 0.68 | 0.89 | 0.79 | 1.08 | 0.73 |
| phases | strobe_lag_ns (>= 0.2) | 0.74 | 0.57 | 0.46 | 0.35 | 0.57 | 0.42 | 0.62 | 0.45 |
| comparator | max_threshold_err_mv (<= 25) | 0.25 | 0.25 | 0.25 | 0.25 | 0.25 | 0.25 | 0.25 | 0.25 |
| comparator | t_decide_ns (<= 4) | 1.01 | 1.20 | 0.72 | 0.85 | 0.99 | 0.88 | 1.23 | 0.75 |
| opamp | pm_deg (>= 55) | 66.3 | 71.8 | 66.1 | 69.5 | 68.8 | 67.9 | 69.6 | 68.4 |
| opamp | a0_swing_db (>= 66) | 92.9 | 92.3 | 104.8 | 104.4 | 92.6 | 105.3 | 103.2 | 95.9 |
| mdac | gain_err_a_pct (+-2) | +0.06 | +0.02 | +0.12 | +0.10 | +0.04 | +0.12 | +0.23 | -0.03 |
| mdac | gain_err_b_pct (+-2) | -0.70 | -0.73 | -0.50 | -0.69 | -0.80 | -0.50 | -0.70 | -0.65 |
| mdac | residue out_cm_mv (bench refuses > 50) | 5.9 | 3.9 | 6.6 | 4.8 | 4.6 | 5.7 | 8.0 | 2.1 |
| mdac | residue step1_memory_mv | 0.033 | 0.049 | 0.027 | 0.069 | 0.051 | 0.097 | 0.007 | 0.044 |

Every row met at every crossing. The comparator now decides at fs, 1.9 V, -40 C and at ss, 1.7 V, -40 C with R and C
low, where it did not on ca9e1b1 (failure notes, Comparator). The bootstrap rows on 23ae494's own cell read -0.31 to
-0.01 V with the old three-pair probe.

## Mismatch (make mismatch, outside CI)

`make mismatch SWEEP_CORES=3` on commit 25d1c15's circuit (pair B sampling zero in cycle 11, converter_dc on the
compact residue deck in two pieces), about 46 minutes on 8 cores shared with other runs: `signoff sim
sweeps/mismatch.toml residue converter_dc --corner tt -j 3`, extracted opamp and mdac, fixed-seed mismatch, each
converter_dc sample with the weights of its own compact residue run. The residue columns are the residue bench's
(nine groups); converter_dc's own fit of the same sample differs in the fourth digit.

| sample | g_a | g_b | gain_err_a % | gain_err_b % | c_a (VREF) | fit_rms_mv | step1_memory_mv | codes at -1, -0.172, +0.172, +1 | max_err_lsb | model_diff_lsb |
|---|---|---|---|---|---|---|---|---|---|---|
| nominal | 1.9961 | 1.9873 | -0.194 | -0.635 | -0.0008 | 0.31 | 0.054 | 16, 426, 597, 1007 | 0.484 | 1 |
| 1 | 1.9962 | 1.9873 | -0.191 | -0.634 | +0.0068 | 0.26 | 0.055 | 21, 431, 602, 1012 | 0.484 | 1 |
| 2 | 1.9969 | 1.9879 | -0.154 | -0.606 | +0.0068 | 0.24 | 0.057 | 21, 431, 602, 1012 | 0.515 | 0 |
| 3 | 1.9966 | 1.9883 | -0.172 | -0.583 | -0.0016 | 0.25 | 0.035 | 15, 426, 597, 1007 | 0.589 | 0 |
| 4 | 1.9972 | 1.9872 | -0.138 | -0.638 | -0.0001 | 0.27 | 0.228 | (residue only) | | |
| 5 | 1.9971 | 1.9876 | -0.146 | -0.621 | -0.0042 | 0.34 | 0.046 | (residue only) | | |

Rows: dc_levels_mismatch met (0.484 to 0.589 LSB, limit 3; 0.425 to 0.842 on 0e449ee); gain_err_a_mismatch and
gain_err_b_mismatch met (-0.191..-0.138 % and -0.638..-0.583 %). The old miss (4.887 LSB on 16df10a, before the
flush: step 1 off by up to 45 mV after the spare step) has its mechanism in the failure notes (Whole converter under
mismatch). The mismatch runs in CI stand: comp_offset (50 samples) and amp_loop's opamp offset (30 samples).

## Plots

Drawn by `doc/plots.py` (`make plots`) from the sign-off run of 5c16ca1: spectrum, INL and DNL and the weights at
the model's lowest-SNDR corner (ff_hot), the DC levels of converter_dc at every corner with the model's codes
beside them, the residue steps at tt.

![Residue steps](img/residue.png)

## Not met or not built

See `signoff/pending`: sndr at ff_hot (step 1's share of the spare step's output through the core's wiring); the logic's power against its budget;
the bootstrap's device stress; over-range recovery (R9, R16); the crossed-corner comparator failures above; the
core's loop row judged on the schematic. The 1 MS/s stretch: converter_fast fails at ss_cold (no figure; failure
notes).
