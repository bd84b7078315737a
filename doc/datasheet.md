# lawfulresidue datasheet

10-bit, 0.5 MS/s cyclic ADC on SKY130, one opamp and two alternating capacitor pairs, a dithered 1.5-bit MDAC
every cycle (6 MHz clock, 12 cycles a conversion). The converter runs on transistors with preset weights derived
from block simulations at the same corner; the opamp and the mdac are drawn and every bench simulates their
extracted netlists. Weight learning (the correlator), the test port and the real-number model are not built yet
(`signoff/pending`).

Unless a section names another run, every figure below comes from **the sign-off run `make test` of commit
893866c on a clean clone** (`.ci/run`), at the corner named in its column, with the opamp and the mdac extracted
(capacitance) and the other blocks' schematics with their estimated wire loads. The bench that printed each
figure is named in its section. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, R and C high), ff_hot (ff,
1.9 V, 105 C, R and C low).

## Pins

| pin | kind | range / rule |
|---|---|---|
| vinp, vinn | analog in | 0.9 V +- 0.4 V each (1.6 Vpp differential = +-VREF), 200 ohm source each |
| refp, refn | reference | 1.3 V, 0.5 V (VREF = 0.8 V); also feed the comparator ladder |
| clk | digital in | 6 MHz, 1 ns edges, 50 % |
| reset, start, test_en | digital in | reset asynchronous, active high; start high = convert continuously; test_en: pair A samples vcm |
| code[9:0], valid | digital out | code = clip(round(512 + 512 x1)), pair A holding x1 = (31/32) x: +-VREF on 16..1008; valid one clock a conversion, none for the first conversion after reset or start |
| tdo, tframe | digital out | held at 0 (the test port is not built yet) |
| vdd, vss | supply | 1.7 to 1.9 V |

## Whole converter (bench converter_dc)

Eight DC levels x = -1, -0.688, -0.43, -0.172, +0.172, +0.43, +0.688, +1 (design review DR18's rule) chained in one
transient from a vdd ramp and reset, the logic through d_cosim with weights a_A = h_B/(h_A g_B),
a_B = h_A/(h_B g_A) from the residue bench at the same corner, calibration held.

Opamp and mdac extracted, the sign-off run `make test` of commit 893866c on a clean clone (README).

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| max_err_lsb | 0.776 | 0.481 | 0.882 | <= 3 (dc_levels; dc_levels_tt at tt) |
| codes at the eight levels | 17 171 298 426 597 725 852 1008 | 16 171 298 426 597 725 853 1008 | 17 171 300 426 598 725 853 1006 | |
| power_mw | 1.031 | 0.713 | 1.539 | <= 4 at tt (power) |
| out_cm_mv | 22.3 | 18.3 | 19.6 | the bench refuses > 50 |
| a_A / a_B (weights from its own residue step) | 0.50392 / 0.50230 | 0.50424 / 0.50083 | 0.50322 / 0.50335 | |

On the schematics (scratch runs before commit 0a2d4d8, with the deck's former step control, 1 ns and xtrtol 7,
which read the gain on an output sample about 0.7 % high) the same bench read 2.27 LSB at tt and 2.20 at ff_hot;
rebuilt offline from the ff_hot run's own injections with g and h fitted from that transient itself, 0.28 LSB: the
bend came from the step control, not the stage (failure notes).

## MDAC steps (bench residue)

The analog top with its real phases through 9 groups of four cycles of known steps; g, h and c fitted per pair
(y = g x - h inj + c, units of VREF) from the steps that sample the output, step 1 apart with its scale s_a1
(pair A samples the input on 31/32 of its capacitance).

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| out_cm_mv, extracted core (the bench refuses > 50; the sign-off run of 893866c) | 20.5 | 21.9 | 21.2 | |
| gain_err_a_pct / gain_err_b_pct, extracted core (same run) | -0.594 / -0.644 | -0.503 / -0.506 | -0.537 / -0.767 | within +-2 |
| fit_rms_mv / s_a1, extracted core (same run) | 0.97 / 0.9718 | 0.44 / 0.9682 | 1.08 / 0.9732 | |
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
nets and by the loop's own DC gain (>= 90 dB), so it runs on the extracted core. Figures: scratch runs `signoff sim signoff/lawfulresidue.toml BENCH --corner tt,ss_cold,ff_hot` on commit 7c8c16b, opamp and mdac extracted.

| figure | tt | ss_cold | ff_hot | limit or budget |
|---|---|---|---|---|
| pm_deg | 63.0 | 69.7 | 59.8 | >= 55 (opamp_pm) |
| ugf_mhz | 32.4 | 38.7 | 26.3 | |
| a0_db / a0_swing_db (+-0.4 V a side) | 102.2 / 100.8 | 104.9 / 103.4 | 97.4 / 95.7 | >= 70 / >= 66 |
| tau_ns (closed loop, amp_settle) | 4.99 | 6.07 | 5.45 | <= 8 |
| cm_err_mv 1 us after reset (amp_powerup) | 10.2 | 9.0 | 14.1 | <= 20 |
| power_mw | 0.55 | 0.50 | 0.59 | budget 1.2 |
| offset sigma, 30 samples (amp_loop) | 1.69 to 1.71 mV over the three corners, worst at ss_cold | | | <= 2 |

History of the drawn opamp's common mode (reference, width bins, the stage-1 averager's clock coupling): failure
notes, Drawn core in the benches.

