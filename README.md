# Artsig

Artsig is an incremental second-order sigma-delta converter for IHP SG13G2. It converts one housekeeping voltage of 0.2 to 1.5 V in 128 us (256 cycles of a 2 MHz clock) and takes a two-point offset and gain trim at production test. The analog blocks are hand-written SPICE on sg13_hv devices at 3.3 V, and the decimator and sequencer are SystemVerilog on sg13g2_stdcell at 1.2 V. A real-number SystemVerilog model of the modulator, whose parameters come from transistor runs of the blocks, drives the same logic for the chip's simulations and for the trim.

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

doc/datasheet.md gives the pins, the timing, the trim, the characteristics at each corner with the run behind every figure, the energy of a conversion, the VREF current and the input load, and the main curves.

The 0.85 V mid-scale is made by capacitor ratio (17 units on VREF and 13 on VSS against 30 on VIN), so only VIN, VREF and VSS are switched. VIN must settle before CLK falls in cycle 0. The logic pulses ADVANCE at the rise of cycle 255, whose input sample has no weight, so a channel multiplexer can switch there.

The switched-capacitor CMFB of both OTAs holds its state on capacitors only, so after power-up it may start anywhere between the rails. After rst_n is released the logic therefore holds RST and keeps BUSY low for 12 falling CLK edges, whatever START does, and the integrators are reset in every p1 meanwhile. START may be tied high, in which case the 13th falling edge starts the conversion. The slowest start, from the supply rail at the fast corner, took 11 cycles on the schematic and 10 with the extracted integrator1. rst_n must be asserted across any clock stop.

## Results

The figures below were printed by `signoff run signoff/artsig.toml` inside `.ci/run` on a clean clone on 8 cores (commit cdd7dc6, 22 min, exit 0, SIGNOFF PASS on both configurations, with all 26 items of the converter met and all four planted faults caught). Integrator1 is simulated as its extracted layout (capacitance only) in every bench that holds it: conversion, model, offset, settling, noise, steps and cmfb. The other blocks are schematics with estimated wire loads. The model rows are the real-number model's, with parameters from block runs of those same netlists at the same corner and sample. Typical is tt, 3.3 V and 27 C, slow is ss, 3.0 V and -20 C, and fast is ff, 3.6 V and 85 C. The last column but one gives the CI run in which integrator1 was still a schematic with estimated wire loads (commit 9573523). The transistor figures of this run equal those of the CI run of commit 5df426d, whose circuits are the same.

