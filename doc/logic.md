# lawfulresidue logic

Synthesisable SystemVerilog in `rtl/`, one module a file: `seq` (cycle counter, pair alternation, sampling, valid
timing), `lfsr` (31-bit PN generator), `dither` (decision level, PN dither, DAC bits of each pair), `correct`
(backward recursion, output code), top `lawfulresidue_logic`; constants in `lawfulresidue_pkg`. Not built yet:
the weight correlator, the serial test port and the test-mode dithering rules; `tdo` and `tframe` are held at 0.

## Interface

| port | dir | meaning |
|---|---|---|
| dclk | in | clk + 6 ns; every register takes the rising edge |
| reset | in | asynchronous, active high; puts the sequencer in cycle 11, so the first dclk after it starts cycle 0 |
| start | in | high: convert continuously; a conversion runs when start is high at the dclk that starts its cycle 0 |
| test_en | in | test mode: `zero` takes it at the dclk that starts cycle 0 and holds it for the conversion; pair A samples vcm |
| cmp[3:0] | in | comparators latched at clk rise: [0] -3/8, [1] -1/8, [2] +1/8, [3] +3/8 (1: x above) |
| pair_b | out | 1: pair B amplifies (even cycles), 0: pair A (odd cycles) |
| in_sample | out | cycle 0: pair A samples, the comparator mux looks at the input pins |
| zero | out | test_en as loaded at the start of cycle 0 |
| dacA[3:0], dacB[3:0] | out | {C2 -, C2 +, C1 -, C1 +}; neither bit of a capacitor: vcm; never both |
| code[9:0] | out | output code, held between valid pulses |
| valid | out | high for cycle 0 of conversion n+2 when conversion n ran |
| tdo, tframe | out | 0 (serial test port not yet built) |

Parameters `A_PRESET`, `B_PRESET`: weights a_A, a_B, unsigned, 30 fractional bits (0.5 = 2^29 = 536870912), at
most 0.99 (elaboration error above).

## Sequence

A conversion is 12 dclk cycles. Cycle 0: A samples, B amplifies the spare step 12 (it dithers too). Cycle k = 1..11:
the pair of k's parity amplifies step k (A odd, B even). At the dclk that starts cycle k the comparators hold d(k)
(d12 at cycle 0); the logic counts the ones (t), draws a PN bit when t = 1..3, and sets the DAC bits of the pair
that amplifies in cycle k; the other pair's bits stay, as that pair amplifies until the analog swap.

| t | inj (VREF) | dither | DAC bits |
|---|---|---|---|
| 0 | -1 | 0 | C1 -, C2 - |
| 1 | -1/2 + PN/2 | PN | -1: C1 -, C2 -; 0: vcm |
| 2 | PN/2 | PN | one capacitor, C1 and C2 in turn (one toggle for both pairs) |
| 3 | +1/2 + PN/2 | PN | 0: vcm; +1: C1 +, C2 + |
| 4 | +1 | 0 | C1 +, C2 + |

## Correction

D12 = (t12 - 2)/2, then D(k) = inj(k) + a_X(k) D(k+1) for k = 11..1, X(k) the pair of step k, one multiply a
cycle during the next conversion (D: 32 bits, 24 fractional; product truncated). code = clip(floor(512.5 + 256
D1), 0, 1023), that is round(512 + 512 x1) with x1 = D1/2; pair A holds x1 = (31/32) x, so +-VREF lands on
16..1008 (design review DR12). Latency: the code of the sample taken in cycle 0 of
conversion n comes with valid at cycle 0 of conversion n+2 (24 dclk cycles, 4 us at 6 MHz). DR9: no valid for the
first conversion after reset or after start rises (its backward pass covers a conversion that never ran).

Presets for a stage x(k+1) = g x(k) - h inj(k) with gains gA, gB and injection gains hA, hB: the recursion
reconstructs the stage exactly when D(k) stands for (g/h) x(k) of step k's pair, which needs
a(k) = h(k+1) / (h(k) g(k+1)), with step k+1 on the other pair:

    a_A (odd k)  = hB / (hA gB)        a_B (even k) = hA / (hB gA)

Each weight holds the gain of the *other* pair. The code scale is then gA / (2 hA) (the code scale absorbs it).
For g = 2, h = 1 both are 0.5. A bench that derives presets from block simulations must use these forms.

## Builds (Makefile)

- `make lint`: `verilator --lint-only -Wall` of the logic and of the cosim wrapper, no waivers.
- `make synth`: Yosys `read_slang` and `synth -top lawfulresidue_logic` (log in build/synth.log).
- `make logic_tb`: the command bench (tests/), `verilator --binary --timing`; prints `failures = N`, `cases = M`.
- `make cosim [COSIM_DIR=build/cosim A_PRESET=.. B_PRESET=..]`: the d_cosim library
  `$(COSIM_DIR)/lawfulresidue_cosim.so` through `ngspice vlnggen`.
- `make cosim_smoke`: sim/cosim_smoke.sp on that library.

The cosim wrapper `sim/lawfulresidue_cosim.v` has one input vector din = {test_en, start, reset, cmp[3:0], dclk}
and one output vector dout = {tframe, tdo, valid, code, dacB, dacA, zero, in_sample, pair_b}. vlnggen's shim takes
each vector most significant bit first: the first node of a d_cosim list is din[7] (test_en) and dout[23]
(tframe), the last din[0] (dclk) and dout[0] (pair_b).

## Figures

Command bench logic_tb, corner tt (no corner bears on it), commit fc60db3: failures = 0, cases = 87440; 429
codes a run checked against the stage input, worst error 0 LSB (ideal stage) and 1 LSB (skewed stage,
gA 1.97, gB 1.985, hA 0.99, hB 1.005; presets 549123748 and 536911587).

Cosim smoke deck sim/cosim_smoke.sp (ngspice-45, commit fc60db3): pair_b period 333.334 ns, in_sample and valid
period 2000 ns, valid width 166.667 ns, first valid 24 dclk cycles after the first dclk following reset, output
0.9 ns after the dclk crossing (adc_bridge 0.1 ns, d_cosim 0.5 ns, dac_bridge half of a 0.5 ns edge).

Synthesis (Yosys 0.69, generic cells, commit fc60db3): 982 cells, 158 flip-flops with the default weights 0.5
(the weight multiply folds to a shift); 4267 cells with the skewed presets above, where the 32 x 33 multiplier is
real. Not yet mapped to a standard-cell library.
