# Artsig

Artsig is an incremental second-order sigma-delta converter for IHP SG13G2. It converts one housekeeping voltage of 0.2 to 1.5 V in 128 us (256 cycles of a 2 MHz clock) and takes a two-point offset and gain trim at production test. The analog blocks are hand-written SPICE on sg13_hv devices at 3.3 V, and the decimator and sequencer are SystemVerilog on sg13g2_stdcell at 1.2 V.

```
 VIN --+                    +--------------+      +--------------+     +------------+
       | 30 u     p1/p2     | integrator1  | y1   | integrator2  | y2  | comparator |--bit--> DAC switches
 VREF -+-17 u ------------->| OTA1, SC CMFB|----->| OTA2, SC CMFB|---->| StrongARM, |
 VSS --+-13 u               |              |      |              |     | SR, 1.2 V  |--BIT--+
                            +--------------+      +--------------+     +------------+       |
 CLK --> clockgen (level shift, non-overlap, p1r, p1c) --> switches                         |
 bias (constant gm, start-up) --> OTA1, OTA2                                                 |
 artsig_logic: sequencer, CoI2 decimator, trim --> RESULT[16:0], DONE, ADVANCE, RST <--------+
```

The 0.85 V mid-scale is made by capacitor ratio (17 units on VREF and 13 on VSS against 30 on VIN), so only VIN, VREF and VSS are switched. VIN must settle before CLK falls in cycle 0. The logic pulses ADVANCE at the rise of cycle 255, whose input sample has no weight, so a channel multiplexer can switch there.

The switched-capacitor CMFB of both OTAs holds its state on capacitors only, so after power-up it may start anywhere between the rails. After rst_n is released the logic therefore holds RST and keeps BUSY low for 12 falling CLK edges, whatever START does, and the integrators are reset in every p1 meanwhile. START may be tied high, in which case the 13th falling edge starts the conversion. The slowest start on the schematic, from the supply rail at the fast corner, took 11 cycles. rst_n must be asserted across any clock stop.

## Results

The figures below come from the schematic, with estimated wire loads and no extracted layout. The corner figures were printed by `signoff run signoff/artsig.toml` inside `.ci/run` on a clean clone on 8 cores. Two such runs of this state of the circuits printed the same figures. Typical is tt, 3.3 V and 27 C, slow is ss, 3.0 V and -20 C, and fast is ff, 3.6 V and 85 C.

| bench | figure | typical | slow | fast | specification |
|---|---|---|---|---|---|
| conversion | error of an untrimmed 0.85 V conversion | 0 mV | 0 mV | 0.09 mV | within 1 mV at typical, 2 mV at every corner |
| conversion | mean current from the 3.3 V supply | 0.386 mA | 0.302 mA | 0.524 mA | at most 0.9 mA at typical |
| conversion | mean VREF current | 1.88 uA | 2.06 uA | 1.70 uA | reported |
| ota1 | DC gain, hold phase | 87.9 dB | 87.4 dB | 88.1 dB | at least 60 dB |
| ota1 | phase margin, hold phase | 77.8 deg | 79.3 deg | 76.3 deg | at least 55 deg |
| ota1 | CM loop phase margin | 88.5 deg | 88.3 deg | 88.7 deg | at least 45 deg |
| ota2 | phase margin, hold phase | 74.9 deg | 76.3 deg | 73.6 deg | at least 55 deg |
| ota2 | CM loop phase margin | 84.5 deg | 84.5 deg | 84.4 deg | at least 45 deg |
| startup | settling after a 1 us / 100 us supply ramp | 0.004 / 0 us | 0.012 / 0 us | 0 / 0 us | at most 20 us |
| settling | integrator1 to 0.05 % | | 59.4 ns | | at most 200 ns at slow, on the extracted layout (not drawn yet) |
| noise | one conversion, estimated from .noise | 25.3 uV | 22.8 uV | 28.3 uV | under 100 uV (stretch) |
| offset | integrator1 input-referred, 30 mismatch samples | -4.86 to 4.29 mV | | | within 10 mV |
| latch | lowest bit in p2 of cycle 0, y2 at -0.5, 0, +0.5 V | 3.30 V | 3.00 V | 3.60 V | at least 2.7 V (own row) |
| latch | highest p1c in cycle 0 | 0.025 V | 0.024 V | 0.026 V | at most 0.3 V (own row) |
| clocks | non-overlap gaps | 3.06, 3.09 ns | 3.60, 3.63 ns | 2.76, 2.80 ns | at least 1 ns (own row) |
| steps | worst integrator1 step against the equations, input-referred | 0.67 mV | 0.39 mV | 1.31 mV | at most 2 mV (own row) |
| steps | sign of the input gain | +1 | +1 | +1 | +1 (own row) |

