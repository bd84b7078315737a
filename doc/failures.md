# Design failures

Each entry: what failed, its cause, its fix.

## Opamp and bias

- opamp, first sizing (plain two-stage, PMOS lvt pair 16/0.5 on NMOS loads): A0 64 dB at tt against 70 dB.
  Cause: the pair's drains sat 0.39 V below the tail, so its ro was low (gds 14 uS at 25 uA, stage-1 gain 15).
  Fix: folded-cascode first stage; the pair's drains sit on the fold nodes (about 0.3 V), A0 93 dB (amp_loop, tt).
- opamp: offset sigma 8.1 mV (amp_loop, tt, 30 mismatch samples) against 2 mV. Cause: small input pair
  (8 um2) and folded-cascode sinks with gm above the pair's. Partial fix: pair 4 x 16/1, sinks and stage-2
  NMOS 10/2, tops 8/2: sigma 4.0 mV. Still unmet; see the report of the first cut.
- bias: output current 1.2 uA instead of 5 uA. Cause: the PMOS mirror's reference device was not
  diode-connected (drain on n2, gate on vbp). Fix: mp2 and mn2 drain on vbp.
- bias: no start at ss_cold (0.15 uA). Cause: the start-up device joined the PMOS diode's gate to the NMOS
  diode, so the two diodes sat in series across vdd, and Vtp + Vtn = 1.81 V exceeds 1.7 V; that state is stable.
  Fix: the start-up device pulls vbp to vss instead, and its sense device is a copy of the core's NMOS
  diode (turns off on current, not on a voltage threshold). Starts at every corner (bias bench).
- bias: a PMOS 0.42/20 pull-up fails BSIM4 parameter checking (Pclm negative) at ss in plain ngspice mode.
  Fix: two 0.42/8 devices in series.
- amp_loop with the real mdac: pm_deg 33.1, ugf_mhz 11.8 at ss_cold (66.0 and 66.6 deg at tt and ff_hot).
  Cause: the mdac's transmission gates (regular-Vt NMOS 1/0.15 and PMOS 2/0.15) at vcm = 0.9 V, vdd = 1.7 V, -40 C:
  both devices near or below threshold, gds 1.2 uS + 1.1 uS (about 430 kohm) in Cf's switch, A's DAC vcm switches,
  B's sampling switches and the bus switch. A scratch copy with lvt gates (NMOS 2/0.15, PMOS 4/0.35; about
  5 kohm) gave 76.5 deg, 34.6 MHz, tau 4.8 ns at ss_cold (not committed). Fix: in the mdac (its owner's block, not
  changed here): lvt or boosted-gate switches.
- amp_loop: pm_deg read 426 deg. Cause: cph unwraps the phase from 10 Hz, where the 1 GH servo paths still set
  the loop gain (phase 180 deg). Fix: the crossing's phase is brought into (-360, 0] before taking the margin.
- amp_settle: "timestep too small" at the first step with 1 GH DC paths on vcn1 and vcp. Fix: the operating-point
  paths are switches that open at 1.1 ns. Without any path on vcn1/vcp the operating point put vcn1 at 7 mV and
  the outputs at 0 V; the start-state check refused the figures.
- amp_powerup: cm_err_mv 23.1 / 18.4 / 32.5 (tt / ss_cold / ff_hot), output CM below vcm (and 10 to 20 mV below vcm
  in the converter). Cause, separated at tt by replacing switch groups with ideal switches in scratch copies of
  the bench: the stage-1 averager. Its ck1 switches grounded both plates of cs1; the plate that then joins vcn1
  swung 0.7 V a cycle (junction charge pumped out of vcn1) and took about 0.35 fC from a switch with 1.8 V of gate
  drive. vcn1 sat 17.5 mV below the stage-1 output CM, stage 2 drew more than its mirror share, and vcp settled
  11 mV below vbp (static amp_loop: 8 mV above). With ideal stage-1 switches the error was +16 mV at 2.2 us; with
  ideal output-CMFB switches it stayed -25 mV, so the output CMFB's own injection (about +4 mV) was not the cause.
  Fix: one switch shorts cs1 in ck1 instead of two grounding it; the plates stay near the stage-1 CM. vcn1 now
  2.7 mV below the stage-1 CM; cm_err_mv 3.4 / 4.3 / 3.3 (amp_powerup, final opamp). What remains: the static
  mirror error (vcp 8 mV above vbp at tt) and the tail of the reset release, where the output CM runs to 1.5 V
  while vcp is held at vbp and the refresh then takes it back by about 2/3 a cycle.
- opamp offset sigma 3.96 mV (amp_loop, tt, 30 samples). Breakdown by delvto sensitivity x the kit's mismatch
  coefficient: input pair 3.4 mV, sinks m3 1.4, tops m4 0.8. Cause, in part, of the bench, not the circuit: the
  fingers were `m=` copies, which share one mismatch draw, so the 4 x 16/1 pair read as one 16 um2 device a side.
  With each finger its own instance (same circuit, same nominal figures): 1.81 mV over 30 samples (2.0 mV
  estimated). Fix in the circuit: pair fingers 48/0.5 (96 um2 a side, near weak inversion, which divides the
  sinks' and tops' share; Cgg 220 fF a side against 203 fF): 1.50 mV over 30 samples (1.7 mV estimated).
- opamp: with the 48/0.5 input fingers the phase margin fell to 60.4 deg at ff_hot (UGF 36 MHz at tt). A 600 fF Cc
  gave 68 deg but amp_settle tau 7.1 ns at ss_cold (3.5 ns before): a slow tail after the step, the 15 uA tops
  limiting the current into ap; a 6.6 kohm nulling resistor gave 64 deg but tau 7.4 ns at tt (a pole-zero
  doublet). Fix: 5.6 kohm: 62.3 deg at ff_hot, tau 4.8 / 6.3 / 5.2 ns (tt / ss_cold / ff_hot).
- opamp offset, attempt with sinks 2 x 20/4 (area x 4): output CM off vcm, operating point refused. Cause: the
  stage-1 output CM is Vgs of the sinks and stage 2 (m5, L = 2) must mirror them at the same L. Reverted; a
  sink change needs m5 at the same L.

## Logic

- Weight range check fired on the default weights. Cause: the bound `(32'd99 << 30) / 100` overflowed 32 bits.
  Fix: the check multiplies in 64 bits (`64'(A_PRESET) * 100 >= 64'd99 << 30`).
- Bench first blind to three logic errors (planted by hand in copies of rtl/correct.sv, not kept): a wrong D12
  mapping, floor in place of round in the code, and a_A and a_B swapped. Cause: with weights 0.5 for both pairs
  and a 1-LSB tolerance against the ideal input, those errors stay below a code step or do not exist. Fix: the
  bench checks each code against its own real-valued backward recursion over the same decisions and injections
  (exact up to a 1e-4 rounding window) and adds a second run with a skewed stage (gA 1.97, gB 1.985, hA 0.99,
  hB 1.005) and unequal presets. All three then fail (43, 430 and 748 failures).
