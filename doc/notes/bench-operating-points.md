# Operating points of the noise, settling and steps testbenches

The three testbenches found their operating point only through ngspice's fallback to a transient operating point (noise in p2, settling) or through gmin stepping (steps, noise in p1). For the transient testbenches this only set the starting state of the idle cycles. For .noise it was worse, because the p2 estimate was taken at whatever state the fallback left.

## Cause

- The SC CMFB holds cmc of each OTA on capacitors alone. In a static phase cmc has no DC path, so the output common mode is undefined. The fallback left the integrator1 outputs at 2.57 V in the settling testbench and at 2.29 and 2.74 V in p2 of the noise testbench.
- In the noise testbench, the 10 GOhm paths on the summing nodes (gn, gp) made the Newton iteration crawl. With 1000 iterations it converged, but the result moved by 1.5 mV between runs at slow, so the solution was poorly conditioned.
- At the fast corner (85 C), leakage of the open bottom-plate switches pulled the shorted bottom plates 170 mV away from their value through the 10 GOhm path.

## Fix

The circuits are unchanged. Only the testbenches were edited.

- Settling and steps testbenches: each OTA gets a DC path that sets cmc where the refresh banks leave it (vout,cm - cmc = VREF - vbn). It is an E source behind a 1e15 H inductor, as in the OTA testbenches, so it is open in the transient.
- Noise testbench: the existing 1 nS CMFB source stays. The summing-node paths are now 1 GOhm (100 Hz with Ci1) and the bottom-plate path 100 MOhm, because the common bottom-plate voltage carries no differential charge. The paths are offset to the transient's values at typical: the switches that close in p2 take their channel charge from the plates, so the bottom plates sit 63 mV above (VIN + 0.85 V)/2 and the summing nodes 15 mV above the output common mode.
- All three testbenches set nodesets at the transient's values of the same phase.

Every operating point of the three testbenches now converges directly at typical, slow and fast, with no gmin or source stepping and no transient operating point in the logs.

## Comparison with the transient

Each testbench takes `node_report=1`, which prints the operating point (`op_NODE`) and the same nodes in the transient at the same phase (`tran_NODE`). The values are in the run.log of each run.

```
signoff sim signoff/artsig.toml settling --corner typical --at node_report=1
signoff sim signoff/artsig.toml steps --corner typical --at node_report=1
signoff sim signoff/artsig.toml noise --corner typical,slow,fast --at node_report=1
```

Settling and steps take their operating point in p1 of a reset cycle, with VIN = 0.2 V. The transient is read late in p1 of reset cycle 8 (4.24 us). Both testbenches gave the same values for integrator1. Typical corner, schematic, in V:

| node | before | operating point | transient |
|---|---|---|---|
| integrator1 outp, outn | 2.5667 | 1.5083 | 1.5077 |
| integrator1 gn, gp | 2.5666 | 1.5083 | 1.5077 |
| integrator1 cmc | 0.8525 | 0.8569 | 0.8569 |
| integrator1 topp, topn | 1.4999 | 1.5000 | 1.5000 |
| integrator1 bp, bnr, bng | 0.2000, 1.4999, 0.0000 | 0.2000, 1.5000, 0.0000 | 0.2000, 1.5000, 0.0000 |
| integrator1 dpa, dpb, dna, dnb | 1.4999, 0.0000, 1.4999, 0.0000 | 1.5000, 0.0000, 1.5000, 0.0000 | 1.5000, 0.0000, 1.5000, 0.0000 |
| CMFB bank b (xbp, ybp), on the outputs | 2.5667, 0.8525 | 1.5083, 0.8569 | 1.5077, 0.8569 |
| CMFB bank a (xap, yap), refreshed | 1.4999, 0.8487 | 1.5000, 0.8487 | 1.5000, 0.8487 |
| integrator2 outp, outn | 1.3309 | 1.4870 | 1.4871 |
| integrator2 cmc | not printed | 0.8500 | 0.8500 |

The column "before" is the settling testbench as it was, from its transient operating point. The steps testbench gave integrator2 outputs of 1.4870 V in both the operating point and the transient. The settling testbench was also run with `--corner slow,fast --at node_report=1`. There the outputs of the operating point differ from the transient by 1.5 mV (integrator1) and 1.7 to 2.5 mV (integrator2), and cmc by less than 0.1 mV.

