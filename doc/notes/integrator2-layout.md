# Layout of integrator2

Integrator2 is drawn by the floorplan of integrator1 (layout/floorplan.tcl), with its own lists of devices, capacitors, channel slots and spines in layout/integrator2.tcl, OTA2's rows in layout/ota2.tcl and its switches in layout/switches.tcl. The integrator1 layout note describes the floorplan. Its inner nets carry the flattened names of the schematic (xota_cmc, xota_xcore_tail, xota_xcmfb_ybp and so on), as integrator1's do.

## Array

The 40 units of Ci2 and the 20 of Cs2 stand in two halves of 6 rows of 5, each in its own ring of dummy units. On the left half Ci2 P fills the lower two rows, Cs2 P the third, Cs2 N the fourth and Ci2 N the upper two, and the right half is the point image, so every group has its centroid at the centre. The 12 DAC units stand beside the array in columns of three, right above the DAC switches at the ends of the switch row: dpb next to the array and dpa outside it on the left, dnb and dna in the mirror image on the right. A column shares one bottom-plate slab and one TopMetal2 strip, and both drop once to channel S, whose lowest slots hold the DAC tracks of both sides (dpa and dna in one slot, dpb and dnb in the next). The DAC's ratio to Ci2 sets only the size of the residue, not the converter's gain, so its units may leave the common centroid. The first floorplan held them in the array (18 rows of 2), where their bottom-plate nets ran down the array and across channel S to the switches (see the VREF current below).

## Sign-off

signoff/integrator2.toml signs the block off on its own: DRC in the kit's KLayout deck, LVS, extraction, and its settling in the integration phase at slow on the extracted netlist (benches/settling2.sp). The deck drives the inputs with y1 at +0.55 V through 1 kOhm, holds v at -1 so that the DAC step adds to the input step (0.99 V of y2), and loads the outputs with the comparator held in precharge, as in the top level. The estimated wire loads of the schematic were removed, since the extracted netlist replaces them.

| figure | value | run |
|---|---|---|
| bounding box | 132.5 x 263.7 um (34,935 um^2); 134.9 x 263.7 um (35,568 um^2) with the cmc spine behind vss | `signoff run signoff/integrator2.toml`; the CI run of commit 2132734 |
| wiring capacitance | 1.43 pF | the same runs (integrator2.wiring_fF) |
| settling to 0.05 % at slow | 62.2 ns (61.9 ns with the first channel order); 61.8 ns with the common-mode fixes below | the same runs (SIGNOFF PASS) |
| bounding box, DAC units beside the array | 134.9 x 200.7 um (27,069 um^2) | `signoff run signoff/integrator2.toml --only lvs` on this branch |
| wiring capacitance, DAC units beside the array | 1.29 pF | `signoff run signoff/integrator2.toml --only pex` on this branch |
| settling to 0.05 % at slow, DAC units beside the array | 59.7 ns (y2 step 1.004 V) | `signoff sim signoff/integrator2.toml settling2 --corner slow` on this branch |

## Problems met

| problem | cause | fix |
|---|---|---|
| the model's block runs stopped with integrator2 extracted (singular matrix at xint2.xota.vbn in the fit deck) | the fit deck named OTA2's inner nets hierarchically (xint2.xota.cmc), which the flat extracted netlist lacks | the fit deck takes OTA2's prefixes as it takes OTA1's, from the netlist of the cells |

## Ratios

`make ratios` prints the ratio errors of both integrators by the charge model of layout/ratios.py. At first the wiring added 3.41 % to Ci2 but 2.35 % to Cs2 and 2.16 % to Cd2, so c1 was 1.02 % and a2 1.20 % below their design values. Wider straps in the sampling rows helped little, and narrower straps in the Ci2 rows and the spines nothing; leaving out the four reset switches brought Ci2 to +2.05 %. Their gn and outp strips rose side by side to tracks near the top of channel S. With the outputs' tracks moved to the foot of channel S the two rises no longer run beside each other.

| attempt | change | Ci2 | Cs2 | Cd2 | c1 error | a2 error |
|---|---|---|---|---|---|---|
| 1 | channels in the order of integrator1's | +3.408 % | +2.353 % | +2.164 % | -1.020 % | -1.203 % |
| 2 | as 1, every strap of the sampling rows full | +3.45 % | +2.65 % | +2.33 % | -0.77 % | -1.08 % |
| 3 | as 1, Ci2 straps 0.25 um | +3.395 % | +2.353 % | +2.164 % | -1.008 % | -1.191 % |
| 4 | as 1, without the reset switches (not a circuit, a test of the cause) | +2.054 % | +2.362 % | +2.164 % | +0.302 % | +0.108 % |
| 5 | outp and outn tracks at the foot of channel S | +2.250 % | +2.353 % | +2.164 % | +0.101 % | -0.084 % |
| 6 | array of 6 rows of 5, DAC units in columns beside it (VREF attempt 2) | +2.329 % | +2.264 % | +3.967 % | -0.063 % | +1.601 % |
| 7 | as 6, DAC tracks at the foot of channel S and each top-plate drop 2.8 um from its bottom-plate exit (VREF attempt 3) | +2.329 % | +2.264 % | +3.115 % | -0.064 % | +0.768 % |

