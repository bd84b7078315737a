# converter_dc: the whole converter on transistors at eight DC levels

Command bench `benches/converter_dc.py` (Python 3, numpy through the residue fit), declared in signoff/lawfulresidue.toml with
the seven leaf blocks in `cell`. It serves the rows dc_levels (max_err_lsb), power (power_mw), model_match (model_diff_lsb) and valid_codes
(valid_err_lsb). The over-range bench
`benches/overrange.py` shares its deck, recorder and replay (below). Both run ngspice through
`benches/ngspice_run.py` (decks at the corner, jobs, logs, figures, wrdata vectors), as the model bench does.

## What $SIGNOFF_NETLIST holds

The bench names the seven leaf blocks in `cell` (a list); the netlist then holds each of them with its own
sub-circuits, and the bench includes `cells/adc.sp` (the analog top, which joins them) in its own deck. The analog
top is not a cell of the configuration: a listed parent would hide its children's layouts once they are drawn
(tool notes of the project). An earlier version named adc in a `[[cell]]` entry; it was dropped for that reason.

## Options

| option | use |
|---|---|
| (none) | signoff's run: compact residue deck, the transient in two pieces, replay |
| `--ideal` | own tests only, never in signoff's configuration: weights from g = 2, h = 1, no residue run |
| `--residue-deck FILE` | the residue deck for the weights (default benches/residue_model.sp, the model's compact deck) |
| `--residue-groups FILE` | its group table (default benches/residue_model_groups.txt) |
| `--clock-mhz 12` | converter_fast (sweeps/fast.toml, `make converter_fast`, with benches/residue_model_fast.sp): clk at 12 MHz, 1 MS/s; reset at clk rise 14 (1.22 us) |

Environment (set by signoff): SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD. Messages go to stderr and
never contain '=' (signoff reads 'name = number' lines as figures). Any failed simulation, build or check exits
non-zero.

## Steps (all in $SIGNOFF_DIR; four ngspice processes side by side, one thread each)

The weights a_A, a_B steer no switch: they reach only the product in the logic's correction (rtl/correct.sv). The
transient therefore runs the logic on its reset presets (0.5, 0.5) beside the residue run, and the codes come from
replaying the transient's decisions through the same RTL with the residue run's weights.

1. Residue, started first: the compact residue deck (the model bench's five groups of six cycles) with this
   corner's header and netlist, in `residue/`; the deck's own includes of cells/ are dropped, as the netlist holds
   them. residue_fit reads g, h, c of each pair, s_a1, c_a1 and step 1's memory (the architecture, Stage
   arithmetic); output CM over 50 mV fails the run. A missing deck or figure fails the run; there is no fallback
   to ideal values.
2. Cosim library: `make cosim COSIM_DIR=$SIGNOFF_DIR/cosim` with the reset presets (0.5 = 2**29), calibration
   held.
3. Transient, in two pieces side by side beside the residue run (`piece1/`, `piece2/`: levels -1 .. -0.172 and
   +0.172 .. +1), each from its own reset (LFSR, half_c2 and the sequencer restart): header, netlist, the analog top `adc`, the logic through d_cosim
   (adc_bridge inputs at vdd/2, 0.1 ns; d_cosim 0.5 ns; dac_bridge outputs 0.5 ns edges), vdd ramp 0 to the
   corner's vdd in 1 us, reset released 45 ns after clk rise 7 (1.22 us, clear of both dclk edges), start high,
   test_en low, refp 1.3 V and refn 0.5 V ideal, clk 6 MHz with 1 ns edges, vinp/vinn = 0.9 V +- 0.4 x V through
   200 ohm. Conversion 0 (the first after reset) is a warm-up at the piece's first level and is not measured;
   conversions 1 to 4 take the piece's levels of x = -1, -0.688, -0.43, -0.172, +0.172, +0.43, +0.688, +1 (design
   review DR18's rule, checked by the bench), one conversion a level. Each level is set 20 ns after the clk rise that ends the previous conversion's cycle 0 (its
   sampling edge), with a 10 ns ramp. The run ends 5 ns after the clk rise that follows the dclk registering
   conversion 4's twelfth decision (the output of that spare step is read by the output CM check). `tran 0.5n`
   with KLU and trtol 1 (ngspice's setting under XSPICE devices), the residue deck's step control, so that its
   weights fit this transient; the former 1 ns with xtrtol 7 read the gain on an output sample 0.7 % high
   (failure notes).
   Restart piece (`restart/`) beside them: the same deck from an operating point at full supply (vdd and start at
   their levels from t = 0, no ramp), reset released 45 ns after clk rise 3 (0.56 us at 6 MHz), conversion 0 at x = 0 (mid-scale),
   conversion 1 at +0.43; it ends once the levels of the dclk that registers conversion 1's twelfth decision are read.
   Only its codes that carry valid are read (valid_err_lsb).
4. Record, each piece: at every dclk rise from the first after reset (cycle 0 of conversion 0) to the one that
   registers conversion 4's twelfth decision (61 rises), cmp0..cmp3 at the rise, read as the logic's adc_bridge
   reads them (above vdd/2: 1), and 20 ns later the twelve levels the logic drove (pair_b, in_sample, zero,
   da0..da3, db0..db3, bzero). A comparator level within 10 % of vdd from vdd/2, a driven level more than 10 % of vdd from its
   rail, or a dclk rise more than 12 ns after its clk rise fails the run.
5. Replay, each piece on its own: `make replay REPLAY_DIR=$SIGNOFF_DIR/replay A_PRESET=.. B_PRESET=..` builds sim/replay_tb.sv under
   Verilator: the cosim wrapper twice, one instance with the residue run's weights (30 fractional bits) and one
   with the reset presets, fed the recorded decisions one dclk rise at a time after a reset, then 23 rises more
   with the comparators low, so that conversion 4's code comes out.
6. Checks, each failing the run: both instances drove, at every recorded rise, exactly the levels the transient
   recorded; in each instance valid rises exactly at cycle 0 of conversion n + 2 for conversions n = 1 .. 4 and
   nowhere else (none for conversion 0, the first after reset); the instance on the reset presets gives the
   transient's own codes (valid and the code bits, read 20 ns after each valid rise of the transient, conversions 1
   to 3), and each transient valid comes just after the dclk of the expected conversion.
7. Model: `model/model_match.py` runs the real-number model on the same sequences (each piece: reset, warm-up,
   one conversion a level), the same RTL, presets and LFSR seed, with this run's residue fit (g, h, c of each pair, s_a1, c_a1),
   noise off, ideal thresholds and no adverse case (design review DR17); its Verilator build goes into
   $SIGNOFF_DIR/model_build.
8. Figures, below. `converter_dc.json` in $SIGNOFF_DIR keeps the levels, the pieces, each piece's codes and
   decisions, the residue fit and the presets.

## Figures

| figure | meaning |
|---|---|
| code_m1000 .. code_p1000 | each level's code, from the replay with the residue run's weights |
| max_err_lsb | worst distance of a code from the least-squares line through the eight (x, code) points |
| valid_err_lsb | worst distance from that line of any code that carries valid in the three pieces' replays (conversion 0 at its warm-up level) |
| valid_err_piece1_lsb, valid_err_piece2_lsb, valid_err_restart_lsb | the same, each piece alone |
| out_cm_mv | worst abs((outp + outn)/2 - 0.9 V) at the start of each clk rise of the measured conversions (transient); above 50 mV the run fails and max_err_lsb is not printed |
| power_mw | average power of vdd, refp and refn (each source's voltage times its current) from cycle 0 of conversion 1 to cycle 0 of conversion 5 of each piece, over both pieces' time; analog only, the logic is d_cosim |
| a_a, a_b | the replay's weights: a_A = h_B / (h_A g_B), a_B = h_A / (h_B g_A) (doc/logic.md, "Correction"), 30 fractional bits |
| g_a, h_a, c_a, g_b, h_b, c_b, s_a1, c_a1 | the residue fit of this corner (benches/residue_fit.py) |
| step1_memory_mv | step 1's rms misfit in that fit, mV at the output (what it keeps of the sequence before it) |
| model_code_m1000 .. model_code_p1000 | each level's code on the model |
| model_diff_lsb | worst abs(model code - transistor code) over the eight levels |

One conversion a level, not two: a second conversion a level would add about 3.4 minutes of one core a level.

## overrange

`benches/overrange.py`: the same deck, recorder, replay and checks, two transients side by side, each from its own
reset: depth 1.15 (levels +1.15 for conversions 0 and 1, -0.43, -1.15, +0.43) and depth 1.5 (+1.5, -0.43, -1.5,
+0.43; design review R16: a depth that the first bench did not name). Each transient ends 5 ns after the driven
levels of the dclk that registers conversion 4's twelfth decision are read. Weights 0.5 (g = 2, h = 1), no residue
run, so that the bench takes minutes: the logic's correction replayed on the residue bench's g and h of the
sign-off run of ce85a0b (a scratch recursion, not a bench) puts the codes of +-0.43 within 1.5 LSB of the ideal at
the three corners. The ideal code of an in-range level is 512 + 496 x (code = 512 + 512 x1, pair A holding
x1 = 31/32 x).

| figure | meaning |
|---|---|
| code_over_p_D, code_over_m_D | codes of +D and -D (D = 115, 150: 1.15 and 1.5 VREF; conversions 1 and 3) |
| code_after_p_D, code_after_m_D | codes of -0.43 after +D and of +0.43 after -D |
| code_over_p, code_over_m | the lower of the two positive over-range codes, the higher of the two negative ones: both must clip |
| ideal_after_p, ideal_after_m | 512 + 496 x of -0.43 and +0.43 |
| recover_err_p_D_lsb, recover_err_m_D_lsb | abs(code - (512 + 496 x)) of each in-range level after an over-range one |
| recover_err_lsb | the worst of the four |
| recover_cm_mv | worst abs(output CM - 0.9 V) at the clk rises that end cycles 1 to 11 of conversions 2 and 4, both depths |

## Runs

`make demo` runs the bench at tt through `signoff sim` and prints the eight codes, max_err_lsb and power_mw.

Run time at tt on the extracted core, `signoff sim ... --corner tt`, 8 cores shared with five to seven other runs
(core-minutes: user and system time of the whole bench):

| bench | commit | residue (CPU min) | transient (CPU min) | core-min | wall min |
|---|---|---|---|---|---|
| converter_dc, residue then transient, codes from the transient | 0e449ee | (18.6 wall) | (45.8 wall) | 62.9 | 64.9 |
| converter_dc, side by side, codes from the replay | 9f80837 | 19.4 | 39.9 | 60.1 | 41.1 |
| overrange, codes from the transient | 0e449ee | | 27.9 | 28.1 | 28.3 |
| overrange, codes from the replay | 9f80837 | | 22.9 | 23.8 | 24.3 |
| converter_dc, compact residue deck, two pieces and the restart piece (one other converter_dc run beside it) | c4a2100 | 6.6 | 20.1 (restart 4.0) | 27.6 | 9.3 |

Both converter_dc runs print the same figures: codes 17, 171, 298, 426, 597, 725, 852, 1008 (the sign-off run's
of 893866c), out_cm_mv 22.29, power_mw 1.0312, max_err_lsb 0.776; the replay's adds c_a -0.000430, c_b -0.000668,
s_a1 0.971774, c_a1 0.000036. Both overrange runs print 1023, 302, 0, 723 (recover_err_lsb 3.28, recover_cm_mv
700.05). The run of c4a2100 at tt (logic still flagging conversion 0 valid): the eight codes of the sign-off run of
78770c6, max_err_lsb 0.484, valid_err_lsb 0.484 (restart 0.375); the same at ss_cold: max_err_lsb 0.277,
valid_err_restart_lsb 4.000 (conversion 0 at x = 0 read 516, the line 512.00; 28.9 core-minutes, 9.7 minutes).

The sign-off figures of this bench at every corner (codes, max_err_lsb, power_mw, weights) are in the README's
results table and in doc/datasheet.md, each with the run that made it. The first runs, before the ladder and the
comparator existed, used behavioural stand-ins kept out of the product files; they showed the chain working and
are not figures of the converter. One of them, at ss_cold, went out of range in one step; the cause was the
regular-Vt switches of the mdac at mid-rail (failure notes), since replaced by low-Vt ones, and the sign-off
run converts at ss_cold.