| bench | figure | typical | slow | fast | schematic CI (typ / slow / fast) | specification |
|---|---|---|---|---|---|---|
| conversion | error of an untrimmed 0.85 V conversion (code) | 0.643 mV (14) | 0.552 mV (12) | 0.735 mV (16) | 0 / 0 / 0.09 mV | within 1 mV at typical, 2 mV at every corner |
| conversion | mean current from the 3.3 V supply | 0.392 mA | 0.308 mA | 0.530 mA | 0.386 / 0.302 / 0.524 mA | at most 0.9 mA at typical |
| conversion | mean VREF current | 4.48 uA | 4.68 uA | 4.28 uA | 1.88 / 2.06 / 1.70 uA | reported |
| conversion | model minus transistors, untrimmed 0.85 V (model code) | -0.092 mV (12) | -0.092 mV (10) | -0.092 mV (14) | not built | within 1 mV at every corner |
| model | worst error after the two-point trim at 3.3 V and 27 C, 0.2 to 1.5 V every 50 mV, 5 mismatch samples | 0.09 to 0.23 mV | 0.09 to 0.28 mV | 0.18 to 0.46 mV | not built | within 1 mV, 0.5 mV (stretch) |
| model | untrimmed error at 0.2 V and at 1.5 V | +0.28, +0.74 mV | | | not built | within 2 mV at typical (own row) |
| offset | integrator1 input-referred, 30 mismatch samples | -3.97 to 6.36 mV (sigma 2.94 mV, mean 0.85 mV) | | | -4.86 to 4.29 mV (sigma 2.48 mV) | within 10 mV |
| settling | integrator1 to 0.05 % | | 82.1 ns | | 59.4 ns at slow | at most 200 ns at slow, extracted |
| noise | one conversion, estimated from .noise | 23.8 uV | 21.6 uV | 26.4 uV | 25.3 / 22.8 / 28.3 uV | under 100 uV (stretch) |
| steps | worst integrator1 step against the equations, input-referred | 1.20 mV | 1.05 mV | 1.42 mV | 0.67 / 0.39 / 1.31 mV | at most 2 mV (own row) |
| steps | sign of the input gain | +1 | +1 | +1 | +1 | +1 (own row) |
| cmfb | idle cycles from 0 V / from the supply | 7 / 9 | 6 / 9 | 8 / 10 | not built | at most 12 (own row) |
| ota1 | DC gain, hold phase | 87.9 dB | 87.4 dB | 88.1 dB | same | at least 60 dB |
| ota1 | phase margin, hold phase | 77.8 deg | 79.3 deg | 76.3 deg | same | at least 55 deg |
| ota1 | CM loop phase margin | 88.5 deg | 88.3 deg | 88.7 deg | same | at least 45 deg |
| ota2 | phase margin, hold phase | 74.9 deg | 76.3 deg | 73.6 deg | same | at least 55 deg |
| ota2 | CM loop phase margin | 84.5 deg | 84.5 deg | 84.4 deg | same | at least 45 deg |
| startup | settling after a 1 us / 100 us supply ramp | 0.004 / 0 us | 0.012 / 0 us | 0 / 0 us | same | at most 20 us |
| latch | lowest bit in p2 of cycle 0, y2 at -0.5, 0, +0.5 V | 3.30 V | 3.00 V | 3.60 V | same | at least 2.7 V (own row) |
| latch | highest p1c in cycle 0 | 0.025 V | 0.024 V | 0.026 V | same | at most 0.3 V (own row) |
| clocks | non-overlap gaps | 3.06, 3.09 ns | 3.60, 3.63 ns | 2.76, 2.80 ns | same | at least 1 ns (own row) |
| logic | failed checks of the logic bench, outputs unknown after reset | 0, 0 | | | not built | 0, 0 |
| flow | violations after detailed routing | 0 | | | not built | 0 |
| flow | worst slack at the slow and fast library corners, 5 % derate | 0.332 ns (slow), 0.111 ns (fast) | | | not built | at least 0 |

The logic bench runs 51 conversions of the logic around the model in Icarus and checks 130,347 outputs against a reference that it computes from the model's bit stream. Both slacks are hold slacks; the setup slack is 45.3 ns at slow and 48.0 ns at fast. The flow took 243 s of wall time on 2 cores in CI, beside the other benches.

The ota1 bench holds OTA1 alone, so it stays a schematic. The untrimmed mid-scale error grew from 0 to 14 codes with the layout, which is of the size of the 0.52 mV systematic offset that the first drawn array showed on the offset bench without mismatch (the offset bench was not rerun on the reordered array, whose 30 mismatch samples have a mean of 0.85 mV, as before). On the reordered array the model's fit at typical gives 0.52 mV too (step1 / b1). It is inside both conversion rows, but over the 0.2 mV that the plan's budget gives the systematic offset of OTA1. The VREF current rose from 1.9 to 4.5 uA with the layout. The datasheet breaks the rise down by net with the loads bench: nearly all of it is the extracted capacitance of the bottom-plate nets that VREF charges every cycle, mostly those of the DAC halves.

The steps row was missed by the first drawn array (6.11, 5.54 and 6.79 mV in CI): the wiring of the array added less to Ci1 than to Cs1 and Cd1, because couplings to the opposite side's outputs subtract from Ci1, and in part of them the rows of the array had neighbours of the opposite side. A new order of the array's rows and of their P and N halves balances the three groups, and the ratios are now within 0.1 % of their design values by the charge model of `make ratios`. The layout note gives the runs.

The operating points of the noise, settling and steps decks are held by a DC path at the CMFB control node of each OTA, which is open in the transient, and by nodesets. On the schematic they converge without stepping. On the extracted integrator1 the noise deck's operating points need ngspice's dynamic gmin stepping, with no fallback to a transient. doc/notes/ compares them with the transient.