- Weight naming: with a_X(k) the weight of the pair of step k, exact reconstruction needs
  a(k) = h(k+1) / (h(k) g(k+1)), i.e. a_A = hB / (hA gB): each weight carries the other pair's gain. Cause: D(k+1)
  stands for (g/h) x(k+1) of step k+1's pair. Fix: written in doc/logic.md; a bench that derives presets from
  block simulations must use that form (the skewed run of logic_tb does).
- The first conversion after reset came out valid, and at ss_cold off the line: a restart from an operating point
  at full supply (reset released at 0.56 us), conversion 0 at x = 0, read 516 against the dc_levels line's 512.00
  (valid_err_restart_lsb 4.000, limit 3; tt 0.375; converter_dc on c4a2100). That conversion amplifies what pair B
  held through reset (bzero is 0 in reset) while the CMFBs settle from their precharge. Cause: the sequencer gave
  valid at cycle 0 of conversion n + 2 whenever conversion n ran; DR9's gate was read as the pass during the first
  conversion, which covers a conversion that never ran, so the first conversion itself still reached valid. The
  benches missed it: converter_dc, residue and overrange read only the conversions after the first, the vdd-ramp
  pieces' first codes landed within 0.3 LSB, and the replay and logic_run required valid for it. Fix: valid only for
  a conversion that ran after one that ran (a third flag in `seq`), none for the first conversion after reset or
  after start rises; the restart piece and valid_err_lsb (row valid_codes) hold every code that carries valid to
  the line.
- Cosim smoke deck: `let ok = abs(..) < 1` failed with "1: No such file or directory". Cause: in an ngspice
  control block `<` and `>` are taken as redirections. Fix: `lt` and `gt`.
- Verilator bench build warned TIMESCALEMOD (the bench has a timescale, the logic none). Fix: `--timescale 1ns/1ps`
  on the bench build; the logic itself carries no timescale.

## MDAC, phases, bootstrap, residue bench

- mdac: amp_loop at ss_cold gave a 33 deg phase margin and the settling bench never settled (first merge of the real
  mdac into amp_loop, found by the opamp's designer). Cause: the regular-Vt transmission gates are nearly off at
  mid-rail at ss_cold (1.7 V, -40 C: about 430 kohm at 0.9 V), so Cf's switch, the DAC's vcm switches and the
  sampling switches added a pole. Fix: low-Vt transmission gates (NMOS lvt 2/0.15, PMOS lvt 4/0.35) and a PMOS lvt
  for refp; the top-plate amplify switches are NMOS lvt too.
- phases bench: 1 us took 3.5 minutes and stopped with "timestep too small". Cause: a print step of 0.02 ns also caps
  ngspice's internal step. Fix: 0.5 ns print step (the edges still get small steps from the truncation-error control).
- phases: the amplify phases came out inverted (ampa was the NOR output's complement). Cause: an odd number of
  inverters after the non-overlap NOR gates. Fix: one more inverter in each path.
- phases: the bottom-plate phase was the AND of the top-plate phase and its delayed complement (a pulse), not the
  OR of the phase and its delayed copy. Cause: wrong inputs on the NAND. Fix: NAND of the phase's complement and the
  delayed complement. Found on reading the netlist before its first run.
- phases: non-overlap 0.2 ns at tt against >= 1 ns. Cause: the cross-coupled NOR feedback went through two minimum
  inverters only. Fix: three long-channel inverters (0.42/1) in each feedback path: 1.7 ns at tt, 1.5 ns at ff_hot
  (phases bench).
- phases: settling time left at ss_cold was 144.7 ns against 145 ns with four slow inverters in the non-overlap
  feedback. Fix: three (settle_ns 145.25 ns at ss_cold, phases bench).
- residue bench: two groups of the sequence drove the residue to 1.2 VREF (x = +0.1 with inj -1), which clipped the
  opamp and threw the output common mode 0.5 V off (the bench then refused its figures). Cause: sign error in the
  sequence table. Fix: x = +0.1 with inj +1, -1, -1 (residues -0.8, -0.6, -0.2).
- residue bench with `.tran 0.5n ... 0 5n` (a 5 ns step ceiling, tried for speed): pair A never sampled in one
  cycle. Cause: inside one long time step the phase generator's flip-flop (its master latch) flipped to the other
  state as the amplify phase fell; with the 0.5 ns ceiling it holds (checked on the same 2.86 us). Fix: no step
  ceiling above the 0.5 ns print step in any transient of the whole circuit.
- bootstrap: at turn-on the discharge cascode (mng1) sees 2.14 V between drain and source for a fraction of a
  nanosecond at ss_cold (bootstrap bench, stress_max_v), above the vdd + 0.1 V budget, because g jumps to vin + vdd
  before its source node y follows. Open: listed on signoff/pending.
## converter_dc

- Whole-converter transient 3 times slower than needed: 647 s for 10 us simulated (2 levels, tt). Cause: with any
  XSPICE device in the circuit (d_cosim, bridges) ngspice cuts trtol from 7 to 1 for the whole circuit, so the
  transistors' truncation-error control takes many more time points. Fix: `set xtrtol=7` before `tran` (212 s for
  the same run). Side effect, still open: the output common mode read 11 mV further from 0.9 V (about -22 mV
  against -11 mV at trtol 1, steady over the run) and the code at x = -7/8 moved by 1 LSB (77 against 78); a
  comparison at tighter tolerances has not been run.
- First look at the command bench's output: an environment dump (`SIGNOFF_CAP=typ`) came back as figures
  (signoff_cap = none). Cause: signoff reads every 'name = value' and 'name=value' line of a command bench's
  output. Fix: the bench sends ngspice's and make's output to log files and its own messages to stderr, with no
  '=' in them.
- Whole-converter run impossible with cell = "adc" while the ladder and the comparator are missing: signoff
  refuses it ("the schematic of adc has no .subckt ladder"). Not a design failure; tested with behavioural
  stand-ins outside the product files until those blocks land.
- converter_dc at ss_cold (stand-ins for ladder, comparator and residue values): out_cm_mv 239, run failed. Cause
  not traced: in conversion 5 one step took the residue from +0.11 to -1.20 VREF, beyond any legal injection, and
  the opamp clipped on the following steps. Fix: none yet (analog top at ss_cold; see doc/converter_dc.md).

## Whole stage (residue bench)

- residue bench at tt: pair A's step from the input pins missed the straight-line fit by up to 14.5 mV (fit_rms_mv
  4.9 mV), while its steps from the opamp output and all of pair B's fitted within 1.3 mV. The error followed the
  previous pair's output at the end of cycle 0 (about -2 % of it). Cause: the comparator input mux switched from the
  input pins to the opamp output at dclk, 10 ns before the swap; the comparators' input capacitance (about 0.7 pF
  a side) kicked the old pair's loop, and the summing-node error still on the opamp's input capacitance at the
  swap was carried into the new pair's charge. A first guess (comparator kickback at the strobe onto the input
  pins) was wrong: moving the strobe after the top plates open changed nothing (kept, as it is right anyway).
  Fix: the mux and pair A's bus-to-output switch follow in_sample through a copy of the swap's RC delay, so they
  move only once the new pair is in feedback.
