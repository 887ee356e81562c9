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

doc/datasheet.md gives the pins, the timing, the trim, the characteristics at each corner with the run behind every figure, the energy of a conversion, the VREF current and the input load, the layout of each drawn block and the main curves.

The 0.85 V mid-scale is made by capacitor ratio (17 units on VREF and 13 on VSS against 30 on VIN), so only VIN, VREF and VSS are switched. VIN must settle before CLK falls in cycle 0. The logic pulses ADVANCE at the rise of cycle 255, whose input sample has no weight, so a channel multiplexer can switch there.

The switched-capacitor CMFB of both OTAs holds its state on capacitors only, so after power-up it may start anywhere between the rails. rst_n is asserted asynchronously and released through two negative-edge stages, after which the logic holds RST and keeps BUSY low for 12 more falling CLK edges, whatever START does, and the integrators are reset in every p1 meanwhile. START may be tied high, in which case the 15th falling edge after the release starts the conversion, and cycle 0 begins 14.5 to 15.5 cycles after the release. A start clamp in both CMFBs brought the slowest start to 8 cycles with integrator1, integrator2 and the comparator extracted, four under the idle count. rst_n must be asserted across any clock stop.

## Results

The figures below were printed by `signoff run signoff/artsig.toml` inside `.ci/run` on a clean clone on 8 cores with an empty HOME (commit 32c015e, exit 0, SIGNOFF PASS on all four configurations, all 32 items of the converter met and all five planted faults caught). That run took 19 min 7 s of wall time with nothing else on the machine. Integrator1, integrator2 and the comparator are simulated as their extracted layouts (capacitance only) in every bench that holds them. The bias and the clock generator are schematics with estimated wire loads. Every bench that switches capacitors onto VREF drives it from 1.5 V through 10 Ohm with 100 nF at the pin, and the OTA loop-gain benches hold it at an ideal 1.5 V. The model rows are the real-number model's, with parameters from block runs of those same netlists at the same corner and sample. Typical is tt, 3.3 V and 27 C, slow is ss, 3.0 V and -20 C, and fast is ff, 3.6 V and 85 C. The column "previous" gives the CI run of commit 2132734, the compact floorplan before the CMFB's refresh from the sinks, the DAC columns of integrator2 and the distributed junctions.

| bench | figure | typical | slow | fast | previous (typ / slow / fast) | limit |
|---|---|---|---|---|---|---|
| conversion | error of an untrimmed 0.85 V conversion (code) | -0.092 mV (-2) | -0.092 mV (-2) | -0.092 mV (-2) | 0.092 / 0.092 / 0.184 mV | 1 mV at typical, 2 mV at every corner; 0.3 mV at typical (own row) |
| conversion | mean current from the 3.3 V supply | 0.411 mA | 0.322 mA | 0.556 mA | 0.391 / 0.306 / 0.529 mA | at most 0.9 mA at typical |
| conversion | mean VREF current | 2.35 uA | 2.53 uA | 2.17 uA | 2.73 / 2.91 / 2.55 uA | at most 2.5 uA at typical (own row) |
| conversion | model minus transistors, untrimmed 0.85 V | 0 | 0 | 0 | -0.092 mV at each | within 1 mV at every corner |
| model | worst error after the two-point trim, 0.2 to 1.5 V every 50 mV, 5 mismatch samples | 0.09 to 0.18 mV | 0.18 to 0.32 mV | 0.14 to 0.32 mV | 0.14 / 0.14 to 0.28 / 0.28 to 0.41 mV | within 1 mV, 0.5 mV (stretch) |
| model | untrimmed error at 0.2 V and at 1.5 V, no mismatch | -0.28 mV, 0 | | | -0.18, +0.28 mV | within 2 mV at typical (own row) |
| offset | integrator1 input-referred, 30 mismatch samples | -7.41 to 6.68 mV | | | -7.27 to 5.41 mV | within 10 mV |
| settling | integrator1 to 0.05 % | | 66.3 ns | | 64.8 ns | at most 200 ns at slow; goal 70 ns |
| noise | one conversion, estimated from .noise | 24.5 uV | 22.2 uV | 27.4 uV | 24.6 / 22.2 / 27.5 uV | under 100 uV (stretch) |
| steps | worst integrator1 step against the equations, input-referred | 0.75 mV | 0.37 mV | 1.30 mV | 0.67 / 0.31 / 1.23 mV | at most 2 mV, and 1.42 mV (own rows) |
| cmfb | idle cycles from 0 V / from the supply | 6 / 8 | 5 / 7 | 6 / 8 | 5 / 10, 5 / 9, 6 / 12 | at most 9 (own row) |
| cmfb | OTA1 / OTA2 output common mode against VREF | -0.12 / +0.29 mV | -1.24 / -1.93 mV | +0.34 / +2.41 mV | -2.8 to -3.9 / -0.2 to -1.3 mV | within 5 mV (own rows) |
| hold | highest reading of a small hold-phase step, both integrators, DM and CM (worst) | 100.02 % | 100.01 % | 100.02 % | | at most 113 % (own row) |
| ota1 | DC gain, hold phase (worst corner) | 87.6 dB | | | 87.4 dB | at least 60 dB |
| ota1 | phase margin, hold phase (worst corner) | 76.4 deg | | | 76.3 deg | at least 55 deg |
| ota2 | phase margin, hold phase (worst corner) | 78.8 deg | | | 73.6 deg | at least 55 deg |
| latch | lowest bit in p2 of cycle 0 (worst corner) | 3.00 V | | | 3.00 V | at least 2.7 V (own row) |
| clocks | non-overlap gaps (worst corner) | 2.76, 2.80 ns | | | 2.76, 2.80 ns | at least 1 ns (own row) |
| logic | failed checks of the logic bench, outputs unknown after reset | 0, 0 | | | 0, 0 | 0, 0 |
| flow | worst slack at the slow and fast library corners, 5 % derate | 0.327 ns (slow), 0.107 ns (fast) | | | 0.327, 0.107 ns | at least 0 |