## Comparators and ladder (benches comp_offset, comp_thresholds, comp_preamp, ladder)

| figure | tt | ss_cold | ff_hot | limit or budget |
|---|---|---|---|---|
| offset sigma at +3/8, 50 samples | 3.04 mV | | | <= 6 (comp_offset_sigma) |
| trips (mV) at -3/8, -1/8, +1/8, +3/8 | -299.78, -99.78, 100.22, 300.22 | -299.78, -99.78, 100.22, 300.22 | -299.78, -99.78, 100.22, 300.22 | worst error <= 25 |
| t_decide_ns (about 1 mV overdrive) | 0.76 | 0.99 | 0.73 | <= 4 |
| preamp gain at 0.35 V over gain at 0 V (DR7) | 0.90 | 0.91 | 0.88 | >= 0.5 |
| power a comparator, uW | 95 | 86 | 104 | budget 120 |
| ladder current, uA | 25.0 | 22.7 | 27.9 | <= 40 |

The threshold sweep steps by 0.5 mV, so the trips read within a quarter millivolt of ideal. The latch has its own
strobe buffer (two inverters, 5b8d03b): with the bench's 1 ns strobe edge and no buffer, decisions at 1.9 V and
-40 C (sf, fs, ss) inverted within 6 mV of the threshold. Planted fault
`tests/faults/ladder_tap_moved.patch` (the +3/8 tap one unit up): comp_thresholds must fail (signoff's faults
check; see the run's verdict).

## Phases, bootstrap, bias (benches phases, bootstrap, bias)

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| dclk_ns (clk to dclk) | 5.64 | 7.39 | 4.50 | <= 10 |
| swap_ns (dclk to the swap) | 8.47 | 10.69 | 6.81 | >= 6 |
| nonoverlap_ns | 1.71 | 2.20 | 1.39 | >= 1 |
| settle_ns (new pair in feedback to the next clk) | 150.3 | 145.03 | 153.5 | >= 145 |
| bottom_lag_ns (bottom plates after top plates) | 0.84 | 1.04 | 0.71 | >= 0.5 |
| strobe_lag_ns (comparators after the top plates) | 0.53 | 0.64 | 0.45 | >= 0.2 |
| bootstrap ron_max_ohm over 0.5..1.3 V | 115 | 113 | 132 | <= 200 |
| bootstrap stress margin (vdd + 0.1 V - largest device voltage) | -0.20 V | -0.34 V | +0.02 V | >= 0: **not met** (pending) |
| bias output current, uA (start within 2 us: start_us) | 5.16 (0) | 3.64 (0) | 7.35 (0) | start <= 2 us |
| bias power, uW | 66 | 44 | 100 | |

settle_ns at ss_cold keeps 0.03 ns over its limit.

## Test mode's cycle 0 (bench testmode)

Pins at x = +0.5; in a test-mode cycle 0 the comparators see vcm (two trip) and pair A samples vcm; in a normal
cycle 0 at the same pins all four trip.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| testmode_ok, normal_ok | 1, 1 | 1, 1 | 1, 1 | 1 |
| pair A's first step after the test-mode sample, mV | 1.6 | 0.7 | 1.5 | <= 20 |

## Over-range (bench overrange)

The converter deck at +1.15, -0.43, -1.15, +0.43 VREF (one conversion a level after a warm-up), weights 1/2;
ideal code of an in-range level 512 + 496 x. Figures: the sign-off run of commit 893866c (README), with the flush.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| code at +1.15 / at -1.15 | 1023 / 0 | 1023 / 368 | 1023 / 0 | >= 1000 / <= 24: **not met** at ss_cold |
| code of -0.43 after +1.15 / of +0.43 after -1.15 | 302 / 723 | 416 / 928 | 303 / 722 | about 299 / 725 |
| recover_err_lsb | 3.28 | 203 | 4.28 | <= 3: **not met** (pending, design review R9) |
| recover_cm_mv (output CM in those conversions) | 700 | 709 | 151 | |

The flush (phases, 5b8d03b): from the strobe that ends cycle 0 until pair A amplifies, pair B's top plates go to
vcmi while still on the summing nodes. Before it (sign-off run of 9073020) recover_err_lsb read 213 / 235 / 213.
On the schematics (scratch `signoff sim ... overrange --schematic` runs, 16df10a with the flush) 2.72 / 213 /
0.72. At ss_cold stage 1 leaves its rail too slowly and the output CM ends step 1 near 0.25 V.

## Logic (bench logic_tb)

failures = 0 over 88304 cases (sequence, dither table, valid timing, codes within 1 LSB over a ramp of 401
inputs, reference recursion with unequal presets, test_en edges in mid-conversion). Lint clean (`make lint`);
Yosys reads and synthesises it (`make synth`).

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
on the schematics, commit ca9e1b1 (the flush and the comparator's strobe buffer in), command `make crossings
SWEEP_CORES=3`: `signoff sim sweeps/crossings.toml bias ladder bootstrap phases comp_thresholds amp_loop residue
--corner ... --samples 0 -j 3 --schematic`, 79 minutes on 8 cores shared with other runs. "none": the bench
printed no figure.

| block | figure (unit, limit) | sf 1.7 V 105 C | fs 1.7 V 105 C | sf 1.9 V -40 C | fs 1.9 V -40 C | ff 1.7 V 105 C | ss 1.9 V -40 C | ss 1.7 V -40 C, RC low | ff 1.9 V 105 C, RC high |
|---|---|---|---|---|---|---|---|---|---|
| bias | start_us (<= 2) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ladder | ladder_ua (<= 40) | 23.9 | 23.9 | 25.7 | 25.7 | 23.8 | 25.8 | 30.2 | 21.0 |
| bootstrap | ron_max_ohm (<= 200) | 142 | 159 | 83 | 92 | 144 | 99 | 115 | 130 |
| bootstrap | stress_margin_v (>= 0) | -0.205 | -0.310 | -0.031 | -0.164 | -0.214 | -0.182 | -0.315 | -0.009 |
| phases | dclk_ns (<= 10) | 5.51 | 7.19 | 4.57 | 5.84 | 6.12 | 5.38 | 4.88 | 7.26 |
| phases | swap_ns (>= 6) | 8.29 | 7.60 | 6.95 | 7.79 | 8.57 | 7.99 | 7.06 | 10.8 |
| phases | nonoverlap_ns (>= 1) | 2.11 | 1.92 | 1.51 | 1.33 | 1.71 | 1.59 | 2.19 | 1.39 |
| phases | settle_ns (>= 145) | 149 | 146 | 150 | 150 | 149 | 151 | 152 | 147 |
| phases | bottom_lag_ns (>= 0.5) | 1.04 | 1.00 | 0.70 | 0.65 | 0.87 | 0.77 | 1.04 | 0.71 |
| phases | strobe_lag_ns (>= 0.2) | 0.74 | 0.57 | 0.47 | 0.35 | 0.57 | 0.42 | 0.62 | 0.45 |
| comparator | max_threshold_err_mv (<= 25) | 0.22 | 0.22 | 0.28 | 0.27 | 0.22 | 1.27 | 1.26 | 0.22 |
| comparator | t_decide_ns (<= 4) | 0.97 | 1.24 | 0.60 | **none** | 1.02 | 0.74 | **none** | 0.68 |
| opamp | pm_deg (>= 55) | 68.4 | 71.9 | 60.9 | 66.2 | 70.2 | 65.0 | 69.6 | 68.0 |
| opamp | a0_swing_db (>= 66) | 94.9 | 94.5 | 104 | 104 | 94.1 | 105 | 103 | 95.8 |
| mdac | gain_err_a_pct (+-2) | -0.44 | -0.59 | -0.19 | -0.46 | -0.60 | -0.22 | -0.10 | -0.61 |
| mdac | gain_err_b_pct (+-2) | -0.68 | -0.71 | -0.46 | -0.66 | -0.76 | -0.48 | -0.74 | -0.62 |
| mdac | residue out_cm_mv (bench refuses > 50) | 6.8 | 4.2 | 9.5 | 7.1 | 5.2 | 8.5 | 11.1 | 2.7 |

Failed there, listed on `signoff/pending` (crossing_comp_decide) and not mended yet: at fs, 1.9 V, -40 C and at ss,
1.7 V, -40 C with R and C low the +3/8 comparator made no decision for 1 mV over its trip within the bench's
window. Mended since the run on 0a2d4d8: the comparator at sf and ss, 1.9 V, -40 C (strobe buffer; it had
inverted decisions within 6 mV of the threshold), and the residue bench's output CM at ss, 1.7 V, -40 C, RC low
(59.7 mV then, 11.1 mV now, with the CMFB's replica reference). The bootstrap's stress margin is negative at
every crossing, as at the locked corners (pending).

## Mismatch (make mismatch, outside CI)

`make mismatch SWEEP_CORES=5` on commit 16df10a (before the over-range flush and the comparator's strobe buffer),
86 minutes on 8 cores shared with other runs: `signoff sim sweeps/mismatch.toml residue converter_dc --corner tt
-j 5`, extracted opamp and mdac, fixed-seed mismatch, each converter_dc sample with the weights of its own residue
run.

| sample | g_a | g_b | gain_err_a % | gain_err_b % | c_a (VREF) | fit_rms_mv | codes at -1, -0.172, +0.172, +1 | max_err_lsb |
|---|---|---|---|---|---|---|---|---|
| nominal | 1.9881 | 1.9871 | -0.594 | -0.647 | -0.0004 | 1.31 | 17, 427, 598, 1007 | 0.748 |
| 1 | 1.9895 | 1.9877 | -0.527 | -0.616 | +0.0074 | 24.1 | 31, 436, 596, 1003 | **4.887** |
| 2 | 1.9897 | 1.9875 | -0.515 | -0.626 | +0.0068 | 1.10 | 19, 431, 601, 1012 | 0.945 |
| 3 | 1.9881 | 1.9870 | -0.597 | -0.648 | -0.0018 | 1.21 | 16, 427, 596, 1008 | 1.432 |
| 4 | 1.9885 | 1.9877 | -0.575 | -0.615 | -0.0002 | 1.19 | (residue only) | |
| 5 | 1.9889 | 1.9869 | -0.553 | -0.653 | -0.0040 | 1.09 | (residue only) | |

Rows: dc_levels_mismatch **missed** (4.887 LSB at sample 1, limit 3; 0.945 and 1.432 at samples 2 and 3);
gain_err_a_mismatch and gain_err_b_mismatch met (-0.597..-0.515 % and -0.653..-0.615 %). Sample 1's residue run
fits its steps with 24 mV rms misfit (the others 1.1 to 1.3 mV) and an offset c of +0.0074 VREF a step; its
cause is not analysed yet (listed on `signoff/pending`). The mismatch runs in CI stand: comp_offset (50 samples)
and amp_loop's opamp offset (30 samples).

## Not met or not built

See `signoff/pending`: the bootstrap's device stress; over-range recovery (R9); the crossed-corner failures above;
the model (SNDR, INL, model_match), the logic's flow and power, the correlator and test port, the 12 MHz stretch
bench, design review DR12's model case and DR13; the planted model, logic and Icarus cases.
