# lawfulresidue datasheet

10-bit, 0.5 MS/s cyclic ADC on SKY130, one opamp and two alternating capacitor pairs, a dithered 1.5-bit MDAC
every cycle (6 MHz clock, 12 cycles a conversion), each pair's weight learned by a shift-and-add correlator from
signal-dependent PN dither. The opamp and the mdac are drawn and every bench simulates their extracted netlists;
the real-number model runs the same logic with each corner's block figures for the long calibrating runs.

Unless a section names another run, every figure below comes from **the sign-off run `make test` of commit
ecd2687 on a clean clone** (`.ci/run`, CI=true, empty HOME, 43 min 28 s on 8 cores), at the corner named in its
column, with the opamp and the mdac extracted (capacitance) and the other blocks' schematics with their estimated
wire loads. Each figure says whether it comes from the model, the transistors or the logic's flow, and which bench
printed it. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, R and C high), ff_hot (ff, 1.9 V, 105 C, R and C
low). Min, typ and max are the worst, typical and best of the three corners. That run ended SIGNOFF PASS for the
core and SIGNOFF OPEN for the converter: every failure stands on `signoff/pending` with its reason (logic_power,
overrange_clip_low, overrange_recovery); every planted fault was caught. The sign-off runs of 78770c6 and f866f44,
before valid was withheld for the first conversion after reset, printed the same analog and model figures; the
logic's flow moved by a few picoseconds (Logic). Later commits: documents.

## Converter

| figure | source | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| SNDR, full-scale 200.01 kHz sine after calibration from reset weights, dB | model (bench model) | 59.91 | 60.38 | 59.37 | >= 58 (sndr) |
| INL after 2^20 calibrating conversions, LSB | model | 0.156 | 0.150 | 0.137 | <= 1 (inl; stretch 0.5) |
| DNL, LSB | model | 0.125 | 0.120 | 0.148 | |
| eight DC levels: worst distance from a fitted line, LSB | transistors (converter_dc) | 0.484 | 0.277 | 0.300 | <= 3 (dc_levels) |
| model against transistors on those levels, LSB | model and transistors (converter_dc) | 1 | 0 | 0 | <= 1 (model_match) |
| analog power (vdd, refp, refn), mW | transistors (converter_dc) | 1.022 | 0.680 | 1.538 | <= 4 at tt (power) |
| logic power, mW | logic flow (typical library, activity of the routed netlist) | 0.401 | | | budget 0.3: **not met** (pending) |
| whole IP at tt, mW | transistors and logic flow | 1.423 | | | <= 4 (total_power_mw) |
| rate | | 0.5 MS/s: 6 MHz clock, 12 cycles a conversion; code 24 dclk cycles (4 us) after its sample; no code for the first conversion after reset or start (first valid 36 dclk cycles after its sample) | | | |
| SNDR at 1 MS/s (12 MHz clock), 200.07 kHz sine, dB | model, 12 MHz residue figures | 60.05 | 60.58 | 59.38 | stretch >= 58 (fast_sndr) |
| eight DC levels at 1 MS/s, LSB | transistors (`make converter_fast`, 25d1c15) | 0.484 | no figure (output CM 599.5 mV off) | 0.300 | stretch <= 3 (fast_dc_levels): **not met** at ss_cold (pending) |
| analog power at 1 MS/s, mW | transistors (same runs) | 1.078 | | 1.591 | |