The worst-corner rows give the figure that signoff reports for the item, whichever corner it came from. The OTAs, the latch and the clock generator are held alone by their benches, so the drawn blocks leave them as they were.

The VREF current fell from 2.73 to 2.35 uA at typical when integrator2's DAC units moved into columns beside its array, and row vref_current_compact now holds it under the 2.5 uA goal of the compact floorplan at typical. The OTA2 replica of the CMFB adds 20 uA to the supply current. The extracted netlists now count each node's junction once (the note on the junctions), which moved integrator1's settling at slow from 64.8 to 66.3 ns. The offset samples fall on other devices than in the earlier run, since the netlists changed, so the two offset ranges are not the same draws.

The loop of a drawn integrator is one flat net from the OTA's output through Ci to its gate, so no probe can open it. Bench hold therefore puts a small charge step on the summing nodes (about 14 mV differential at y1 and 21 mV at y2) and on cmc (about 11 and 21 mV of common mode) of both extracted integrators in the hold phase, with Ci in the feedback and the next stage as load, and reads the highest point of each response against its settled value. Row hold_step_peak holds it to 113 %, the overshoot of a two-pole loop with the 55 deg of phase margin that the specification asks of OTA1 in the hold phase. Every response is monotonic on the extracted netlists (at most 100.02 % in CI) and on the schematics (100.00 % at each corner, `signoff sim signoff/artsig.toml hold --schematic` on commit 4ee783f and before it on 0d6e546), so the wiring leaves both loops overdamped, which a two-pole loop is above about 76 deg. Shrinking OTA1's compensation capacitors to 2 um in a copy of the extracted netlist of commit 183d76e gave 102.5 %, so the bench reads a loss of margin before the loop rings.

The logic bench runs 53 conversions of the logic around the model in Icarus and checks 133,564 outputs against a reference that it computes from the model's bit stream, including releases of rst_n 50 ps before and after a CLK fall. Both slacks are hold slacks; the setup slack is 45.8 ns at slow and 48.2 ns at fast, and the logic takes 28,330 um^2 at 53 % utilization.

The operating points of the conversion and CMFB decks at slow failed with every drawn block extracted, with no transient fallback either, until nodesets gave the clock generator its p1 state. The note on the conversion's operating point gives the runs.

### Model

model/artsig_model.sv is a real-number model of the modulator around the project's own artsig_logic, unchanged, for the chip's simulations in Icarus. Its input is a real VIN, and its other ports are those of the logic (clk, rst_n, start, offset, gain, result, done, busy, advance), with y1 and y2 as real outputs for the swing. At every rising CLK edge it reads RST as the clock generator's latch holds it, and either resets both integrators and forces v = +1 or takes the comparator's decision from y2. At every falling edge the logic samples the bit and the integrators update:

    y1 += -leak1 y1 + b1 (VIN + noise - 0.85 V) - a1 VREF v + step1
    y2 += -leak2 y2 + c1 y1 - a2 VREF v + step2

