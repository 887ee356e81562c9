# Clockgen: non-overlap gap below 2 ns at fast

## Problem

The non-overlap gap is the delay of one NOR gate and two phase drivers after the delayed phase of the other side falls. In the first cut the NOR pull-ups were sized like logic (4 um, 0.4 um long in series), and the gap at the fast corner was well under the 2 ns that the integrator switches need.

## Attempts

We measured in the clocks testbench, from p1d falling to p2 rising and from p2d falling to p1 rising, at vdd/2.

| attempt | NOR pull-ups | delayed drivers (NMOS, PMOS) | gap12 typical / slow / fast (ns) | p1 to p1d typical / slow / fast (ns) |
|---|---|---|---|---|
| 1 | 4 um, 0.4 um | 1 um, 2.5 um | 1.68 / 2.14 / 1.37 | 2.74 / 3.56 / 2.23 |
| 2 | 1 um, 0.4 um | 1 um, 2.5 um | 2.18 / 2.70 / 1.86 | 2.73 / 3.54 / 2.21 |
| 3 | 1 um, 0.8 um | 0.8 um, 2 um | 2.86 / 3.40 / 2.56 | 3.31 / 4.31 / 2.68 |
| 4 | 1 um, 1 um | 0.85 um, 2.1 um | 3.06 / 3.60 / 2.76 | 3.16 / 4.11 / 2.56 |

While attempt 2 was being entered, one run at typical with only one of the four pull-ups resized failed its operating point with a time step too small. The complete netlists of attempts 2 to 4 found their operating point at every corner. We did not look further into that failure.

## Crossings

Attempt 3 met every locked corner. We then ran the clocks testbench at the crossings of the specification's ranges. The fast process at -20 C and 3.6 V gave a gap of 2.06 ns, and the slow process at 85 C and 3.0 V gave a bottom-plate delay of 5.17 ns, just past 5 ns. Attempt 4 lengthens the NOR pull-ups and speeds up the delayed drivers by about 5 % to centre both.

| crossing | gap12 (ns) | p1 to p1d (ns) |
|---|---|---|
| ff, -20 C, 3.6 V | 2.21 | 2.12 |
| ss, 85 C, 3.0 V | 4.45 | 4.93 |

## Fix

The NOR pull-ups are now weak and long (1 um, 1 um). Only the rising NOR output is slowed, so the phase that ends still follows CLK quickly, and the other phase starts later. The delayed drivers set the bottom-plate delay. Their edges are about 2.5 ns at typical.
