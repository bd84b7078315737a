# lawfulresidue logic

Synthesisable SystemVerilog in `rtl/`, one module a file: `seq` (cycle counter, pair alternation, sampling, valid),
`lfsr` (31-bit PN generator), `dither` (decision level, PN dither, DAC bits), `correct` (backward recursion, code),
`correlate` (learned weights a_A, a_B, d pipeline, gears, hold), `test_port` (test window, counts, frame), `cgate`
(clock gate: latch on dclk low, AND), top `lawfulresidue_logic`; constants in `lawfulresidue_pkg`.

## Interface

| port | dir | meaning |
|---|---|---|
| dclk | in | clk + 6 ns; every register takes the rising edge |
| reset | in | asynchronous, active high; puts the sequencer in cycle 11, so the first dclk after it starts cycle 0; loads the presets |
| start | in | high: convert continuously; a conversion runs when start is high at the dclk that starts its cycle 0 |
| test_en | in | test mode: `zero` takes it at the dclk that starts cycle 0; pair A samples vcm; opens the test window |
| hold | in | 1: a_A and a_B stay as they are (benches on transistors, design review DR8); 0: they learn |
| cmp[3:0] | in | comparators latched at clk rise: [0] -3/8, [1] -1/8, [2] +1/8, [3] +3/8 (1: x above) |
| pair_b | out | 1: pair B amplifies (even cycles), 0: pair A (odd cycles) |
| in_sample | out | cycle 0: pair A samples, the comparator mux looks at the input pins |
| zero | out | test_en as loaded at the start of cycle 0 |
| bzero | out | cycle 11: pair B samples zero (plates on vcm), in every mode |
| dacA[3:0], dacB[3:0] | out | {C2 -, C2 +, C1 -, C1 +}; neither bit of a capacitor: vcm; never both |
| code[9:0] | out | output code, held between valid pulses |
| valid | out | high for cycle 0 of conversion n+2 when conversion n and the one before it ran; none for the first conversion after reset or after start rises |
| tdo | out | test frame, one bit a dclk, MSB first; 0 outside a frame |
| tframe | out | high for the 200 dclks of a frame |

Every output is a register and 0 during reset. Parameters `A_PRESET`, `B_PRESET`: reset weights a_A, a_B, unsigned,
30 fractional bits (0.5 = 2^29 = 536870912), within 1/4 .. 3/4 (elaboration error outside). The learned weights are
`u_correlate.a_a`, `u_correlate.a_b`: unsigned, one integer bit, WAF = 32 fractional bits.

Internal signals between the modules:

| signal | from | to | meaning |
|---|---|---|---|
| cyc_next | seq | all | the cycle that the coming dclk starts |
| ran_now, ran_pass | seq | correlate, test_port | the running conversion ran; the conversion in the backward pass ran |
| t, inj2, dithers, pn | dither, lfsr | correct, correlate | decision level, 2 inj, the step dithers, its PN bit |
| dk, injk | correct | correlate | D(k) just computed and 2 inj(k) of its step |
| a_a, a_b | correlate | correct, test_port | learned weights |
| upd_a, upd_b | correlate | test_port | an update lands at this dclk |
| dk_en | correlate | correct | the coming dclk computes D(k) of a dithered step k <= 7: load dk, injk |
| restart, first_win, skip1 | test_port | correlate, top, dither | window opens; window's first conversion; step 1 injects 0 |

## Sequence

A conversion is 12 dclk cycles. Cycle 0: A samples, B amplifies the spare step 12. Cycle k = 1..11:
the pair of k's parity amplifies step k (A odd, B even); the other pair samples its output, except in cycle 11,
where B samples zero (bzero). At the dclk that starts cycle k the comparators hold d(k) (d12 at cycle 0); the
logic counts the ones (t, bubble-proof), draws a PN bit when t = 1..3, and sets the DAC bits of the pair that
amplifies in cycle k; the other pair's bits stay, as that pair amplifies until the analog swap.

