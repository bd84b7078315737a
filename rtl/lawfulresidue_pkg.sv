// lawfulresidue logic: constants shared by the logic modules and its benches.
package lawfulresidue_pkg;

  // Cycles a conversion: cycle 0 samples (and pair B amplifies the spare step 12), cycles 1..11 amplify steps 1..11.
  localparam int unsigned NCYC = 12;

  // Preset format of A_PRESET, B_PRESET: unsigned, WFRAC fractional bits (0.5 = 2**29).
  localparam int unsigned WFRAC = 30;

  // Learned weights a_A, a_B: unsigned, one integer bit, WAF fractional bits.
  localparam int unsigned WAF = 32;

  // Weight range: the correlator saturates there (|D| < 1/(1 - a) stays within D's integer bits).
  localparam logic [WAF:0] WMIN = (WAF + 1)'(1) << (WAF - 2);   // 1/4
  localparam logic [WAF:0] WMAX = (WAF + 1)'(3) << (WAF - 2);   // 3/4

  // Backward-recursion word D: signed, DW bits, DFRAC fractional bits (integer range +-2**(DW-DFRAC-1)).
  localparam int unsigned DW    = 32;
  localparam int unsigned DFRAC = 24;

  // PN generator: 31-bit Fibonacci LFSR, x^31 + x^28 + 1, fixed non-zero seed loaded at reset.
  localparam logic [30:0] LFSR_SEED = 31'h2A5E_D1C3;

  // Correlator: updates on dithered steps 1..KMAX (four or more decisions behind each).
  localparam int unsigned KMAX = 7;

  // Gears: mu = 2**-m, m = floor(log2(n)) + 1 clipped to MU_FAST..MU_FINE, n = passes since reset or test entry.
  localparam int unsigned MU_FAST = 8;
  localparam int unsigned MU_FINE = 21;
  localparam int unsigned NPW     = MU_FINE;        // pass counter bits; it stops at 2**(MU_FINE - 1)

  // Test port.
  localparam int unsigned N_TEST  = 2 ** 16;        // conversions of the test window
  localparam int unsigned CW      = 20;             // each count in the frame
  localparam int unsigned AW      = 32;             // each weight in the frame, preset format
  localparam logic [15:0] SYNC    = 16'hB4E2;
  localparam int unsigned FRAME_BITS = 16 + 2 * AW + 6 * CW;

endpackage