With attempt 1 and both integrators extracted, the steps bench at typical gave 0.67 mV for integrator1's worst step and 7.55 mV for integrator2's (`y2_step_error_mv`, which no row holds), against 0.61 mV with integrator2 a schematic, and the conversion at typical gave the same code (2) as with integrator2 a schematic. With attempt 5 and both integrators extracted, the steps bench at typical gave 0.671 mV for integrator1 and 1.53 mV for integrator2, and the conversion at typical code 2 (0.092 mV) with 2.735 uA of VREF current, against 2.291 uA with integrator2 a schematic without its estimated wire loads. Attempt 2 was read from the couplings per unit (0.482 fF for Ci2, 0.371 fF for Cs2, 0.313 and 0.338 fF for the DAC halves) before the model took integrator2's groups. Attempt 5 was the layout of the CI run of commit 2132734.

Attempts 6 and 7 came with the DAC units moved out of the array (see the VREF current below). In attempt 6 the top-plate drop of each DAC column ran 1.05 um beside its bottom-plate exit down to channel S and added 4.0 % to Cd2 against 2.3 % to Ci2. With the exit at the inner edge of the column and the drop at its outer side, 2.8 um apart, a2 came to +0.77 %, which scales the residue and leaves the converter's gain to integrator1. With attempt 7, both integrators extracted and the junctions counted once, the steps bench at typical gave 0.740 mV for integrator1's worst step and 3.25 mV for integrator2's (`signoff sim signoff/artsig.toml steps --corner typical` on this branch). Attempt 7 is the layout under sign-off.

The CMFB's refresh from the sinks' operating point then moved integrator2's spines 10 um out and added the replica's tracks to channel O, and OTA2's CMFB capacitors grew to 8.5 um (the note on the common mode of the drawn integrators). With those changes `make ratios` gives +0.869 % for a2 and -0.112 % for c1 (commit 32c015e), the bounding box is 154.9 x 208.7 um (32,321 um^2), and the model's fit follows the ratios (a2 0.302369 and c1 0.499159 in model/typical.params), so its codes stay within 2 codes of `make sweep` at every input.

## VREF current

Each DAC side of integrator2 recharges one half of Cd2 from VREF in every cycle, whichever the bit, so the wiring of the bottom-plate nets dpa, dpb, dna and dnb is drawn from VREF as the capacitors are. While the DAC units stood in the array, each net ran down the array in a metal4 track under the slabs of other groups, with a second slab in the other half of the array, and then across channel S to the switches at the ends of the switch row. The nets carried 64 to 69 fF of wiring against 47 fF of capacitor each, and the mean VREF current of a 0.85 V conversion was 2.73 uA at typical against 2.29 uA with integrator2 a schematic without wire loads. The compact floorplan aims at 2.5 uA.

| attempt | change | wiring of dpa / dpb / dna / dnb | bounding box | VREF current at typical | conversion error at typical |
|---|---|---|---|---|---|
| 1 | the compact floorplan, DAC units in the array | 64.4 / 68.2 / 63.4 / 69.4 fF | 134.9 x 263.7 um | 2.731 uA | +0.092 mV |
| 2 | array of 6 rows of 5 without the DAC, DAC units in columns beside it above their switches, DAC tracks of both sides sharing slots in the middle of channel S | 28.2 / 27.3 / 28.4 / 27.5 fF | 134.9 x 199.7 um | 2.434 uA | -0.092 mV |
| 3 | as 2, DAC tracks in the lowest slots of channel S, next to the switches, and the top-plate drop of each column 2.8 um from its bottom-plate exit | 14.2 / 15.6 / 14.1 / 15.9 fF | 134.9 x 200.7 um | 2.358 uA | -0.092 mV |

The currents and errors are the conversion bench's (iref_ua and error_mv) at typical with integrator1, integrator2 and the comparator extracted and the bias and clock generator schematics. Attempt 1 is the CI run of commit 2132734. Attempts 2 and 3 are `signoff sim signoff/artsig.toml conversion --corner typical` on this branch, with the junctions of the extracted netlists counted once (the note on the junctions of the extracted netlists). That rule moves each DAC net's junction area by under 1 um^2, against 14 to 69 fF of wiring. The wiring figures sum every coupling of the net in the lean netlist. On the way to attempt 2, while the DAC tracks of the two sides lay in slots of their own, each track also spanned the mirror image of its partner's and crossed the whole channel (37.6 to 40.2 fF), so each pair now shares one slot. In attempt 3 about half of what remains is coupling to vss (6.8 to 7.5 fF a net). In both attempts the model's result agreed with the transistors' exactly (delta_mv 0), and the code moved from +2 to -2, the same 0.092 mV from the ideal.

At slow, attempt 3 drew 2.538 uA against 2.911 uA in attempt 1, with the same error (-0.092 mV), 0.3065 mA from the supply and the model again exact (`signoff sim signoff/artsig.toml conversion --corner slow` on this branch). Attempt 3 is the layout under sign-off. Row vref_current_compact of the converter's configuration holds it to 2.5 uA at typical alone, as the goal was set.

## Common mode

With both integrators extracted the CMFB bench found OTA2's output common mode 63 mV below VREF, outside the band of row cmfb_idle_cycles. The cmc spine ran beside the p2 spine, and the y nodes of the CMFB banks took 0.42 fF more from p2 than from p1 on the rises to channel C. The cmc spine now stands behind a vss spine, and p2 lies below p1 in channel C, which leaves the common mode 0.2 to 1.3 mV from VREF at every corner. The note on the common mode of the drawn integrators gives the attempts. Both changes came after the sign-off figures above and were signed off again (`signoff run signoff/integrator2.toml`, SIGNOFF PASS). With the DAC columns beside the array the CMFB bench at fast gave OTA2's common mode 1.2 mV below VREF and OTA1's 2.9 mV below it, and the same 6 and 12 start cycles as before (`signoff sim signoff/artsig.toml cmfb --corner fast` on this branch); typical and slow were not rerun.