SNDR and INL carry every adverse case at once (design review DR12, DR13): an opamp offset of 3 x 2 mV added to the
fitted offsets in the direction that eats the headroom at full scale, thresholds moved by 3 x 6 mV outward at
+-3/8 and inward at +-1/8, pair A at +2 % and pair B at -2 % of gain, C1/C2 mismatch 0.25 % (three sigma of the kit's
sign-off MIM model, 0.47 %um over the square root of the area: 0.06 % for a 7.9 um unit; the tool notes), weights
from their reset value 0.5. The noise is an estimate from .noise (ngspice has no periodic noise). Min / typ / max of
SNDR: 59.37 (ff_hot) / 59.91 (tt) / 60.38 (ss_cold) dB; of INL: 0.156 (tt) / 0.156 (tt) / 0.137 (ff_hot) LSB. The
ramp's edges: the outermost codes holding at least half the median count, and any stray hit beyond them, are left
out as partial (failure notes, INL at the ramp's edge).

Step 1 and the spare step: in cycle 11 pair B samples zero (the logic's level bzero: its Cf on vcm through two
switches of the mdac, C1 and C2 on vcm through their DAC, top plates on vcmi), and in cycle 0 it amplifies that with
an injection of 0, so the output where the opamp starts step 1 is pair B's offset, the same in every conversion.
Step 1's rms misfit in the compact residue fit without any term for the conversion before (step1_memory_mv):
0.152 / 0.152 / 0.134 mV at the output (tt / ss_cold / ff_hot, bench model); the residue bench's nine groups 0.055 /
0.159 / 0.073 mV. Before, step 1 kept k_a1 = +0.0037 / +0.0035 / +0.0042 of a spare output that followed the
conversion before (sign-off run of 5c16ca1; about 1 mV of misfit at ff_hot), and sndr read 57.68 dB at ff_hot. The
spare output itself keeps -0.7 % of step 11's output (spare_spread_mv 1.8 / 1.1 / 2.3 mV rms over the compact deck's
groups), about 3e-5 of it in step 1 (failure notes, SNDR at ff_hot). At 12 MHz: 0.220 / 0.388 / 0.118 mV.

![Spectrum at the worst corner](img/spectrum.png) ![INL and DNL](img/inl_dnl.png)

## Calibration and test port

Correlator (rtl/correlate.sv, doc/logic.md): on each dithered step k <= 7, a_X += mu d(k) (D(k) - b(k)), b(k) the
step's base injection; rounded, 32 fractional bits, weights held within 1/4..3/4; mu = 2^-8 for the first 256
passes, halving at each doubling of the pass count, 2^-21 from 2^20 on; hold freezes it (the transistor benches hold
it at presets from the residue run). Weights in the model's sine run (after 2^20 conversions from 0.5, against the
adverse stage's 1/rho): a_A 0.474415 against 0.474569, a_B 0.531148 against 0.531175 at tt; 0.473791 against
0.473654 and 0.531431 against 0.531465 at ff_hot; their trajectory:

![Weights converging](img/weights.png)

Test mode (test_en): pair A samples vcm, step 1 injects 0 undithered on every other conversion (DR1), the correlator
runs 2^16 conversions from the presets, then tdo shifts a 200-bit frame with tframe high, one bit a dclk, MSB first:
sync 0xB4E2, a_A, a_B (32 bits each, 30 fractional), each pair's update count and each comparator's count of ones (20
bits each); tframe rises 786457 dclks after reset with test_en and start high (logic_tb, sign-off run above). On the
model, pairs at +-2 % from 0.5 (`make model_testmode`, 25d1c15): the frame read from tdo to its end, sync 0xB4E2,
every field equal to the logic's registers at the frame's start; a_A 0.4714402 (1/rho 0.470958), a_B 0.5312763
(0.531046); updates 155688 / 98269; hits 626106 504498 281572 159614. With a silent input in normal mode pair B's
steps never dither and its weight holds its last value.

## Pins

| pin | kind | range / rule |
|---|---|---|
| vinp, vinn | analog in | 0.9 V +- 0.4 V each (1.6 Vpp differential = +-VREF), 200 ohm source each |
| refp, refn | reference | 1.3 V, 0.5 V (VREF = 0.8 V); also feed the comparator ladder |
| clk | digital in | 6 MHz, 1 ns edges, 50 % |
| reset, start, test_en | digital in | reset asynchronous, active high; start high = convert continuously; test_en: pair A samples vcm |
| code[9:0], valid | digital out | code = clip(round(512 + 512 x1)), pair A holding x1 = (31/32) x: +-VREF on 16..1008; valid one clock a conversion, 24 clocks after the conversion's sampling cycle; none for the first conversion after reset or after start rises (the first valid 36 clocks after that conversion's sampling cycle) |
| tdo, tframe | digital out | serial test port: a 200-bit frame after a test-mode run (Calibration and test port) |
| vdd, vss | supply | 1.7 to 1.9 V |

## Whole converter on transistors (bench converter_dc)

