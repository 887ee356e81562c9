# Artsig datasheet

Artsig is an incremental second-order sigma-delta converter for IHP SG13G2. It converts one housekeeping voltage of 0.2 to 1.5 V in 256 cycles of a 2 MHz clock (128 us), and after a two-point trim at production test the result is within 1 mV of the input over the supply range of 3.0 to 3.6 V and -20 to 85 C. It is meant for the slow, multiplexed sensor channel of a wearable's power-management hub, where a divider or a thermistor network is switched onto the input between conversions.

The modulator is a cascade of two switched-capacitor integrators with a one-bit quantizer, built from sg13_hv devices at 3.3 V. The integrators are reset in the first cycle of every conversion, so a conversion depends only on its own input. Only VIN, VREF and VSS are switched onto the capacitors, and the 0.85 V mid-scale is set by a ratio of 17 to 13 unit capacitors, so no buffer or second reference is needed. The logic (artsig_logic, on sg13g2_stdcell at 1.2 V) holds the sequencer, a cascade-of-two-integrators decimator and the trim.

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

The result of an untrimmed conversion is

    raw = S2 + 2 S1,   S1 = sum of v[i] over the 256 cycles,   S2 = sum of (255 - i) v[i] over the first 255

and its ideal value is (VIN - 0.85 V) * 32640 / 1.5 V, so one code is 45.96 uV and 0.85 V is code 0. The trimmed result is (raw - offset) * gain / 32768, rounded to nearest and saturated to 17 bits.

## Pins

| pin | direction | domain | description |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VSS | supply | 0 V | ground of both domains |
| VDDD | supply | 1.2 V | logic supply, and the comparator's down shifter |
| VREF | input | 1.5 V | reference; it sets the full scale and the common mode of both integrators. Decouple it with 100 nF at the pin and drive it through 10 Ohm or less, as every bench that switches it does: the switched groups draw charge from VREF at each phase edge, so a reference without decoupling moves the untrimmed result |
| VIN | input | 0.2 to 1.5 V | the voltage to convert, sampled on 30 unit capacitors |
| CLK | input | VDDD | 2 MHz at 50 % duty cycle, p1 (sampling) while high |
| RST_N | input | VDDD | asynchronous reset, low active; must be asserted across any clock stop |
| START | input | VDDD | conversions follow back to back while it is high |
| OFFSET[16:0] | input | VDDD | offset word in raw codes, two's complement |
| GAIN[15:0] | input | VDDD | gain word in Q1.15, 0x8000 is 1.0 |
| RESULT[16:0] | output | VDDD | trimmed result, two's complement, held until the next DONE |
| DONE | output | VDDD | high for one cycle when RESULT is loaded |
| BUSY | output | VDDD | high while a conversion runs |
| ADVANCE | output | VDDD | high in cycle 255, whose input sample has no weight; the channel may switch there |

Inside the IP, the logic's mod_rst drives RST of the clock generator and the comparator's 1.2 V decision (bitl) drives the logic's bit_in. The analog top level (circuits/artsig.sp) also brings out the differential outputs of both integrators for simulation.

## Operation

### Timing

Every CLK cycle k of a conversion is a sampling phase p1 (CLK high) followed by an integrating phase p2 (CLK low). The logic samples the comparator's decision at the falling edge of CLK and changes its outputs at the rising edge.

| event | edge |
|---|---|
| the release of RST_N reaches the sequencer | the second falling edge after the release |
| START is sampled | every falling edge while the logic is idle and the idle count has run out, first at the 15th falling edge after the release of RST_N |
| cycle 0 begins, integrators reset in its p1 | the rising edge after START was sampled high |
| VIN must have settled | before CLK falls in cycle 0 |
| ADVANCE rises | the rising edge of cycle 255 |
| the last decision is sampled, BUSY follows START | the falling edge of cycle 255 |
| DONE rises, RESULT is loaded, ADVANCE falls | the rising edge after cycle 255, which is cycle 0 of the next conversion when START is high |
| DONE falls | one cycle later |

A conversion therefore takes 256 cycles (128 us) from its cycle 0 to DONE, and back-to-back conversions follow with no gap. A hub that switches the channel while ADVANCE is high gives the new input the whole of cycle 255 and p1 of cycle 0 to settle (about 750 ns), and the next result is the new channel's own. A hub that switches on DONE instead corrupts the next conversion, because cycle 0 has already sampled the old channel by then. START dropped in mid-conversion lets that conversion finish. RST_N asserted in mid-conversion clears it, and no DONE follows for it.