The noise and steps decks reached their operating point only through ngspice's transient fallback, which signoff notes in the run. The noise figure is therefore an estimate on an operating point that is not proven. The model rows, the logic bench and reset test and the flow are not built yet, so they stand open in signoff/pending, and the sign-off ends SIGNOFF OPEN.

### Swing

The conversion was run at the ends of the input range at typical on the schematic, by the commands that `make swing` runs (`ARTSIG_VIN=0.2` and `1.5` with `signoff sim signoff/artsig.toml conversion --corner typical`), each in its own clone. The 0.85 V line is the same command without ARTSIG_VIN. The peaks are the extremes of the differential outputs over the whole run, edge spikes included, against a budget of 1.2 V.

| input | code (ideal) | error | peak y1 | peak y2 | VREF current |
|---|---|---|---|---|---|
| 0.2 V | -14148 (-14144) | -0.18 mV | 0.478 / -1.138 V | 0.459 / -0.808 V | 2.04 uA |
| 0.85 V | 0 (0) | 0 mV | 0.570 / -0.550 V | 0.469 / -0.469 V | 1.88 uA |
| 1.5 V | 14148 (14144) | +0.18 mV | 1.188 / -0.555 V | 0.860 / -0.471 V | 1.72 uA |

### CPU time

Each run is one ngspice thread. The conversion figures are ngspice's own analysis time in the first CI run (1336, 1801 and 1309 s in the second). The other figures are the time from each run's deck to its log in the first CI run, where eight runs shared the machine, so they are wall times of one thread under load.

| bench | typical | slow | fast |
|---|---|---|---|
| conversion | 1399 s | 1876 s | 1364 s |
| steps | 312 s | 410 s | 309 s |
| settling | | 204 s | |
| latch | 91 s | 88 s | 108 s |
| clocks | 52 s | 40 s | 34 s |
| offset | 17 to 39 s a sample, 30 samples | | |
| noise | 6 s | 4 s | 3 s |
| startup, 1 us / 100 us ramp | 3 / 6 s | 6 / 5 s | 4 / 7 s |
| ota1 | 1 s | 1 s | 1 s |
| ota2 | 1 s | 1 s | 2 s |

A 10-cycle slice of the conversion deck (`ARTSIG_CYCLES=10`, the operating point, eight idle cycles and ten conversion cycles) took 124 CPU-s at typical. The slow conversion is over the plan's 30 CPU-min budget in both CI runs, by 76 s and by 1 s. A whole CI run took 30 to 31 minutes on 8 cores and 117 CPU-min. doc/notes/ has the cause and the settings that were tried.

## Use

Sign-off needs `signoff`, which is installed on every machine of the project. Only a last line of SIGNOFF PASS is signed off; open rows stand in signoff/pending, which CI prints.

| command | does |
|---|---|
| `make conversion` | runs a typical 0.85 V conversion on transistors and prints its result |
| `make test` | runs the tests of the project's measurement scripts |

`make swing` runs the conversion at 0.2 and 1.5 V. CI is `.ci/run`.