Eight DC levels x = -1, -0.688, -0.43, -0.172, +0.172, +0.43, +0.688, +1 (design review DR18's rule) in two
transients side by side, each from a vdd ramp and its own reset (-1 .. -0.172 and +0.172 .. +1), the logic through
d_cosim on its reset presets, calibration held; beside them the compact residue deck of the same corner. The codes
come from replaying each transient's decisions through the RTL with the weights a_A = h_B/(h_A g_B), a_B = h_A/(h_B
g_A) of that residue run (the replay's driven levels checked against the transistor run's); the model's codes from
the same fit, presets and LFSR seed, each piece from its own reset (doc/converter_dc.md). A third transient beside
them restarts the converter from an operating point at full supply (reset released at 0.56 us, the first conversion
at x = 0, then +0.43): every code that carries valid in the three, none for each first conversion, is held to the
line through the eight (valid_codes).

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| max_err_lsb | 0.484 | 0.277 | 0.300 | <= 3 (dc_levels; dc_levels_tt at tt) |
| valid_err_lsb (every code that carries valid; restart piece alone) | 0.484 (0.234) | 0.277 (0.192) | 0.300 (0.063) | <= 3 (valid_codes) |
| model_diff_lsb | 1 | 0 | 0 | <= 1 (model_match) |
| codes (transistors) | 16 171 298 426 597 725 853 1007 | 16 171 299 427 597 725 853 1008 | 17 171 299 427 597 725 853 1007 | |
| codes (model) | 16 171 299 427 597 725 853 1007 | 16 171 299 427 597 725 853 1008 | 17 171 299 427 597 725 853 1007 | |
| power_mw | 1.022 | 0.680 | 1.538 | <= 4 at tt (power) |
| out_cm_mv | 18.3 | 17.7 | 19.3 | the bench refuses > 50 |
| a_A / a_B (from its residue run) | 0.50374 / 0.50021 | 0.50424 / 0.49972 | 0.50275 / 0.50050 | |
| c_a / c_b (VREF a step) | -0.00078 / -0.00043 | -0.00065 / -0.00027 | +0.00007 / +0.00082 | |
| s_a1 / c_a1 / step1_memory_mv | 0.9672 / -0.0003 / 0.152 | 0.9658 / -0.0002 / 0.152 | 0.9670 / -0.0007 / 0.134 | |

model_diff_lsb read 1 / 1 / 1 and max_err_lsb 0.842 / 0.277 / 0.976 in the sign-off run of 5c16ca1, with k_a1 in the
model and the spare step injecting (t - 2)/2.

![DC levels](img/dc_levels.png)

## Model (bench model)

