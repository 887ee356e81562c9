# CPU time of the conversion deck

The plan holds the whole-circuit conversion under 30 CPU-min a corner, and the aim with the drawn blocks extracted is 15 CPU-min at the slow corner. The deck limits the step to 5 ns, restores trtol to 7 and keeps the project's reltol of 1e-4 (gear). It now solves with KLU, after a short run with the default solver has found the operating point, and a whole slow conversion took about 13 CPU-min with its block runs for the model on a lightly loaded machine and 17 CPU-min in CI. Looser step control was tried first, in three attempts that cut the time by half or more, and each either moved the result or stopped whole runs with a time step too small.

## Where the time goes

A 10-cycle slice at slow (18 cycles in all with the idle ones, 9 us) has 11,915 time points and 39,031 Newton iterations in 125 CPU-s. The circuit has 2,180 equations. Device evaluation (matrix load) takes 64 % of the time, LU factoring 28 % and the solve 4 %.

The time points sit at the clock edges. Over the 10 converting cycles of that slice, 1,906 of 5,019 points fall in the first 10 ns after a CLK rise and 1,951 in the first 10 ns after a CLK fall. The rest of each cycle runs at the 5 ns limit, 20 points in each 100 ns. Each edge sets off about twenty transitions in the level shifters, the non-overlap gates, the phase drivers, the switches and the comparator, and each takes ten steps or more at reltol 1e-4. A longer step limit therefore saves little, and only a looser step control at the edges saves much.

## Attempts

Slices are the 10-cycle slice at slow (`ARTSIG_CYCLES=10 signoff sim signoff/artsig.toml conversion --corner slow`, run again with ngspice alone on the deck it wrote, one setting changed at a time). CPU-s of a slice varied by up to 30 % with the load of the machine, so the iterations are the better measure. Whole runs are `signoff sim signoff/artsig.toml conversion --corner C` with ARTSIG_VIN set, each in its own clone.

| attempt | setting (against gear, reltol 1e-4, trtol 7, 5 ns) | slice iterations | slice CPU-s | whole runs |
|---|---|---|---|---|
| deck | none | 39,031 | 125 | typical 0.85 V: code 0 |
| 1 | reltol 1e-3 (gear, 5 ns and 10 ns) | 19,415 | 62 | typical 0.85 V: code 2 with either limit, against code 0 of the 1 ns run |
| 1 | reltol 1e-3, trapezoidal, 10 ns | 12,752 | 46 | stopped with a time step too small at 10.0, 21.5 and 105.5 us (typical 0.85 V, slow 1.5 V, slow 0.85 V) |
| 2 | reltol 1e-3, trapezoidal, 20 ns, rshunt 1e12 | 12,004 | 25 to 37 | the operating point failed at typical 0.85 V; with rshunt 1e14 a run stopped at 17.5 us (typical) and the operating point failed at slow |
| 3 | trtol 50, chgtol 1e-13 | 13,979 | 60 | six runs at 0.2, 0.85 and 1.5 V stopped between 8.5 and 90 us; with the bit buffer below, typical 0.85 V gave code 0 in 483 CPU-s and the five others stopped between 9.5 and 117 us; with the series resistances as well, all six stopped between 25 and 123 us |

Attempt 3 kept the result at typical, and would have come near the aim had its runs not stopped: at slow they reached 44 and 59 us in 320 and 419 CPU-s, about 16 CPU-min for a whole conversion on a loaded machine.

The stops of attempts 1 and 3 came 4 to 5 ns after a CLK rise, as p1 rises and the comparator fires, with a time step of 1/8 of ngspice's least step (1e-11 of the step limit). Once the step has collapsed there it never recovers. Two bench changes were tried against the stops of attempt 3 and did not remove them: a kit buffer between bitl and the bridge into the logic, and a series resistance on the 10 pF pin capacitor and on the 100 nF VREF capacitor. Each cleared the stop of one short run that had failed without it. Both stay in the deck as parts of a real logic input and board.

## What the deck keeps

The deck keeps the settings of line 0, which have never stopped in a whole run here. The first integrator's capacitor units are each their own instance, as the offset row needs. With the default solver the conversion at slow stayed over the 15 CPU-min aim, and KLU (below) brings it under on a lightly loaded machine but not in CI. In the CI run with integrator1 extracted (commit 07ed6a4) the conversion took 1554, 2023 and 1572 CPU-s at typical, slow and fast, with 12 idle cycles before cycle 0 and the configuration of integrator1 running beside it. In the next CI run (commit 5451fe0, the same deck with the reordered capacitor array) it took 1863, 2342 and 1871 CPU-s, and in the CI run of commit 5df426d, with the same deck and the block runs for the model beside it, 801, 1163 and 795 CPU-s. Neither change has been broken down.

