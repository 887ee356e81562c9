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

The figures below were printed by `signoff run signoff/artsig.toml` inside `.ci/run` on a clean clone on 8 cores (@CI@). Integrator1 is simulated as its extracted layout (capacitance only) in every bench that holds it: conversion, offset, settling, noise, steps and cmfb. The other blocks are schematics with estimated wire loads. Typical is tt, 3.3 V and 27 C, slow is ss, 3.0 V and -20 C, and fast is ff, 3.6 V and 85 C. The last column but one gives the previous CI run, in which integrator1 was still a schematic with estimated wire loads.

@TABLE@

The steps row is missed on the extracted integrator1 and stands open in signoff/pending. Wiring capacitance at the top plates and the OTA inputs acts like a 0.4 % error of Cd1 against Ci1. On a conversion that is a gain error, which leaves the mid-scale result alone and which the two-point trim is meant to remove, but the row holds every step to 2 mV. The model rows, the logic bench and reset test and the flow are not built yet, so the sign-off ends SIGNOFF OPEN.

The operating points of the noise, settling and steps decks are held by a DC path at the CMFB control node of each OTA, which is open in the transient, and by nodesets. On the schematic they converge without stepping. On the extracted integrator1 the noise deck's operating points need ngspice's dynamic gmin stepping, with no fallback to a transient. doc/notes/ compares them with the transient.

### Layout

Integrator1 is drawn by Magic Tcl scripts from the kit's device generators (`make layout`), and signoff/integrator1.toml signs it off on its own: zero DRC errors in the kit's KLayout deck, an LVS match, and settling on the extracted netlist at slow. The devices stand in one row, with the input pair, load, cascodes and sinks placed A B B A with dummies. The 320 capacitor units form a 16 by 20 common-centroid array inside a ring of 76 dummy units, with the P and N halves mirrored. The layout is a first cut: 0.153 mm^2 of bounding box, mostly empty, with 4.79 pF of wiring capacitance in all. In the CI run above its own configuration passed DRC, LVS and extraction, and the extracted integrator settled in 85.3 ns at slow (59.4 ns on the schematic). doc/notes/ lists the problems met while drawing it.

![integrator1](doc/integrator1_layout.png)

### Start-up of the CMFB

Row cmfb_idle_cycles counts the cycles that the SC CMFB of both OTAs takes from either rail to bring the output common modes within 20 mV of VREF, with RST held. The logic holds 12.

@CMFB@

### Swing

@SWING@

### CPU time

Each run is one ngspice thread. The figures are ngspice's own analysis time in the CI run above (`make cputime` on its build folder), summed over the samples and `at` values of a bench at each corner.

@CPU@

The slow conversion is over the aim of 15 CPU-min with integrator1 extracted and stands open in signoff/pending. Nearly 80 % of its time points fall in the 10 ns after each clock edge, and three attempts at looser step control halved the time but moved the result or stopped whole runs with a time step too small. The deck keeps a 5 ns step limit and trtol 7. The same deck with the step held to 1 ns gave code 0 at typical and 0.85 V on the schematic (1683 CPU-s), as the deck itself does.

## Use

Sign-off needs `signoff`, which is installed on every machine of the project. Only a last line of SIGNOFF PASS is signed off; open rows stand in signoff/pending, which CI prints.

| command | does |
|---|---|
| `make layout` | draws integrator1 (build/gds) and writes its extracted netlist (build/pex) |
| `make conversion` | runs a typical 0.85 V conversion on transistors and prints its result |
| `make swing` | runs conversions at 0.2 and 1.5 V (`CORNER=slow` for the slow corner) |
| `make crossings` | runs the shortest bench of each block at the crossings of the ranges (doc/crossings.md) |
| `make cputime` | tabulates the CPU time of every bench from the folders of `make signoff` |
| `make test` | runs the tests of the project's measurement scripts |

CI is `.ci/run`.