Block runs at each corner through the corner's netlist (extracted opamp and mdac), side by side: the compact residue
deck (five of the residue bench's nine groups, six cycles each) and its 12 MHz twin, the comp_thresholds deck,
model_loop (the opamp's gain against output level, the feedback factor, .noise of both sampling states, the opamp on
the bias block's current); then the model with the adverse cases (Converter) (doc/model.md).

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| sndr_db | 59.91 | 60.38 | 59.37 | >= 58 (sndr) |
| inl_lsb / dnl_lsb | 0.156 / 0.125 | 0.150 / 0.120 | 0.137 / 0.148 | <= 1 (inl); stretch 0.5 |
| sndr_fast_db (1 MS/s, 12 MHz residue figures) | 60.05 | 60.58 | 59.38 | stretch >= 58 (fast_sndr) |
| a_A / a_B learned (2^20 conversions from 0.5) | 0.474415 / 0.531148 | 0.474879 / 0.530461 | 0.473791 / 0.531431 | |
| a_A / a_B ideal (1/rho of the adverse stage) | 0.474569 / 0.531175 | 0.474964 / 0.530736 | 0.473654 / 0.531465 | |
| g_a / g_b (compact deck) | 1.9967 / 1.9875 | 1.9941 / 1.9902 | 2.0014 / 1.9856 | |
| step1_memory_mv (compact deck; at 12 MHz) | 0.152; 0.220 | 0.152; 0.388 | 0.134; 0.118 | |
| beta / a0_db / y_sat_vref | 0.282 / 102.1 / 2.00 | 0.323 / 105.8 / 2.00 | 0.228 / 92.0 / 1.75 | |
| noise, input sample / each later sample, uV rms (.noise estimate) | 111.8 / 460.4 | 87.3 / 330.7 | 134.7 / 574.9 | |
| ramp hits a code, least | 118 | 121 | 115 | the bench's aim 64 |
| block runs (CPU s) / model run (s, one core) | 1214 / 66.4 | 1269 / 63.3 | 1289 / 74.2 | |

The model's 2^20 calibrating conversions plus capture and ramp (1 187 847 conversions) take 63 to 74 s on one core
in that run (8 cores shared); the 1 MS/s sine runs beside it. Planted circuit slip
`tests/faults/ladder_tap_three_up.patch` (the +3/8 tap three units up, 150 mV), judged by its own test
`tests/ladder_sndr.py` (comp_thresholds at tt through `signoff sim`, then the model's sine on an ideal stage with
those trips): caught in the sign-off run above (about 50 s a copy); scratch runs of it on 801ca2a's tree read 61.65
dB clean and 41.25 dB with the slip (trips +-456.25 mV).

## MDAC steps (bench residue)

The analog top with its real phases through 9 groups of six cycles of known steps (the spare step amplifying zero,
steps 1 to 5, pair B sampling zero in step 5 as in cycle 11); g, h and c fitted per pair (y = g x - h inj + c, units
of VREF) from the steps that sample the output (pair A from step 3, pair B from steps 2 and 4), step 1 apart with
its scale s_a1 (pair A samples the input on 31/32 of its capacitance).

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| out_cm_mv, extracted core (the bench refuses > 50) | 19.9 | 21.8 | 19.2 | |
| gain_err_a_pct / gain_err_b_pct, extracted core | -0.193 / -0.635 | -0.295 / -0.494 | +0.034 / -0.734 | within +-2 |
| fit_rms_mv / s_a1 / step1_memory_mv, extracted core | 0.30 / 0.9673 / 0.055 | 0.47 / 0.9658 / 0.159 | 0.48 / 0.9671 / 0.073 | |
| c_a / c_b / c_a1 (VREF a step), extracted core | -0.00084 / -0.00035 / -0.00027 | -0.00058 / -0.00037 / -0.00008 | +0.00001 / +0.00088 / -0.00065 | |
| spare output: mean / rms spread over the groups, mV | 0.82 / 2.77 | 0.41 / 1.77 | 0.81 / 3.29 | |

The bench runs one conversion of zero groups after reset before the groups it reads (the converter discards its
first conversion after reset); without it the CMFBs' settling from reset reached the first samples (245 mV at
ss_cold). Earlier runs with four-cycle groups (the spare step amplifying the group before): the sign-off run of
5c16ca1 (gain errors -0.197 / -0.632, -0.287 / -0.510, +0.019 / -0.708 %).

## Opamp (benches amp_loop, amp_settle, amp_powerup)

Fully differential two-stage Miller opamp, folded-cascode first stage with PMOS lvt input pair, Miller capacitor
550 fF with a 7 kohm nulling resistor. Output CMFB: switched capacitors onto the stage-2 loads' gate vcp, referred
to vrep, the gate voltage of a stage-2 replica (two m5 units at vcn1 into four m7 units as a diode); stage-1 CM from
its own switched-capacitor averager onto the sinks (vcn1); reset precharges both. amp_loop breaks the loop at the
opamp output in the MDAC state with the real mdac load (pair A amplifying, pair B sampling, mux on the output to
the four real comparators with their ladder and bias, strobe held low); its operating point is checked on inner
nets and by the loop's own DC gain (>= 90 dB), so it runs on the extracted core. The opamp takes the bias block's
current in every bench, as in the analog top (amp_loop, amp_settle, amp_op and model_loop took an ideal 5 uA before
23ae494). Figures: the sign-off run above, opamp and mdac extracted.

| figure | tt | ss_cold | ff_hot | limit or budget |
|---|---|---|---|---|
| pm_deg | 62.4 | 71.8 | 57.4 | >= 55 (opamp_pm) |
| ugf_mhz | 33.3 | 25.4 | 37.4 | |
| a0_db / a0_swing_db (+-0.4 V a side) | 102.1 / 100.6 | 105.8 / 104.5 | 92.0 / 89.8 | >= 70 / >= 66 |
| tau_ns (closed loop, amp_settle) | 4.74 | 7.36 | 5.90 | <= 8 |
| cm_err_mv 1 us after reset (amp_powerup) | 10.2 | 10.0 | 13.9 | <= 20 |
| power_mw (opamp supply, bias current excluded) | 0.563 | 0.363 | 0.869 | budget 1.2 |
| bias current into the opamp, uA | 5.16 | 3.64 | 7.35 | |
| offset sigma, 30 samples (amp_loop, tt) | 1.69 mV | | | <= 2 |

With an ideal 5 uA (the sign-off run of 5c16ca1): pm 63.0 / 69.7 / 59.8 deg, tau 4.99 / 6.07 / 5.45 ns. The bias
block's lower current at ss_cold (3.64 uA) leaves tau 0.64 ns under its limit; its higher one at ff_hot costs 2.4
deg of margin and leaves the loop's DC gain 2 dB over the operating-point proof's 90 dB. amp_loop's windows were
re-derived at those currents (schematic values +-60 mV, under the least saturation margin, 102 mV at ff_hot, amp_op).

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
check): caught in the sign-off run above (52.75 mV at ss_cold).