The noise testbench takes integrator1 with Cs2 as its load, VIN = 0.85 V and bit high, in a static p2 and then a static p1 without reset. Its transient runs the same circuit with clocked phases: resets in cycles 0 to 3, v = -1 in cycle 3 and v = +1 in cycle 4, so y1 is back at zero late in p2 of cycle 4 (2.485 us), as in a mid-scale conversion. The p1 values are read late in p1 of cycle 5 (2.74 us). Typical corner, schematic, in V:

| node | p2 before | p2 operating point | p2 transient | p1 before | p1 operating point | p1 transient |
|---|---|---|---|---|---|---|
| outp | 2.2902 | 1.5083 | 1.5077 | 1.5083 | 1.5082 | 1.5088 |
| outn | 2.7394 | 1.5081 | 1.5079 | 1.5083 | 1.5082 | 1.5089 |
| gn, gp | 1.9507 | 1.5229 | 1.5229 | 1.5063 | 1.5231 | 1.5180 |
| cmc | 0.8548 | 0.8568 | 0.8568 | 0.8569 | 0.8568 | 0.8569 |
| topp, topn | 1.9507 | 1.5229 | 1.5229 | 1.5000 | 1.5000 | 1.5000 |
| bp, bnr, bng | 1.8774 | 0.9130 | 0.9136 | 0.8500, 1.5000, 0.0000 | 0.8500, 1.5000, 0.0000 | 0.8500, 1.5000, 0.0000 |
| dpa, dpb | 1.4999 | 1.5000 | 1.5000 | 1.5000, 0.0000 | 1.5000, 0.0000 | 1.5000, 0.0000 |
| dna, dnb | 0.0000 | 0.0000 | 0.0000 | 1.5000, 0.0000 | 1.5000, 0.0000 | 1.5000, 0.0000 |
| CMFB xap, yap | 2.2902, 0.8548 | 1.5083, 0.8568 | 1.5077, 0.8568 | 1.5000, 0.8487 | 1.5000, 0.8487 | 1.5000, 0.8487 |
| CMFB xbp, ybp | 1.4999, 0.8487 | 1.5000, 0.8487 | 1.5000, 0.8487 | 1.5083, 0.8569 | 1.5082, 0.8569 | 1.5088, 0.8569 |

The offsets of the DC paths were fitted at typical. At the other corners the largest differences between the operating point and the transient are these:

| corner | bottom plates in p2 | summing nodes in p2 / p1 | outputs | cmc |
|---|---|---|---|---|
| slow | +17.6 mV | +5.5 / +8.6 mV | +1.4 mV | 0.0 mV |
| fast | -25.0 mV | -4.7 / +2.6 mV | -2.3 mV | 0.0 mV |

The summing nodes in p1 float in the transient and keep the p2 value less the charge that the top-plate switch returns when it opens, which the static path does not model. We take these differences as small for the noise estimate, since the OTA input pair sees a common-mode shift of a few mV at most.

## Figures

The noise estimate did not move (25.26 uV at typical, before and after), although the old p2 operating point had its outputs near 2.3 and 2.7 V. We have not broken the estimate down by device, so we cannot say why the wrong bias of the OTA did not show in the figure. Every row still holds. The settling row is judged at slow only, and the noise row is a stretch row. All figures are from the schematic.

| row | typical | slow | fast | before (typical / slow / fast) |
|---|---|---|---|---|
| conversion_noise (uV) | 25.26 | 22.77 | 28.33 | 25.3 / 22.8 / 28.3 |
| integrator_settling (ns) | 46.04 | 59.41 | 35.56 | 46.04 / 59.4 / not run |
| integrator_steps (mV) | 0.67 | 0.39 | 1.30 | 0.67 / 0.39 / 1.31 |
| integrator_input_sign | +1 | +1 | +1 | +1 / +1 / +1 |

The figures after the change come from `signoff sim signoff/artsig.toml noise settling steps --corner typical,slow,fast`. The row limits are 100 uV, 200 ns, 2 mV and +1.