### Model

model/artsig_model.sv is a real-number model of the modulator around the project's own artsig_logic, unchanged, for the chip's simulations in Icarus. Its input is a real VIN, and its other ports are those of the logic (clk, rst_n, start, offset, gain, result, done, busy, advance), with y1 and y2 as real outputs for the swing. At every rising CLK edge it reads RST as the clock generator's latch holds it, and either resets both integrators and forces v = +1 or takes the comparator's decision from y2. At every falling edge the logic samples the bit and the integrators update:

    y1 += -leak1 y1 + b1 (VIN + noise - 0.85 V) - a1 VREF v + step1
    y2 += -leak2 y2 + c1 y1 - a2 VREF v + step2

| parameter | from | typical, no mismatch |
|---|---|---|
| B1, A1 | fit of integrator1's steps | 0.300101, 0.300056 |
| C1, A2 | fit of integrator2's steps | 0.500319, 0.300119 |
| LEAK1, LEAK2 | the same fits | -1.2e-4, -9.3e-4 |
| STEP1, STEP2 | the same fits (OTA offset and switch charge) | 0.155 mV, 0.017 mV |
| RESET1, RESET2 | y1 and y2 after the reset phase | 0 |
| COMPARATOR_OFFSET | bisection of the comparator's threshold | -0.03 mV |
| NOISE_SAMPLE, NOISE_CONVERSION | the noise testbench's .noise estimate, white and below 3.9 kHz | 252 uV, 15 uV |
| SEED | fixed | 1000 + the sample's seed |

The block runs (benches/lib/fit.tcl) take both integrators, the bias cell and the comparator through two idle reset cycles and the first nine steps of a conversion with the known bits of the ideal loop, once at 0.2 V and once at 1.5 V, and fit each step by least squares. The doc/notes/ note on the fit gives its checks. `make model-params` writes the typical parameters to model/typical.params, which `make trim` reads.

The model bench derives the trim words at 3.3 V and 27 C on the same process corner and mismatch sample from 8 model conversions averaged at 0.2 V and at 1.5 V, holds them at the corner's supply and temperature, converts 0.2 to 1.5 V every 50 mV and prints the worst error. It also prints the fitted parameters and the untrimmed error at 0.2, 0.85 and 1.5 V. A run took 34 to 94 s of wall time in CI. The conversion bench runs the same block runs at its own corner beside the conversion, and prints delta_mv, the model's untrimmed 0.85 V result less the transistors'. doc/trim.md gives the trim procedure and the trimmed error budget with its drift term.

Because the two-point trim removes what a circuit slip does to gain and offset, row model_untrimmed_ends of the project's configuration holds the model's untrimmed error at 0.2 V and 1.5 V within 2 mV at typical. The planted fault on it leaves a unit out of every DAC half of integrator2: the fit gives a2 = 0.200, and the ends move to -2.85 and +4.14 mV.

### Layout

Integrator1 is drawn by Magic Tcl scripts from the kit's device generators (`make layout`), and signoff/integrator1.toml signs it off on its own: zero DRC errors in the kit's KLayout deck, an LVS match, and settling on the extracted netlist at slow. The devices stand in one row, with the input pair, load, cascodes and sinks placed A B B A with dummies. The 320 capacitor units form a 16 by 20 common-centroid array inside a ring of 76 dummy units, with the P and N halves mirrored. The layout is a first cut: 0.153 mm^2 of bounding box, mostly empty, with 4.73 pF of wiring capacitance in all. In the CI run above its own configuration passed DRC, LVS and extraction, and the extracted integrator settled in 82.1 ns at slow (59.4 ns on the schematic). doc/notes/ lists the problems met while drawing it.

![integrator1](doc/integrator1_layout.png)

### Start-up of the CMFB

Row cmfb_idle_cycles counts the cycles that the SC CMFB of both OTAs takes from either rail to bring the output common modes within 20 mV of VREF, with RST held. The logic holds 12.

