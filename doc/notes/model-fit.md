# Parameters of the model from block runs

The model bench and the conversion bench take the model's parameters from short transistor runs at their own corner and sample (benches/lib/fit.tcl). Both integrators, the bias cell and the comparator run with the top level's estimated wire loads, and every phase comes from the transistor clock generator. As in the conversion testbench, CLK (1.2 V, 1 ns edges) reaches it through a kit buffer (sg13g2_buf_4) and RST through another (sg13g2_buf_1). RST is released at the CLK fall of the first cycle of the conversion, as the logic releases it. The comparator is clocked by p1c, but its decisions go nowhere: the integrators take the known bits of the ideal loop from sources, 20 ns after each CLK rise.

After two idle reset cycles the integrators take the first nine steps of a conversion, once at 0.2 V and once at 1.5 V (alterparam and reset). y1 and y2 are read 230 ns after each CLK rise, late in p1, and each integrator's 18 steps are fitted by least squares to

    y1[k+1] - y1[k] = -leak1 y1[k] + b1 (VIN - 0.85 V) - a1 VREF v[k] + step1
    y2[k+1] - y2[k] = -leak2 y2[k] + c1 y1[k] - a2 VREF v[k] + step2

The comparator's threshold comes from a 12-step bisection on the comparator alone, and the noise from the noise testbench's .noise estimate, run on the same netlist.

## Model against the transistors

`make model-codes` converts the inputs of the sweep table (doc/sweep.txt, or `CORNER=slow` for its own) on the model without noise and prints its codes beside the transistors'. `PARAMS=FILE` takes the parameters of a run instead of model/typical.params, and `LIMIT=0.2` fails where the two differ by more than 0.2 mV. With the parameters of `make model-params` (typical, no mismatch, extracted integrator1) against the sweep of commit 07a9122:

| input | transistors | model | model less transistors |
|---|---|---|---|
| 0.2 V | -14122 | -14120 | +0.092 mV |
| 0.4 V | -9772 | -9772 | 0 |
| 0.6 V | -5422 | -5422 | 0 |
| 0.85 V | 14 | 14 | 0 |
| 1.1 V | 5450 | 5450 | 0 |
| 1.3 V | 9800 | 9798 | -0.092 mV |
| 1.5 V | 14148 | 14148 | 0 |

The parameters were b1 0.300003, a1 0.299997, c1 0.500025, a2 0.300472, leak1 +3.24e-4, leak2 -2.01e-3, step1 0.189 mV and step2 0.042 mV, and step1 / b1 gives an offset of 0.629 mV.

At slow, the parameters of `signoff sim signoff/artsig.toml model --corner slow --samples 0` gave -14124 and 14148 at 0.2 and 1.5 V, against the transistors' -14126 and 14148 (doc/sweep_slow.txt), so the model is 0.092 mV and 0 mV off there.

## Checks made while building it

All at typical with integrator1 extracted, with ngspice run on the decks that the bench writes.

| check | result |
|---|---|
| step limit 10 ns against 5 ns | every parameter equal to 4 digits (b1 0.300004 and 0.300003, leak2 -2.015e-3 and -2.014e-3), and no faster, since the points gather at the clock edges |
| comparator held in precharge against clocked | every parameter equal to 4 digits and the same CPU time, so it stays clocked as in the top level |
| residuals of the fit | 43 uV worst on y1 and 130 uV on y2 (38 and 46 uV with ideal phases) |
| the same fit on the 255 steps of a whole transistor conversion at 0.85 V (conversion bench at typical, readings 3 ns before every CLK fall, v from the sign of y2) | leak1 +2.3e-4, a1 0.300016, step1 0.191 mV, leak2 -1.89e-3, c1 0.500394, a2 0.300496, worst residuals 48 and 41 uV; b1 is not separable from step1 at one input |
| fit without the leak of integrator2 (ideal phases) | the worst y2 residual grows from 48 to 266 uV, so the leak term stays |

With ideal phases we also compared step limits of 0.5 and 5 ns, and every parameter agreed to 4 digits.

The clock generator costs CPU time. The decks with ideal phases and with the clock generator, run side by side on the same netlists, took 14.3 and 35.0 CPU-s for both inputs. At 1.5 V ngspice accepted 5840 time points and rejected 1869, against 4448 and 803 with ideal phases. Of the 5930 time points at 0.2 V, 4573 fall in the 20 ns after a CLK edge, where the stages of the clock generator switch one after another. Each point also costs more, because there are more devices to evaluate. The run keeps its two reset cycles and nine steps at each input.

## Fault met: ideal phases

The first version of the deck drove the integrators with ideal phases whose complements were aligned to the picosecond. In the clock generator p1b rises about 0.7 ns before p1 falls, and p2b falls about 0.7 ns before p2 rises, since each complement drives its phase through an inverter. p1b and p2b reach only the transmission gates of the SC CMFB of each OTA. There the skew injects a charge that follows the integrator's output, and the fit misread it. leak1 came out negative, and the model's gain was 0.1 % high against the whole transistor conversions of doc/sweep.txt.