### Power-up and idle cycles

The switched-capacitor common-mode feedback of both OTAs holds its state on capacitors only, so after power-up or a clock stop the output common modes may sit anywhere between the rails. RST_N is asserted asynchronously and released through two negative-edge stages, so a release at any moment reaches every other flip-flop just after a CLK fall. The logic then keeps BUSY low and the integrators in reset for 12 more falling CLK edges, whatever START does. START may be tied high, in which case the 15th falling edge after the release starts the first conversion, and cycle 0 begins at the next rising edge, 14.5 to 15.5 cycles (7.25 to 7.75 us) after the release. The integrators are reset for 14 cycles meanwhile. The slowest start measured (OTA1 from the supply rail at typical and fast, with integrator1, integrator2 and the comparator extracted) takes 8 cycles, four under the idle count.

### Trim

Artsig is trimmed once, at 3.3 V and 27 C. The tester converts 0.2 V and 1.5 V untrimmed (offset 0, gain 0x8000), eight conversions at each point, and `make trim RESULTS=FILE` derives the two words from the mean codes M0 and M1:

    g = (C(1.5 V) - C(0.2 V)) / (M1 - M0),   GAIN = round(32768 g),   OFFSET = round(M0 - C(0.2 V) / g)

where C(V) is the ideal code. The words are held on the pins (fuses or a register of the hub) at every supply and temperature. The trim note gives the procedure step by step, the format of the tester's file, and the trimmed error budget with its drift terms.

## Characteristics