The 1 ns reference for the result is the same deck with the step limited to 1 ns, at typical and 0.85 V: code 0 in 1,683 CPU-s. The deck as kept gives code 0 there too.

What remains is the number of transitions at each edge, which is a property of the clock generator and comparator, not of the deck. Fewer delayed phase copies or a clock generator with fewer stages would cut it, and a rerun of every block bench would have to follow.

## Slices with the drawn blocks

Before the comparator was drawn, and again with each block extracted, the 10-cycle slice at slow was timed by its Newton iterations (`ARTSIG_CYCLES=10 signoff sim signoff/artsig.toml conversion --corner slow`, one clone a run, three helpers' runs on the same machine). The 39,031 iterations above belong to the schematic deck of the first whole circuit. The rows below all hold the extracted integrator1, so they compare with each other only.

| deck | cycle 0 at | iterations | time points | CPU-s |
|---|---|---|---|---|
| first drawing of integrator1 (commit 99e94da) | 6.5 us | 50,557 | 15,574 | 121.2 |
| the same with the release stages of rst_n (two more idle cycles) | 7.5 us | 54,821 | 16,907 | 138.7 |
| the same with estimated parasitics added to the comparator (2 to 5 fF on xp, xn, tail, set, reset, bita, bitba, bitbb, bitl, p1c and its inputs) | 7.5 us | 54,559 | 16,853 | 136.2 |
| compact integrators and the drawn comparator, all extracted, with the clock generator's nodesets | 7.5 us | 52,206 | 16,239 | 130.4 |

The two idle cycles of the release stages cost as many iterations a simulated microsecond as the rest of the slice (4,386 against 4,396). Neither the estimated parasitics nor the drawn comparator added time points at the edges.

## KLU with the operating point handed over

KLU factors the matrix of the extracted converter faster than the default solver (Sparse 1.3), but under KLU the whole deck found no operating point at typical. Dynamic gmin, true gmin and source stepping all failed, where the default solver succeeds by dynamic gmin stepping. In runs outside the project, more gmin and source steps (200 each) and rshunt 1e13 did not help. Setting `option klu` after an `op` in one control section does not help either, because the transient takes its own operating point and steps again from the start.

The deck therefore runs twice:

- The deck's circuit with a control section of its own runs a 2 fs transient with the default solver, so the deck's .ic holds as it does in the run itself, and `wrnodev` writes every node voltage (benches/lib/hold.tcl).
- The voltages of the nodes inside the blocks go into the run as .ic, and the run's control section sets `option klu` before the transient. With every block node held, KLU's Newton iteration converges at once, without stepping, on the same point.
- Top-level nodes are left to the operating point, because KLU cannot hold a node that only a source or a bridge drives (ngspice warns that the element does not exist in the matrix and runs nothing).
- The bench compares the initial transient solution of the KLU run with the default solver's node by node and fails above 0.1 mV. wrnodev writes 6 digits, so that bound sits well above its rounding. Any gmin or source stepping, or a transient operating point, in the KLU run also fails it.

The operating point takes 1.7 to 2.0 CPU-s. In the runs below the largest node difference between the two solutions was 3.2e-10 V or less.

### Slices

The 10-cycle slice at slow, `ARTSIG_CYCLES=10 signoff sim signoff/artsig.toml conversion --corner slow` on this branch, gave the KLU run. The same deck that signoff wrote, without `option klu` and the .ic file, was then run with ngspice alone for the default solver. Both ran one after the other, each beside the same slow over-range run and other runs of the machine.

| solver | operating point | iterations | time points | CPU-s |
|---|---|---|---|---|
| default (Sparse 1.3) | dynamic gmin stepping | 51,914 | 16,166 | 126.5 |
| KLU, operating point from the default solver | held, no stepping | 51,886 | 16,161 | 71.7, and 3.1 for the operating point |

A 2-cycle slice at typical, run side by side with ngspice alone, took 38.1 CPU-s on KLU against 43.7 with the default solver (33,651 and 33,627 iterations). Most of that short slice is the idle cycles, and the gain there is smaller.

### Whole conversions

Each whole run is `signoff sim signoff/artsig.toml conversion --corner C` at 0.85 V on this branch, one at a time beside an over-range run and other runs of the machine. They are set against the CI run of commit 2132734, which has the same circuits and extracted layouts and solved with the default solver. CPU-s is ngspice's analysis time of the conversion, with the operating point and the block runs for the model given apart.

| corner | code (CI) | error_mv (CI) | iref_ua (CI) | idd_ma (CI) | delta_mv (CI) | iterations | time points | CPU-s: conversion, operating point, block runs |
|---|---|---|---|---|---|---|---|---|
| typical | 2 (2) | 0.0919 (0.092) | 2.7308 (2.731) | 0.3907 (0.391) | -0.0919 (-0.092) | 568,871 | 176,590 | 731, 2.0, 47.6 |
| slow | 2 (2) | 0.0919 (0.092) | 2.9112 (2.911) | 0.3064 (0.306) | -0.0919 (-0.092) | 591,318 | 182,498 | 740, 1.7, 45.5 |
| fast | 4 (4) | 0.1838 (0.184) | 2.5500 (2.550) | 0.5286 (0.529) | -0.0919 (-0.092) | 573,269 | 176,496 | 702, 1.7, 40.1 |

The settled and peak swings of y1 and y2 at typical are those of the default solver's run of make sweep at 0.85 V (0.459 and -0.450 V settled, 0.550 and -0.526 V peak for y1). A KLU run at typical and 0.2 V (`ARTSIG_VIN=0.2`, 567,122 iterations, 756 CPU-s) gave code -14148, 2.914 uA and 0.3908 mA, as the default solver's run of make sweep on commit 2132734 did, with the same settled and peak y1. Its settled y2 extremes moved by 1 mV (0.386 and -0.797 V against 0.387 and -0.796 V). The codes and figures do not move at any corner, so the conversion deck keeps KLU. The slow conversion took 787 CPU-s with its block runs in that run, under the aim of 900, and 1005 CPU-s in CI (below).

For a whole run on the same machine, the slow deck that the KLU run wrote was run again with ngspice alone without `option klu` and the .ic file, that is the deck with the default solver. It ran later than the KLU run, beside other runs of the machine at a similar load.

| solver, slow, 0.85 V | code | iref_a | idd_a | iterations | time points | CPU-s of the conversion |
|---|---|---|---|---|---|---|
| default (Sparse 1.3) | 2 | -2.911247e-06 | -3.063674e-04 | 591,560 | 182,556 | 1309 |
| KLU, operating point from the default solver | 2 | -2.911250e-06 | -3.063674e-04 | 591,318 | 182,498 | 740 |

KLU takes 43 % less CPU for the same iterations and time points, as on the slice.

### Other transient decks

KLU breaks .noise, so it serves the transient decks only. Of the others only the steps deck was tried, at slow: the deck that `signoff sim signoff/artsig.toml steps --corner slow` wrote, run again with ngspice alone with `option klu` before its transients. KLU found both operating points by itself (dynamic gmin stepping), and the run took 149 s of wall time against 195 s with the default solver. Its figures moved in the fourth digit: step_error_mv 0.30788 against 0.30811 and y2_step_error_mv 1.25168 against 1.25155, with input_gain unchanged. The steps deck is not what sets CI's length, so it keeps the default solver and its figures stay comparable with earlier runs. Settling, latch, clocks, startup, offset, the CMFB bench and the model's block runs were not run on KLU and keep the default solver.

The over-range bench reuses the conversion deck, so it solves with KLU too. Its two conversions (VDD, then 0.2 V) gave the same four codes at slow and fast with the default solver (commit 163b382) and with KLU (commit d669a7c, `make overrange`), in 2528 and 1591 CPU-s against 1435 and 1418. The held operating points matched the default solver's within 3.2e-10 V.

In the CI run of commit 32c015e on a clean clone (8 cores, nothing else on the machine, every configuration at once) the conversion on KLU took 969, 1005 and 963 CPU-s at typical, slow and fast with its block runs for the model, of which the conversion deck itself took 893, 920 and 886 CPU-s and the hand-over of the operating point 3.3, 5.4 and 2.2 CPU-s. The slow run took 917 s of wall time and CI 19 min 7 s. The slow figure is over the aim of 900 CPU-s in CI, where the machine is loaded, so the aim stays in signoff/pending.
