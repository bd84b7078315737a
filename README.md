# lawfulresidue

lawfulresidue is a 10-bit, 0.5 MS/s cyclic (algorithmic) ADC on SKY130 for the baseband of a narrowband radio
receiver. One fully differential opamp and two alternating capacitor pairs run a dithered 1.5-bit MDAC every clock
cycle (6 MHz clock, twelve cycles a conversion); linearity is to come from background calibration by
signal-dependent PN dithering, not from precise parts. Inputs: a differential signal of 1.6 Vpp around 0.9 V
through 200 ohm, a bench reference of 0.8 V (refp 1.3 V, refn 0.5 V), clk, reset, start and test_en; supply 1.7 to
1.9 V, -40 to 105 C. Outputs: code[9:0] with a valid strobe (the serial test port is not built yet).

This is the first cut: the whole converter on transistors, converting at the typical corner, with its preset
weights derived from block simulations at the same corner. The correlator (weight learning), the test port, the
real-number model, the layout and the logic's flow are later issues; everything not met or not built yet stands
on `signoff/pending`.

## Block diagram

```
 vinp/vinn -> [bootstrap x2] -> [mdac: pair A, pair B, comparator input mux] <-> [opamp + SC CMFB]
                                  ^ refp refn vcm vcmi      | cin (vin in cycle 0, out after)
                                  ^ switch gates            v
 clk -> [phases: dclk, swap, non-overlap, drivers] <- levels -- [logic, SystemVerilog] <- cmp[3:0] <- [comparator x4]
                                                                   -> code, valid                   ^ thresholds
 [bias: beta multiplier + start-up] -> opamp, comparators                        [ladder] -----------+ and vcm, vcmi
```

Leaf blocks, one hand-written SPICE subcircuit each: `cells/bootstrap.sp`, `cells/opamp.sp`, `cells/mdac.sp`,
`cells/comparator.sp`, `cells/ladder.sp`, `cells/bias.sp`, `cells/phases.sp`; `cells/adc.sp` is the analog top.
The logic is synthesisable SystemVerilog in `rtl/` (sequencer, 31-bit LFSR, dither encoder, backward-recursion
correction with preset weights); `sim/lawfulresidue_cosim.v` wraps it for ngspice's d_cosim (Verilator).

## Results

All figures: the sign-off run `make test` of commit ce85a0b on a clean clone (`.ci/run`, CI=true, empty HOME;
31 min 55 s on 8 cores), schematic netlists, at the corner named. Verdict of that run: SIGNOFF OPEN (every
failure stands on `signoff/pending`). More figures, per block, in `doc/datasheet.md`.

| row (limit) | bench.figure | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| dc_levels (<= 3 LSB) | converter_dc.max_err_lsb | 0.952 | 0.000 | 1.429 | met |
| dc_levels_tt (<= 3 LSB, first cut) | converter_dc.max_err_lsb | 0.952 | | | met |
| power (<= 4 mW at tt) | converter_dc.power_mw | 0.968 | (0.654) | (1.444) | met |
| opamp_pm (>= 55 deg) | amp_loop.pm_deg | 67.1 | 74.7 | 62.3 | met on the schematic; extracted core not built |
| comp_offset_sigma (<= 6 mV, 50 samples) | comp_offset.offset_mv | 2.87 | | | met |
| gain_err_a (+-2 %) | residue.gain_err_a_pct | -0.109 | -0.003 | -0.261 | met on the schematic |
| gain_err_b (+-2 %) | residue.gain_err_b_pct | -0.417 | -0.297 | -0.600 | met on the schematic |
| model_match (<= 1 LSB) | converter_dc.model_diff_lsb | | | | not built (model) |
| sndr (>= 58 dB), inl (<= 1 LSB) | model.sndr_db, model.inl_lsb | | | | not built (model) |
| total_power_mw (<= 4 mW) | power + logic_power | | | | not built (logic flow) |
| comp_thresholds (<= 25 mV) | comp_thresholds.max_threshold_err_mv | 0.22 | 0.22 | 0.22 | met |
| phase rows (dclk <= 10 ns, swap >= 6 ns, non-overlap >= 1 ns, settling >= 145 ns) | phases.* | 5.60, 8.43, 1.69, 150.4 | 7.34, 10.61, 2.16, 145.2 | 4.48, 6.78, 1.38, 153.6 | met |
| logic_tests (0 failures) | logic_tb.failures | 0 | | | met |
| bootstrap_stress (margin >= 0 V) | bootstrap.stress_margin_v | -0.20 | -0.34 | +0.02 | not met (pending) |

Codes of the eight levels -7/8 .. +7/8 at tt: 77 202 326 450 573 698 822 947 (converter_dc, tt, ce85a0b).

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace (on the machine's PATH; it is not part of this
repository). Its last line is the verdict, and only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN
means every failure stands on `signoff/pending` with its reason. The configuration is `signoff/lawfulresidue.toml`
(kind models), which includes `signoff/lawfulresidue.limits.toml`, an exact copy of the locked specification.

## Commands

- `make demo`: converts the eight DC levels at the typical corner (the converter_dc bench through `signoff sim`,
  about half an hour) and prints the codes.
- `make test`: the tests and the sign-off (`signoff run signoff/lawfulresidue.toml`: every bench at every corner,
  the logic bench); its report is `build/signoff/lawfulresidue/report.json`.
- `make sim BENCH=residue CORNER=tt`: one bench at one corner while designing.
- `make lint`, `make synth`, `make logic_tb`, `make cosim`: the logic alone.

`.ci/run` installs what is missing, runs `make test`, prints `signoff/pending` and its own duration.

## Documents

- `doc/datasheet.md`: the figures of every block and of the converter, with the run that made each.
- `doc/design_review.rst`: the design-review findings DR1..DR11, the run that covers each and its state.
- `doc/design_review.rst`: the cases of the second review of the plan, with what was found for each.
- `doc/failures.md`: each design failure met, its cause and its fix.
- `doc/logic.md`, `doc/comparator.md`, `doc/converter_dc.md`: notes on the logic, the comparator and the
  whole-converter bench.
