# comp_offset, comp_thresholds: threshold searches

Both decks find a comparator's trip with a successive-approximation search (`benches/sar.sp`, XSPICE flip-flops
and a behavioural source) inside one transient: nine decisions (`sar`, comp_offset) or ten (`sar10`,
comp_thresholds), one a strobe period, each registered 40 ns after its strobe edge (q holds the decision while
strobe is low). After the last, the search voltage vd holds the highest code that decided 0, so the trip lies
between vd and vd + one code; the figure is vd + half a code.

`.subckt sar q sck init vd vlo=0 lsb=1m`, `.subckt sar10 q sck init vd vlo=0 lsb=1m`:

| port | use |
|---|---|
| q | the comparator's output, read at vdd/2 |
| sck | 0 to vdd; each rise registers the decision held on q and sets the next trial; after the last, rises change nothing |
| init | vdd: the first trial, code 256 (sar10: 512), the window's middle |
| vd | search voltage vlo + lsb x code, code 0 .. 511 (sar10: 0 .. 1023) |

| item | comp_offset | comp_thresholds |
|---|---|---|
| comparators | +3/8 (thp 1.05 V, thn 0.75 V, ideal sources) | all four on one ladder (refp 1.3 V, refn 0.5 V ideal), each its own 5 uA into ibias |
| input | ideal, 0.9 V common mode | 0.9 V common mode, 200 ohm a side |
| decisions | 9 | 10 |
| window | 274.4 .. 325.6 mV | ideal threshold -256 .. +256 mV (a tap three units off, 150 mV, is still found) |
| code | 0.1 mV | 0.5 mV |
| supply ramp, strobe, first decision | 0.5 us, from 1 us (6 MHz, 1 ns edges), 1.5 us | same |
| transient | 2.9 us | 3.6 us |
| no trip found | last code 0 or 511, or the first trial not the window's middle: offset_mv not printed | the same a comparator (last code 0 or 1023): its trip_*_mv and max_threshold_err_mv not printed |

## Figures

| figure | meaning |
|---|---|
| offset_mv | trip - 300 mV (signed), one mismatch sample a run |
| trip_m3_mv, trip_m1_mv, trip_p1_mv, trip_p3_mv | each comparator's trip |
| max_threshold_err_mv | worst abs(trip - ideal) of the four, printed only when all four found their trip |
| cmp_uw | the +3/8 comparator: mean power of its own supply over the eight periods from 1.49 us, plus its 5 uA of ibias at vdd (the bias block spends it for it) |
| ladder_ua | mean current from refp over the same periods |
| t_decide_ns | strobe (50 %) to q (50 %) of the +3/8 comparator for at most 1 mV over its trip: after its search its input drops 19 mV below its last code (two decisions of 0, at 3.1667 and 3.3333 us), then steps to 1 mV above that code 60 ns before the strobe edge at 3.5 us; the other three sit 40 mV below their last codes meanwhile, so that no slow decision kicks the shared taps. Printed only when q was low before and rose after that edge |

## Hazards

- The time step is held to 0.1 ns: the latch resolves within the strobe's 1 ns edge. The XSPICE devices put
  ngspice at trtol 1; at the default trtol of 7 the decision time reads 0.2 ns short (failure notes, Comparator).
- A failed measure keeps its old value: the decks preset t_stb and t_q and check that each found its edge.
- The search assumes a monotonic decision; the crossed corners where the comparator inverts near its threshold
  (failure notes, Comparator) read a wrong trip rather than none.

## Runs of the ten-decision comp_thresholds

`signoff sim signoff/lawfulresidue.toml comp_thresholds --corner tt`, schematic ladder and comparators, commit
b2fcbef, on copies of the tree:

| copy | trips -3/8, -1/8, +1/8, +3/8 (mV) | max_threshold_err_mv | cmp_uw | t_decide_ns | CPU |
|---|---|---|---|---|---|
| clean | -299.75, -99.75, 100.25, 300.25 | 0.25 | 95.678 | 0.955 | 98 s |
| ladder_tap_moved.patch (t105 one unit up) | -351.75, -99.75, 100.25, 351.75 | 51.75 (fails) | 96.35 | 1.002 | |
| ladder_tap_three_up.patch (three units up) | -456.25, -99.75, 100.25, 456.25 | 156.25 (fails) | 97.084 | 1.081 | 82 s |

The nine-decision deck of 1531539 read the same four trips inside the model bench at tt (thresholds run, 103 s wall).