| t | inj (VREF) | dither d | inj2 (PN +1 / -1) | DAC bits |
|---|---|---|---|---|
| 0 | -1 | 0 | -2 / -2 | C1 -, C2 - |
| 1 | -1/2 + PN/2 | PN | 0 / -2 | -1: C1 -, C2 -; 0: vcm |
| 2 | PN/2 | PN | +1 / -1 | one capacitor, C1 and C2 in turn (one toggle for both pairs) |
| 3 | +1/2 + PN/2 | PN | +2 / 0 | 0: vcm; +1: C1 +, C2 + |
| 4 | +1 | 0 | +2 / +2 | C1 +, C2 + |

| cycle | bzero | pair B |
|---|---|---|
| 1, 3, .. 9 | 0 | samples A's output x(k+1) |
| 2, 4, .. 10 | 0 | amplifies step k |
| 11 | 1 | samples zero |
| 0 | 0 | amplifies zero: the spare step 12 |

bzero: set at the dclk that starts cycle 11, cleared at the dclk that starts cycle 0; 0 in reset.

Spare step 12: inj = 0 (inj2 = 0, DAC bits 0000), no dither, no PN bit, no C1/C2 toggle; D12 comes from t of d12
all the same (Correction). Nobody decides its output, and step 1 keeps about 0.4 % of it through the core's
wiring, so that output must not follow the conversion before: from zero it is the same in every conversion. Hazard: bzero is 0 in reset, so the first conversion after reset amplifies whatever pair B held; its code carries no valid.

Test mode (design review DR1): on every other test conversion (the second, fourth, ... after test_en is first
loaded) step 1 injects 0 without dither and draws no PN bit, so x2 = 0 and pair B's steps dither as well.

## Correction

Stage x(k+1) = g x(k) - h inj(k); with D(k) standing for (g/h) x(k) of step k's pair, about 2 x(k):

| quantity | value |
|---|---|
| D12 | xhat12 = (t12 - 2)/2: -1, -1/2, 0, +1/2, +1 for t = 0..4 |
| D(k), k = 11..1 | inj(k) + a_X(k) D(k+1), X(k) = A for odd k, B for even k |
| code | clip(floor(512.5 + 256 D1), 0, 1023), that is round(512 + 512 x1) with x1 = D1/2 |

Schedule (one multiply a cycle): the injections of conversion n fill `inj_cur` as they are taken and move to
`inj_pass` at the dclk that starts cycle 0 of conversion n+1, where D is loaded with D12. The dclk that starts cycle
j = 1..11 of conversion n+1 computes D(12-j) with the weight of its pair (A when j is odd); the dclk that starts cycle
0 of conversion n+2 registers the code, with valid. Formats: D signed, 32 bits, 24 fractional; weights 33 bits, 32
fractional; the product floored to 24 fractional bits (below 2^-24 a step). Pair A holds x1 = (31/32) x, so +-VREF
lands on 16..1008 (design review DR12). Latency: 24 dclk cycles, 4 us at 6 MHz. valid (DR9): none for the first
conversion after reset or after start rises (after reset that conversion amplifies what pair B held through reset
while the CMFBs settle from their precharge), so the first valid comes 36 dclk cycles after that conversion's cycle 0;
none for a conversion that did not run; once start falls, the codes of the conversions that ran still come out.

Weights that reconstruct a stage with gains gA, gB and injection gains hA, hB exactly:

    a_A (odd k) = 1/rho_A = hB / (hA gB)        a_B (even k) = 1/rho_B = hA / (hB gA)

Each weight holds the gain of the other pair; the code scale is gA / (2 hA). For g = 2, h = 1 both are 0.5.

## Correlator

On each dithered step k <= 7 (four or more decisions behind it) of the conversion whose pass runs:

    a_X(k) += mu d(k) (D(k) - b(k)),   b(k) = inj(k) - d(k)/2, the step's base injection (-1/2, 0, +1/2)