Typical is the tt process at 3.3 V and 27 C with VDDD at 1.2 V, slow is ss at 3.0 V and -20 C with VDDD at 1.08 V and worst-case passives, and fast is ff at 3.6 V and 85 C with VDDD at 1.32 V and best-case passives. Every bench that switches capacitors onto VREF drives it from 1.5 V through 10 Ohm with 100 nF at the pin; the OTA loop-gain benches hold it at an ideal 1.5 V. Each figure names its run and its netlist. "CI" is `signoff run signoff/artsig.toml` inside `.ci/run` on a clean clone of commit 32c015e. "Extracted" means that integrator1, integrator2 and the comparator are their extracted layouts (capacitance only, each node's junctions counted once) and the bias and the clock generator are schematics with estimated wire loads, which is how every bench that holds them runs. "First drawing" marks runs of commit 07a9122, with integrator1 in its first drawing and the other blocks schematics, which have not been rerun. "Model" is the real-number model with parameters from transistor block runs of those same netlists.

### Conversion

| parameter | slow | typical | fast | limit | run, netlist |
|---|---|---|---|---|---|
| trimmed error, worst over 0.2 to 1.5 V every 50 mV, min and max over 5 mismatch samples | 0.18 to 0.32 mV | 0.09 to 0.18 mV | 0.14 to 0.32 mV | 1 mV | CI, model |
| trimmed error, worst over 0.2 to 1.5 V every 1 mV, no mismatch | +0.25 mV | +0.19 mV | -0.23 mV | 1 mV | `make plots` on e9ac70c, model |
| untrimmed error at 0.85 V | -0.092 mV | -0.092 mV | -0.092 mV | 1 mV at typical, 2 mV | CI, extracted |
| untrimmed error at 0.2 V and 1.5 V | -0.09 mV at 0.2 V | -0.37 mV, 0 | -0.46 mV at 0.2 V | 2 mV (model row, typical) | `make sweep` on 320044e (typical) and fd0a888 (slow and fast, 0.2 V only), extracted |
| model minus transistors, untrimmed 0.85 V | 0 | 0 | 0 | 1 mV | CI, model and extracted |
| model minus transistors, untrimmed, 0.2 to 1.5 V | | within 0.092 mV | | | `make model-codes` against `make sweep` on 320044e |
| input offset of integrator1, 30 mismatch samples (removed by the trim) | | -7.41 to 6.68 mV | | 10 mV | CI, extracted |
| noise of one conversion, from .noise | 22.2 uV | 24.5 uV | 27.4 uV | 100 uV (stretch) | CI, extracted |
| settling of integrator1 to 0.05 % | 66.3 ns | | | 200 ns | CI, extracted |
| idle cycles that the CMFB needs, from 0 V and from the supply | 5, 7 | 6, 8 | 6, 8 | 9; the logic holds 14 | CI, extracted |
| output common mode of OTA1 and OTA2 against VREF, RST held | -1.24, -1.93 mV | -0.12, +0.29 mV | +0.34, +2.41 mV | 5 mV (own rows) | CI, extracted |
| highest reading of a small hold-phase step, both OTAs, DM and CM | 100.01 % | 100.02 % | 100.02 % | 113 % (own row) | CI, extracted |
| settling after a supply ramp of 1 us and 100 us | 0.012, 0 us | | | 20 us | CI, schematic (worst corner) |

With the fit driven by the clock generator, the model's untrimmed codes are within 2 codes of whole transistor conversions from 0.2 to 1.5 V at typical. The trimmed errors are those of the model, whose integrators are linear. The transistors' nonlinearity is covered by the steps row of the sign-off, which compares every integrator step near the extremes with the equations (worst 1.30 mV of y1 input-referred at fast in CI, against limits of 2 mV and of the first drawing's 1.42 mV), and by the trim note's budget.

![Trimmed error against input at the three corners](trimmed_error.png)

### Conversion after an over-range input

A channel with an open thermistor or divider presents VDD at VIN for a whole conversion. The next conversion starts with both integrators reset in p1 of its cycle 0 and the decimator cleared, so only what the overload leaves in the CMFB, the bias and the reference could reach it. The overrange bench (`make overrange`, datasheet/artsig_datasheet.toml) runs two conversions back to back with START tied high, the first at VIN = VDD and the second at 0.2 V. The source steps from VDD to 0.2 V 10 ns after ADVANCE rises in cycle 255, behind the bench's 1 kOhm and 10 pF, and the pin is at 0.2003 to 0.2004 V 100 ns later. Integrator1, integrator2 and the comparator are extracted in both runs, as in the conversion bench.

| corner | first code, VIN = VDD | second code, 0.2 V | single conversion at 0.2 V | second minus single |
|---|---|---|---|---|
| slow (3.0 V) | 26272 | -14146 | -14146 | 0 |
| fast (3.6 V) | 32640 | -14154 | -14154 | 0 |

The second conversion lands on the code of a conversion at 0.2 V with no over-range input before it, at both corners. Both over-range codes lie far above the code of 1.5 V (14144), so in these runs the result itself shows the open channel. Typical was not run.

The two-conversion runs are `make overrange` on commit fd0a888 (doc/overrange.txt, with the printed lines in doc/overrange.log), with the netlists of the CI run of commit 32c015e, and the single conversions are `make sweep` runs at 0.2 V of the same commit (doc/sweep_slow.txt and doc/sweep_fast.txt). They solve with KLU after the default solver has found the operating point, and took 2053 and 1970 CPU-s on a loaded machine. On the earlier DAC-column layout, before the CMFB's last changes, the same runs gave 26276 and -14144 at slow and 32640 and -14150 at fast, equal to their single conversions, with KLU (commit d669a7c) and with the default solver (commit 163b382).

### Supply, reference and energy

| parameter | slow | typical | fast | limit | run, netlist |
|---|---|---|---|---|---|
| mean VDD current during a conversion | 0.322 mA | 0.411 mA | 0.556 mA | 0.9 mA at typical | CI, extracted |
| mean VREF current during a conversion at 0.85 V | 2.53 uA | 2.35 uA | 2.17 uA | 2.5 uA at typical (own row) | CI, extracted |
| energy of a conversion from VDD | 124 nJ | 173 nJ | 256 nJ | | the current above times the supply and 128 us |
| energy of a conversion from VREF | 0.49 nJ | 0.45 nJ | 0.42 nJ | | the same at 1.5 V |

The logic's power has not been simulated with the activity of a conversion. The flow's vectorless estimate at its default activity is 0.21 mW at the slow library corner and 0.32 mW at the fast one, which would add 26 to 41 nJ a conversion. It is likely above the real figure, because the trim's inputs change once a conversion, while the estimate assumes the flow's default switching activity on every input.

### VREF current against the input

The VREF current falls slowly with the input, because the input branch's 17-unit group recharges from VREF after the bottom plates of both input branches are shorted, and that charge shrinks as VIN rises. By design the DAC draws a constant charge every cycle. The table comes from whole transistor conversions with every drawn block extracted at typical (`make sweep` on commit 320044e, doc/sweep.txt with its log doc/sweep.log), and the plot below reads the same table.

| input | 0.2 V | 0.4 V | 0.6 V | 0.85 V | 1.1 V | 1.3 V | 1.5 V |
|---|---|---|---|---|---|---|---|
| VREF current, typical | 2.53 uA | 2.48 uA | 2.42 uA | 2.35 uA | 2.28 uA | 2.22 uA | 2.17 uA |

![VREF current against input](vref_current.png)

The VREF current rose from 1.9 uA on the schematic to 4.5 uA when integrator1 was first drawn, fell to 2.7 uA with the compact floorplan and to 2.35 uA with integrator2's DAC units in columns beside its array. The breakdown below is that of the first drawing and was not rerun. The loads bench (`make loads`, datasheet/artsig_datasheet.toml, typical, extracted integrator1) gives every element of integrator1 on VREF an ammeter of its own, named by the net that it switches, and drives both integrators with the bits of the ideal loop for 40 cycles. Its averages over cycles 8 to 40 with a 1 kOhm source are:

| branch of integrator1 | 0.2 V | 0.85 V | 1.5 V | design current at 0.85 V | extracted capacitance of the net, largest couplings |
|---|---|---|---|---|---|
| DAC P half a (dpa) | 1.56 uA | 1.64 uA | 1.73 uA | 0.63 uA | 269 fF, 118 fF of it to dpb |
| DAC N half a (dna) | 1.52 uA | 1.65 uA | 1.75 uA | 0.63 uA | 342 fF, 116 fF to dnb and 102 fF to dpb |
| input N group of 17 units (bnr) | 1.28 uA | 0.90 uA | 0.53 uA | 0.31 uA | 334 fF, 128 fF to bp and 114 fF to bng |
| top plates, CMFB switches and wire couplings | -0.03 uA | -0.03 uA | -0.02 uA | 0 | |
| all of integrator1 | 4.33 uA | 4.17 uA | 3.99 uA | 1.57 uA | |
| the whole VREF source | 4.63 uA | 4.46 uA | 4.29 uA | | |

The run was made on commit 07a9122 and took 828 s of wall time for its 13 runs. The design current counts the capacitors alone, at about 14 fF a unit. Each DAC side draws one half's charge of 15 units at 1.5 V every cycle, whichever the bit, and the 17-unit group recharges from the shared bottom-plate voltage of VIN/2 + 0.425 V. The extracted capacitances are those of the lean netlist, which the bench prints.

So the rise sits in the capacitance of the bottom-plate nets that VREF charges. Against the schematic's 1.88 uA in CI (commit 9573523), the whole source rose by 2.6 uA, and the DAC halves draw 2.0 uA more than their design current. Each of their bottom-plate nets carries 0.27 to 0.34 pF of extracted plate and wiring capacitance, against the 0.21 pF of the half itself, and one of the two halves of each side swings by 1.5 V from VREF every cycle. About 0.1 pF of each is coupling between the two halves of a side or across the sides (dpa to dpb 118 fF, dna to dpb 102 fF), which the halves charge in opposite directions. The input N group draws 0.6 uA more than its design current, through its couplings to the P bottom plate (128 fF) and to the 13-unit group on VSS (114 fF), both of which are shorted in p2 and charged again in p1. The top plates and the CMFB switches of OTA1 return about as much as they draw, and the 0.3 uA beyond integrator1 is integrator2's.

### Input load

The sampling branch on VIN is 30 unit capacitors that are charged to VIN in p1 and shorted to the N branch in p2, so the pin draws a current that is linear in VIN. The loads bench (`make loads` on commit 07a9122, typical, first drawing of integrator1, not rerun) measured it with a 1 kOhm source and 10 pF on the pin and fitted a line from 0.2 to 1.5 V:

| parameter | typical |
|---|---|
| equivalent input resistance, the inverse of the slope | 1.16 MOhm |
| capacitance switched at 2 MHz that this stands for | 431 fF |
| input at which the mean current is zero | 0.946 V |
| mean input current at 0.2 V and at 1.5 V | -642 nA, +478 nA |
| step at the pin when p1 begins, with 10 pF on it, at 0.2 V and at 1.5 V | +35 mV, -17 mV |

1/(Cs f) with the 30 units of Cs1 (about 14 fF each, 0.42 pF) gives 1.18 MOhm, close to the run, but by our reading of the extracted netlist the agreement is partly chance. The bottom plates return to VIN/2 + 0.425 V in p2 rather than to a fixed voltage, which alone would halve the current, and the 128 fF that couples the P bottom plate to the 17-unit group on VREF swings by the whole of 1.5 V - VIN every cycle and makes up much of the rest.

A source without a capacitor on the pin must recharge the sampling capacitors within p1. The bench read the sample where the top plates open, 241 ns into the cycle, with no capacitor on the pin:

| source resistance | sample less the source at 0.2 V | at 1.5 V |
|---|---|---|
| 20 kOhm | +8 uV | +7 uV |
| 30 kOhm | +36 uV | +5 uV |
| 50 kOhm | +1.16 mV | -0.55 mV |

So a source of up to 20 kOhm settles to within a fifth of a code, and 30 kOhm leaves almost a code at 0.2 V. A higher source needs a filter capacitor on the pin. With a large capacitor the pin settles to the mean of the charge instead, and the mean current flows through the source. The error is then about Rs (0.946 V - VIN) / (Rs + Req), which is linear in VIN, so the two-point trim removes it when the channel at test has the source resistance of the field. With 100 kOhm and 10 pF the bench found +64.4 mV at 0.2 V and -41.8 mV at 1.5 V, where the formula gives +59 and -44 mV, and the rest is the ripple that 10 pF leaves.

### Swing

The first integrator's differential output must stay within 1.2 V. Its extremes over a run include edge spikes, so the conversion bench reads both outputs 3 ns before every CLK edge, where each phase has settled, as well as their extremes over the whole run (`make sweep` with every drawn block extracted on commit 320044e at typical and on fd0a888, with the same netlists, at slow and fast, and on commit 07a9122 at slow with the first drawing, not rerun). Every run solved with KLU.

| corner, input | code (ideal) | untrimmed error | y1 settled, max and min | y1 peak, max and min | y2 settled, max and min | CPU |
|---|---|---|---|---|---|---|
| typical, 0.2 V | -14152 (-14144) | -0.37 mV | 0.263, -1.131 V | 0.417, -1.144 V | 0.414, -0.787 V | 767 s |
| typical, 0.4 V | -9798 (-9792) | -0.28 mV | 0.352, -0.999 V | 0.484, -1.023 V | 0.424, -0.693 V | 769 s |
| typical, 0.6 V | -5444 (-5440) | -0.18 mV | 0.443, -0.826 V | 0.555, -0.866 V | 0.460, -0.604 V | 793 s |
| typical, 0.85 V | -2 (0) | -0.09 mV | 0.450, -0.456 V | 0.543, -0.531 V | 0.453, -0.454 V | 789 s |
| typical, 1.1 V | 5440 (5440) | 0 | 0.828, -0.449 V | 0.886, -0.547 V | 0.595, -0.454 V | 772 s |
| typical, 1.3 V | 9792 (9792) | 0 | 0.955, -0.352 V | 0.995, -0.475 V | 0.648, -0.454 V | 735 s |
| typical, 1.5 V | 14144 (14144) | 0 | 1.066, -0.255 V | 1.091, -0.404 V | 0.716, -0.454 V | 746 s |
| slow, 0.2 V | -14146 (-14144) | -0.09 mV | 0.262, -1.044 V | 0.401, -1.058 V | 0.387, -0.681 V | 944 s |
| fast, 0.2 V | -14154 (-14144) | -0.46 mV | 0.273, -1.104 V | 0.415, -1.117 V | 0.425, -0.768 V | 902 s |
| slow, 0.2 V, first drawing | -14126 (-14144) | +0.83 mV | 0.285, -1.125 V | 0.346, -1.125 V | 0.461, -0.782 V | 1089 s |
| slow, 1.5 V, first drawing | 14148 (14144) | +0.18 mV | 1.078, -0.255 V | 1.086, -0.324 V | 0.676, -0.450 V | 1104 s |

At typical y1 settles at -1.131 V at 0.2 V, 69 mV inside the budget, and its peaks with edge spikes reach -1.144 V. At slow it settles at -1.044 V with peaks of -1.058 V, and at fast at -1.104 V (96 mV inside) with peaks of -1.117 V. The slow and fast corners were run at 0.2 V only, so their margin at 1.5 V with the compact floorplan is not known. The typical runs took 1530 s of wall time, five at a time, and the CPU column is ngspice's analysis time of each run. The plot below reads doc/sweep.txt of commit 320044e.

![Swing of the integrators against input](swing.png)

### Logic

artsig_logic runs through the kit's stock OpenROAD flow with the 2 MHz clock, the slow and fast library corners and a 5 % derate on cell and net delays (bench flow of the sign-off, `make flow`). CI on commit 32c015e printed the hold slacks and the violations; the setup slacks come from `signoff sim signoff/artsig.toml flow --corner typical` on commit ec78700, with the same logic and constraints, whose hold slacks were the same:

| parameter | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) | limit |
|---|---|---|---|
| worst setup slack | 45.761 ns | 48.210 ns | 0 |
| worst hold slack | 0.327 ns | 0.107 ns | 0 |
| violations after detailed routing | 0 | | 0 |

The logic takes 28,330 um^2 at 53 % utilization. rst_n is a false path, since it reaches only the two release stages. The logic bench (`make logic`) runs 53 conversions of the logic around the model in Icarus, checks 133,564 outputs against values that it computes from the model's bit stream, including releases of rst_n 50 ps before and after a CLK fall, and found no failure and no unknown output after reset, in CI on commit 32c015e.

## Layout

Integrator1, integrator2 and the comparator are drawn by Magic Tcl scripts from the kit's device generators (`make layout`), and each is signed off on its own (DRC in the kit's KLayout deck, LVS, extraction and one row on the block alone). The bias, the clock generator and the top level are not drawn yet, so the conversion runs with the three drawn blocks extracted (capacitance only) and the others as schematics with estimated wire loads.