| phases of the fit deck | b1 | a1 | leak1 | step1 | model at 0.2 / 0.85 / 1.5 V |
|---|---|---|---|---|---|
| ideal, aligned complements | 0.300101 | 0.300056 | -1.17e-4 | 0.155 mV | -14138 / 12 / 14160 |
| clock generator | 0.300003 | 0.299997 | +3.24e-4 | 0.189 mV | -14120 / 14 / 14148 |
| clock generator, but OTA1's CMFB given p1b and p2b as the exact complements of p1 and p2 | 0.300079 | 0.300041 | -0.87e-4 | 0.162 mV | not run |

The transistors gave -14122, 14 and 14148. The third row shows that the skew at OTA1's CMFB accounts for nearly all of the difference. The fix drives the fit deck through the clock generator, so the integrators see exactly the phases of the conversion.

## Fault met: operating point at slow

At slow the first deck on the clock generator's phases found no operating point by gmin or source stepping, and ngspice fell back to a transient. The fallback drops the .ic of the RST latch, and it left the latch out of reset and y1p at 2.43 V. The first step of each run then came out about 100 uV off in y1, while the two reset cycles set the integrators right for the later ones. Nodesets at the clock generator's state in p1 (the phases, p1r, p1c and the outputs of both level shifters) fixed it. The operating point was then found by gmin stepping at typical, slow and fast, and at 3.3 V and 27 C on the slow and fast models. It was also found with mismatch seeds 1 to 5 at slow and fast and at both of their 3.3 V, 27 C conditions. At typical the nodesets moved none of the 13 nodes that we compared (phases, latch, clock, RST and the four outputs) by more than 1 nV. The block runs now fail if the operating point falls back to a transient.

| fit deck at slow | operating point | worst y1 residual | first y1 step, 0.2 V and 1.5 V | step1 |
|---|---|---|---|---|
| ideal phases (first deck) | gmin stepping | 38 uV | +30 and +38 uV off | 0.129 mV |
| clock generator, no nodesets on it | transient fallback, RST latch out of reset | 114 uV | -114 and -82 uV off | 0.134 mV |
| clock generator with its nodesets | gmin stepping | 42 uV | +42 and +32 uV off | 0.162 mV |

## Negative leak of integrator2

leak2 comes out near -2e-3 on the clock generator's phases, and it stays there when fitted from a whole transistor conversion (the checks above). It is caused by the switch edges of OTA2's SC CMFB, and mostly by the rise of p2b 0.7 ns before the fall of p2. We found this by realigning or holding those switches, in the fit deck and in a run of integrator2 alone. Each run of the fit deck below changes only the phases that OTA2's CMFB receives, from behavioural sources or fixed levels inside integrator2's netlist, and every other block keeps the clock generator's phases.

| phases at OTA2's CMFB | leak2 | worst y2 residual | c1, a2 |
|---|---|---|---|
| the clock generator's | -2.01e-3 | 130 uV | 0.500025, 0.300472 |
| p1b the exact complement of p1 | -2.02e-3 | 129 uV | 0.500030, 0.300473 |
| fall of p2b moved to the rise of p2 (start of p2) | -2.00e-3 | 129 uV | 0.500016, 0.300467 |
| rise of p2b moved to the fall of p2 (end of p2) | -0.72e-3 | 104 uV | 0.499447, 0.300063 |
| p2b the exact complement of p2 | -0.73e-3 | 104 uV | 0.499449, 0.300064 |
| both exact complements | -0.72e-3 | 103 uV | 0.499453, 0.300063 |
| none: bank b held on the outputs, bank a held in refresh | +0.05e-3 | 88 uV | 0.499192, 0.299858 |

When the CMFB is held still, only the capacitors of bank b and its sense capacitors set the common mode for the few microseconds of the run. The leak is then slightly positive, as OTA2's finite gain would make it. Only the end of p2 matters. We think the cause is the PMOS halves of the gates that connect bank a to the outputs. They turn off 0.7 ns before integrator2's top-plate switches, which open on p2, so the sampling and DAC capacitors are still on the virtual ground. Their channel charge depends on the output voltage, and the top plates keep part of the disturbance that it makes at the virtual ground. With aligned complements the NMOS halves turn off at the same moment, and their charge cancels most of the PMOS charge. The gates that refresh bank b also turn on the rise of p2b, and these runs do not separate the two groups.

In a run of integrator2 alone, y1 was held at 0 V by sources and the bits took y2 through 0, ±0.45 and ±0.9 V in both runs. On the clock generator's phases that run fitted leak2 = -0.79e-3 with a worst residual of 95 uV. With the CMFB held still it fitted +0.06e-3 with 2.4 uV. The error that the CMFB's edges leave is therefore not linear in y2 alone. In the whole fit it also takes part of c1 and a2, which is why leak2 is larger there than in the run of integrator2 alone.

leak2 matters little to the result. With leak2 set to 0 in model/typical.params, `make model-codes` moved only the code at 0.4 V, by 2 codes (-9770 instead of -9772). The model therefore carries leak2 as fitted. We have not changed the CMFB. That would need delayed complements for the gates of OTA2's CMFB in the clock generator, or dummy switches on them.

## Bench fault met

The conversion command first opened its background ngspice as a Tcl pipe with its output redirected to the log, which Tcl refuses ("standard output was redirected"). A pipe that reads ngspice's output instead could fill while the block runs hold the script, and stall the conversion. The command now starts ngspice through `sh -c` with the shell writing the log, so the pipe stays empty, and closing the pipe waits for the conversion.