At slow the operating point of the circuit with the extracted integrator1 falls back to a transient, which drops an .ic. The bench therefore holds both CMFB gates at the start voltage by switches that open 2 ns into the run, and prints no figure unless both gates started there. In the CI run above both slow runs took that fallback (signoff notes it for the bench), and both gates started at the rail in every run. The figures above are the worst of the two OTAs. OTA1 from the supply rail at fast is the slowest case, at 10 cycles. At fast the common modes settle 16.7 mV above VREF (OTA1) and 17.0 mV below it (OTA2), so the 20 mV band leaves only 3 mV there.

### Swing

The swing table was run again on the reordered array by `make sweep` on commit 07a9122: whole conversions with the extracted integrator1 at seven inputs at typical, four at a time, and at 0.2 V and 1.5 V at slow, two at a time. The tables are doc/sweep.txt and doc/sweep_slow.txt, with the lines that each run printed in doc/sweep.log and doc/sweep_slow.log. The settled figures are the extremes of the differential outputs read 3 ns before every CLK edge, and the peaks are the extremes over the whole run, edge spikes included, against a budget of 1.2 V.

| corner, input | code (ideal) | error | settled y1 | peak y1 | settled y2 | VREF current | CPU |
|---|---|---|---|---|---|---|---|
| typical, 0.2 V | -14122 (-14144) | +1.01 mV | 0.202 / -1.114 V | 0.272 / -1.114 V | 0.415 / -0.761 V | 4.65 uA | 739 s |
| typical, 0.85 V | 14 (0) | +0.64 mV | 0.498 / -0.450 V | 0.521 / -0.454 V | 0.470 / -0.451 V | 4.48 uA | 736 s |
| typical, 1.5 V | 14148 (14144) | +0.18 mV | 1.109 / -0.290 V | 1.120 / -0.350 V | 0.773 / -0.451 V | 4.31 uA | 724 s |
| slow, 0.2 V | -14126 (-14144) | +0.83 mV | 0.285 / -1.125 V | 0.346 / -1.125 V | 0.461 / -0.782 V | 4.86 uA | 1089 s |
| slow, 1.5 V | 14148 (14144) | +0.18 mV | 1.078 / -0.255 V | 1.086 / -0.324 V | 0.676 / -0.450 V | 4.50 uA | 1104 s |

The datasheet gives the other inputs. With the reordered array the first integrator swings further than with the first drawn one (-0.979 V at 0.2 V and typical), which we take to follow from its ratios, now within 0.1 % of their design values, and it comes within 75 mV of the budget at 0.2 V and slow. The typical runs took 5166 CPU-s of ngspice analysis in all and the slow ones 2193 CPU-s. The error at 0.2 V and typical is over the 1 mV of the conversion_typical row, which is judged at 0.85 V only, and the trim removes it.

Before the layout, the start of the conversion was run at 0.2, 0.85 and 1.5 V at every corner on the schematic (`ARTSIG_CYCLES=1`): the operating point converged by gmin stepping in all nine, with no fallback to a transient.

### CPU time

Each run is one ngspice thread. The figures are ngspice's own analysis time in the CI run above (`make cputime` on its build folder), summed over the decks of a run and over the samples and `at` values of a bench at each corner. The conversion's figure includes its block runs for the model (about 20 s), and the model's includes its block runs at both conditions; the Icarus runs of the model are not counted.

| bench | runs a corner | typical | slow | fast |
|---|---|---|---|---|
| conversion | 1 | 912 s | 1267 s | 898 s |
| model | 6, 5, 5 | 158 s | 204 s | 176 s |
| offset | 30 | 392 s in all | | |
| cmfb | 2 | 135 s | 200 s | 113 s |
| settling | 1 | | 101 s | |
| steps | 1 | 88 s | 100 s | 89 s |
| clocks | 1 | 21 s | 21 s | 21 s |
| latch | 1 | 18 s | 17 s | 17 s |
| startup | 2 | 4 s | 5 s | 4 s |
| ota1 | 1 | 0 s | 0 s | 0 s |
| ota2 | 1 | 0 s | 0 s | 0 s |
| noise | 1 | 1 s | 0 s | 1 s |

