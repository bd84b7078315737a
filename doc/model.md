# Real-number model

SystemVerilog in `model/`, one block a module, run under Verilator with the logic of `rtl/` as it stands. The
stage's figures come from a text file at run time (`name = value` lines), so one build serves every corner and run;
the weights' presets are the only build parameters (`-GA_PRESET`, `-GB_PRESET`). Python: `model/stage_run.py`
(build, parameter file, runs, SNDR, INL), `model/model_match.py` (converter_dc's eight levels), `benches/model.py`
(the command bench `model`).

## Blocks

| module | block | equation |
|---|---|---|
| residue | one residue line | y = g x - h inj + c (VREF units) |
| injection | DAC bits of a pair to its injection | inj = (D1 (1 + m/2) + D2 (1 - m/2)) / 2; D = +1, -1, 0 (vcm) |
| opamp_gain | gain against output, output limit | y = y_lin (1 - (eps(y_lin) - eps(0))), eps = 1/(A(y) beta); clip at +-y_sat |
| thresholds | four comparators | cmp_i = v > th_i + off_i; th = -3/8, -1/8, +1/8, +3/8 (the stage arithmetic) |
| noise | one noise source | a fresh normal draw of rms sigma at each clk rise (xorshift64*, Box-Muller, fixed seed) |
| stage | one opamp, pairs A and B, comparators | below |
| model_tb | logic against stage; runs | sine, levels, test mode |
| model_pkg | the figures, loader, noise generator | |

Stage, at each clk rise (the levels of the cycle now ending):

| cycle | amplifies | output | sampled by | comparators see |
|---|---|---|---|---|
| 0 (in_sample) | B, spare step: zero, inj 0 | y_sp = c_B + ... (the same every conversion) | A: x (0 when zero) + n_in | x (mux on the pins) |
| 1 | A, step 1 | y1 = s_a1 g_A xA - h_A inj_A + c_a1 | B | y1 + n_step |
| even k | B | y = g_B xB - h_B inj_B + c_B | A | y + n_step |
| odd k = 3 .. 9 | A | y = g_A xA - h_A inj_A + c_A | B | y + n_step |
| 11 (bzero) | A | y = g_A xA - h_A inj_A + c_A | B: zero + n_step | y + n_step |

Each output goes through opamp_gain before it is sampled. The fitted line already holds the gain error at zero
output, so only its change with the output level is added. inj comes from the RTL's DAC bits of the amplifying pair,
so a C1/C2 mismatch acts on the half injections the logic alternates between C1 and C2.

## Parameters and their sources

| name | meaning | source (bench model, at its corner) |
|---|---|---|
| g_a h_a c_a g_b h_b c_b | residue line of each pair | compact residue deck `benches/residue_model.sp`, fitted by residue_fit.fit() (steps that sample the output) |
| s_a1 c_a1 | step 1's scale and offset | the same run, step 1 apart |
| the same eight at 12 MHz | the 1 MS/s sine (sndr_fast_db) | `benches/residue_model_fast.sp`, the compact deck at 12 MHz |
| th_off_m3 .. th_off_p3 | comparator offsets | comp_thresholds deck on the corner's ladder and comparators: trip_*_mv less -300, -100, +100, +300 mV |
| gain_y_k gain_eps_k | eps = 1/(A beta) against output | benches/model_loop.sp: A at 17 operating points, vod -1.6 .. +1.6 V (10 Hz AC, DC servo); beta at 100 kHz |
| y_sat | output limit | the widest swept level reached on both sides with A >= 60 dB |
| sigma_in | input sample | model_loop.sp .noise, pair A sampling vcm (test-mode path) |
| sigma_step | each output sample | model_loop.sp .noise, pair B sampling the output while A amplifies (opamp, switches) |
| m_c12 | C1/C2 mismatch | adverse case |
| seed | noise generator | fixed |

Noise is an estimate from .noise: ngspice has no periodic noise. The figure is the rms of the voltage that the
sampling pair keeps (top plate less its capacitance-weighted bottom plates, differential), 1 kHz to 10 GHz, in
the state that the sample is taken in. Capacitor-only nodes have 1 GH DC paths (summing nodes through the DC servo,
the opamp's vcn1 and vcp), and each state's operating point is checked before its figure: summing nodes and the
sampling pair's top plates within 20 mV of vcmi, output CM within 20 mV of vcm, pair A's bus at vcm, loop DC gain
>= 90 dB (design review DR10). No KLU. A lone res_high_po unit on 10 uA is checked against 4kTR (res_noise_ratio;
the bench fails outside 0.7 .. 1.4). ngspice's onoise_total is already an rms voltage: the lone unit's total over
1 .. 2 MHz reads sqrt(4kTR x 1 MHz). The input sample's figure comes from the test-mode path (bus on vcm through its
switch), not the bootstrap switch.

## Compact residue deck

`benches/residue_model.sp` and `benches/residue_model_groups.txt`, written by `benches/gen_residue.py` beside the
residue bench's deck: five of its nine groups, (x, injA, injB, inj3) = (+0.49, 0, +1, +1), (-0.49, 0, -1, -1),
(+0.632, +1, 0, +1), (+0.18, 0, +1, 0), (-0.594, -1, -1, +1); injB and inj3 each at -1, 0 and +1, x of both signs.
Groups of six cycles: the spare step (pair B amplifying zero), step 1, steps 2 and 3 (pair B samples the output in
step 3, where pair A is fitted), step 4 (pair B again) and step 5, where pair B samples zero as in cycle 11; inj4
and inj5 keep the output within about 0.9 (ideal stage). Same run-in (one conversion of zero groups), 0.5 ns
ceiling and KLU as the residue bench. Output common mode checked first (over 50 mV: the bench fails). converter_dc
fits its own weights on the same deck. On the four-cycle nine-group samples behind the tt, ss_cold and ff_hot
figures of 07a4720, these five groups' least squares lay within 0.026 % of all nine's in g, h and s_a1, and within
3e-4 VREF in c.

## Adverse cases (sndr and inl runs only)

| case | value | review |
|---|---|---|
| opamp offset | 3 x 2 mV at the input; g_X x 6 mV / VREF added to c_a, c_b and c_a1, with the sign of c_a + c_b (the side whose headroom it eats at full scale) | DR5, DR12 |
| pair gains | pair A +2 %, pair B -2 % of g: g += 0.02 g, h += the same (g - h kept) | DR13 |
| C1/C2 mismatch | m = 0.25 % (three sigma of the kit's sign-off MIM model: 0.06 % a 7.9 um unit) | DR13 |
| thresholds | simulated trips moved by -18, +18, -18, +18 mV (-3/8, -1/8, +1/8, +3/8: outer ones outward, inner ones inward) | DR7, R15 |
| weights | from reset (0.5 each), learned by the correlator on the same sine | DR13 |
| step 1 | the fitted s_a1 | R12 |

model_match adds none of these (DR17): noise off, the fitted figures of converter_dc's own residue run, its presets,
calibration held.

## Runs

| run | sequence | figures |
|---|---|---|
| sine (bench model) | x = sin(2 pi 3277 c / 8192 + 0.3) at conversion c; 2^20 conversions of calibration, 8192 codes, then the weights held and a ramp -1 .. +1 over 2^17 conversions | sndr_db (no window, coherent, every bin but DC and the signal); inl_lsb, dnl_lsb (code density; the outermost codes holding at least half the median count, and stray hits beyond them, left out as partial; INL at each transition, end-point line) |
| sine, 1 MS/s (bench model, beside the first) | x = sin(2 pi 1639 c / 8192 + 0.3), the 12 MHz residue figures, the rest as above; 2^20 conversions of calibration, 8192 codes, no ramp | sndr_fast_db (stretch row fast_sndr); none printed, and a note, when the 12 MHz run or its fit fails |
| levels (model_match) | converter_dc's: reset, start, conversion 0 on the first level, then one conversion a level | codes; PREFIX.trace: each clk rise's levels, output y and decisions |
| testmode | test_en high from reset, input at vcm (x = 0); until tframe has risen and fallen, at most N_TEST + 21 conversions | the frame on tdo, read at the clk rise after each dclk with tframe high (PREFIX.frame); the weights and counts the logic held at the dclk that started it (PREFIX.txt) |

model_match: `model_match(fig, levels, a_preset, b_preset, trips_mv, workdir)` in `model/model_match.py`, or
`python3 model/model_match.py --figures FILE` (name = value lines with g_a .. c_a1, trip_*_mv optional).

## Bench model, step by step

signoff runs `benches/model.py` once a corner from the project's root, with the seven leaf blocks in `cell` and
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_TEMP set.

| step | what | where |
|---|---|---|
| 1 | ngspice, one thread each, side by side: the compact residue deck and its 12 MHz twin, beside the comp_thresholds deck and then model_loop | `$SIGNOFF_DIR/residue`, `residue_fast`, `thresholds`, `loop` |
| 2 | the model's Verilator build, once a source set | `$SIGNOFF_DIR/model_build` |
| 3 | figures with the adverse cases; the sine (sndr_db), held weights, the ramp (inl_lsb, dnl_lsb) | `$SIGNOFF_DIR/model` |
| 4 | beside step 3: the 1 MS/s sine on the 12 MHz figures (sndr_fast_db); its failure prints no figure and a note, and fails nothing else | `$SIGNOFF_DIR/model_fast` |

Prints the block figures it used and the model's as name = value; exits non-zero when a simulation, the build or
the model fails or a figure is missing; messages go to stderr without '='.

residue_fit (the residue bench's post script, also a module: `fit(vals, groups)`): reads residue.dat (the
differential output at every clk rise) and residue_cm.dat; refuses every figure when the output common mode is over
50 mV from 0.9 V; prints g_a .. c_a1, gain_err_a_pct and gain_err_b_pct (100 (g/2 - 1)), fit_rms_mv (the worst
step's rms misfit), step1_memory_mv (step 1's rms misfit: what it keeps of the sequence before it), spare_mv and
spare_spread_mv (the spare step's output, mean and rms spread over the groups) and out_cm_mv. `run_figures(folder,
groups)` reads a deck's run folder for the command benches.

## Command lines

| command | what |
|---|---|
| `python3 model/model_match.py --figures FILE [--levels x1,x2,..] [--a-preset N --b-preset N] [--workdir DIR]` | converter_dc's levels on FILE's figures (name = value lines, g_a .. c_a1, trip_*_mv optional); prints code_k = N |
| `python3 model/testmode.py [--figures FILE] [--conversions N] [--workdir DIR]` | test mode from reset weights on FILE's stage (default ideal) with the bench's pair gains; decodes the frame by the logic's field table; prints each field beside the logic's register, each weight's 1/rho and the difference; exits 1 when the frame is missing or short, tframe stays high, the sync is not 0xB4E2 or a field differs |
| `Vmodel_tb +params=FILE +out=PREFIX +mode=sine\|levels\|testmode` | the model's testbench; sine: +ncal, +ncap, +nramp, +bin, +amp; levels: +levels=FILE; testmode: +ntest (conversions at most; default N_TEST + 21) |

model_tb's outputs: PREFIX.txt (the weights at the end), PREFIX.sine (the captured codes), PREFIX.hist (the ramp's
code histogram), PREFIX.weights (conversion, a_a, a_b every 1024 conversions of calibration), PREFIX.codes and
PREFIX.trace (levels), PREFIX.frame (testmode: one line of 0 and 1, first bit out first); testmode's PREFIX.txt adds
frame_bits, frame_end, frame_dclk (the first dclk after reset's release is 0), held_a_a and held_a_b (the registers,
32 fractional bits), held_upd_a, held_upd_b, held_hit_0 .. held_hit_3.

## Planted fault

`tests/faults/ladder_tap_three_up.patch` (design review R15): cells/ladder.sp with the +3/8 tap t105 at 14 units,
not 11. Its own test, `python3 tests/ladder_sndr.py` (signoff runs it once, no corner, on a clean and a patched
copy): the comp_thresholds deck at tt through `signoff sim` (the ladder and the four comparators on transistors),
the model's Verilator build beside it, then the model's sine (2^20 calibrating conversions from reset weights, 8192
codes, bin 3277) on an ideal stage (g = 2, h = 1, c = 0, s_a1 = 31/32, no C1/C2 mismatch, no gain table, no noise)
with the simulated trips as offsets; sndr_db under the sndr row's limit prints `ladder_sndr: sndr_db under the sndr
limit` and exits 1; a step that can't run exits 2. Scratch runs at tt on the working tree on 801ca2a: clean trips
-299.75 / -99.75 / 100.25 / 300.25 mV, 61.65 dB; with the slip -456.25 / -99.75 / 100.25 / 456.25 mV, 41.25 dB;
about 50 s and one core-minute each.

## Figures

Sign-off run of 78770c6 (pair B sampling zero in cycle 11, no k_a1, groups of six cycles, the opamp on the bias
block's current): sndr_db 59.909 / 60.380 / 59.370, inl_lsb 0.156 / 0.150 / 0.137, sndr_fast_db 60.049 / 60.577 /
59.377, step1_memory_mv 0.152 / 0.152 / 0.134 (tt / ss_cold / ff_hot); the whole table in the datasheet (Model).
Block runs 1214 to 1289 CPU s a corner, the model 63 to 74 s on one core. The figures below are of older commits.

Bench model, `signoff sim signoff/lawfulresidue.toml model --corner C`, extracted opamp and mdac. tt: the model
sources of commit 43d4f8d (the bench script of 24c8726, which differs only in a message), and a rerun of the model
step alone on bb4a2e9 with the same block figures gave the same sndr_db and inl_lsb. ss_cold and ff_hot: commit
bb4a2e9 (`--corner ss_cold,ff_hot -j 1`).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_db | 59.999 | 60.416 | 59.411 |
| inl_lsb / dnl_lsb | 0.142 / 0.143 | 0.129 / 0.113 | 0.119 / 0.146 |
| a_a_final / a_b_final (ideal 0.474814 / 0.533310 at tt) | 0.474712 / 0.533242 | 0.474881 / 0.531914 | 0.474331 / 0.534186 |
| g_a h_a c_a | 1.988124 0.997364 -0.000430 | 1.989943 0.994925 -0.000092 | 1.989262 0.999497 -0.000380 |
| g_b h_b c_b | 1.987122 0.998720 -0.000668 | 1.989890 0.998290 -0.000385 | 1.984659 0.998208 0.000348 |
| s_a1 c_a1 | 0.971774 0.000036 | 0.968228 0.000151 | 0.973198 -0.000190 |
| trips (mV) | -299.778 -99.778 100.222 300.222 | -300.268 -100.268 99.732 299.732 | -299.781 -99.781 100.219 300.219 |
| beta, a0_db, y_sat_vref | 0.2839, 102.23, 2.00 | 0.3076, 104.90, 1.75 | 0.2558, 97.44, 2.00 |
| noise_in_uv / noise_step_uv | 111.74 / 460.96 | 87.24 / 327.92 | 134.71 / 568.44 |
| res_noise_ratio | 1.000 | 1.000 | 1.000 |
| ramp hits a code (mean / least) | 134.7 / 119 | 134.8 / 121 | 134.7 / 115 |

Costs, eight cores shared with other runs (residue deck / comp_thresholds deck / model_loop, seconds): tt 1135 / 525
/ 64 (28.7 core-minutes of ngspice), ss_cold 1228 / 606 / 98 (32.2), ff_hot 1193 / 572 / 129 (31.6); Verilator build 23 s (once for each source
set), model run 59.7 s at tt, 62.5 s at ss_cold and 62.0 s at ff_hot on one core (1 187 847 conversions: 2^20 of calibration, 8192
captured, 2^17 of ramp); whole bench 20 min (tt), 21.5 min (ss_cold) and 21 min (ff_hot) wall.
With the compact residue deck (bench model at tt, commit db3f29a, extracted opamp and mdac, same machine load as
the run of 1531539 beside it): g_a h_a c_a 1.988561 0.997451 -0.000467, g_b h_b c_b 1.987511 0.998858 -0.000961,
s_a1 c_a1 0.971904 0.000176 (residue fit rms 0.93 mV, output CM 20.8 mV off), trips -299.75 -99.75 100.25 300.25 mV,
sndr_db 59.993, inl_lsb 0.102, dnl_lsb 0.143, a_a_final 0.474784, a_b_final 0.533150. Core time of the whole
`signoff sim` (user + system): 1451 s on 1531539 (nine-group residue deck 1202 s, comp_thresholds 103 s, model_loop
127 s, Verilator build 24 s, model run 59 s) against 1009 s on db3f29a (compact deck 802 s, comp_thresholds 75 s,
model_loop 75 s, build cached, model run 47 s): 24.2 to 16.8 core-minutes a corner.
sndr_fast_db (stretch) is not built: it needs g and h from a 12 MHz residue run, another residue deck a corner.

Without weight learning (the RTL before the correlator, weights 0.5, the same adverse pairs; scratch run with the
datasheet's g and s_a1 at tt, h = g - 1, c = 0) the same sine read 38.1 dB and INL 7.0 LSB: the adverse mismatch
needs the learned weights (design review DR13). Planted fault (the ladder's +3/8 tap three units up): the
ten-decision comp_thresholds deck of b2fcbef on a patched copy read trips -456.25, -99.75, 100.25, 456.25 mV at tt;
the model step of cd4ba38 alone with those trips, the tt residue figures above and model_loop's tt figures of
1531539 read sndr 37.461 dB, INL 23.24 LSB (the same step with that run's clean trips: 59.996 dB, 0.160 LSB).
These figures are of the older commits named; the slip's own test (Planted fault) replaced the bench's rerun.

Test mode (`make model_testmode`, ideal stage with pairs A +2 %, B -2 %, no noise; RTL and model of 25d1c15, run on
its working tree): 65 555 conversions, frame at dclk 786457, 200 bits, sync 0xB4E2, every field equal to the logic's
registers at the frame's start; a_a 0.4714402 (1/rho 0.470958, error 4.83e-4), a_b 0.5312763 (1/rho 0.531046, error
2.31e-4); updates 155688 / 98269; hits 626106 504498 281572 159614; build 8.1 s, run 1.75 s, one core. The run of
older commits stopped three conversions after the window, before the frame (failure notes, Test mode on the model);
its `--figures FILE` figures (a_a 0.474999, a_b 0.533737 with the tt figures above) were not rerun.

model_match at tt with the residue figures above, presets from them (0.50393 / 0.50230), ideal thresholds:
16 171 299 427 597 725 853 1008 against the transistors' 17 171 298 426 597 725 852 1008 (converter_dc, sign-off
run of 893866c): worst difference 1 LSB.
