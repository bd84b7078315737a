# Comparator and reference ladder: first-cut figures

Schematic only (cells/comparator.sp, cells/ladder.sp); no layout yet. Every figure below is from
`signoff sim` on commit 91512ad, bench and corner named beside it, with the slow-ramp benches of that time; the
benches now search each trip in ten (comp_thresholds) or nine (comp_offset) decisions (doc/thresholds.md), and the
sign-off figures are in the datasheet.

## Comparator

`.subckt comparator inp inn thp thn strobe q qb ibias vdd vss`: q = 1 when (inp - inn) > (thp - thn) at the
rising edge of strobe; q and qb hold the decision while strobe is low.

- Preamp, first stage: two NMOS (lvt) pairs, one on inp/inn and one on thp/thn, each with one 20 uA tail and
  17.5 kohm of source degeneration a leg, summed into 30 kohm loads (gain about 1).
- Preamp, second stage: plain NMOS pair, 10 uA, 60 kohm loads (gain about 6).
- StrongARM latch, buffered by two equal inverters into a NOR SR latch.
- Bias: 5 uA into ibias, a diode-connected NMOS, mirrored 4:1 and 2:1.

| Figure | tt | ss_cold | ff_hot | Budget | Bench |
|---|---|---|---|---|---|
| worst threshold error, four comparators on one ladder (mV) | 0.22 | 0.22 | 0.22 | <= 25 | comp_thresholds |
| trips -3/8, -1/8, +1/8, +3/8 (mV) | -299.78, -99.78, 100.22, 300.22 | same | same | | comp_thresholds |
| power, one comparator, incl. its 5 uA of bias (uW) | 95.1 | 86.1 | 103.3 | <= 120 | comp_thresholds |
| strobe to q, 1 mV or less of overdrive (ns) | 0.57 | 0.78 | 0.54 | <= 4 at ss_cold | comp_thresholds |
| pair gain at 0.35 V over gain at 0 V, each pair (DR7) | 0.90 | 0.91 | 0.88 | linear at 0.35 V | comp_preamp |
| first-stage gain at 0 V | 1.06 | 1.12 | 0.99 | | comp_preamp |

The trips are read with a 0.5 mV step; the 0.22 mV is that step's resolution (no mismatch at these runs).
Input-referred offset at the +3/8 threshold, 50 fixed-seed mismatch samples at tt (comp_offset, 0.1 mV steps):
sigma 2.87 mV (budget 4 mV, specification row comp_offset_sigma 6 mV), mean 0.64 mV, range -5.11 to +8.09 mV.
Not yet run: mismatch at ss_cold and ff_hot, and the threshold bench with mismatch.

## Reference ladder

16 res_high_po units of 2 kohm (w 2.85 um, l 16.3 um) from refn 0.5 V to refp 1.3 V; vcm and vcmi each
decoupled by five 30 um x 30 um MIM plates (about 9 pF).

| Figure | tt | ss_cold | ff_hot | Budget | Bench |
|---|---|---|---|---|---|
| current from the references (uA) | 25.0 | 22.7 | 27.9 | <= 40 | ladder |
| taps t075, t085, vcm, t095, t105, vcmi (V) | 0.75, 0.85, 0.90, 0.95, 1.05, 0.60 | same | same | | ladder |
