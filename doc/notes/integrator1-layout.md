# Layout of integrator1

Integrator1 is drawn by the Magic Tcl scripts in layout/ (`make layout`), from the kit's generators only. Integrator2 is drawn by the same floorplan code with its own device and array lists (layout/integrator2.tcl), and the integrator2 layout note covers what is particular to it.

## Floorplan

Everything is mirrored about a vertical axis, with the P side on the left. From the bottom up the block holds:

| band | contents | wiring |
|---|---|---|
| CMFB row | the 24 switches of the SC CMFB, bank b inside bank a, P side left | rise on metal4 to channel C |
| channel C | metal3 tracks of the CMFB, its capacitors and the phases | |
| capacitor row | OTA1's compensation, CMFB sensing and bank capacitors | drop on metal2 to channel C |
| PMOS row | loads (A B B A with dummies) at the centre, cascodes and bias | rise to channel O |
| channel O | tracks of OTA1's core | |
| NMOS row | input pair (A B B A with dummies) at the centre, tail in two halves beside it, sinks left, cascodes and bias right | drop on metal2 to channel O |
| switch row | top-plate and reset switches at the centre, sampling and DAC switches outside them | rise to channel S |
| channel S | tracks of the switches and the array | |
| array | two halves of 16 rows of 10 units, each in its own ring of dummy units, with a gutter of top-plate buses between them | drop to channel S |

A track runs only between the points that touch it. The nets that serve two channels (outputs, OTA inputs, supplies, VREF, p1, p2, vbn, cmc) join their tracks on metal5 spines beside the rows, and the two nets of each differential pair have spines at mirrored places. Devices right of the axis take their drain and source on swapped strips and their ring contact on the right, so that each is the mirror image of its partner. Every track of a net that has no partner spans the mirror image of its own span too.

### Array

On the left half, the lower five rows hold Ci1 P (top plate gn, bottom plate outp), the next three Cs1 and Cd1 P (topp), the next three their N mirrors (topn) and the upper five Ci1 N. The right half is the point image of the left, so every group has its centroid at the centre, and the mirror image of every unit about the axis belongs to the opposite side. Cs1 P fills the outer five columns of the sampling rows, and its mirror holds Cs1 N (17 units on vref, 13 on vss). The DAC halves fill the inner five. The odd groups (the 15-unit DAC halves and the 17:13 split) are each point symmetric but for one unit.

Each half row shares one top plate on a TopMetal2 strip, which runs into the gutter to its net's TopMetal1 bus on the same side. The buses of the left side stand, from the axis outwards, for gp, topn, topp and gn, and the right side takes their mirrors, so that no strip crosses another net's bus. Neighbouring units of one bottom net share a metal5 slab, and each slab leaves the array once, on a metal4 track down its column from its lowest unit nearest the axis. The slabs shield the top plates from the tracks below them.

## Results

The runs below hold the layout of integrator1 of commit bdb999e, which later commits keep. The conversion and steps runs were made in clones of the branch, one bench a clone; the sign-off run in the working copy. "Integrator2 extracted" adds a layout key for integrator2 to the project's configuration, which the branch does not commit.

| figure | first drawing | compact floorplan | run |
|---|---|---|---|
| bounding box | 153,290 um^2 | 45,309 um^2 (151.2 x 299.7 um) | `signoff run signoff/integrator1.toml` (SIGNOFF PASS, both goals and the planted fault) |
| wiring capacitance | 4.73 pF | 2.04 pF | the same run (integrator1.wiring_fF) |
| settling to 0.05 % at slow | 82.1 ns | 65.8 ns | the same run |
| untrimmed 0.85 V conversion at typical | 0.643 mV (code 14) | 0.092 mV (code 2, model code 0) | `signoff sim signoff/artsig.toml conversion --corner typical` |
| VREF current of that conversion | 4.48 uA | 2.29 uA | the same run |
| supply current of that conversion | 0.392 mA | 0.388 mA | the same run (739 s of ngspice analysis) |
| the same conversion, integrator2 extracted too (commit 7111896) | | 0.092 mV (code 2), 2.735 uA of VREF, 0.390 mA | the same command |
| worst integrator1 step, typical | 1.20 mV | 0.665 mV | `signoff sim signoff/artsig.toml steps --corner typical` |
| worst integrator1 step, fast | 1.42 mV | 1.198 mV | the same at `--corner fast` |
| worst integrator1 step, slow | 1.05 mV | 0.330 mV | the same at `--corner slow` |
| the same at typical, integrator2 extracted too (commit 7111896) | | 0.671 mV | the same command |
| ratio errors of a1 and b1 | +0.051 %, +0.087 % | -0.004 %, +0.022 % | `make ratios` |
| systematic offset, offset deck without mismatch | | 0.010 mV | below |
| input-referred offset, 30 mismatch samples | -3.97 to 6.36 mV (sigma 2.94 mV, mean 0.85 mV) | -7.31 to 5.38 mV (sigma 3.17 mV, mean 0.13 mV) | `signoff sim signoff/artsig.toml offset --corner typical` |

The mismatch draws fall on other devices than before, since the extracted netlist lists its instances in another order, so the two offset runs are not the same samples. Not run on the new layout: the noise, cmfb and model benches, the conversion at slow and fast, and CI.

## Ratios

