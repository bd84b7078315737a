# converter_dc: the whole converter on transistors at eight DC levels

Command bench `benches/converter_dc.py` (Python 3, standard library), declared in signoff/lawfulresidue.toml with
the seven leaf blocks in `cell`. It serves the rows dc_levels (max_err_lsb), power (power_mw) and, once the real-number model
exists, model_match (model_diff_lsb, not printed yet: the model is not built yet).

## What $SIGNOFF_NETLIST holds

The bench names the seven leaf blocks in `cell` (a list); the netlist then holds each of them with its own
sub-circuits, and the bench includes `cells/adc.sp` (the analog top, which joins them) in its own deck. The analog
top is not a cell of the configuration: a listed parent would hide its children's layouts once they are drawn
(tool notes of the project). An earlier version named adc in a `[[cell]]` entry; it was dropped for that reason.

## Steps (all in $SIGNOFF_DIR, one ngspice run at a time, one thread)

1. Residue: the configuration's bench `residue` (its deck, then its post script if it has one) with this corner's
   header and netlist; the deck's own includes of cells/ are dropped, as the netlist holds them. Reads g_a, h_a,
   g_b, h_b. A missing bench, deck or figure fails the run; there is no fallback to ideal values.
2. Weights: a_A = h_B / (h_A g_B), a_B = h_A / (h_B g_A) (doc/logic.md, "Correction"), rounded to 30 fractional
   bits; `make cosim COSIM_DIR=$SIGNOFF_DIR/cosim A_PRESET=.. B_PRESET=..` builds the d_cosim library with them.
   Calibration is held: the presets are fixed parameters of the logic.
3. One transient: header, netlist, the analog top `adc`, the logic through d_cosim (adc_bridge inputs at vdd/2,
   0.1 ns; d_cosim 0.5 ns; dac_bridge outputs 0.5 ns edges), vdd ramp 0 to the corner's vdd in 1 us, reset
   released 45 ns after clk rise 7 (1.22 us, clear of both dclk edges), start high, test_en low, refp 1.3 V and
   refn 0.5 V ideal, clk 6 MHz with 1 ns edges, vinp/vinn = 0.9 V +- 0.4 x V through 200 ohm. Conversion 0 (the
   first after reset) is a warm-up and is not measured; conversions 1 to 8 take x = -1, -0.688, -0.43, -0.172, +0.172,
   +0.43, +0.688, +1 (design review DR18's rule, checked by the bench), one conversion a level. Each level is set 20 ns after the clk rise that ends the previous conversion's cycle 0
   (its sampling edge), with a 10 ns ramp. The run ends half a cycle after the valid of conversion 8 (at cycle 0 of
   conversion 10). `tran 0.5n` with KLU and trtol 1 (ngspice's
   setting under XSPICE devices), the residue deck's step control, so that its weights fit this transient; the
   former 1 ns with xtrtol 7 read the gain on an output sample 0.7 % high (failure notes).
4. Figures, from the saved valid, code (a weighted sum of the ten code bits), outp, outn and the three supply
   currents:
   - out_cm_mv: worst |(outp + outn)/2 - 0.9 V| at the start of each clk rise of the measured conversions. Above
     50 mV the run fails and max_err_lsb is not printed.
   - code_m1000 .. code_p1000: each level's code, read half a cycle after valid rises. Every valid pulse must come just
     after the dclk of the expected conversion (cycle 0 of conversion n + 2 for conversion n), or the run fails.
   - max_err_lsb: worst distance of a code from the least-squares line through the eight (x, code) points.
   - power_mw: average power delivered by vdd, refp and refn (each source's voltage times its current) over the
     measured conversions (cycle 0 of conversion 1 to cycle 0 of conversion 9). Analog only: the logic is
     d_cosim and draws nothing.
   - a_a, a_b (the weights built in), g_a, h_a, g_b, h_b.

One conversion a level, not two: the residue run (about 15 minutes at tt, run again here because signoff runs
each bench alone) and the transient (11 minutes for 22 us at tt on a loaded machine) already take about 26 minutes
a corner; a second conversion a level would add about 5 minutes.

`make demo` runs the bench at tt through `signoff sim` and prints the eight codes, max_err_lsb and power_mw.
`--ideal` (own tests only; signoff's configuration never passes it) takes g = 2, h = 1 and skips the residue run.

## Runs

The sign-off figures of this bench at every corner (codes, max_err_lsb, power_mw, weights) are in the README's
results table and in doc/datasheet.md, each with the run that made it. The first runs, before the ladder and the
comparator existed, used behavioural stand-ins kept out of the product files; they showed the chain working and
are not figures of the converter. One of them, at ss_cold, went out of range in one step; the cause was the
regular-Vt switches of the mdac at mid-rail (failure notes), since replaced by low-Vt ones, and the sign-off
run converts at ss_cold.
