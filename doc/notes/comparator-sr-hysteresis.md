# Comparator: SR latch loading gave a hysteresis

## Problem

In the first cut the SR latch sat directly on the StrongARM outputs. A NAND gate made q from om, and an AOI21 gate with the set input made qb from on. In the latch testbench at typical, with -1 mV of differential input in cycle 1 after the set of cycle 0, om fell first and bit stayed high, which is the wrong decision.

## Cause

The two latch outputs saw different gate loads, and the difference depended on the state that the SR latch held. With q high, the NMOS of the qb gate on node on conducts with its drain and source at 0, while the NMOS of the q gate on node om has its drain at vdd and its source floating near vdd less a threshold. The output with the larger load falls later, so the StrongARM favoured the decision that was already stored. We saw a hysteresis of more than 1 mV at typical.

We first matched the PMOS widths of the two gates (2 um on both outputs). The decision at -1 mV stayed wrong, which shows that the state-dependent channel charge, not the drawn gate area, sets the imbalance.

## Fix

- Two equal inverters (set, reset) buffer om and on, so both outputs always see the same load. Their NMOS is twice the PMOS, so they trip low and ignore the common-mode dip at the start of evaluation.
- A NOR SR latch follows, with p1r as a third input on the bitb gate. A momentary high on both set and reset leaves bit and bitb low, and the latch still resolves to the side that stays high.
- The latch nodes drive bit and bitb directly, so the block still has 27 MOSFETs.

## Result

The latch testbench decides -1 mV and then +1 mV correctly at every corner. Times are from the p1c rise to the bit crossing at vdd/2.

| corner | bit falling (ns) | bit rising (ns) |
|---|---|---|
| typical | 1.36 | 2.17 |
| slow | 1.46 | 2.50 |
| fast | 1.37 | 2.04 |

Mismatch was not simulated, so the random offset of the input pair is not covered by these figures.
