# lawfulresidue

lawfulresidue is a 10-bit, 0.5 MS/s cyclic (algorithmic) ADC on SKY130 for the baseband of a narrowband radio
receiver. One fully differential opamp and two alternating capacitor pairs run a dithered 1.5-bit MDAC every clock
cycle (6 MHz clock, twelve cycles a conversion); linearity comes from background calibration by signal-dependent PN
dithering: a shift-and-add correlator learns each pair's weight from the dither, no part is trimmed. In cycle 11
pair B samples zero, so the spare step that keeps the loop closed while pair A samples the input carries nothing of
the conversion before into step 1. Inputs: a differential signal of 1.6 Vpp around 0.9 V through 200 ohm, a bench
reference of 0.8 V (refp 1.3 V, refn 0.5 V), clk, reset, start and test_en; supply 1.7 to 1.9 V, -40 to 105 C.
Outputs: code[9:0] with a valid strobe, and a serial test port (tdo, tframe) that reports both learned weights,
their update counts and each comparator's count of ones after a fixed test-mode run.

The converter runs on transistors with the opamp and the mdac drawn (`layout/`, signed off for DRC, LVS and
extraction) and every bench simulating their extracted netlists; the transistor benches hold calibration at weights
derived from block simulations at the same corner. A real-number SystemVerilog model (`model/`) runs the same logic
with the block figures of each corner and carries the long calibrating runs (SNDR, INL). The logic goes through the
kit's OpenROAD flow on sky130hd. Everything not met or not built stands on `signoff/pending`.

## Block diagram

```
 vinp/vinn -> [bootstrap x2] -> [mdac: pair A, pair B, comparator input mux] <-> [opamp + SC CMFB]
                                  ^ refp refn vcm vcmi      | cin (vin in cycle 0, out after)
                                  ^ switch gates            v
 clk -> [phases: dclk, swap, non-overlap, drivers] <- levels -- [logic, SystemVerilog] <- cmp[3:0] <- [comparator x4]
                                                                   -> code, valid, tdo, tframe      ^ thresholds
 [bias: beta multiplier + start-up] -> opamp, comparators                        [ladder] -----------+ and vcm, vcmi
```

Leaf blocks, one hand-written SPICE subcircuit each: `cells/bootstrap.sp`, `cells/opamp.sp`, `cells/mdac.sp`,
`cells/comparator.sp`, `cells/ladder.sp`, `cells/bias.sp`, `cells/phases.sp`; `cells/adc.sp` is the analog top.
The logic is synthesisable SystemVerilog in `rtl/` (sequencer, 31-bit LFSR, dither encoder, backward-recursion
correction, correlator, test port); `sim/lawfulresidue_cosim.v` wraps it for ngspice's d_cosim (Verilator) with
calibration held. The model is `model/` (one block a module) with its bench `benches/model.py`; the logic's flow is
`flow/`.

## Results

All figures: the sign-off run `make test` of commit ecd2687 on a clean clone (`.ci/run`, CI=true, empty HOME; 43 min
28 s on 8 cores), opamp and mdac extracted (capacitance), the other blocks' schematics with estimated wire loads, at
the corner named; "model" marks the real-number model's figures. Verdict of that run: core SIGNOFF PASS,
lawfulresidue SIGNOFF OPEN (every failure on signoff/pending: logic_power, over-range clip_low at ss_cold and
recovery at tt and ss_cold; every planted fault caught). The sign-off runs of 78770c6 and f866f44, before valid was
withheld for the first conversion after reset or start, printed the same analog and model figures. Later commits
change documents only. More figures in `doc/datasheet.md`.