## Phases, bootstrap, bias (benches phases, bootstrap, bias)

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| dclk_ns (clk to dclk) | 5.63 | 7.39 | 4.50 | <= 10 |
| swap_ns (dclk to the swap) | 8.47 | 10.67 | 6.79 | >= 6 |
| nonoverlap_ns | 1.69 | 2.17 | 1.38 | >= 1 |
| settle_ns (new pair in feedback to the next clk) | 150.30 | 145.03 | 153.48 | >= 145 |
| bottom_lag_ns (bottom plates after top plates) | 0.87 | 1.08 | 0.73 | >= 0.5 |
| strobe_lag_ns (comparators after the top plates) | 0.53 | 0.64 | 0.45 | >= 0.2 |
| bootstrap ron_max_ohm over 0.5..1.3 V | 117 | 116 | 134 | <= 200 |
| bootstrap stress margin, every device by oxide class (1.8 V devices and the capacitor: vdd + 0.1 V; 5 V class: 5.0 V) | +0.026 V | +0.019 V | +0.046 V | >= 0 (bootstrap_stress) |
| bootstrap largest voltage, 1.8 V devices / 5 V class | 1.87 / 2.20 V | 1.78 / 2.29 V | 1.95 / 2.08 V | |
| bias output current, uA (start within 2 us: start_us) | 5.16 (0) | 3.64 (0) | 7.35 (0) | start <= 2 us |
| bias power, uW | 66 | 44 | 100 | |

settle_ns at ss_cold keeps 0.03 ns over its limit. Phases in cycle 11 (scratch runs of the phases block with bzero
driven, 23ae494's cell): pair B's Cf leaves the output 1.37 to 2.16 ns after ampb falls and 0.47 to 0.79 ns before
its vcm switch closes; the vcm switch opens 1.36 to 2.15 ns after the clk rise, inside bzero's window (dclk at 4.50 to
7.39 ns); Cf rejoins the output 0.41 to 0.67 ns after ampb rises at the swap of cycle 0. The bootstrap's discharge
cascode and its gate network are 5 V-class devices (design review R23; failure notes, attempt 4); its margins are
thin (13 to 53 mV at the corners and crossings), set by the 1.8 V switches mpc and mnc.

## Test mode's cycle 0 (bench testmode)

Pins at x = +0.5; in a test-mode cycle 0 the comparators see vcm (two trip) and pair A samples vcm; in a normal
cycle 0 at the same pins all four trip.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| testmode_ok, normal_ok | 1, 1 | 1, 1 | 1, 1 | 1 |
| pair A's first step after the test-mode sample, mV | -1.54 | -1.20 | -2.07 | <= 20 |

## Over-range (bench overrange)

The converter deck at two depths side by side, each from its own reset: +1.15, -0.43, -1.15, +0.43 VREF and +1.5,
-0.43, -1.5, +0.43 VREF (one conversion a level after a warm-up), weights 1/2; ideal code of an in-range level
512 + 496 x; the codes from the transient's decisions replayed through the RTL (converter_dc's replay). Figures: the
sign-off run above.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| code at +1.15 / -1.15; at +1.5 / -1.5 | 1023 / 0; 1023 / 0 | 1023 / 192; 1023 / 192 | 1023 / 0; 1023 / 0 | >= 1000 / <= 24: **not met** at ss_cold (pending) |
| code of -0.43 after +1.15 / of +0.43 after -1.15 | 302 / 723 | 320 / 724 | 300 / 724 | about 299 / 725 |
| the same after +-1.5 | 303 / 721 | 320 / 724 | 300 / 724 | |
| recover_err_lsb (worst of the four) | 4.28 | 21.28 | 1.28 | <= 3: **not met** at tt and ss_cold (pending, design review R9, R16, R18) |
| recover_cm_mv (output CM in those conversions) | 662 | 756 | 194 | |