| item | choice |
|---|---|
| timing | D(k) computed at the dclk that starts cycle 12-k, the update at the next (cycles 6..11 for k = 7..2, cycle 0 of n+2 for k = 1) |
| d(k) | {dithered, PN} of steps 1..7 kept in `d_cur` as taken, copied to `d_pass` at cycle 0 (design review R13: the encoder's present PN belongs to the next conversion) |
| gate | no update when the pass's conversion did not run (the pass during the first conversion after reset or start rise, DR9), during the test window's first conversion, or with hold high; the first conversion's own pass updates |
| arithmetic | d (D - b) is a sign flip; the shift by m - 8 is rounded half up (never floored) to 32 fractional bits (design review R14) |
| range | a_A, a_B saturate at 1/4 and 3/4 (D stays within its integer bits) |
| reset | A_PRESET, B_PRESET; entering test mode reloads them, hold or not |

Why b(k) is taken off: b(k) is set by t(k) before d(k) is drawn, so E[d b] = 0 and the fixed point is unchanged,
but D(k) alone (|x| < 3/8 on a dithered step) has a variance of about 0.19, while D(k) - b(k) = 2x - b + (error)
is uniform over +-1/4, about 0.021.

Mean update: E[d (D - b)] = (rho/2)(1/rho - a): restoring rate about mu a step, zero at a = 1/rho.

### Gears

mu = 2^-m, m = floor(log2 n) + 1 clipped to 8..21, n = passes that ran since reset or test entry (stops at 2^20):

| gear | mu | passes n |
|---|---|---|
| fast | 2^-8 | 0 .. 255 |
| ... | 2^-(L+1) | 2^L .. 2^(L+1) - 1, L = 8..19 (halves at each doubling) |
| fine | 2^-21 | from 2^20 on |

Sizing (scalar model of the recursion: mean and variance through the gears from an error of 0.03, noise variance
0.021, restoring rho/2 = 1.06 for A and 0.94 for B; updates a conversion measured in logic_tb: A 1.91, B 1.50 on a
uniform input over full scale):

| figure | pair A | pair B |
|---|---|---|
| error sd after 2^20 conversions, these gears | 1.06e-4 | 1.25e-4 |
| floor of any estimator over those updates, sqrt(var / N) / (rho/2) | 0.97e-4 | 1.23e-4 |
| the same floor with D(k) alone (variance 0.19) | 2.9e-4 | 3.7e-4 |
| best single gear change (2^-15 for 2^17 conversions, then 2^-19) | | 1.54e-4 (worse pair) |
| error sd after N_TEST = 2^16 conversions | 4.2e-4 | 5.0e-4 |
| mean error left after 2^20 conversions | 2e-8 | 1.6e-6 |

So 2e-4 sits 1.6 to 1.9 sd out after 2^20 conversions: the updates that k <= 7 allows bound it, not the gears. A
weight error e costs about 512 e LSB at full scale: 0.06 LSB for one sd of pair B. The fine gear's time constant is
about 2^21 updates, 1.4e6 conversions (2.8 s at 0.5 MS/s); its steady jitter is about 7e-5.

## Clock gates

Registers that load in few cycles take dclk through `cgate`; each gate opens at every dclk where its registers
load, so they take the same values at the same dclks as on dclk itself. Every gate is also open while reset is high.

| registers | gate open |
|---|---|
| a_a / a_b | an update of that pair, or a restart |
| n_pass, d_pass | cycle 0 |
| d_cur | cycles 1..7 |
| dk, injk (correct's copies for the correlator) | dk_en: the D(k) of a dithered step k <= 7 |
| test port (all) | state RUN or FRAME, or cycle 0 |

Between updates the correlator's adders see a constant dk. The multiply takes d's low 27 bits and the weight's 32
fractional bits: |D| < 4 (weights within 1/4 .. 3/4, |inj| and |D12| <= 1), so d's top five bits copy its sign,
and a weight below 1 has a zero integer bit.

## Test mode and port

Window: opens at a cycle 0 with test_en high, the conversion before it run and this one running (never the first
conversion after reset or start, DR9); the correlator restarts from the presets with n = 0. The window is N_TEST =
2^16 conversions m .. m + N_TEST - 1 (start held high); their passes update the weights and count; the pass during
conversion m (of conversion m - 1) does not. Hits: each comparator's 1 decisions d1..d12 of the window's conversions
that ran after a conversion that ran. The frame starts at the dclk that starts cycle 1 of conversion m + N_TEST + 1
(after the window's last update), one bit a dclk, MSB first, tframe high for 200 dclks; then tdo = tframe = 0 until
test_en falls at a cycle 0 and rises again. With test_en and start high from reset, m = 1 and tframe rises at the
786457th dclk after reset.

| frame bits | field | format |
|---|---|---|
| 0 .. 15 | sync | 0xB4E2 |
| 16 .. 47 | a_A | unsigned, 30 fractional bits (A_PRESET's format) |
| 48 .. 79 | a_B | as a_A |
| 80 .. 99 | updates of pair A | count (at most 4 a conversion) |
| 100 .. 119 | updates of pair B | count (at most 3 a conversion) |
| 120 .. 139 | comparator 0 (-3/8) | count of 1 decisions (at most 12 a conversion: 786432 < 2^20) |
| 140 .. 159 | comparator 1 (-1/8) | as above |
| 160 .. 179 | comparator 2 (+1/8) | as above |
| 180 .. 199 | comparator 3 (+3/8) | as above |

tdo and tframe change just after a dclk rise; a tester samples them at the next clk rise.

## Builds (Makefile)

- `make lint`: `verilator --lint-only -Wall` of the logic and of the cosim wrapper, no waivers.
- `make synth`: Yosys `read_slang` and `synth -top lawfulresidue_logic` (log in build/synth.log).
- `make logic_tb`: the command bench (tests/logic_tb.sv, logic_run.sv, logic_conv.sv, logic_test.sv),
  `verilator --binary --timing`; prints `failures = N`, `cases = M`.
- `make reset_test`: Icarus (`iverilog -g2012`, tests/logic_reset.sv); prints `failures = N`, `cases = M`.
- `make cosim [COSIM_DIR=build/cosim A_PRESET=.. B_PRESET=..]`: the d_cosim library
  `$(COSIM_DIR)/lawfulresidue_cosim.so` through `ngspice vlnggen`; the wrapper ties hold = 1.
- `make cosim_smoke`: sim/cosim_smoke.sp on that library.

The cosim wrapper `sim/lawfulresidue_cosim.v` has one input vector din = {test_en, start, reset, cmp[3:0], dclk}
and one output vector of 25 bits, dout = {bzero, tframe, tdo, valid, code, dacB, dacA, zero, in_sample, pair_b}.
vlnggen's shim takes each vector most significant bit first: the first node of a d_cosim list is din[7] (test_en)
and dout[24] (bzero), the last din[0] (dclk) and dout[0] (pair_b). The replay (sim/replay_tb.sv) prints each dout
as seven hex digits.

## Bench cases

| run | stage | checks |
|---|---|---|
| ideal, skewed (logic_run) | g = 2, h = 1; gA 1.97, gB 1.985, hA 0.99, hB 1.005; presets, hold high | sequence (bzero in cycle 11 only, every dclk), dither table, spare step 0000 and its output 0 (all but the first conversion after reset), test mode's step 1, valid timing (none for the first conversion after each of two resets and a start rise), codes against a reference recursion and within 1 LSB of the stage input |
| converge (logic_conv) | gA 2.04, hA 1.04, gB 1.96, hB 0.96; reset weights 0.5; uniform input | every update strobe against the book-keeping (dithered steps k <= 7 of passes that ran, none during the first conversion after reset or start, none with hold); hold freezes both weights at every dclk, release moves them; after 2^20 conversions each weight within 2e-4 of 1/rho; the last 4096 codes within 1 LSB |
| test_mode (logic_test) | as converge, test_en high from reset, zero input | step 1 0000 and no PN on every other test conversion; update strobes; presets when the window opens; tframe 200 dclks at its dclk; every frame field against the book-keeping (sync, weights at the frame's start, within 3e-3 of 1/rho and moved, both update counts non-zero, four hit counts) |
| logic_reset (Icarus) | none | outputs 0 or 1 while reset is high with other inputs unknown, and over 40 conversions after it |

## Figures

valid withheld for the first conversion after reset or start rise (RTL of a02c7c8; runs on that commit): `make
logic_tb` failures = 0, cases = 14328805 (ideal and skewed runs: 430 codes each, worst 1 LSB, 449 spare outputs
checked at 0, three first conversions checked for no valid; converge errors 7.42e-05 / 1.02e-04; test_mode frame at
dclk 786457, a_A error 4.83e-04, a_B 2.31e-04), 56 s; `make reset_test` failures = 0 of 488; `make synth` 7756 cells,
650 flip-flops; `make cosim_smoke` cosim_smoke_ok = 1 (first valid 36.0 dclks after the first dclk following reset,
valid period 2000 ns, width 166.667 ns). The RTL of 0d856f3 (valid for the first conversion) under the same
logic_tb: 6 failures, valid out of turn at the three first conversions in each of the ideal and skewed runs. The
flow's figures of this RTL: the sign-off run of ecd2687 (Flow).

Earlier figures:

The spare step injecting 0 and bzero (RTL of 25d1c15; runs on that commit's working tree): `make logic_tb` failures =
0, cases = 14328815 (ideal and skewed runs: 433 codes each, worst 1 LSB, and 449 spare outputs checked at 0;
converge errors 7.42e-05 / 1.02e-04; test_mode frame at dclk 786457, a_A error 4.83e-04, a_B 2.31e-04), 1 min 2 s;
`make reset_test` failures = 0 of 488; `make synth` 7763 cells, 649 flip-flops (7747 and 648 on 801ca2a's RTL);
`make cosim_smoke` cosim_smoke_ok = 1 (bzero period 2000 ns, width 166.667 ns, falling as in_sample rises); `make
replay` on a 48-decision file: 72 edges, bzero only in cycle 11, dacB 0000 in cycle 0. A scratch copy of the RTL with
the old spare injection and bzero a cycle late: 4242 failures (bzero, dacB and spare-output checks). The flow's
figures of this RTL: the sign-off run of 78770c6 (Flow).

Command bench logic_tb, corner tt (no corner bears on it), commit 3442596: failures = 0, cases = 14317101; 433
codes a run checked against the stage (worst 1 LSB) in the ideal and skewed runs; converge: after 2^20 conversions
a_A 0.4708162 (1/rho_A 0.4709576, error -1.41e-4), a_B 0.5309701 (1/rho_B 0.5310458, error -7.6e-5), updates 1.913
and 1.501 a conversion, last 4096 codes within 1 LSB; test_mode: frame at dclk 786457, a_A error 6.25e-4, a_B
-7.26e-4, updates 155569 and 98407, hits 626175 504539 281948 159982. 2 min 4 s wall, 2.5 core-minutes with the
build (machine shared).

Bench logic_reset, corner tt, commit 3442596: failures = 0, cases = 488 (2.4 s).

Command bench logic_tb on 0269eff (before the clock gates), 86729a1 (clock gates) and 17894fb (dk copies, 27 x 33
multiply): the same output line for line (failures = 0, cases = 14317101; converge a_A error 7.42e-05, a_B
1.02e-04); logic_reset failures = 0 of 488 on 86729a1 and 17894fb. The activity run (tests/logic_power.sv) on the
RTL of the three: every output, a_a, a_b and n_pass the same at every change over 4611 dclks (VCDs compared in a
scratch run, not part of a bench).

Planted slip tests/faults/correlator_d_present.patch (design review R13) applied to a scratch copy of commit
3442596, `make logic_tb`: failures = 3432756 of 14317101 cases; update strobes off the book-keeping from the
second conversion on, both weights driven to the 3/4 bound (converge: a_A 0.7499997, a_B 0.7500000; frame a_A
0.749990, a_B 0.750000), settled codes up to 260 LSB off. 2 min 14 s wall. On 17894fb: failures = 3433077 of 14317101.

Cosim smoke deck sim/cosim_smoke.sp (ngspice-45, RTL of ec7fe7b): pair_b period 333.334 ns, in_sample and valid
period 2000 ns, valid width 166.667 ns, first valid 24 dclk cycles after the first dclk following reset, output
0.9 ns after the dclk crossing.

Synthesis (Yosys, generic cells, RTL of ec7fe7b, default presets): 8895 cells, 624 flip-flops. Not yet mapped to a
standard-cell library; the 32 x 34 multiply of `correct` is the one multiplier (27 x 33 since 17894fb).

## Flow (flow/, bench logic_flow)

`flow/run.sh` (`make flow`; the bench logic_flow in CI) runs the kit's stock OpenROAD flow
(`$FLOW_HOME/Makefile`, platform sky130hd, `flow/config.mk`) on the RTL list of the Makefile, then reads the routed
block one library at a time (`flow/report.tcl`).

| setting | value | reason |
|---|---|---|
| clock | dclk 83.333 ns (12 MHz) | the stretch rate; 6 MHz in use |
| derate | 5 % late, 5 % early; 0.25 ns uncertainty | |
| slow / fast library | ss 1.60 V -40 C / ff 1.95 V -40 C | below the 1.7 V floor / above the 1.9 V top |
| cmp input, setup | valid 5 ns before dclk | ss_cold: dclk 7.39 ns after clk, a decision 0.99 ns after it (phases, comp_thresholds, sign-off run of 893866c) |
| cmp input, hold | holds until period - 10 ns after dclk | the comparators keep their decision until the next clk; dclk lags clk by 10 ns at most |
| switch levels out | settled 6 ns after dclk | the swap comes at least 6 ns after dclk |
| synthesis | read_slang, -noabc | carry-lookahead adders |
| utilisation, density | 40 %, 0.60 | shorter wires, fewer repair buffers |
| clock tree buffers | clkbuf_2, _4, _8 | dclk is slow; the tree's own power counts |
| repair margins | setup 0.3 ns, hold 0.15 ns | |
| threads | 4 (FLOW_CORES) | detailed routing is most of the flow's time |
| power_mw | typical library, dclk 6 MHz, activity of the routed netlist in the activity run | |
| power_vectorless_mw | as power_mw, inputs toggling one cycle in ten, propagated | |
| activity run | tests/logic_power.sv, Icarus, kit cell models (flops unit delay, gates zero delay, so no glitch power): reset, then 384 conversions (4611 dclks), start high, hold low, test_en low, a 0.95 full-scale sine at 47/384 of fs, the converge run's skewed stage | normal conversions with calibration on; the RTL in the same run must give the same codes |

Figures, scratch `sh flow/run.sh` on 17894fb (2 threads, 8 cores shared; 30 min for the flow, most of it detailed
routing, then 4 min for the activity run): setup slack +0.273 ns (slow) and +3.586 ns (fast), hold slack +0.995 ns
(slow) and +0.153 ns (fast), 0 routing and 0 antenna violations, power 0.394 mW (sequential 0.070, combinational
0.270, clock 0.054 mW; 23076 pins annotated from the activity run, 2 not), vectorless 0.486 mW; over the
architecture's 0.3 mW budget (pending; attempts in the failure notes). The sign-off run of 07a4720, before the clock
gates, read 1.222 mW vectorless. Sign-off run of 1e8f3b9 (gates open during reset, 2 threads): +0.320 / +3.591 ns
setup, +0.969 / +0.136 ns hold, 0 violations, 0.393 mW (vectorless 0.738 mW), 47.4 min on a loaded machine; on 4
threads (scratch `signoff sim` of 355b9ab) the same figures in 25.9 min. Sign-off run of 78770c6 (bzero, the spare
step injecting 0; 4 threads): +0.456 / +3.641 ns setup, +0.996 / +0.138 ns hold, 0 violations, 0.401 mW (vectorless
0.762 mW), 23.5 min. Sign-off run of ecd2687 (valid withheld for the first conversion; 4 threads): +0.459 / +3.567 ns
setup, +1.026 / +0.143 ns hold, 0 violations, 0.401 mW (0.40091; vectorless 0.773 mW), 18.9 min.