| row (limit) | bench.figure | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| sndr (>= 58 dB, model, adverse cases, from reset weights) | model.sndr_db | 59.91 | 60.38 | 59.37 | met |
| inl (<= 1 LSB, model; stretch 0.5) | model.inl_lsb | 0.156 | 0.150 | 0.137 | met (stretch met) |
| dc_levels (<= 3 LSB, extracted) | converter_dc.max_err_lsb | 0.484 | 0.277 | 0.300 | met |
| valid_codes (<= 3 LSB: every code that carries valid, a restart from full supply included) | converter_dc.valid_err_lsb | 0.484 | 0.277 | 0.300 | met |
| model_match (<= 1 LSB) | converter_dc.model_diff_lsb | 1 | 0 | 0 | met |
| power (<= 4 mW at tt) | converter_dc.power_mw | 1.022 | | | met |
| total_power_mw goal (<= 4 mW) | power + logic_power | 1.423 | | | met |
| opamp_pm (>= 55 deg, extracted, bias block's current) | amp_loop.pm_deg | 62.4 | 71.8 | 57.4 | met |
| comp_offset_sigma (<= 6 mV, 50 samples) | comp_offset.offset_mv | 3.00 mV | | | met |
| gain_err_a / gain_err_b (+-2 %, extracted) | residue.gain_err_*_pct | -0.193 / -0.635 | -0.295 / -0.494 | +0.034 / -0.734 | met |
| step 1's memory of the conversion before (no row) | residue.step1_memory_mv | 0.055 mV | 0.159 mV | 0.073 mV | |
| opamp rows (offset 30 samples, tau, power-up CM) | amp_loop, amp_settle, amp_powerup | 1.69 mV; 4.74 ns; 10.2 mV | 7.36 ns; 10.0 mV | 5.90 ns; 13.9 mV | met |
| comp_thresholds (<= 25 mV), comp_decide (<= 4 ns) | comp_thresholds.* | 0.25, 0.955 | 0.25, 1.148 | 0.25, 0.792 | met |
| phase rows (dclk <= 10 ns, swap >= 6, non-overlap >= 1, settling >= 145) | phases.* | 5.63, 8.47, 1.69, 150.30 | 7.39, 10.66, 2.17, 145.03 | 4.50, 6.79, 1.38, 153.48 | met |
| overrange_clip_high, overrange_clip_low, overrange_recovery (+-1.15 and +-1.5 VREF) | overrange.* | 1023, 0, 4.28 | 1023, 192, 21.28 | 1023, 0, 1.28 | clip_low and recovery pending (R9, R16, R18) |
| bootstrap_ron, bootstrap_stress (by oxide class) | bootstrap.* | 117 ohm, +0.026 V | 116 ohm, +0.019 V | 134 ohm, +0.046 V | met |
| logic_tests, logic_reset (0 failures) | logic_tb, logic_reset | 0 of 14328805, 0 of 488 | | | met |
| logic flow at 12 MHz (slack >= 0 ns, no violation) | logic_flow.* | setup +0.459 / +3.567 ns, hold +1.026 / +0.143 ns (slow / fast library); 0 route, 0 antenna violations | | | met |
| logic_power (<= 0.3 mW budget) | logic_flow.power_mw | 0.401 (activity of the routed netlist; vectorless 0.773) | | | pending |
| core: drc, lvs, pex, core_pm (signoff/core.toml) | core_loop.pm_deg | clean; 62.38 deg | 71.77 deg | 57.39 deg | met (the drawn opamp and mdac alone) |
| stretch: fast_sndr (>= 58 dB, model at 1 MS/s) | model.sndr_fast_db | 60.05 | 60.58 | 59.38 | met |
| stretch: fast_dc_levels (<= 3 LSB, 12 MHz, `make converter_fast`, 25d1c15) | converter_fast.max_err_lsb | 0.484 | no figure | 0.300 | outside CI; ss_cold fails (pending, failure notes) |

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace (on the machine's PATH; it is not part of this
repository). Its last line is the verdict, and only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN
means every failure stands on `signoff/pending` with its reason. The configurations: `signoff/lawfulresidue.toml`
(kind models, every bench), which includes `signoff/lawfulresidue.limits.toml`, an exact copy of the locked
specification, and `signoff/core.toml` (kind analog: the drawn opamp and mdac, drc, lvs, pex, their loop alone with
the loads the undrawn blocks present (core_loop), a layout fault).

## Commands

- `make test`: `make layout`, then the sign-off of both configurations at once (`signoff run signoff/core.toml`
  and `signoff run signoff/lawfulresidue.toml`: every bench at every corner, the model, the logic's benches and
  flow, the planted faults); the core's report prints first, the converter's verdict last; reports in
  `build/signoff/core/` and `build/signoff/lawfulresidue/report.json`.
- `make demo`: converts the eight DC levels at the typical corner (converter_dc through `signoff sim`, about 9
  minutes on four cores with the extracted core: signoff sim on c4a2100) and prints the codes.
- `make sim BENCH=residue CORNER=tt`: one bench at one corner while designing; `make model` likewise for the model
  bench.
- `make layout`: draws the core (`layout/core.py`, klayout.db on `$PYTHON_EXE`) into `build/layout/`.
- `make flow`: the logic through the stock OpenROAD flow (`flow/run.sh`, results in `build/flow/`).
- `make crossings`, `make mismatch`, `make converter_fast`: outside CI (crossed corners, mismatch, the whole
  converter at 12 MHz); results in the datasheet.
- `make model_testmode`, `make model_match FIGURES=FILE`: test mode on the model to the frame's end, the frame decoded
  from tdo and checked field by field against the logic; the eight levels on the model.
- `make plots`: the datasheet's plots from a `make test` run (matplotlib).
- `make amp_op CORNER=tt`: the opamp's per-device saturation margins (schematic only).
- `make lint`, `make synth`, `make logic_tb`, `make reset_test`, `make cosim`, `make replay`: the logic alone.

`.ci/run` installs what is missing, runs `make test`, prints `signoff/pending` and its own duration.

## Documents

- `doc/datasheet.md`: the converter's and every block's figures, with the run that made each, and CI's cost.
- `doc/design_review.rst`: every design-review finding, its severity, fix, the run that covers it and its state.
- `doc/failures.md`: each design failure met, its cause and its fix.
- `doc/logic.md`, `doc/model.md`, `doc/converter_dc.md`, `doc/thresholds.md`, `doc/comparator.md`: the logic
  (correlator, test port, flow), the real-number model, the whole-converter bench, the threshold searches, the
  comparator.