| parameter | from | typical, no mismatch |
|---|---|---|
| B1, A1 | fit of integrator1's steps | 0.300033, 0.299992 |
| C1, A2 | fit of integrator2's steps | 0.499159, 0.302369 |
| LEAK1, LEAK2 | the same fits | -1.5e-4, -8.5e-4 |
| STEP1, STEP2 | the same fits (OTA offset and switch charge) | -0.033 mV, -0.192 mV |
| RESET1, RESET2 | y1 and y2 after the reset phase | 0 |
| COMPARATOR_OFFSET | bisection of the drawn comparator's threshold | +0.30 mV |
| NOISE_SAMPLE, NOISE_CONVERSION | the noise testbench's .noise estimate, white and below 3.9 kHz | 266 uV, 15 uV |
| SEED | fixed | 1000 + the sample's seed |

The block runs (benches/lib/fit.tcl) take both integrators, the bias cell, the comparator and the clock generator, driven from CLK (1.2 V, 1 ns edges) and RST through kit buffers as in the conversion, through two idle reset cycles and the first nine steps of a conversion with the known bits of the ideal loop, once at 0.2 V and once at 1.5 V, and fit each step by least squares. The phases are the clock generator's own, since ideal phases with aligned complements missed the charge of the CMFB switches where p1b and p1 cross 0.7 ns apart and put the model's gain 0.1 % high. The doc/notes/ note on the fit gives its checks and traces the negative leak2 to the switch edges of OTA2's CMFB. `make model-params` writes the typical parameters to model/typical.params (the table above, every drawn block extracted), which `make trim` and `make model-codes` read.

The model bench derives the trim words at 3.3 V and 27 C on the same process corner and mismatch sample from 8 model conversions averaged at 0.2 V and at 1.5 V, holds them at the corner's supply and temperature, converts 0.2 to 1.5 V every 50 mV and prints the worst error. It also prints the fitted parameters and the untrimmed error at 0.2, 0.85 and 1.5 V. A run took 34 to 94 s of wall time in CI. The conversion bench runs the same block runs at its own corner beside the conversion, and prints delta_mv, the model's untrimmed 0.85 V result less the transistors'. doc/trim.md gives the trim procedure and the trimmed error budget with its drift term.

