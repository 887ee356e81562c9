# CPU time of the conversion deck

The plan holds the whole-circuit conversion under 30 CPU-min a corner. The first runs took 1246 CPU-s at typical and 1886 CPU-s at slow with the step held to 1 ns, so the slow corner was over that budget before the capacitor groups were split into single units.

## Cause

The cost is set by the number of time points, not by the solver. A 10-cycle slice at typical needs about 8,700 accepted time points in 9 us, about one a nanosecond, because every cycle has a dozen edges (CLK, the four phases and their delayed copies, p1c, the comparator and the bit lines) and the OTAs settle behind each of them. Each Newton iteration costs about 3.3 ms with about 220 MOSFETs, 392 capacitor units and the co-simulated logic.

ngspice also cuts trtol from 7 to 1 when a deck holds XSPICE devices (the bridges and d_cosim), which nearly doubles the time points at every edge.

## Fix

The deck sets `xtrtol=7` and a 5 ns step limit (`tran 1n TSTOP 0 5n`). A third setting, a 10 ns limit, was timed on the slice but not run through a whole conversion, so it is not used.

| 10-cycle slice at typical, one thread | accepted / rejected time points | CPU-s |
|---|---|---|
| trtol cut to 1, 5 ns limit | 15,523 / 5,511 | 194.6 |
| xtrtol=7, 5 ns limit (the deck) | 8,693 / 2,896 | 124.4 |
| xtrtol=7, 10 ns limit | 7,940 / 2,902 | 99.5 |

The slice was run as `ARTSIG_CYCLES=10 signoff sim signoff/artsig.toml conversion --corner typical`, and the three variants from its deck with ngspice alone.

## Result

Whole conversions at 0.85 V on the schematic with every capacitor unit its own instance, each `signoff sim signoff/artsig.toml conversion --corner CORNER` with four to five such runs sharing the machine:

| corner | CPU-s (ngspice) | code | error |
|---|---|---|---|
| typical | 1305 | 0 | 0 mV |
| slow | 1735 | 0 | 0 mV |
| fast | 1275 | 2 | 0.09 mV |

Every corner is under the 30 CPU-min budget, the slow one by only 65 s. The idle cycles before START (eight, from the operating point) are included. Extracting integrator1 will add wiring nodes, so the deck needs more headroom before then.