With pair B sampling zero in cycle 11 the opamp has all of cycle 0 to leave the rails; in the sign-off run of
5c16ca1 (the spare step amplifying the conversion before, one depth) recover_err_lsb read 7.28 / 202.72 / 7.28 and
-1.15 read 376 at ss_cold. The depth no longer moves the codes at ss_cold. What is left at ss_cold: after a railed
conversion the spare step still ends cycle 0 at +0.88 VREF with the output CM at 0.39 V, step 1 ends at CM 0.15 V,
and the CM recovers over five to six steps (failure notes, Over-range recovery, attempt 4). The codes use the
weights 1/2, which alone put the in-range codes up to 1.5 LSB off at the three corners.

The flush (phases, 5b8d03b): from the strobe that ends cycle 0 until pair A amplifies, pair B's top plates go to
vcmi while still on the summing nodes. Before it (sign-off run of 9073020) recover_err_lsb read 213 / 235 / 213.

## Logic (benches logic_tb, logic_reset, logic_flow)

| figure | value | limit |
|---|---|---|
| logic_tb failures (ideal and skewed stages, convergence from reset weights on pairs at +-2 %, hold, DR9 (no valid for three first conversions), test mode and its frame, bzero and the spare step's injection) | 0 of 14328805 cases | 0 (logic_tests) |
| logic_reset failures (Icarus: outputs 0 or 1 during and after reset) | 0 of 488 | 0 |
| weights after 2^20 conversions, error from 1/rho (logic_tb converge, 25d1c15) | a_A +7.4e-5, a_B +1.0e-4 | 2e-4 (the bench's own) |
| setup slack at 12 MHz, slow / fast library, ns | +0.459 / +3.567 | >= 0 |
| hold slack, slow / fast library, ns | +1.026 / +0.143 | >= 0 |
| routing / antenna violations | 0 / 0 | 0 |
| power at 6 MHz, typical library, activity of the routed netlist (384 conversions, 4611 dclks, calibration on), mW | 0.401 | budget 0.3: **not met** (pending) |
| the same, vectorless (0.1 on the inputs, propagated), mW | 0.773 | |

Power: the activity comes from the routed netlist with the kit's cell models in Icarus (flops unit delay, gates zero
delay, so no glitch power) on a 0.95 full-scale sine against the converge run's skewed stage; the flow stops unless
its codes equal the RTL's. Clock gates (`cgate`) on the weights, the pass registers, the d pipeline, the correlator's
copies and the test port, open while reset is high. 1.222 mW vectorless with no gates on 07a4720; 0.393 mW on
5c16ca1, before bzero; three attempts in the failure notes (Logic power).

Flow settings and the constraints' reasons: doc/logic.md (Flow). Planted slip
`tests/faults/correlator_d_present.patch` (the correlator takes d from the conversion now running, design review
R13): logic_tb must fail; signoff's faults check caught it in the sign-off run above (3433077 failures), as it did
ladder_tap_moved (comp_thresholds), ladder_tap_three_up (its own test) and the core's mdac_unit_off_plate (lvs).

## CI's cost

The sign-off run of ecd2687 (`.ci/run` on a clean clone, CI=true, empty HOME, 8 cores): 43 min 28 s in all, both
configurations at once. Each bench's runs from their run folders (first to last file written: wall minutes on a
machine running eight or more jobs at once; for converter_dc, overrange and model also their ngspice processes' CPU):

| bench | runs | wall minutes, sum / longest | start / end of its runs, min | note |
|---|---|---|---|---|
| residue | 3 | 79.9 / 27.0 | 0.6 / 27.6 | nine groups of six cycles |
| converter_dc | 3 | 77.5 / 26.2 | 0.6 / 26.8 | compact residue deck, two transient pieces and the restart piece side by side: 110.6 min of ngspice CPU (the restart piece 14.1) |
| overrange | 3 | 43.8 / 15.0 | 26.2 / 41.3 | two depths side by side: 56.5 min of ngspice CPU |
| model | 3 | 54.9 / 19.5 | 0.6 / 36.0 | both compact decks, thresholds, model_loop: 51.3 min of ngspice CPU; the model about 1 min a corner |
| logic_flow | 1 | 18.9 / 18.9 | 20.1 / 39.0 | four threads; routing, antenna repair, the activity run |
| amp_settle, amp_loop (33 runs), amp_powerup, testmode, comp_offset (50 runs) | | 9.5, 5.9, 5.8, 5.7, 4.2 | | |
| comp_thresholds, logic_tb, phases | | 3.1, 2.2, 1.9 | | |
| the rest (bias, bootstrap, ladder, comp_preamp, logic_reset) | | under 0.2 each | | |
| planted faults: ladder_tap_three_up (own test), ladder_tap_moved (comp_thresholds, 3 corners), correlator_d_present (logic_tb) | | 1.7 min of wall time | 41.3 / 43.0 | after all rows |

About 315 wall minutes of runs in all (390 in the sign-off run of 78770c6, 55 min 30 s, on the same benches less the
restart piece; the same decks took less ngspice CPU here, overrange 56.5 against 90.7 minutes). The rows ended 41.3 minutes after the start, the faults 1.7
minutes later; the core configuration (drc, lvs, pex, core_loop) ran beside them. Under the architecture's 60-minute
aim, inside CI's 120-minute limit.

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
`signoff/lawfulresidue.toml` simulates the extracted opamp and mdac. Figures: the core configuration's run in the
sign-off run above (SIGNOFF PASS: drc, lvs, pex, core_pm, the areas and the planted layout fault).

| cell | size | area_um2 | wiring_fF | drc (KLayout, Magic) | lvs |
|---|---|---|---|---|---|
| opamp | 88.82 x 123.54 um | 10973 | 1088 | no violation | 86 devices, 11 ports match |
| mdac | 209.80 x 71.51 um | 15003 | 1752 | no violation | 126 devices, 66 ports match |

The mdac gained two transmission gates (pair B's Cf to vcm, gates bz and bzb) beside pair B's Cf switches, two
channel columns wider. Loop of the drawn core alone (bench core_loop: the opamp and mdac extracted; the comparators'
input, the bootstrap's off load and the bias block's current as bench comp_load simulates them at each corner, the
references ideal):

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| core_loop pm_deg | 62.38 | 71.77 | 57.39 | >= 55 (core_pm) |
| core_loop ugf_mhz / a0_db | 33.3 / 102.1 | 25.4 / 105.8 | 37.4 / 92.0 | |
| comparator input load a side at 30 MHz (comp_load), fF | 212.2 | 213.7 | 214.1 | |
| bootstrap off load a side (comp_load), fF | 15.6 | 16.0 | 15.1 | |
| bias block into the opamp (comp_load), uA | 5.16 | 3.64 | 7.35 | |

The comp_load figures come from scratch `signoff sim signoff/lawfulresidue.toml comp_load` runs on 25d1c15's cells
(no row uses the bench, so CI does not run it); core.toml carries them as each corner's parameters. With the same 5
uA, core_loop and amp_loop agreed within 0.015 deg (scratch runs). Planted layout fault
`tests/faults/mdac_unit_off_plate.patch` (a Cf unit's bottom plate left off its net): caught by lvs.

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

Drawn by `doc/plots.py` (`make plots`) from the sign-off run of 78770c6: spectrum, INL and DNL and the weights at
the model's lowest-SNDR corner (ff_hot), the DC levels of converter_dc at every corner with the model's codes
beside them, the residue steps at tt.

![Residue steps](img/residue.png)

## Not met or not built

See `signoff/pending`: the logic's power against its budget; over-range at ss_cold (clip_low, and recovery at tt
and ss_cold; R9, R16, R18); the 1 MS/s stretch's transistor run at ss_cold (no figure); the comparator benches'
ideal bias current. Not built yet: the comparator and the bootstrap switch as layouts (their benches simulate
schematics with estimated wire loads).