Because the two-point trim removes what a circuit slip does to gain and offset, row model_untrimmed_ends of the project's configuration holds the model's untrimmed error at 0.2 V and 1.5 V within 2 mV at typical. The planted fault on it netlists and draws integrator2 with one unit of each DAC half in the sampling group (c1 0.6, a2 0.2), and the ends move to -4.60 and +4.14 mV (`signoff sim signoff/artsig.toml model --corner typical --samples 0` on a patched clone of the DAC-column layout, before the CMFB's last changes).

### Layout

Integrator1, integrator2 and the comparator are drawn by Magic Tcl scripts from the kit's device generators (`make layout`), each in a configuration of its own that signs off DRC in the kit's KLayout deck, LVS, extraction and one row on the block alone. The bias, the clock generator and the top level are still schematics with estimated wire loads.

| block | bounding box | wiring | row of its own configuration | first drawing (CI of 99e94da) |
|---|---|---|---|---|
| integrator1 | 45,309 um^2 (151.2 x 299.7 um) | 2.07 pF | settling at slow 66.1 ns (200 ns) | 153,290 um^2, 4.73 pF, 82.1 ns |
| integrator2 | 32,321 um^2 (154.9 x 208.7 um) | 1.48 pF | settling at slow 73.8 ns (200 ns) | not drawn |
| comparator | 3,127 um^2 (88.8 x 35.0 um) | 0.16 pF | threshold at slow +0.03 mV (5 mV) | not drawn |

The figures are those of the configurations of the blocks in the CI run of commit 32c015e.

Both integrators are one floorplan (layout/floorplan.tcl) with their own device and array lists. The array stands in two mirrored halves of 16 rows (integrator1) or 6 rows of 5 (integrator2), each in its own ring of dummy units, with the top-plate buses in a gutter on the axis. Integrator2's 12 DAC units stand beside its array in columns of three, right above their switches, since its DAC ratio sets only the size of the residue. Every group has its centroid at the centre and the P and N halves mirror each other. The bottom plates of neighbouring units of one net share a metal5 slab, which leaves the array once. Under the array stand the integrator's switches, the OTA's NMOS row (input pair A B B A with dummies), its PMOS row, its capacitors and the CMFB switches, each row beside a channel of short tracks that run only between the points that touch them. Nets shared by several channels join on metal5 spines at the sides. The ratio errors by `make ratios` are -0.004 % (a1) and +0.022 % (b1) for integrator1 and -0.112 % (c1) and +0.869 % (a2) for integrator2, whose DAC columns take some coupling from their top-plate drops. The model's fit follows a2, and it scales only the residue. The comparator stands in two rows mirrored about its input pair, which is split A B B A with dummies. Magic writes each node's source and drain junctions spread over the node's devices by width (`ext2spice -d`), and layout/lean.tcl keeps that share on every merged device, so each junction is counted once in all three blocks (the note on the junctions). The layout notes in doc/notes/ give the attempts.

The integrator1 configuration holds two goals of the compact floorplan, its bounding box under 50,000 um^2 and its settling at slow under 70 ns, and the converter's configuration holds the untrimmed 0.85 V conversion within 0.3 mV at typical (row conversion_compact) and the worst integrator1 step within 1.42 mV, the first drawing's worst (row integrator_steps_compact). Row vref_current_compact holds the mean VREF current of a 0.85 V conversion under 2.5 uA at typical (2.35 uA in CI), after three recorded attempts on integrator2's DAC (the integrator2 layout note).

![integrator1](doc/integrator1_layout.png)

### Start-up of the CMFB

Row cmfb_idle_cycles counts the cycles that the SC CMFB of both OTAs takes from either rail to bring the output common modes within 20 mV of VREF, with RST held. The logic holds RST for 14 falling edges after the release of rst_n (two release stages and 12 idle cycles), and the row holds the count to 9, so that the idle count exceeds the slowest start by at least three cycles. Rows cmfb_common_mode_ota1 and cmfb_common_mode_ota2 hold each settled common mode within 5 mV of VREF, and the bench prints cmc - vbn beside them.

The common mode is set by the circuit, not by the wiring. The SC CMFB holds out_cm - VREF at cmc - vbn plus the charge that the clocks leave in its banks. OTA1's reference diode is re-ratioed to the sinks' operating point, and OTA2 refreshes its banks from a replica of one half of its core at two fifths of its currents (20 uA more from the supply). The y switches of both CMFBs are 0.45 um by 0.45 um, OTA2's capacitors are 8.5 um like OTA1's, and every phase riser of the CMFB row runs to the higher of the p1 and p2 tracks, so the order of the two tracks moves OTA2's common mode by less than 0.1 mV. From the supply rail OTA1's sinks, in deep inversion with the outputs at ground, load cmc with about 1.6 pF against the 115 fF bank, so the walk moved cmc by 7 % of its distance a phase. A clamp in each CMFB (gate and drain on cmc, source on vbn, off in operation) now pulls cmc to about a threshold above vbn in the first phase. The two notes on the CMFB give the trace and the attempts.

The bench holds both CMFB gates at the start voltage by switches that open 2 ns into the run. Both integrators are flat extracted netlists, so the switches name the flat nodes (xota_cmc), and a name that misses would make a new, unconnected node without an error. The target therefore dips by 0.1 V while the switches are closed, and the run stops and prints no figure unless the dip moved at least 5 fC through each switch, taken against the 0.5 ns before it because the start clamp draws a steady current from the supply rail. The planted fault cmfb_hold_name shows the check at work. With every drawn block extracted the operating point at slow needs nodesets at the clock generator's p1 state, as the conversion does.

The figures below are those of the CI run of commit 32c015e, with integrator1, integrator2 and the comparator extracted. The settled common modes are read at the end of p2 of the 24th cycle and are the same from either rail.

| corner | idle cycles from 0 V / from the supply | OTA1 common mode, cmc - vbn | OTA2 common mode, cmc - vbn | hold charge from 0 V / from the supply, OTA1 and OTA2 |
|---|---|---|---|---|
| typical | 6 / 8 | -0.12 mV, +0.29 mV | +0.29 mV, -0.55 mV | 103 / 216 fC, 41 / 55 fC |
| slow | 5 / 7 | -1.24 mV, +0.15 mV | -1.93 mV, +0.12 mV | 103 / 214 fC, 43 / 56 fC |
| fast | 6 / 8 | +0.34 mV, -0.17 mV | +2.41 mV, -1.67 mV | 102 / 218 fC, 40 / 55 fC |

OTA1 from the supply rail is the slowest case at every corner; it took 12 cycles at fast in the previous CI run. With p1 below p2 in channel C of integrator2 (the other order, a copy of the layout script run once on commit 320044e) OTA2 settled at +0.33 mV at typical and +2.46 mV at fast.

### Swing

`make sweep` on commit 320044e ran whole conversions with every drawn block extracted at seven inputs at typical, five at a time (doc/sweep.txt, with the printed lines in doc/sweep.log). The settled figures are the extremes of the differential outputs read 3 ns before every CLK edge, and the peaks are the extremes over the whole run, edge spikes included, against a budget of 1.2 V. The slow and fast corners were run at 0.2 V only, on commit fd0a888 with the same netlists (doc/sweep_slow.txt and doc/sweep_fast.txt), for the over-range runs of the datasheet: -14146 (-0.09 mV) at slow and -14154 (-0.46 mV) at fast, with y1 settling at -1.044 and -1.104 V.

| input | code (ideal) | error | settled y1 | peak y1 | settled y2 | VREF current | model code |
|---|---|---|---|---|---|---|---|
| 0.2 V | -14152 (-14144) | -0.37 mV | 0.263 / -1.131 V | 0.417 / -1.144 V | 0.414 / -0.787 V | 2.53 uA | -14150 |
| 0.4 V | -9798 (-9792) | -0.28 mV | 0.352 / -0.999 V | 0.484 / -1.023 V | 0.424 / -0.693 V | 2.48 uA | -9796 |
| 0.6 V | -5444 (-5440) | -0.18 mV | 0.443 / -0.826 V | 0.555 / -0.866 V | 0.460 / -0.604 V | 2.42 uA | -5444 |
| 0.85 V | -2 (0) | -0.09 mV | 0.450 / -0.456 V | 0.543 / -0.531 V | 0.453 / -0.454 V | 2.35 uA | -2 |
| 1.1 V | 5440 (5440) | 0 | 0.828 / -0.449 V | 0.886 / -0.547 V | 0.595 / -0.454 V | 2.28 uA | 5438 |
| 1.3 V | 9792 (9792) | 0 | 0.955 / -0.352 V | 0.995 / -0.475 V | 0.648 / -0.454 V | 2.22 uA | 9792 |
| 1.5 V | 14144 (14144) | 0 | 1.066 / -0.255 V | 1.091 / -0.404 V | 0.716 / -0.454 V | 2.17 uA | 14144 |

The model codes are `make model-codes LIMIT=0.2` with model/typical.params from `make model-params` on the same netlists: the model is within 2 codes (0.092 mV) of the transistors at every input. The error now falls from -0.37 mV at 0.2 V to 0 at 1.5 V, a gain error of 0.03 % that the trim removes, where the previous drawing gave -0.18 to +0.37 mV. The runs took 1530 s of wall time and 5371 CPU-s of ngspice analysis in all, beside `make model-params` and the CMFB runs of the other track order.

### CPU time

Each run is one ngspice thread. doc/cputime.txt holds ngspice's own analysis time in the CI run above (`make cputime-record` on its build folder), summed over the decks of a run and over the samples and `at` values of a bench at each corner, and `make cputime` prints a later run's figures beside it. CPU figures are compared within one run only.

| bench | runs a corner | typical | slow | fast |
|---|---|---|---|---|
| conversion | 1 | 969 s | 1005 s | 963 s |
| model | 6 | 385 s | 506 s | 384 s |
| offset | 30 | 406 s | | |
| cmfb | 2 | 151 s | 237 s | 133 s |
| settling | 1 | | 117 s | |
| steps | 1 | 87 s | 105 s | 91 s |
| hold | 1 | 35 s | 43 s | 30 s |
| clocks, latch, startup, ota1, ota2, noise | 1 or 2 | 47 s in all | 47 s | 43 s |

The conversion deck solves with KLU after the default solver has found its operating point in a short run and handed it over as .ic, which gives the same codes and figures at every corner (the note on the conversion's CPU time). The slow conversion took 917 s of wall time and 1005 CPU-s with its block runs for the model (920 CPU-s for the conversion itself), against 2173 CPU-s in the previous CI run beside `make sweep`. CI took 19 min 7 s on 8 cores. The aim of 15 CPU-min for the slow conversion is missed by 105 CPU-s in CI, where the machine runs every configuration at once, though a KLU run on the earlier netlists of commit d669a7c took 787 CPU-s on a lightly loaded machine, so it stays in signoff/pending. The other transient decks keep the default solver.

### Planted faults

Each planted fault is a patch in tests/faults/ whose first lines say that it is a deliberate test bug. signoff applies it to a copy of the project and checks that an item which passes on the clean copy fails on the patched one.

| fault | patch | caught by |
|---|---|---|
| the compensation capacitors of OTA2 wired to the sources of its NMOS cascodes instead of the outputs | ota2_compensation_node.patch | row ota2_cm_phase_margin, bench ota2 (signoff/artsig.toml) |
| integrator2 netlisted and drawn with one unit of each DAC half in the sampling group (c1 0.6, a2 0.2) | integrator2_dac_unit_in_sampling_group.patch | row model_untrimmed_ends, bench model (signoff/artsig.toml) |
| the decimator's last cycle forms raw = S2 + S1 instead of S2 + 2 S1 | logic_raw_sum.patch | row logic_bench, bench logic (signoff/artsig.toml) |
| the CMFB bench's hold switch of OTA1 names the schematic's node xota.cmc inside the flat extracted integrator1 | cmfb_hold_name.patch | row cmfb_idle_cycles, bench cmfb (signoff/artsig.toml): no hold charge, so no figure |
| one unit of the 13-unit Cs1 N group on vss wired into the 17-unit group on vref | cs1n_unit_in_neighbour_group.patch | LVS of the drawn integrator1 (signoff/integrator1.toml) |

In the CI run above signoff caught all five. The cmfb_hold_name runs stop after 3 ns, so the fault costs seconds.

## Use

Sign-off needs `signoff`, which is installed on every machine of the project. Only a last line of SIGNOFF PASS is signed off; open rows stand in signoff/pending, which CI prints.

| command | does |
|---|---|
| `make layout` | draws integrator1, integrator2 and the comparator (build/gds) and writes their extracted netlists (build/pex) |
| `make conversion` | builds the logic, the model and the layout, runs a typical 0.85 V conversion on transistors and prints its result beside the model's |
| `make sweep` | runs whole conversions at several inputs side by side (`CORNER`, `INPUTS`, `JOBS`) and writes doc/sweep.txt (doc/sweep_CORNER.txt) with the printed lines beside it |
| `make overrange` | runs a conversion at VIN = VDD followed at once by one at 0.2 V at slow and fast (`OVERRANGE_CORNERS`, `OVERRANGE_INPUT`, `OVERRANGE_JOBS`) and writes doc/overrange.txt beside the single conversions of make sweep's tables; `make overrange-table` rewrites the table from the finished runs |
| `make model-codes` | prints the model's untrimmed codes beside those of doc/sweep.txt at its inputs (`PARAMS`, `CORNER`, `LIMIT` in mV) |
| `make logic` | runs the logic bench and its reset test in Icarus |
| `make flow` | takes the logic through the kit's OpenROAD flow at the slow and fast corners (build/flow) |
| `make loads` | runs the loads bench of the datasheet: VREF current by branch and the input's sampling load |
| `make plots` | draws the datasheet's curves with gnuplot (Debian's gnuplot-nox) from the model and doc/sweep.txt |
| `make plot` | draws the layout plots of the drawn blocks, with the main nets in colour |
| `make ratios` | prints the ratio errors of both integrators that the extracted wiring causes (layout notes) |
| `make crossings` | runs the shortest bench of each block, the hold-phase steps and the CMFB bench at the crossings of the ranges (`CROSSINGS_JOBS`, doc/crossings.md) |
| `make cputime` | tabulates the CPU time of every bench from the folders of `make signoff`, beside the run recorded in doc/cputime.txt (`make cputime-record RUN=...` writes it) |
| `make model` | compiles the model with the logic in Icarus and lints it with Verilator |
| `make model-params` | runs the model bench at typical without mismatch and writes its parameters to model/typical.params |
| `make trim` | derives the trim words from 8 model conversions at 0.2 V and 1.5 V (`PARAMS=FILE` for other parameters), or from a tester's result file (`RESULTS=FILE`) |
| `make test` | runs the tests of the project's measurement, fit, model, trim, operating-point hand-over, netlist-lean and hold-step scripts |

CI is `.ci/run`.
