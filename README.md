# lawfulresidue

lawfulresidue is a 10-bit, 0.5 MS/s cyclic (algorithmic) ADC on SKY130 for the baseband of a narrowband radio
receiver. One fully differential opamp and two alternating capacitor pairs run a dithered 1.5-bit MDAC every clock
cycle (6 MHz clock, twelve cycles a conversion); linearity is to come from background calibration by
signal-dependent PN dithering, not from precise parts. Inputs: a differential signal of 1.6 Vpp around 0.9 V
through 200 ohm, a bench reference of 0.8 V (refp 1.3 V, refn 0.5 V), clk, reset, start and test_en; supply 1.7 to
1.9 V, -40 to 105 C. Outputs: code[9:0] with a valid strobe (the serial test port is not built yet).

The whole converter runs on transistors with preset weights derived from block simulations at the same corner;
the opamp and the mdac are drawn (`layout/`), signed off for DRC, LVS and extraction, and every bench simulates
their extracted netlists. Weight learning (the correlator), the test port, the real-number model and the logic's
flow are not built yet; everything not met or not built stands on `signoff/pending`.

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

All figures: the sign-off run `make test` of commit 893866c on a clean clone (`.ci/run`, CI=true, empty HOME;
81 min 32 s on 8 cores), opamp and mdac extracted (capacitance), the other blocks' schematics with estimated wire
loads, at the corner named. Verdict of that run: core OPEN, lawfulresidue SIGNOFF OPEN (every failure on
`signoff/pending`). Commits after it change documents and one cell comment only. More figures in
`doc/datasheet.md`.

| row (limit) | bench.figure | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| opamp_pm (>= 55 deg, extracted) | amp_loop.pm_deg | 63.0 | 69.7 | 59.8 | met |
| comp_offset_sigma (<= 6 mV, 50 samples) | comp_offset.offset_mv | 3.04 | | | met |
| gain_err_a (+-2 %, extracted) | residue.gain_err_a_pct | -0.594 | -0.503 | -0.537 | met |
| gain_err_b (+-2 %, extracted) | residue.gain_err_b_pct | -0.644 | -0.506 | -0.767 | met |
| dc_levels (<= 3 LSB, extracted) | converter_dc.max_err_lsb | 0.776 | 0.481 | 0.882 | met |
| power (<= 4 mW at tt) | converter_dc.power_mw | 1.03 | | | met |
| model_match, sndr, inl, total_power_mw | | | | | not built (model, logic flow) |
| opamp_offset_sigma (<= 2 mV, 30 samples) | amp_loop.offset_mv | 1.69 | | | met |
| opamp_tau (<= 8 ns) | amp_settle.tau_ns | 4.99 | 6.07 | 5.45 | met |
| opamp_powerup_cm (<= 20 mV) | amp_powerup.cm_err_mv | 10.2 | 9.0 | 14.1 | met |
| comp_thresholds (<= 25 mV) | comp_thresholds.max_threshold_err_mv | 0.22 | 0.22 | 0.22 | met |
| phase rows (dclk <= 10 ns, swap >= 6, non-overlap >= 1, settling >= 145) | phases.* | 5.64, 8.47, 1.71, 150.3 | 7.39, 10.69, 2.20, 145.03 | 4.50, 6.81, 1.39, 153.5 | met |
| testmode rows | testmode.* | met | met | met | met (first-step output 1.60 mV at worst) |
| overrange_clip_high (>= 1000 at +1.15) | overrange.code_over_p | 1023 | 1023 | 1023 | met |
| overrange_clip_low (<= 24 at -1.15), overrange_recovery (<= 3 LSB) | overrange.code_over_m, recover_err_lsb | 0, 3.28 | 368, 203 | 0, 4.28 | pending (design review R9) |
| bootstrap_stress (margin >= 0 V) | bootstrap.stress_margin_v | -0.20 | -0.34 | +0.02 | pending |
| logic_tests (0 failures) | logic_tb.failures | 0 | | | met |
| core: drc, lvs, pex (signoff/core.toml) | | clean | | | met; core_pm judged on the schematic only (pending) |

Codes of converter_dc at tt (same run) for x = -1, -0.688, -0.43, -0.172, +0.172, +0.43, +0.688, +1:
17 171 298 426 597 725 852 1008.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace (on the machine's PATH; it is not part of this
repository). Its last line is the verdict, and only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN
means every failure stands on `signoff/pending` with its reason. The configurations: `signoff/lawfulresidue.toml`
(kind models, every bench), which includes `signoff/lawfulresidue.limits.toml`, an exact copy of the locked
specification, and `signoff/core.toml` (kind analog: the drawn opamp and mdac, drc, lvs, pex, a layout fault).

## Commands

- `make demo`: converts the eight DC levels at the typical corner (the converter_dc bench through `signoff sim`,
  about an hour on the extracted core) and prints the codes.
- `make test`: `make layout`, then the sign-off of both configurations (`signoff run signoff/core.toml`, then
  `signoff run signoff/lawfulresidue.toml`: every bench at every corner, the logic bench); reports in
  `build/signoff/core/` and `build/signoff/lawfulresidue/report.json`.
- `make layout`: draws the core (`layout/core.py`, klayout.db on `$PYTHON_EXE`) into `build/layout/`.
- `make crossings`, `make mismatch`: sweeps outside CI (crossed corners, mismatch); results in the datasheet.
- `make amp_op CORNER=tt`: the opamp's per-device saturation margins (schematic only).
- `make sim BENCH=residue CORNER=tt`: one bench at one corner while designing.
- `make lint`, `make synth`, `make logic_tb`, `make cosim`: the logic alone.

`.ci/run` installs what is missing, runs `make test`, prints `signoff/pending` and its own duration.

## Documents

- `doc/datasheet.md`: the figures of every block and of the converter, with the run that made each.
- `doc/design_review.rst`: every design-review finding, its severity, fix, the run that covers it and its state.
- `doc/failures.md`: each design failure met, its cause and its fix.
- `doc/logic.md`, `doc/comparator.md`, `doc/converter_dc.md`: notes on the logic, the comparator and the
  whole-converter bench.