`make ratios` reads the lean netlist of `make layout` with the charge model of layout/ratios.py, which on the first drawing reproduced a fit of the steps deck within 0.04 %. A metal5 slab adds capacitance between a unit's top plate and its own bottom net where it fills the gaps under the TopMetal2 strip, and a Ci1 unit has only units of its own net around it, while the sampling units border other groups. The straps that join the slabs are therefore narrow in the Ci1 rows (0.6 um at the lower and left edge of each unit) and wider in the sampling rows (the whole height of the unit between columns, 1.35 um of width between rows).

| attempt | bottom plates | a1 error | b1 error |
|---|---|---|---|
| 1 | metal4 tracks under every unit of each column, at most four a column, spread over the plate | -0.538 % | -0.575 % |
| 2 | metal5 slabs with full straps, one exit a slab | -1.134 % | -0.982 % |
| 3 | as 2, horizontal straps 0.6 um high | -0.993 % | -0.866 % |
| 4 | as 3, the gn spine moved 2.4 um from the outp spine | -0.740 % | -0.607 % |
| 5 | as 4, vertical straps 0.6 um wide | -0.449 % | -0.492 % |
| 6 | as 5, straps of the sampling rows as wide as above | -0.024 % | +0.001 % |
| 7 | as 6, with the symmetry changes below (the commit under sign-off) | -0.004 % | +0.022 % |

Per unit of each group the wiring then adds 0.351 fF to Ci1 and 0.348 to 0.375 fF to the sampling and DAC groups (attempt 6).

## Systematic offset

The offset deck without mismatch measures the systematic offset in 13 s: ngspice run directly on the deck that `signoff sim signoff/artsig.toml offset --corner typical --samples 2` writes, with the kit's mismatch libraries replaced by the plain ones and the extracted integrator1 swapped in. The same deck with every wiring capacitance of the extracted netlist removed gives 0.041 mV.

| attempt | change | offset |
|---|---|---|
| 1 | first slab array (ratios attempt 6) | 0.411 mV |
| 2 | the top plates and OTA inputs between empty slots and quiet nets in channels S and O | 0.334 mV |
| 3 | mirror-image devices right of the axis | 0.515 mV |
| 4 | every track without a partner spans the mirror image of its span | 0.010 mV |

Taking out groups of couplings located the cause. Without the couplings between the top plates or OTA inputs and the phases the offset fell to 0.001 mV, and without those to p2 alone to 0.017 mV. In attempts 1 to 3, p2 coupled 4.44 fF to topp and gn together and 4.55 fF to topn and gp, because the p2 track ran to its spine on the right and so crossed only the N side's rises beyond the switches. 0.11 fF of difference gave 0.3 mV. After attempt 4 the four nets couple 2.245, 2.245, 2.292 and 2.294 fF to p2, and 2.011 fF to p1 (top plates only).

## VREF current

Nearly all the rise of the VREF current with the first drawing came from the bottom-plate nets that VREF charges every cycle. There, up to six metal4 tracks ran at 0.5 um pitch under every column, and dpa coupled 118 fF to dpb. With one exit a slab the DAC halves carry 60 to 70 fF of wiring each and bnr 47 fF.

| layout | wiring of dpa, dpb, dna, dnb, bnr | VREF current, typical 0.85 V conversion | code (error) |
|---|---|---|---|
| first drawing (CI of commit cdd7dc6) | 269, 335, 342, 264, 334 fF | 4.48 uA | 14 (0.643 mV) |
| ratios attempt 1 | 118, 125, 125, 125, 111 fF | 2.755 uA | 14 (0.643 mV) |
| offset attempt 1 | 60, 68, 61, 70, 47 fF | 2.286 uA | 6 (0.276 mV) |

## Problems met

| problem | cause | fix |
|---|---|---|
| M2.b errors beside the drain and source strips of the row that drops to its channel | a metal2 drop from the lower end of a strip passed the gate pad 0.2 um away | the strip steps up to metal3 past the gate pads and back to metal2 below the device |
| M3.c1 errors at those steps | the metal3 ended flush with the via2 | 0.1 um of end cap |
| M2.d errors on the strips of a 0.5 um wide device (OTA2) | the strip's metal2 is below the minimum area | strips shorter than 0.75 um widened outwards, and the ring contact of a row that drops moved below the device on metal1 |
| tracks of a shared slot overlapping | a pair's spans were made equal, not mirrored | a pair in one slot gets mirrored spans |

## The first drawing

The first drawing stood every device in one row under a channel of full-length tracks, with the array off to one side: 153,290 um^2 of bounding box and 4.73 pF of wiring. Its steps row was missed at first (6.11 mV at typical in CI) and then met by reordering the array's rows (1.20, 1.05 and 1.42 mV at typical, slow and fast). Its notes are in the history of this file. The problems met there (pSD at the gate ends, gate pads too small for a via2, the via1 on the guard ring, stacked vias lost in Magic, the end of metal4 at the array edge, the outputs' column tracks coupling 456 fF, the top plates' bus next to the dummy ring, 151 extracted MOSFETs) shaped the primitives that the new floorplan keeps.

## Common mode

The cmc spine first stood beside the p2 spine and took 8.5 fF from p2 against 2.7 fF from p1, which left OTA1's output common mode 27 mV below VREF with every block extracted. It now stands one place out, behind a vss spine, and takes 3.6 fF from p2. The note on the common mode of the drawn integrators gives the runs. The layout was signed off again after the change (`signoff run signoff/integrator1.toml`, SIGNOFF PASS with both goals and the planted fault). The bounding box stayed 45,309 um^2.
