# Parameters of the model from block runs

The model bench and the conversion bench take the model's parameters from short transistor runs at their own corner and sample (benches/lib/fit.tcl). Both integrators, the bias cell and the comparator (held in precharge) run with clock phases from sources, as in the steps testbench. After two idle reset cycles the integrators take the first nine steps of a conversion with the known bits of the ideal loop, once at 0.2 V and once at 1.5 V (alterparam and reset). y1 and y2 are read late in p1 of every cycle, and each integrator's 18 steps are fitted by least squares to

    y1[k+1] - y1[k] = -leak1 y1[k] + b1 (VIN - 0.85 V) - a1 VREF v[k] + step1
    y2[k+1] - y2[k] = -leak2 y2[k] + c1 y1[k] - a2 VREF v[k] + step2

The comparator's threshold comes from a 12-step bisection on the comparator alone, and the noise from the noise testbench's .noise estimate, run on the same netlist.

## Checks made while building it

All at typical with integrator1 extracted, with ngspice run on the decks that the bench writes.

| check | result |
|---|---|
| step limit 0.5 ns against 5 ns | every parameter equal to 4 digits (b1 0.300102 and 0.300101, step1 0.15522 and 0.15518 mV); 5 ns takes 28 s for both inputs, 0.5 ns 63 s, so the bench uses 5 ns |
| residuals of the fit | 38 uV worst on y1 and 48 uV on y2 |
| fit without the leak of integrator2 | the worst y2 residual grows from 48 to 266 uV, so the leak term stays |
| model at 0.85 V with these parameters | code 12 against the transistors' 14 in the last CI run |
| offset of the fit | step1 / b1 = 0.517 mV, the 0.52 mV systematic offset that the first drawn array showed on the offset testbench |

Both leaks come out negative (leak1 -1.2e-4 and leak2 -9.3e-4 at typical), so the fitted steps grow slightly with the integrator's output rather than shrink, as finite OTA gain alone would make them. We have not traced the cause. The second integrator's leak is shaped by the loop and moves the result by less than a code even at -9.3e-4 (ideal loop, 0.2 to 1.5 V). The first integrator's moves the ends of the range by about 2 codes, and the model carries it as fitted.

## Bench fault met

The conversion command first opened its background ngspice as a Tcl pipe with its output redirected to the log, which Tcl refuses ("standard output was redirected"). A pipe that reads ngspice's output instead could fill while the block runs hold the script, and stall the conversion. The command now starts ngspice through `sh -c` with the shell writing the log, so the pipe stays empty, and closing the pipe waits for the conversion.