- phases, in that change: the mux's output select came out with the wrong polarity (driven from the delayed
  in_sample instead of its complement), shorting the input pins to the opamp output through two switches in cycle
  0; the residue bench refused its figures (output common mode 288 mV off). Fix: the complement.

- residue bench, first sequence with pair A's 31/32 sampling (DR12): step 1 missed the fit by up to 145 mV
  (fit_rms_mv 89, residue, tt, scratch run). Cause: the generator gave the pair that had just amplified new DAC
  bits at the next dclk (pair A's bits cleared in cycle 0, pair B's in cycle 1), while that pair was still in
  feedback until the swap; the summing node took up to 0.17 V, and the charge on the opamp's input capacitance at
  the swap went into the new pair's step. The logic never does this (only the coming pair's bits change). Fix:
  the generator holds the other pair's bits, as the logic does.

- converter_dc: the codes bent by up to 2.5 LSB at +-1 and -2.4 at +0.172 (max_err_lsb 2.27 at tt, 2.20 at
  ff_hot; schematic, scratch runs of 0a2d4d8). Cause: step control. The converter deck ran `tran 1n` with
  `xtrtol=7`, the residue deck 0.5 ns with trtol 1 (XSPICE forces it); the coarse run read the gain on a sample
  of the opamp output about 0.7 % high (2.004 against 1.989 for pair A at ff_hot), so the residue bench's weights
  did not fit the converter's own stage. Rebuilding the codes offline with the converter's own g and h gave
  0.28 LSB; a 0.1 ns residue run agreed with the 0.5 ns one within 0.3 mV. Fix: the converter deck takes the
  residue deck's step control (0.5 ns ceiling, trtol 1, KLU); about 1.7 times the run time.

## Test-mode bench (testmode)

- testmode, first version of the sequence: the cycles before the test-mode cycle 0 left the opamp output, and so
  the comparator inputs, at about 0, the same as vcm. A mux that selected nothing in cycle 0 would have kept that
  charge and given the same two trips, so the count could not tell vcm from a held charge (found on reading the
  first run's figures: testmode_t 2 at tt, ss_cold and ff_hot). Fix: the cycle before drives -0.5 VREF (pair A's
  C1 to "+") and pair B's step in cycle 0 keeps the output at -0.5 VREF; the deck prints pre_t (0 expected) and
  testmode_ok needs pre_t = 0 as well as testmode_t = 2.
- testmode: pair A's first step after the test-mode sample read -0.30 / -0.08 / -0.68 mV (tt / ss_cold / ff_hot)
  with the output at about 0 before the swap, but 6.6 / 3.0 / 15.5 mV with the output at -0.38 V: the step carries
  about -2 % (tt) to -4 % (ff_hot) of the old pair's output, as the residue bench's note above on pair A's step from
  the pins describes. Cause: in the committed phases block the bus-to-output switch and the comparator mux move at
  dclk, about 9 ns before the swap. A scratch run with the delayed mux and bus switch (isd) then uncommitted in
  main's phases block read 2.0 mV (tt) and -0.85 mV (ff_hot), with testmode_t 2, normal_t 4 and pre_t 0 (scratch
  runs, not a sign-off run). Fix: that change, once it is merged.
- Logic: zero registered test_en at every dclk, so test_en that changed in mid-conversion changed zero in any
  cycle. With the delayed mux (mux input = isd AND zero, isd about 9 ns behind in_sample), zero falling at the dclk
  that ends a test-mode cycle 0 would put the mux on the pins for about 9 ns, and zero rising there would put it on
  the pins and vcm together. Fix: zero takes test_en only at the dclk that starts cycle 0 (rtl/lawfulresidue_logic.sv);
  logic_tb follows it and toggles test_en in mid-conversion (28 failures on the old logic, 0 on the new).
- bootstrap, attempts on the discharge cascode's stress (bootstrap bench; margin = vdd + 0.1 V - the largest
  device voltage): first cut -0.34 / -0.20 / +0.02 V (ss_cold / tt / ff_hot); its steady state is the trouble at
  ss_cold: its source node y settles only at vdd - Vth, so it holds vin + Vth (2.1 V). Attempt 2, mng1 2/0.15 and
  mng2 0.5/0.15: 2.06 V at ss_cold. Attempt 3, a PMOS holding y at vdd while on: the turn-on is clean (1.2 V) but at
  turn-off y falls before g, which still carries the bootstrap capacitor through mp5: 2.18 V at ss_cold. Not
  kept; open on signoff/pending. The next step is to cut g from the bootstrap capacitor first at turn-off (x to ct).