The logic bench (Icarus, under a second) and the flow (OpenROAD, 243 s of wall time on 2 cores) run no ngspice and are not in the table.

The configuration of integrator1 alone (DRC, LVS, extraction and settling at slow) ran beside it, its planted fault included. The whole CI run took 1299 s, and the slow conversion alone 1244 s of wall time, so CI's length is that of the slow conversion. The CI run of commit 5df426d, on the same circuits without the logic and flow benches, gave 801, 1163 and 795 CPU-s for the conversion.

The slow conversion is over the aim of 15 CPU-min with integrator1 extracted and stands open in signoff/pending. Nearly 80 % of its time points fall in the 10 ns after each clock edge, and three attempts at looser step control halved the time but moved the result or stopped whole runs with a time step too small. The deck keeps a 5 ns step limit and trtol 7. The same deck with the step held to 1 ns gave code 0 at typical and 0.85 V on the schematic (1683 CPU-s), as the deck with its 5 ns limit did in an earlier CI run. The previous CI run (commit 5451fe0) took 1863, 2342 and 1871 CPU-s on the same deck. That difference has not been broken down, so CPU figures are compared within one run only.

### Planted faults

Each planted fault is a patch in tests/faults/ whose first lines say that it is a deliberate test bug. signoff applies it to a copy of the project and checks that an item which passes on the clean copy fails on the patched one.

| fault | patch | caught by |
|---|---|---|
| the compensation capacitors of OTA2 wired to the folded nodes instead of the outputs | ota2_compensation_node.patch | row ota2_phase_margin, bench ota2 (signoff/artsig.toml): 43.7 deg at fast in CI |
| the decimator's last cycle forms raw = S2 + S1 instead of S2 + 2 S1 | logic_raw_sum.patch | row logic_bench, bench logic (signoff/artsig.toml): 18,791 failed checks in CI |
| one unit of the 13-unit Cs1 N group on vss wired into the 17-unit group on vref | cs1n_unit_in_neighbour_group.patch | LVS of the drawn integrator1 (signoff/integrator1.toml) |
| the last unit of every DAC half of integrator2 left out, so a2 is 0.2 | integrator2_dac_short.patch | row model_untrimmed_ends, bench model (signoff/artsig.toml): -2.85 and +4.14 mV in CI |

## Use

Sign-off needs `signoff`, which is installed on every machine of the project. Only a last line of SIGNOFF PASS is signed off; open rows stand in signoff/pending, which CI prints.

| command | does |
|---|---|
| `make layout` | draws integrator1 (build/gds) and writes its extracted netlist (build/pex) |
| `make conversion` | builds the logic, the model and the layout, runs a typical 0.85 V conversion on transistors and prints its result beside the model's |
| `make sweep` | runs whole conversions at several inputs side by side (`CORNER`, `INPUTS`, `JOBS`) and writes doc/sweep.txt (doc/sweep_CORNER.txt) with the printed lines beside it |
| `make logic` | runs the logic bench and its reset test in Icarus |
| `make flow` | takes the logic through the kit's OpenROAD flow at the slow and fast corners (build/flow) |
| `make loads` | runs the loads bench of the datasheet: VREF current by branch and the input's sampling load |
| `make plots` | draws the datasheet's curves with gnuplot (Debian's gnuplot-nox) from the model and doc/sweep.txt |
| `make plot` | draws the layout plot of integrator1 |
| `make ratios` | prints the ratio errors of the first integrator that the extracted wiring causes (layout note) |
| `make crossings` | runs the shortest bench of each block at the crossings of the ranges (doc/crossings.md) |
| `make cputime` | tabulates the CPU time of every bench from the folders of `make signoff` |
| `make model` | compiles the model with the logic in Icarus and lints it with Verilator |
| `make model-params` | runs the model bench at typical without mismatch and writes its parameters to model/typical.params |
| `make trim` | derives the trim words from 8 model conversions at 0.2 V and 1.5 V (`PARAMS=FILE` for other parameters), or from a tester's result file (`RESULTS=FILE`) |
| `make test` | runs the tests of the project's measurement, fit, model and trim scripts |

CI is `.ci/run`.
