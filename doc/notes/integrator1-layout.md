# Layout of integrator1

Integrator1 is drawn by the Magic Tcl scripts in layout/ (`make layout`), from the kit's generators only. All devices stand in one row, each in its own guard ring. A channel of metal3 tracks, one a net, runs above the row, and the capacitors sit above the channel, left of the device row. Every source, drain and gate contact rises to its track on metal4, and every capacitor terminal drops to its track on metal2, so no wire bends except at a via. The ports are labelled on their tracks.

- The input pair, the PMOS load, both cascode pairs and the NMOS sinks are split in two units a device and placed A B B A. The input pair, the PMOS load and the sinks have a shorted dummy finger at each end.
- The 320 array units sit in 16 rows of 20, inside a ring of 76 dummy units whose plates are all on vss. Each half row shares one top plate on a TopMetal2 strip that leaves sideways to a TopMetal1 bus. A unit and its point reflection through the centre are in the same group, and the mirror image of a unit about the vertical axis is in the opposite half (P or N). Every top-plate group therefore has its centroid at the centre. The odd groups (Cs1 N on vref and vss, and the DAC halves) are split in one pair.
- The bottom plates of Ci1 are joined on a metal3 strip under each half row. The other bottom plates leave on metal4 tracks under each column.
- Both nets of each differential pair (top plates, OTA inputs, folded nodes, outputs, DAC halves and CMFB nodes) span the same length of channel, and each lies between quiet nets. The TopMetal1 buses on the right of the array take the mirror order of those on the left.

## Problems met

| problem | cause | fix |
|---|---|---|
| pSD.i and pSD.j errors at the end of every gate | gate contacts on one side only (`topc 0`) make the MOS generator draw pSD too close to the gate | keep the generator's contacts on both sides and wire the top ones |
| M2.d and V2.c1 errors on gate pads | the pads of a 0.45 um gate are 0.23 x 0.29 um, too small for a via2 and for the minimum area | extend every gate pad by 0.45 um away from the diffusion, at both ends |
| V1.c, V1.c1 and M1.b errors at the guard ring contact | a 0.2 um via1 on the 0.16 um ring metal1 lacks enclosure, and the first position was 0.17 um from the ring's corner | 0.3 um via1, 0.6 um lower on the ring's side |
| contacts missing from the GDS | Magic replaces a contact by another painted over it, so stacked vias vanished | offset the vias along the wire (a staircase) |
| M4.c1 errors at the array edge | the metal4 column tracks ended flush with their last via3 | run them 0.1 um past the via |
| extracted settling 107 ns at slow (59.4 ns on the schematic) | the outp and outn column tracks ran side by side over the full array height in every column, 456 fF between the outputs | Ci bottom plates moved to metal3 strips under their rows and a metal2 bus beside the array; quiet nets (vss, vref, vdd, bias) placed between the outputs, the OTA inputs and the folded nodes in the channel, at a 1 um pitch. The coupling fell to 56 fF and settling to 78.5 ns |
| extracted offset 3.3 mV at typical (0.05 mV on the schematic) | the top plates are the most sensitive nodes: 17.6 fF more to vss on topp, because its bus alone lay next to the dummy ring, and 0.13 fF from p2d to topp alone, where a metal2 drop of topp ran above a metal4 rise of a p2d gate, gave about 1 mV each | mirrored bus order, paired tracks of equal span, the top-plate and reset switches set 12 um apart from the others, and the capacitors moved left of the device row so that no drop runs above a rise. The offset fell to 0.52 mV |
| 151 MOSFETs in the extracted netlist against 66 in the schematic | Magic extracts every finger as a device of its own | fewer, wider fingers (95 MOSFETs, of which 6 are dummies), then our own extraction (`make layout`), in which Magic merges the fingers and the shorted dummies are dropped: 66 MOSFETs, as in the schematic |
| the settling bench failed in the block's own configuration | it holds the bias cell and integrator2, which that configuration does not list | both schematics are included through `spice.include` |

## The steps row on the extracted layout