- bootstrap, attempt 4 (kept; design review R23): mng1, mp5, mpx and mnx as the kit's 5 V class (g5v0d10v5; 5/0.5,
  3/0.5, 0.42/1, 1/0.5). The bench's old probe read three node pairs of one switch and missed mp5's Vgs at turn-on
  (x lags cb: 2.40 V at tt, 2.46 V at ff_hot, so the old +0.02 V at ff_hot was wrong) and mnx's Vgs (cb below ground
  at turn-on). The probe now reads Vgs, Vgd and Vds of every device of all three switches by oxide class (1.8 V
  devices and the capacitor against vdd + 0.1 V, the 5 V class against 5.0 V, the kit's 5 V gate rating): margin
  +0.026 / +0.019 / +0.046 V (tt / ss_cold / ff_hot), +0.013 V at the worst crossing (fs_hot_low); Ron 117 / 116 /
  134 ohm, 164 ohm at fs_hot_low (scratch `signoff sim ... bootstrap` runs and the crossings sweep's bootstrap, on
  23ae494 with the change). mng1 at 1/0.5 lost to mp5 (still a 1.8 V device then) at turn-off at ff_hot: g stuck for
  about 70 ns, Ron 253 ohm. The limiting pairs are now mpc's and mnc's Vgd (13 to 53 mV of margin).

## Core layout (opamp)

- opamp layout, first draw: Magic's devices abutting on shared guard rings put both rings' contacts on one tap
  (licon.2 95 errors, mcon.2 36 in Magic's rules), and a capacitor row wider than the rows lay over the supply
  straps (LVS: vdd and vss shorted). Fix: a ring side lying on its neighbour's ring has no contacts of its own, a
  row's rail has one even row of mcons, and the capacitor row keeps right of the straps.
- opamp_pm on the drawn core: 54.1 deg at ff_hot (amp_loop, opamp and mdac extracted, no mismatch, working tree on
  6a88d06), 58.7 at tt, 67.2 at ss_cold; the schematic read 60.0 / 65.0 / 74.0. Cause: the drawn mdac's outputs
  carry about 120 fF of wiring each, which lowers the output pole; the opamp extracted with the mdac's schematic
  read 60.6 deg at ff_hot. Fix: Miller capacitor 500 to 550 fF (16.55 um square): 57.9 / 62.6 / 70.7 deg at
  ff_hot / tt / ss_cold, amp_settle tau 5.5 ns at ss_cold (working tree on 0a2d4d8, the mirrored layout below).
  590 fF was the first fix, 60.3 deg, but its tau read 8.1 ns at ss_cold (a slow tail: 500 fF 3.5 ns, 550 fF
  5.5 ns, same tree), over opamp_tau's 8 ns; the nulling resistor at 6.5 and 7.4 kohm (500 fF) gave 55.3 and
  56.0 deg. Here 60 deg at ff_hot and tau under 8 ns at ss_cold do not meet at one Miller capacitor.
- amp_loop under mismatch (tt, 30 samples) on the first drawn opamp: 3 samples read a0_db 88.8 to 89.0, under the
  bench's 90 dB proof of saturation, so offset_mv was not printed (opamp_offset_sigma not measured); the inner
  nets sat inside their windows and the schematic read 102.0 dB or more in every sample. Cause: the wiring
  capacitances of sides a and b differed (vcn1 took 5.7 fF from outn and 0.2 fF from outp; tail 3.0 and 0.4 fF
  from outp and outn). At 10 Hz vcn1 and vcp are capacitor-only nodes (1 GH to their DC sources), so a
  differential output drove the common mode: output CM 8 dB under the differential output (schematic: 60 dB).
  The same netlist with each a/b pair of capacitances averaged read 101.9 to 102.5 dB in all 30 samples. Fix: the
  wiring is drawn as mirror images about the axis (side b's switches mirrored, the capacitors and Miller band
  mirrored, every riser in a mirrored pair or on the axis, shared a|b tracks, common-mode nets between quiet
  tracks): a0_db 98.6 to 104.5 in all 30 samples, offset sigma 1.66 mV (final layout, working tree on 0a2d4d8;
  the extracted devices draw their own samples: the schematic's 30 read 1.50 mV).
- amp_settle at ss_cold on the first mirrored layout (opamp extracted, mdac schematic): tau 16.4 ns, and the output
  common mode fell 126 mV during every ck1 phase (schematic: within 20 mV). Cause: vcn1 floats on cc1 during ck1;
  ck2 reached it through 2.8 fF (a clock gate's riser beside vcn1's strips in the switch row, vcn1's tracks beside
  clock tracks) against 0.5 fF from ck2b, so each phase change kicked vcn1 by about -6 mV, and the stage-1 common
  mode, held only through cc1 until ck2, ran off. Fix: every vcn1 and vcp strip stands beside a reset-gated
  switch's riser, and their tracks lie between DC nets (bias, vcmo): kick -2 mV, droop 27 mV, tau 9.0 ns in the
  same run (5.5 ns with the mdac extracted and 550 fF, above).

## MDAC layout
- C1 and C2 units extracted unequal: 6.91 fF against 6.17 fF of top-to-bottom wiring a unit, pair A
  (`signoff extract signoff/lawfulresidue.toml mdac`, first drawing, working tree on 6a88d06): a 0.6 % systematic
  step mismatch. Cause: each row's met5 bar stopped short of C2's bottom strip (6.48 fF once it covered it), and
  C2's strip faced the dummy column while C1's faced Cf1's top plate. Fix: the bar runs over every unit's strip,
  and the right half of the array (Cf2, C2, the dummy column) mirrors the left; extract after the fix: 6.90 / 6.81 fF
  (pair A), 6.89 / 6.86 fF (pair B).
- mdac layout, reset switches xrzp, xrzn, first draw: KLayout psdm.1 (0.38 um) at both switches
  (`signoff run signoff/core.toml --only drc,lvs,pex,faults`, working tree on 0a2d4d8). Cause: each switch sits
  on row A's sample switch's ring in the 3.04 um gap below row B's amp switch, so the two p implants were 0.36 um
  apart. Fix: psdm across the gap; drc then passed in KLayout and Magic.

## Over-range recovery (design review R9)

- Attempt 1: in cycle 0 (pair B's spare step, never decided) two NMOS lvt 1/0.15 switches tied each opamp output
  to its own summing node, and the opamp's CMFB precharge (rst) ran for the first 15 ns of it. Scratch runs of the
  overrange deck still missed: ff_hot +1.15, -0.43, -1.15, +0.43 read 942, 305, 16, 760 (760 against about 725);
  ss_cold read 667 for +0.43 after +1.15 and 326 for -1.15. With the switches drawn and both cells extracted, the
  residue bench's output common mode fell to 0.52..0.78 V at the end of cycle 0 and was still 100 mV low after
  step 1 (out_cm_mv 381, tt): the unity-gain tie puts the outputs at the summing nodes' level (near vcmi, 0.6 V),
  and the CMFB does not bring them back within the step. Cause of the original failure not yet isolated.
  Withdrawn from the circuit (phases, mdac, their layout); the overrange bench and its rows stay, pending.
- Mechanism, from scratch runs of converter_dc's deck with +1.15, -0.43, -1.15, +0.43 (tt, working tree on
  49fa2a5, preset weights 1/2): from step 4 of the over-range conversion the output sits at the rails (2.23 VREF),
  stage 1 with it (ap 0.27 V, an 1.80 V), and the summing nodes keep -0.48 V of difference through pair B's spare
  step. When pair A goes into feedback for step 1 of the next conversion the loop closes and settles (summing
  nodes within 1 mV) on x2 = 1.285 VREF instead of 0.167: about 225 fC of differential charge entered pair A at
  its connection, of which the opamp's input capacitance at -0.48 V carries about half; the output common mode
  sat at 0.57 V and the summing nodes' at 0.25 V. The code read 512 (ideal 298.7); after -1.15 the next code was
  right (725 against 725.3). The stage-1 common-mode averager also loses charge while an sits at vdd (its NMOS
  switch to cs1 cannot pass it): with the outputs tied to the summing nodes in cycle 0 (below) stage 1's output
  common mode stayed near 0.96 V and the output's at 0.22..0.5 V for several steps. A scratch opamp with those two
  switches as transmission gates read the same codes (512, 281, 724), so at tt the averager does not move the code.
- Attempts before the one above (scratch runs of that deck, tt, working tree on 6a88d06 with the slice, opamp Cc
  500 fF, code 512 + 496 x1; codes of +0.43 after +1.15 and of -0.43 after -1.15, 718.6 and 305.4 ideal; without
  a reset 998 and 26): outputs shorted p to n and summing nodes p to n through cycle 0, 698 and 305 (stage 1
  without feedback ran to the rails on its offset, output common mode 0.2 V); each output tied to its summing node
  through cycle 0, 718 and 306, but the output common mode 0.22 V in the next step; the same with the opamp's rst
  for the first half of cycle 0, 719 and 306 with the common mode back within 31 mV a step later, but 85 mV off at
  the end of every cycle 0; outputs to vcm and summing nodes to vcmi with rst, 719 and 305, but stage 2's
  imbalance current went into the ladder's vcm (common mode 0.5 V off); outputs shorted, summing nodes to vcmi and
  a 7.5 ns rst, 815 and 202 (the short merged the railed outputs while stage 1 was still railed). The withdrawn
  attempt (tie and a 15 ns rst) read 1023, 299, 0, 725 at tt in the overrange bench (recover_err_lsb 0.28), 1023,
  315, 0, 734 at ff_hot (16.3) and 704, 320, 192, 832 at ss_cold (scratch signoff sim runs, schematics, working tree
  on 0a2d4d8 with the switches); at ss_cold the tied loop could not slew out of the rails within cycle 0 (ap rises
  on its top device's 15 uA into the Miller capacitor while the cascode is cut off). Without any reset, ss_cold read
  1023, 512, 480, 1023 (0a2d4d8).
- Attempt 2 (kept): the flush. From the strobe that ends cycle 0 until pair A goes into feedback for step 1, pair
  B's top-plate sampling switches (stb) close while its top plates are still on the summing nodes, so step 1
  starts from summing nodes at vcmi whatever the spare step left there (phases only: a flip-flop on in_sample at
  the strobe, gated with NOT ampa, ORed into stb). Overrange bench, schematics, scratch runs on 16df10a with the
  flush: tt 1023, 296, 0, 728 (recover_err_lsb 2.72, met); ff_hot 1023, 298, 0, 726 (0.72, met); ss_cold 1023,
  416, 336, 512 (213, missed). Without it the same runs read 1023, 512, 260, 727 at tt. Residue bench at tt
  with and without it: g and h of both pairs equal to 4 digits, s_a1 0.9754 against 0.9757. What is left: the
  output common mode still collapses when the opamp leaves the rails (0.22 V at the end of step 1 at tt, 0.25 V
  at ss_cold, where step 1 no longer settles), and recovers over four to six steps. A scratch variant with the
  stage-1 averager's ap/an switches as transmission gates read 768 against 725 at tt (worse), and was dropped.
  Extracted opamp and mdac (scratch `signoff sim ... overrange` runs on 16df10a with the flush): tt 1023, 302, 0,
  723 (3.28); ss_cold 1023, 416, 368, 928 (203); ff_hot 1023, 303, 0, 722 (4.28).
- Mechanism at ss_cold (scratch run of the deck with inner nets saved, schematics, flush): after the over-range
  conversion the summing nodes sit 430 mV apart, stage 1 is railed (an 1.70 V, ap 0.53 V) and so is the output
  (1.70 V, 0.01 V). The flush window (strobe to swap, about 13 ns) brings the summing nodes within 12 mV. In step 1
  an then falls at about 3 mV/ns (1.70 to 1.31 V in 160 ns) while ap rises, so stage 1's common mode stays near
  1.1 V against vcn1's 0.73 V, both m5 conduct, outn stays near 0.06 V and the output CM ends step 1 at 0.25 V:
  stage 1 leaves its rail too slowly for step 1 to settle.
- Attempt 3 (withdrawn): the opamp's rst (stage-1 loads diode-connected to vcn1, CMFB capacitors precharged) also
  ran during the flush window. Overrange bench, schematics, scratch runs on ca9e1b1 with it: tt 1023, 299, 0, 725
  (recover_err_lsb 0.28); ff_hot 1023, 300, 0, 728 (2.72); ss_cold 1023, 352, 352, 864 (139), the output still
  ending step 1 with its CM at 0.27 V. But the residue bench at tt refused its figures: the output CM sat 62.6 mV
  off in normal steps (rst leaves the outputs' CM without feedback for the window in every conversion).
  Three attempts recorded; the flush alone stays. ss_cold is out of reach with a recovery inside one step (stage 1
  railed at ss_cold needs more than one step); the rows stay pending with the flush's figures until the whole
  specification is built. Next: a stage-1 clamp inside the opamp, or a second spare step after an over-range
  conversion.

- Attempt 4 (kept, with the zero spare step of the fix for step 1's memory): pair B samples zero in cycle 11 and
  the spare step amplifies it, so the opamp gets all of cycle 0 to leave the rails before step 1; the bench gains a
  second depth (+-1.5 VREF, each followed by an in-range level, two transients side by side). Scratch `signoff sim
  ... overrange` runs on 25d1c15's circuit (extracted opamp and mdac): tt 1023, 302, 0, 723 at 1.15 and 1023, 303,
  0, 721 at 1.5 (recover_err_lsb 4.28, 7.28 before); ss_cold 1023, 320, 192, 724 at both depths (21.28; 202.72
  before; the depth no longer matters). Mechanism at ss_cold (the run's output at each clk rise): after a railed
  conversion the spare step ends cycle 0 at +0.88 VREF with the output CM at 0.39 V instead of about 0 at 0.9 V, and
  step 1 ends at CM 0.15 V; the CM then recovers over five to six steps. Stage 1 and the output CMFB need more than
  one cycle after the rails at ss_cold. Next: a stage-1 clamp inside the opamp (its layout redrawn), so that no
  stage rails.

## Comparator

- comparator, first cut: the SR output latch was driven straight from the StrongARM's o1 and o2, which then carried
  a gate load that depended on the held state; that imbalance outweighed 30 mV of input and the comparator toggled
  every cycle. Fix: equal inverters on o1 and o2 drive the SR latch (state-independent loads).
- Crossed corners (sf, fs and ss at 1.9 V and -40 C, schematic): comp_thresholds printed no t_decide_ns, since the
  +3/8 comparator stayed low for 1 mV, 2 mV and 5 mV above its measured trip (20 mV decided). Its decisions on the
  slow ramp were not monotonic: 1 from 5.5 mV below the threshold to 0.5 mV above, 0 from 1 to 6.5 mV above, 1
  beyond (scratch runs at sf, 1.9 V, -40 C, on 16df10a). Cause: the bench's strobe rises in 1 ns; the reset PMOS
  (fast at sf) still conduct while the slow tail turns on, and the decision inverts within 6 mV of the threshold.
  With a 0.2 ns strobe edge the transfer is monotonic. Fix: a two-inverter strobe buffer inside the comparator,
  so the latch's edge no longer depends on the strobe's slope (monotonic with the 1 ns edge, trip 0.25 mV above
  the ideal, same scratch run).
  Not enough everywhere: `make crossings` on ca9e1b1 still found no decision for 1 mV over the trip at fs, 1.9 V,
  -40 C and at ss, 1.7 V, -40 C with R and C low (sf and ss at 1.9 V, -40 C now decide). Cause not found yet;
  listed on signoff/pending.
- comp_thresholds read t_decide_ns 0.2 ns short: the decision-time run of the former deck (no XSPICE device,
  ngspice's default trtol 7) gave 0.756 ns at tt, the same run with trtol 1 gave 0.963 ns (scratch runs, schematic,
  deck of 0e449ee). Cause: trtol 7 under-resolves the latch's regeneration. The search decks (21ba787) carry XSPICE
  flip-flops, so ngspice runs them at trtol 1: 0.955 ns at tt (comp_thresholds, 21ba787); with xtrtol 7 the same
  deck reads 0.756 ns again, and its -3/8 trip falls one 0.5 mV code lower.

- Comparator decision at the cold crossings (make crossings, schematics, ca9e1b1): at fs, 1.9 V, -40 C and at ss,
  1.7 V, -40 C with R and C low the +3/8 comparator made no decision for 1 mV over its trip within the bench's
  window. The crossings sweep on 23ae494's circuit (`make crossings SWEEP_CORES=3`) reads t_decide_ns 0.72 to 1.23
  at all eight crossings (1.23 at ss, 1.7 V, -40 C, R and C low): met. The comparator and its bench did not change
  between the two runs; what moved the decision there is not isolated (the strobe's buffer, the ladder and the bias
  block are the same cells).

## Opamp benches (amp_loop, amp_settle, amp_powerup)

- amp_loop, amp_settle and amp_powerup after the slice ports (DR12) were added to their mdac instances: the four
  slice gates were appended after vdd and vss, so the mdac ran with vdd = 0 and vss = vdd; amp_loop's operating
  point failed (output common mode 0.951 V, pair B's top plates off vcmi; scratch run, tt, working tree on 6a88d06).
  Fix: the slice gates before vdd and vss (sla = slz = 0 where pair A amplifies; sla = sba in amp_powerup).
- amp_loop, amp_settle, amp_powerup loaded the mux output with 80 fF a side in place of the four comparators; with
  the real comparators (ladder taps, bias block, strobe) amp_loop's margin read 65.0 / 74.0 / 60.0 deg against 66.8
  deg with 80 fF at tt (scratch runs, working tree on 6a88d06, opamp Cc 500 fF). Fix: the real comparators in the
  three benches.

- Opamp benches on an ideal 5 uA: amp_loop, amp_settle, amp_op and model_loop fed the opamp an ideal 5 uA while the
  bias block gives 5.16 / 3.64 / 7.35 uA (tt / ss_cold / ff_hot, bench comp_load on 25d1c15), so their rows were
  judged at a current the converter does not have. With the real current, core_loop and then amp_loop printed no
  figure at ff_hot: the fold node sat at 0.472 V, outside the 0.22 .. 0.44 V window set at 5 uA. Fix: each bench takes
  the bias block's ibo, and the windows are re-derived by the same rule at the real currents (schematic values +-60
  mV: fa/fb 0.17 .. 0.54 V, ap/an/vcn1 0.65 .. 0.80 V, vdd - tail 0.46 .. 1.19 V; least saturation margin 102 mV at
  ff_hot, amp_op). pm 57.4 deg and tau 7.36 ns at their worst (sign-off run of 78770c6). comp_offset and comp_preamp
  still take an ideal 5 uA (pending).

## Drawn core in the benches

- With the extracted opamp and mdac in every bench (sign-off run of 49fa2a5), the output common mode sat high:
  amp_powerup cm_err_mv 30.7 / 23.0 / 30.9 (tt / ss_cold / ff_hot, limit 20), and the residue bench's output CM
  72 / 65 / 91 mV from 0.9 V, beyond the 50 mV at which it refuses its figures, so gain_err_a/b, and through them
  converter_dc (dc_levels, power), gave no figures. On the schematics the same benches read 4 mV and 17 mV.
- Cause, found by removing groups of extracted capacitors from the amp_powerup netlist at tt (scratch runs): the
  output CMFB reference was vbp, so the output CM was vcmo + (vcp - vbp), and vcp had to sit 23 mV above vbp.
  Two things put it there. (1) m7 is drawn as ten 8/1 fingers and the schematic said twenty 4/1: another width
  bin of the models (schematic with 8/1 fingers: 14 mV instead of 4 mV). (2) The stage-1 averager (cs1 = 25 fF,
  bare NMOS switches) sat 22 mV low against vcn1: about 1 fF of drawn coupling from ck2 to b1a and from ck1 to
  t1a (each switch's gate escape beside its own floating plate's strip), each worth about 25 mV of stage-1 CM;
  that lowers m5's current, and vcp rises to match it.
- Fix: (1) the CMFB reference is a stage-2 replica, two m5 units at vcn1 into a diode of four m7 units (vrep), so
  vcp = vrep balances stage 2 (m7 is 8/1 in the schematic too); (2) the gate escapes of xs1a0 and xs1a4 (and
  twins) stand 1.25 um from the floating plate's strip instead of 0.45 um: ck1-t1a 0.96 -> 0.65 fF, ck2-b1a
  1.18 -> 0.65 fF, stage-1 CM -2.4 mV from vcn1 (scratch run, tt).
- Tried and dropped on the way: (a) the replica's gates on ap and an (their sum follows stage 2 at any stage-1
  CM): met amp_powerup at tt before the stage-1 fix, but its 110 fF a side on ap cost 3 deg of PM, and it carries
  the stage-1 CM's switching ripple into vrep: the residue bench's output CM swung +-40 mV each half period at
  ff_hot; vcn1 does not ripple. (b) xs1a4 turned round so its ck2 escape lies beside vcn1: stage-1 CM +6.7 mV,
  but ck2 then steps vcn1 each half period and the output CM swings 120 mV within a cycle. (c) transmission gates
  for the stage-1 switches (PMOS drawn like the NMOS): stage-1 CM +30 mV (overcompensated), offset sigma 2.11 mV,
  11035 um2. (d) one CMFB on the sinks (vcn1) around both stages: positive feedback (both stages invert), the
  output latched at vdd.
- The nulling resistor went from 5.6 to 7 kohm (0.69/15) while the replica loaded ap (PM at ff_hot 55.2 -> 56.7
  deg); kept.
- The residue bench's output CM check read the CMFBs' settling from reset: its first samples came 0.25 us after
  reset (ss_cold 245 mV, ff_hot 72 mV, then within 20 mV). The converter discards its first conversion after
  reset; the bench now runs one conversion of zero groups first and reads the groups after it.

## Whole converter under mismatch (make mismatch)

- dc_levels_mismatch read 4.887 LSB at sample 1 of 3 on 16df10a (limit 3). Cause: step 1 alone. The residue bench
  at the same sample, rerun on 16df10a and on 0e449ee (tt, extracted core): on 16df10a step 1's points miss the
  fitted line by up to 45 mV (-23, +14, +5, +11, +3, +5, +45, -17, -45 mV over the nine groups; fit_rms_mv 24.1)
  while steps 2 and 3 fit within 0.7 mV; on 0e449ee every step fits within 1.2 mV (fit_rms_mv 0.92). Step 1 is the
  only step that follows pair B's spare step: before the flush (Over-range recovery, attempt 2) pair B's top plates
  carried the spare step's charge into step 1, a residue that follows the spare step's state rather than x, and this
  sample's opamp offset (c = +0.0072 VREF a step, the largest of the five) made it large. The flush, added after
  16df10a, returns those plates to vcmi before step 1. Fix: the flush; sample 1 now reads 0.842 LSB (make mismatch
  on 0e449ee).

## Model against transistors (model_match)

- Attempt 1: the model takes g, h, c of each pair and s_a1, c_a1 from converter_dc's own residue run, the run's
  presets and LFSR seed, noise off, ideal thresholds (design review R12, DR17). Sign-off run of 07a4720:
  model_diff_lsb 1 / 1 / 2 (tt / ss_cold / ff_hot); the model's codes 16 171 299 427 597 725 853 1008 at every
  corner, the transistors' 17 171 300 426 598 725 853 1006 at ff_hot. Missed at ff_hot (limit 1) by the code at
  x = +1. Cause not isolated; listed on signoff/pending.
- Attempt 2: step by step. converter_dc's transient of 07a4720 read at every clk rise against the one-step
  prediction of its own residue fit (scratch script on the run folder): steps 2 to 11 within 1.7 mV at every
  corner, step 1 off by -2.8 to +3.3 mV, and -4.12 mV at ff_hot for x = +1 (about 1.3 LSB at the input). Step 1's
  error follows the output of pair B's spare step, where the opamp starts step 1: about -5.5, -4.5 and -2.6 mV
  per VREF of spare output (ff_hot, tt, ss_cold). Every other step starts from its own input, so its share of
  the starting point sits inside its fitted g; step 1's does not. The residue fit now takes it as k_a1
  (y1 = s_a1 g_a x - h_a inj + c_a1 + k_a1 y_sp): -0.0049 / -0.0044 / -0.0013 on 07a4720's residue decks, step 1's
  misfit 1.08 to 0.11 mV rms at ff_hot, 0.97 to 0.19 mV at tt. The model carries it. model_match on 07a4720's
  figures with k_a1 (model/model_match.py, scratch): ff_hot still 2 (1008 against 1006 at x = +1, 428 against
  426 at x = -0.172): the spare output before each level comes from the last residue of the conversion before,
  which the model does not reproduce to the millivolt, so the model's spare output (0.008 VREF at x = +1) is not
  the transistors' (0.631).
- Attempt 3 (kept): the spare step injects (t - 2)/2 without dither (the logic notes, Sequence), so its output, and
  with it step 1's share, stays within about 1/4 of VREF instead of 3/4. converter_dc on cb950bd (scratch `signoff
  sim` runs, three corners): model_diff_lsb 1 / 0 / 1 (tt / ss_cold / ff_hot), met; the transistors' codes 16 171
  299 426 597 725 853 1007 at tt, max_err_lsb 0.515 / 0.277 / 0.435 (0.776 / 0.481 / 0.882 before).

## Test mode on the model (make model_testmode)

- The run stopped three conversions after the test window, with 48 of the frame's 200 bits out, and model_tb never
  read tdo; doc/model.md quoted figures of an older commit. Cause: the run was bounded at N_TEST + 3 conversions.
  Fix: model_tb runs until tframe has risen and fallen (at most N_TEST + 21 conversions), records tdo at the clk
  rise after each dclk, and model/testmode.py decodes the frame and checks each field against the logic's
  registers.

## SNDR at ff_hot: step 1's memory of the spare step

- What failed: with k_a1 in the model (Model against transistors, attempt 2) the model's sndr fell to 58.44 dB at tt
  (59.99 before) on the model bench of 11b9eac, and to 57.36 dB at ff_hot (limit 58) on the ff_hot block figures of
  07a4720 with the compact deck's refit (s_a1 0.972529, c_a1 -0.000349, k_a1 -0.005071; scratch model runs). With k_a1
  = 0 the same runs read 59.94 (tt) and 59.33 dB (ff_hot). Cause: step 1 keeps k_a1 of the spare step's output,
  which follows the last residue of the conversion before; to the code it is noise of about 0.2 LSB rms at ff_hot.
  The learned weights move within their usual spread (seeds 11 and 22 at tt: 58.31 and 58.41 dB).
- Attempt 1 (kept): the spare step injects (t - 2)/2 without dither, so its output stays within about 1/4 instead
  of 3/4 (the logic notes, Sequence). Same ff_hot figures with the earlier, dithered spare step (the RTL of 2f3137e):
  54.47 dB; with the undithered one 57.36 dB. Not enough: about 0.6 dB short at ff_hot.
- Next, after attempt 1: a spare step that amplifies zero (pair B sampling vcm in cycle 11), or the circuit path
  that keeps k_a1 (it falls with the corner: -0.0049 ff_hot, -0.0044 tt, -0.0013 ss_cold; -0.0059 before the
  flush; nearly the same at 12 MHz, -0.0038 at tt, so not the settling of the step).
- Attempt 2 (kept), the path of k_a1. Scratch runs of the model bench's compact residue deck at ff_hot (the cells
  of the sign-off run of 1e8f3b9, schematics unless named, one change at a time, k_a1): as drawn
  -0.0113; at 27 C -0.0117 (not leakage); comparators never strobed -0.0113 (not kickback); no flush -0.0148; every
  transmission gate of the mdac an ideal switch +0.0017; only pair B's Cf switches (xbfp, xbfn) ideal +0.0022, each
  other group of gates alone within 0.0017 of -0.0113. Cause: pair B's Cf switches open with ampb, together with
  pair B's top-plate switches, so their charge, which follows the output (the spare step's y_sp), reaches the
  summing nodes through Cf while the top plates are still on them: the summing nodes kept about 9 mV per VREF of
  y_sp when ampb fell (3.5 mV at y_sp = 0.40), then joined pair A's top plates. Fix: ampbb held low (cells/phases.sp),
  so pair B's Cf bottom plates stay on the output in every phase, as they are in both of its phases anyway.
  k_a1 then read +0.0003 on the schematics and, extracted, +0.0046 / +0.0039 / +0.0038 (ff_hot / tt / ss_cold;
  -0.0051 / -0.0041 / -0.0007 before): the extracted core's wiring adds a positive share that the switches'
  negative one had partly hidden. The model on those figures (scratch, the sign-off run's other block figures):
  sndr 57.68 / 58.54 / 59.03 dB (57.44 / 58.44 / 60.32 before); still short at ff_hot.
- The wiring's share at ff_hot (extracted, with the fix; scratch runs removing one group of extracted coupling
  capacitors at a time): opamp inputs to outputs and stage-1 outputs +0.0020, pair A's top plates to pair B's
  plates +0.0014, the mdac's summing nodes to the outputs +0.0010; all of the mdac's couplings out 0.0024, all of
  the opamp's out 0.0025.
- Attempt 3 (withdrawn): outputs to vcm through the bus switches (aout and az, the bootstrap off) from the end of
  pair A's sampling until pair A amplifies, so that the summing nodes part from pair B at a fixed output. The
  opamp, still in feedback through pair B, held half its output against the switches (0.42 to 0.21 VREF), and
  k_a1 read +0.0042 / +0.0041 / +0.0042 (ff_hot / tt / ss_cold, extracted, scratch): the wiring's share does not
  follow the output at that instant. Three attempts recorded; sndr stays on signoff/pending at ff_hot. Next: the
  wiring at the opamp's shared edge (its input and output bars sit 4 um apart, each summing node beside its own
  output), then pair A's top-plate wiring.

- Fix (kept): pair B samples zero in cycle 11 (the logic's level bzero: Cf to vcm through two new switches of the
  mdac, C1 and C2 to vcm through their DAC, top plates on vcmi), and the spare step amplifies it with an injection
  of 0, so its output is pair B's offset, not the conversion before. k_a1 leaves the residue fit and the model; the
  residue bench prints step 1's rms misfit without it (step1_memory_mv). Scratch `signoff sim ... model --corner
  ff_hot` on the working tree on 801ca2a (extracted opamp and mdac, before the latch below): sndr 59.34 dB,
  step1_memory_mv 0.136, fast_sndr 59.47 dB.
- Spare output with Cf back on the output at dclk (scratch transients of cells/adc.sp, tt, extracted): with pair B's
  Cf PMOS switches (ampbb) released at bzero's fall, about 10 ns before the swap while pair A still amplified step
  11, the spare output kept -2.2 % of step 11's output (+22.8 mV after -1.08 V). Cause: pair B's floating Cf network
  loaded the output with a charge that followed step 11, and pair A's summing nodes carried the error into pair B
  at the swap (-26 mV there). Fix: ampbb from a latch set by bzero and cleared by ampb's rise, so Cf rejoins the
  output with the swap; -0.70 % of step 11's output remains (-1.6 % on the schematics), about 3e-5 of it in step 1
  through the core's coupling.

## 1 MS/s stretch (make converter_fast)

- converter_fast at ss_cold (12 MHz, scratch `make converter_fast` runs of 361804c): the transient's output common
  mode sat 430.6 mV off and the codes read 0 at every negative level and 510 at every positive one, so the bench
  printed no max_err_lsb; its 12 MHz residue deck at the same corner fitted normally (g_a 1.9921, g_b 1.9940). tt and
  ff_hot converted (max_err_lsb 0.691 and 0.691). Cause not analysed: the stretch row is not binding, and the
  converter's rows at 6 MHz hold at ss_cold.
- fast_sndr (the model at 1 MS/s) read 56.78 dB at ss_cold in the sign-off run of 5c16ca1 (59.94 on 1e8f3b9), with
  pair B's Cf held on the output: the 12 MHz residue fit's k_a1 there rose from +0.0024 to +0.0068 (+0.0042 and
  +0.0046 at tt and ff_hot). Cause not analysed (stretch row, not binding).

- converter_fast after the zero spare step (`make converter_fast` on 25d1c15, extracted opamp and mdac): tt 0.484,
  ff_hot 0.300 LSB (met); ss_cold no figure again (output CM 599.5 mV off). The run's output at each clk rise: the
  warm-up conversion at x = -1 ends step 1 at -1.07 VREF instead of about -0.94, so the residue leaves +-1 and
  diverges to the rails (-2.1 VREF by step 5), and the output CM falls to 0.3 V when it leaves them, as in the
  over-range mechanism. Step 1's 0.13 VREF miss at 12 MHz and ss_cold is not isolated (the 12 MHz residue deck
  fits step 1 there within 0.3 mV: its input settles a whole conversion before it is sampled).

## INL at the ramp's edge

- The model bench's inl_lsb read 0.880 at ff_hot in the sign-off run of 1e8f3b9 (0.273 tt, 0.173 ss_cold), the
  stretch row inl_half_lsb missed. Cause: the bench leaves out the first and last codes hit as partial; at ff_hot
  noise put one hit in code 17, so code 18, which the ramp covers only in part (35 hits, mean 135), was used, and the
  end-point line hangs on it (DNL -0.74 there, INL a straight slope of 0.9 LSB across the range). With the outermost
  codes holding at least half the median count left out instead, the same histograms read 0.156 / 0.146 / 0.154 LSB
  (scratch computation). Fix: that rule in model/stage_run.py's inl_dnl (ramp_span), which doc/plots.py shares.

## Logic flow (flow/)

- Setup at the slow library missed by 2.3 ns with cmp constrained to arrive 2 ns before dclk (the architecture's
  nominal 6 ns lag less a 4 ns decision): cmp -> t -> LFSR enable and DAC levels need about 4 ns there. Cause: the
  constraint took the decision limit, not the measured decision at ss_cold. Fix: cmp valid 5 ns before dclk (ss_cold:
  dclk 7.39 ns, decision 0.99 ns, 1.4 ns left over); scratch flow runs on the working tree, then the sign-off run of
  07a4720 (+0.276 ns).
- Hold missed by 0.11 to 0.2 ns on cmp -> correct's D register with cmp's minimum input delay at 0. Cause: the
  comparators hold their decision until the next clk, so the change comes at least period - 10 ns after dclk.
  Fix: that minimum delay; hold +0.994 / +0.131 ns (slow / fast) in the sign-off run of 07a4720.
- Without -noabc, Yosys's ABC ran more than 9 minutes on the weight multiply before it was stopped. Fix: -noabc.

## Logic power

The architecture's budget for the logic is 0.3 mW (bench logic_flow, typical library, dclk 6 MHz). Each attempt is
a full `sh flow/run.sh` on the commit named, 2 threads, 8 cores shared.

- Attempt 1, the activity (0269eff's RTL and flow settings, activity run added): the vectorless figure, 0.1 on the
  inputs propagated, read 1.179 mW; the activity of the routed netlist in 384 normal conversions read 0.672 mW
  (sequential 0.168, combinational 0.343, clock 0.161 mW). Missed: sequential and clock alone, 0.329 mW, are over
  the budget, since every one of the 626 flops took every dclk edge through a tree of 73 clkbuf_16, though more
  than half of them (the test port's 340) load only in test mode.
- Attempt 2, the clock (86729a1): clock gates (`cgate`) on the test port, the weights, n_pass and the d pipeline;
  clock tree of clkbuf_2/4/8; utilisation 40 %, density 0.60. 0.458 mW (sequential 0.068, combinational 0.334,
  clock 0.056 mW; vectorless 0.537 mW); setup +0.488 / +3.526 ns, hold +0.938 / +0.127 ns (slow / fast), 0 routing
  and 0 antenna violations. Missed: the combinational part alone, 0.334 mW, is over the budget; the weight multiply
  runs in 11 of every 12 cycles with both operands new each time (D(k) and the other pair's weight).
- Attempt 3, the combinational part (17894fb): the correlator's copies of D(k) and 2 inj(k) load only for a
  dithered step k <= 7, so its adders stand still otherwise; the multiply takes d's low 27 bits and the weight's 32
  fractional bits (|D| < 4, weights below 1: the same product). 0.394 mW (sequential 0.070, combinational 0.270,
  clock 0.054 mW; vectorless 0.486 mW); setup +0.273 / +3.586 ns, hold +0.995 / +0.153 ns, 0 routing and 0 antenna
  violations. Missed by 0.094 mW: the 27 x 33 multiply in 11 of 12 cycles, with the buffers on its operand bits
  (fan-out 27 to 44), is most of the 0.270 mW left (full adders 0.098, operand buffers 0.088, partial products 0.034
  mW in attempt 2). Left as a proposal, since it changes the function: a narrower product (the weights' top bits
  and fewer fractional bits of D), for the architecture to size. Untried and function-preserving: Booth encoding of
  the multiply (Yosys `synth -booth`: 8169 generic cells against 8594, 17894fb's RTL; no power figure).
- Clock gates and reset (after attempt 3): the model's levels run on 17894fb's RTL read codes 256, 512 and 768 only,
  its weights 0. Cause: the gates stayed shut during reset (their enables low), and the model's testbench holds
  reset high from time 0, so `posedge reset` never came and no dclk edge reached the weights to load their presets.
  Fix: a gate opens while reset is high (`cgate`'s rst), so its registers see dclk during reset as ungated ones did;
  the model's codes and the sine's weights then equal those of the RTL before the gates (scratch runs on 1e8f3b9),
  logic_tb failures = 0 of 14317101.