| block | bounding box | wiring capacitance | row of its own configuration | run |
|---|---|---|---|---|
| integrator1 | 151.2 x 299.7 um, 45,309 um^2 | 2.07 pF | settling to 0.05 % at slow, 66.1 ns (200 ns) | `signoff run signoff/integrator1.toml` in the CI run of commit 32c015e |
| integrator2 | 154.9 x 208.7 um, 32,321 um^2 | 1.48 pF | settling to 0.05 % at slow, 73.8 ns (200 ns) | `signoff run signoff/integrator2.toml` in the CI run of commit 32c015e |
| comparator | 88.8 x 35.0 um, 3,127 um^2 | 0.16 pF | threshold at slow, +0.03 mV (5 mV) | `signoff run signoff/comparator.toml` in the CI run of commit 32c015e |

Both integrators share one floorplan. The capacitor array stands in two mirrored halves, each in its own ring of dummy units, with the top-plate buses in a gutter on the axis between them. Integrator2's DAC units stand in columns beside its array, right above their switches. The integrator's switches stand in a row under the array, then the OTA's NMOS row (input pair A B B A with dummies at the centre), its PMOS row, its capacitors and the row of CMFB switches. Each net runs on a short track of the channel between two rows, and the nets that several channels share join on metal5 spines at the sides. The comparator stands in two rows mirrored about its input pair, which is split A B B A with dummies. The plots colour the main nets, traced through the metal stack by `make plot`.

![Layout of integrator1](integrator1_layout.png)

![Layout of integrator2](integrator2_layout.png)

![Layout of the comparator](comparator_layout.png)

## Curves

`make plots` draws the three curves with gnuplot (doc/plots/plots.tcl) and `make plot` the layout plots. For the trimmed error it runs the model bench at each corner without mismatch, trims at 3.3 V and 27 C on the corner's process, holds the words at the corner's supply and temperature, and converts every 1 mV from 0.2 to 1.5 V. The plot above came from `make plots` on commit e9ac70c (with the plot scripts' header fix uncommitted), which gave trim words of offset -3 and gain 32761 at typical (-3 and 32766 at slow, -3 and 32756 at fast) and took 9 min on a loaded machine. The swing and VREF plots read doc/sweep.txt of commit 320044e. Each plot's caption names its data and commit.
