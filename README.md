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

## Results

All figures are from the schematic, typical corner (tt, 3.3 V, 27 C), made by `signoff sim signoff/artsig.toml BENCH --corner typical` in this state of the project. The slow and fast corners have not been run yet.

| bench | figure | value | specification |
|---|---|---|---|
| ota1 | DC gain, hold phase | 87.9 dB | at least 60 dB |
| ota1 | phase margin, hold phase | 77.8 deg | at least 55 deg |
| ota1 | CM loop phase margin | 88.5 deg | at least 45 deg |
| ota2 | phase margin | 74.9 deg | at least 55 deg |
| ota2 | CM loop phase margin | 84.5 deg | at least 45 deg |
| startup | settling after a 1 us ramp | 0.004 us | at most 20 us |
| settling | integrator1, 0.05 % | 46 ns | at most 200 ns (slow, extracted: not run) |
| noise | one conversion, estimated from .noise | 25 uV | under 100 uV (stretch) |
| offset | 30 mismatch samples | -10.80 to 9.28 mV | within 10 mV: missed, see doc/notes |
| latch | bit in p2 of cycle 0, y2 at -0.5, 0, +0.5 V | at least 3.30 V | at least 2.7 V (own row) |
| latch | p1c in cycle 0 | at most 0.025 V | at most 0.3 V (own row) |
| clocks | non-overlap gaps | 3.06 and 3.09 ns | at least 1 ns (own row) |
| steps | worst integrator1 step against the equations | 0.67 mV input-referred | at most 2 mV (own row) |
| conversion | supply current over a conversion | 0.386 mA (ngspice log) | at most 0.9 mA |
| conversion | error of a 0.85 V conversion | not parsed yet | within 1 mV |

The conversion deck took 1226 CPU-s (one thread) for 132 us at typical. That run ended with DONE high, but its result bits were lost to a print bug in the deck. The bug is fixed on a small deck, and the whole conversion has not been rerun since.

`.ci/run` has not yet been run whole on a clean clone.

## Use

Sign-off needs `signoff`, which is installed on every machine of the project. Only a last line of SIGNOFF PASS is signed off; open rows stand in signoff/pending, which CI prints.

| command | does |
|---|---|
| `make conversion` | runs a typical 0.85 V conversion on transistors and prints its result |
| `make test` | runs the tests of the project's measurement scripts |

`make swing` runs the conversion at 0.2 and 1.5 V. CI is `.ci/run`.
