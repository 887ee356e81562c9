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

## Open

The integrator_steps row (2 mV) is missed on the extracted netlist: 6.1 mV at typical against 0.73 mV on the schematic. The parasitics at the top plates and at the OTA inputs each move the step by about 40 mV when simulated alone (38.8 mV with only those at the OTA inputs, 46.0 mV with only those at the top plates) and nearly cancel together, because they add to Cs1, Cd1 and Ci1 alike. The residue acts like a 0.4 % error of Cd1 against Ci1. Removing both sets gives 0.34 mV, and removing only the couplings between the top plates and the OTA inputs, or only those to the supplies and vref, leaves 6.4 to 6.6 mV. The likely cure is the same bottom-plate wiring for every unit: today Ci1 units join on metal3 strips under their rows and Cs1 and Cd1 units on metal4 column tracks, so the units do not carry the same parasitic. These runs were made with ngspice on copies of the steps deck with capacitors removed from the extracted netlist.

The largest wiring capacitances at the summing side, summed from the lean netlist of `make layout`: gn to outp 27.7 fF and gp to outn 27.8 fF, in parallel with Ci1 (100 units, about 1.58 pF, so 1.8 %); topp to gp 64.3 fF and topn to gn 67.7 fF, across the two halves; gn to gp 57.3 fF; and 7.5 fF from each top plate to p1 and to p2.

