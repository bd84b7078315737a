# lawfulresidue datasheet (first cut)

10-bit, 0.5 MS/s cyclic ADC on SKY130, one opamp and two alternating capacitor pairs, a dithered 1.5-bit MDAC
every cycle (6 MHz clock, 12 cycles a conversion). This first cut converts on transistors with preset weights
derived from block simulations at the same corner; weight learning (the correlator), the test port and the
real-number model are not built yet (`signoff/pending`).

Every figure below comes from one run: **the sign-off run `make test` (`signoff run signoff/lawfulresidue.toml`)
of commit ce85a0b on a clean clone** (`.ci/run`, 31 min 55 s on 8 cores), at the corner named in its column,
on the schematic netlists (no layout yet). The bench that printed each figure is named in its row. Corners: tt
(1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, R and C high), ff_hot (ff, 1.9 V, 105 C, R and C low).

## Pins

| pin | kind | range / rule |
|---|---|---|
| vinp, vinn | analog in | 0.9 V +- 0.4 V each (1.6 Vpp differential = +-VREF), 200 ohm source each |
| refp, refn | reference | 1.3 V, 0.5 V (VREF = 0.8 V); also feed the comparator ladder |
| clk | digital in | 6 MHz, 1 ns edges, 50 % |
| reset, start, test_en | digital in | reset asynchronous, active high; start high = convert continuously; test_en: pair A samples vcm |
| code[9:0], valid | digital out | code = clip(round(512 + 496 x1)): +-VREF on 16..1008; valid one clock a conversion, none for the first conversion after reset or start |
| tdo, tframe | digital out | held at 0 (the test port is not built yet) |
| vdd, vss | supply | 1.7 to 1.9 V |

## Whole converter (bench converter_dc)

Eight DC levels x = -7/8 .. +7/8 chained in one transient from a vdd ramp and reset, the logic through d_cosim
with weights a_A = h_B/(h_A g_B), a_B = h_A/(h_B g_A) from the residue bench at the same corner, calibration held.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| max_err_lsb (worst code distance from the fitted line) | 0.952 | 0.000 | 1.429 | <= 3 (dc_levels) |
| codes at -7/8 .. +7/8 | 77 202 326 450 573 698 822 947 | 78 202 326 450 574 698 822 946 | 77 201 327 449 573 699 823 947 | |
| power_mw (vdd, refp, refn; analog only) | 0.968 | 0.654 | 1.444 | <= 4 at tt (power) |
| out_cm_mv (output CM from 0.9 V at the sampling edges) | 9.4 | 10.7 | 10.1 | the bench refuses > 50 |
| weights a_a / a_b | 0.50137 / 0.50127 | 0.50047 / 0.50103 | 0.50355 / 0.50078 | |

![Eight DC levels](img/dc_levels.png)

(Plot drawn by `doc/plots.py` from that run.)

## MDAC steps (bench residue)

The analog top with its real phases, driven through 32 cycles of known steps; g, h and c fitted per pair
(y = g x - h inj + c, units of VREF).

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| g_a / h_a | 1.99782 / 1.00272 | 1.99994 / 1.00288 | 1.99477 / 1.00001 | |
| g_b / h_b | 1.99165 / 1.00127 | 1.99406 / 1.00084 | 1.98800 / 1.00106 | |
| gain_err_a_pct | -0.109 | -0.003 | -0.261 | within +-2 (gain_err_a) |
| gain_err_b_pct | -0.417 | -0.297 | -0.600 | within +-2 (gain_err_b) |
| fit_rms_mv (misfit of the linear step model) | 1.91 | 1.73 | 3.46 | |
| analog power in that run, uW | 967 | 704 | 1432 | |

![MDAC steps](img/residue.png)

## Opamp (benches amp_loop, amp_settle, amp_powerup)

Fully differential two-stage Miller opamp, folded-cascode first stage with PMOS lvt input pair, switched-capacitor
CMFB with reset precharge. amp_loop breaks the loop at the opamp output in the MDAC state with the real mdac load
(pair A amplifying, pair B sampling, mux on the output; comparator inputs as 4 x 20 fF).

