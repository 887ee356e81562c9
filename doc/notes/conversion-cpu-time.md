# CPU time of the conversion deck

The plan holds the whole-circuit conversion under 30 CPU-min a corner. The first runs took 1246 CPU-s at typical and 1886 CPU-s at slow with the step held to 1 ns, so the slow corner was over that budget before the capacitor groups were split into single units.

## Cause

The cost is set by the number of time points, not by the solver. A 10-cycle slice at typical needs about 8,700 accepted time points in 9 us, about one a nanosecond, because every cycle has a dozen edges (CLK, the four phases and their delayed copies, p1c, the comparator and the bit lines) and the OTAs settle behind each of them. Each Newton iteration costs about 3.3 ms with about 220 MOSFETs, 392 capacitor units and the co-simulated logic.

ngspice also cuts trtol from 7 to 1 when a deck holds XSPICE devices (the bridges and d_cosim), which nearly doubles the time points at every edge.

## Fix

The deck sets `xtrtol=7` and a 5 ns step limit (`tran 1n TSTOP 0 5n`). A 10 ns limit was faster on the slice, but whole conversions with it stopped with "timestep too small" at a CLK rise: at 23.75 us (1.5 V, typical), 33.75 us (0.85 V, slow) and 58.75 us (0.2 V, typical). The stiffness sits in the CLK up-shifter of the clock generator, so that limit is not used.

| 10-cycle slice at typical, one thread | accepted / rejected time points | CPU-s |
|---|---|---|
| trtol cut to 1, 5 ns limit | 15,523 / 5,511 | 194.6 |
| xtrtol=7, 5 ns limit (the deck) | 8,693 / 2,896 | 124.4 |
| xtrtol=7, 10 ns limit | 7,940 / 2,902 | 99.5 |

The slice was run as `ARTSIG_CYCLES=10 signoff sim signoff/artsig.toml conversion --corner typical`, and the three variants from its deck with ngspice alone.

## Result

Whole conversions at 0.85 V on the schematic with every capacitor unit its own instance. The column signoff sim is `signoff sim signoff/artsig.toml conversion --corner CORNER`, with four to five such runs sharing the machine. The columns CI run are two runs of `.ci/run`, each on a clean clone on 8 cores with every bench of the sign-off sharing them. The second run differs from the first only in the pending list and the documents.

| corner | code | error | CPU-s, signoff sim | CPU-s, first CI run | CPU-s, second CI run |
|---|---|---|---|---|---|
| typical | 0 | 0 mV | 1305 | 1399 | 1336 |
| slow | 0 | 0 mV | 1735 | 1876 | 1801 |
| fast | 2 | 0.09 mV | 1275 | 1364 | 1309 |

The CPU-s are ngspice's own analysis time and include the eight idle cycles before START. The slow corner is over the 30 CPU-min budget in both CI runs, by 76 s and by 1 s, and just under it when fewer runs share the machine. It stays inside the bench's 60-minute limit, and the whole CI runs took 31 and 30 min on 8 cores. We have not found a setting that cuts the time points further without a stall at the CLK up-shifter. That shifter, and fewer distinct edge times a cycle, are where the deck must gain before integrator1 is extracted, because extraction adds wiring nodes.