The first drawn array missed the integrator_steps row (2 mV): 6.11, 5.54 and 6.79 mV at typical, slow and fast in CI, against 0.67, 0.39 and 1.31 mV on the schematic. This section records the cause and the two attempts.

### Cause

Each step was fitted, over the 32 steps of the bench's two runs, as a DAC term, an input term and a constant. The step error was a ratio error: a1 and b1 both 0.24 % and 0.28 % high, which is Ci1 0.25 % low against Cs1 and Cd1. The fit was made on copies of the steps deck at typical (ngspice run directly on the deck that signoff wrote), each with one set of wiring capacitors taken out of the extracted integrator1:

| capacitors taken out | a1 error | b1 error | step error |
|---|---|---|---|
| none | +0.240 % | +0.278 % | 6.11 mV |
| gn to outp and gp to outn (55.5 fF) | +2.241 % | +2.279 % | 49.1 mV |
| topp to bp and topn to bnr, bng (16 fF) | +0.240 % | -1.597 % | 14.5 mV |
| topp to the P DAC plates and topn to the N ones (15.8 fF) | -1.614 % | +0.278 % | 26.8 mV |
| top plates and OTA inputs to the opposite side's outputs (13.9 fF), and the top plates to their own side's outputs (0.7 fF) | -0.222 % | -0.184 % | 5.21 mV |
| all wiring at the top plates and the OTA inputs | -0.012 % | +0.003 % | 0.34 mV |

So the wiring of every group adds about 1.9 % of the group's own capacitance, which keeps the ratios, but the couplings from a top plate or an OTA input to the bottom plates of the other side subtract from Ci1 (0.46 %). Part of those came from the array, whose rows alternated P and N top plates from one row to the next, so most vertical neighbours were of opposite sides: swapping the halves of one row pair moved about 1 fF from topp to outn over to topp to outp. Where the rest of the opposite-side coupling lies (3.6 fF from topp to outn after that swap) was not traced.

A charge model of the same couplings (layout/ratios.py, `make ratios`), read from the lean netlist of `make layout`, reproduces the fitted errors within 0.04 %. In it, a coupling of a top plate (topp, topn) counts for every node that changes between p1 and p2, since the top plates are reset in p1; a coupling of an OTA input (gn, gp) counts only for the outputs, since the DAC and sampling plates return to the same voltage in every p1 and the OTA input keeps the charge of both edges. It gave the next layouts in 30 s each, instead of a 4-minute steps run.

### Attempts

| attempt | array | a1 error (model) | b1 error (model) | steps, typical / slow / fast | run |
|---|---|---|---|---|---|
| 1 | rows I S I I S I S I, P and N alternating row by row | +0.279 % | +0.318 % | 6.11 / 5.54 / 6.79 mV | CI of the first layout |
| 2 | rows S I I S I I S I, P and N swapped only in rows 4 and 6 (and their partners) | +0.051 % | +0.087 % | 1.20 / 1.05 / 1.42 mV | `signoff sim signoff/artsig.toml steps --corner C`, one clone a corner, and the same figures in CI of commit 5451fe0 |

Six row orders and swap patterns were drawn and read with the model, and four of them were run through the steps deck at typical (1.20 to 1.83 mV). Attempt 2 is the order with the lowest step error among them. The bottom-plate wiring was not changed. The constant term of the fit, 0.15 mV of y1 a step, is the systematic offset of the drawn integrator (0.85 mV mean over the 30 mismatch samples of the offset bench, as before the change) and is now the largest part of the step error.

With attempt 2, signoff/integrator1.toml passed DRC, LVS and the settling row (82.1 ns at slow, 85.3 before), and the offset bench gave -3.97 to 6.36 mV over 30 samples (sigma 2.99 mV). These runs were made in a clone of the project first, and the CI run of commit 5451fe0 gave the same figures.

The largest wiring capacitances at the summing side of attempt 1, from the lean netlist: gn to outp 27.7 fF and gp to outn 27.8 fF, in parallel with Ci1 (100 units, about 1.4 pF); topp to gp 64.3 fF and topn to gn 67.7 fF, across the two halves; gn to gp 57.3 fF; and 7.5 fF from each top plate to p1 and to p2.