| figure | tt | ss_cold | ff_hot | limit or budget |
|---|---|---|---|---|
| pm_deg | 67.1 | 74.7 | 62.3 | >= 55 (opamp_pm) |
| ugf_mhz | 38.6 | 43.4 | 32.8 | |
| a0_db / a0_swing_db (+-0.4 V a side) | 102.4 / 100.8 | 105.1 / 103.3 | 97.8 / 96.0 | >= 70 / >= 66 |
| tau_ns (closed loop, amp_settle) | 4.75 | 6.32 | 5.23 | <= 8 |
| cm_err_mv 1 us after reset (amp_powerup) | 3.4 | 4.3 | 3.3 | <= 20 |
| power_mw | 0.48 | 0.44 | 0.52 | budget 1.2 |
| offset sigma, 30 samples | 1.50 mV | | | <= 2 |

## Comparators and ladder (benches comp_offset, comp_thresholds, comp_preamp, ladder)

| figure | tt | ss_cold | ff_hot | limit or budget |
|---|---|---|---|---|
| offset sigma at +3/8, 50 samples | 2.87 mV | | | <= 6 (comp_offset_sigma) |
| trips (mV) at -3/8, -1/8, +1/8, +3/8 | -299.78, -99.78, 100.22, 300.22 | -299.78, -99.78, 100.22, 300.22 | -299.78, -99.78, 100.22, 300.22 | worst error <= 25 |
| t_decide_ns (about 1 mV overdrive) | 0.57 | 0.78 | 0.54 | <= 4 |
| preamp gain at 0.35 V over gain at 0 V (DR7) | 0.90 | 0.91 | 0.88 | >= 0.5 |
| power a comparator, uW | 95 | 86 | 103 | budget 120 |
| ladder current, uA | 25.0 | 22.7 | 27.9 | <= 40 |

The threshold sweep steps by 0.5 mV, so the trips read within a quarter millivolt of ideal.

## Phases, bootstrap, bias (benches phases, bootstrap, bias)

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| dclk_ns (clk to dclk) | 5.60 | 7.34 | 4.48 | <= 10 |
| swap_ns (dclk to the swap) | 8.43 | 10.61 | 6.78 | >= 6 |
| nonoverlap_ns | 1.69 | 2.16 | 1.38 | >= 1 |
| settle_ns (new pair in feedback to the next clk) | 150.4 | 145.2 | 153.6 | >= 145 |
| bottom_lag_ns (bottom plates after top plates) | 0.84 | 1.04 | 0.71 | >= 0.5 |
| strobe_lag_ns (comparators after the top plates) | 0.49 | 0.57 | 0.41 | >= 0.2 |
| bootstrap ron_max_ohm over 0.5..1.3 V | 115 | 113 | 132 | <= 200 |
| bootstrap stress margin (vdd + 0.1 V - largest device voltage) | -0.20 V | -0.34 V | +0.02 V | >= 0: **not met** (pending) |
| bias output current, uA (start within 2 us: start_us) | 5.16 (0) | 3.64 (0) | 7.35 (0) | start <= 2 us |
| bias power, uW | 66 | 44 | 100 | |

## Test mode's cycle 0 (bench testmode)

Pins at x = +0.5; in a test-mode cycle 0 the comparators see vcm (two trip) and pair A samples vcm; in a normal
cycle 0 at the same pins all four trip.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| testmode_ok, normal_ok | 1, 1 | 1, 1 | 1, 1 | 1 |
| pair A's first step after the test-mode sample, mV | 3.5 | 2.6 | 2.3 | <= 20 |

## Logic (bench logic_tb)

failures = 0 over the bench's cases (sequence, dither table, valid timing, codes within 1 LSB over a ramp of 401
inputs, reference recursion with unequal presets, test_en edges in mid-conversion). Lint clean (`make lint`);
Yosys reads and synthesises it (`make synth`).

## Wire loads

The cells not yet drawn (phases, comparator, bootstrap, ladder, bias) carry estimated wire loads, capacitors to vss
in the cell that drives the route (the comparators hold their share of the mux's route), at one rule: 0.1 fF per um
of metal route, about a minimum-width metal 1 to 3 wire with its fringe. Lengths from this floor plan of the core:
the mdac (about 200 x 200 um) with the opamp (about 110 x 110 um) abutting its right side, phases in a strip under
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

## Not met or not built

See `signoff/pending`: the bootstrap's device stress, the model (SNDR, INL, model_match), the logic's flow and
power, the correlator and test port, the layout, the 12 MHz stretch bench, and the second review's cases 1 and 2.
