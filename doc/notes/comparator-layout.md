# Layout of the comparator

The comparator is drawn by layout/comparator.tcl from the kit's generators, with the primitives of the integrator's wiring script (`make layout`). It stands in two rows of devices on either side of one channel of metal3 tracks, one track a net. Every device has its own guard ring.

- The lower row holds the input pair, its tail and the precharge of the pair's drains (xp, xn). Each input device is split in two units of 2 um placed A B B A between shorted dummies, and the tail in two halves of 2 um outside them.
- The upper row is flipped to face the channel. It holds the regeneration pairs, the precharge of om and on, the two inverters, the SR latch and the down shifter. The om side and the set side of the latch stand left of the pair's axis and the on side and the reset side right of it, in mirrored order. The set input (p1r) and the down shifter have no partner and stand at the far left.
- Every device right of the axis is mirrored, so both rows read the same from the axis outward.
- Each device reaches the channel by its drain, its gate and its ring only, on metal4. A source on the bulk net is tied to its ring on metal1. The gate jogs on metal3 beyond the strips and rises 0.7 um beside the source.
- The nets of the StrongARM have neighbours of the same kind as their partners' in the channel, and the wires that cross one track cross its partner's at mirrored places. Both nets of the pairs xp and xn and inp and inn span the same length of channel, and the wires to the nearer track of each pair run on as far as those to the other.
- Wires of the two rows overlap in height between the lowest track that the upper row reaches and the highest that the lower row reaches. The script checks every metal4 wire against those of other nets and spreads the lower row until none comes within 0.45 um. The present layout needed no spreading (1.0 um gaps).

Every port is labelled on its track, and so are the inner nets om, on, xp, xn, tail, set, reset, bita, bitba and bitbb.

The extracted netlist is Magic's, capacitance only with the 0.1 fF threshold, with fingers merged and the shorted dummies dropped by layout/lean.tcl. Its 27 MOSFETs and their nets are those of the schematic. At first lean.tcl dropped the comparator's junction areas and perimeters, so that the kit's model found them from w and ng as in the schematic (see the first problem below). Every drawn block now takes the junctions that Magic distributes over each node's devices, as the note on the junctions of the extracted netlists describes, and the threshold at slow moved from +0.01 to +0.029 mV with them.

## Figures

`signoff run signoff/comparator.toml` passed DRC and LVS and gave a bounding box of 3127 um^2 (88.8 by 35.0 um) and 155.7 fF of wiring capacitance in all. Per net, summed over all its couplings in the lean netlist:

| net | extracted (fF) | estimate in the schematic (fF) |
|---|---|---|
| om | 11.4 | 5 |
| on | 11.3 | 5 |
| bit | 19.9 | 20, now at the top level as part of the route |
| bitb | 26.9 | 20, now at the top level as part of the route |
| set | 6.0 | none |
| reset | 4.2 | none |
| xp, xn | 12.6, 12.5 | none |
| p1c | 16.6 | none |

The latch outputs carry twice their estimate. Their span is set by the cross-coupling over the pair's axis (about 30 um of track) and by seven metal4 wires each. The SR latch is split about the axis, so bit and bitb run over most of the block's width. The 20 fF route estimate of bit and bitb moved to the converter's top level, and the benches that hold the comparator alone (latch, clocks, threshold) load bit and bitb with 20 fF each, as before.

Threshold by the bisection of the threshold bench (`signoff sim signoff/comparator.toml threshold --corner C`, with `--schematic` for the schematic), without mismatch:

| corner | schematic | extracted |
|---|---|---|
| typical | -0.03 mV | +0.30 mV |
| slow | -0.03 mV | +0.01 mV |
| fast | -0.05 mV | +0.42 mV |

The latch bench (`signoff sim signoff/artsig.toml latch --corner C`) with the extracted comparator, against the schematic with its estimated loads:

| corner | bit falling (ns) | bit rising (ns) | comparator current (uA) | race bit / p1c (V) |
|---|---|---|---|---|
| typical, schematic | 1.36 | 2.17 | 1.50 | 3.300 / 0.025 |
| typical, extracted | 1.83 | 2.91 | 1.95 | 3.299 / 0.020 |
| slow, schematic | 1.46 | 2.50 | 1.34 | 3.000 / 0.024 |
| slow, extracted | 1.96 | 3.30 | 1.75 | 2.999 / 0.019 |
| fast, schematic | 1.37 | 2.04 | 1.68 | 3.600 / 0.026 |
| fast, extracted | 1.84 | 2.80 | 2.17 | 3.599 / 0.020 |

The drawn comparator adds no time points: the last transient of the latch bench at typical (1 mV decisions both ways) took 17,394 time points with it and 17,440 with the schematic, by ngspice's `rusage all` on the deck that signoff wrote.

## Problems met

| problem | cause | fix |
|---|---|---|
| threshold 26.7 mV at slow on the first extracted layout (-0.03 mV on the schematic) | Magic puts the diffusion of a whole node on one of its devices, and on a merged device lean.tcl multiplies that sum by the number of gates. xp got 4.4 um^2 of junction and xn 1.8 um^2. The kit's model also ignores ad and pd wherever as is 0, which Magic writes on most devices. | lean.tcl -model-junctions drops ad, as, pd and ps, and the model computes them from w and ng. 12.0 mV |
| the threshold still 10 to 14 mV | wiring of xp and xn (see the attempts below) | symmetric channel order and spans. +0.01 mV |
| 57 fF on om and 58 fF on on in the first one-row layout | every strip rose to the channel as in the integrator, so each gate wire ran 0.25 um from a supply wire over 15 um | sources on the bulk net tied to the ring, the gate wire moved 0.7 um beside the source, and the latch outputs on the tracks nearest their devices. 24 fF in one row, 11 fF in two |
| metal4 of a 0.4 um gate 0.19 um from the strips | the pmos strips lie 0.39 um from the gate contact | the gate jogs on metal3 beyond the strips before it rises |
| M2.d and M2.b errors at every 0.5 um device | the kit's generator draws strip metal2 of 0.088 um^2, and 0.19 um from the gate pad | small devices are generated with `viasrc 0 viadrn 0`; the drain gets its own metal2 pad beside the strip and the ring rises on the source side |
| V2.c1 errors on the flipped row | the strip metal2 ends 0.135 um short of the diffusion, so a via2 0.2 um inside left no endcap | the via2 sits 0.3 um inside the strip end |
| shorts between the rows (vss to vdd, on to om) | metal4 wires of the two rows met where their heights overlapped | a check of every wire pair before drawing, and the lower row spread until it passes |
| Magic aborted (double free) in `ext2spice -J hier` on both cells | not traced | not used; see the first row |

### Threshold attempts

Runs are `signoff sim signoff/comparator.toml threshold --corner slow` on `make layout` of each layout. The capacitances are sums over all couplings of the net.

| attempt | layout | om / on (fF) | xp / xn (fF) | threshold at slow |
|---|---|---|---|---|
| 1 | two rows, junctions from Magic, p1c track between xp and xn | 13.9 / 14.0 | 13.9 / 13.2 | 26.7 mV |
| 2 | as 1, junctions from the model | 13.9 / 14.0 | 13.9 / 13.2 | 12.0 mV |
| 3 | devices right of the axis mirrored | 13.8 / 13.7 | 14.1 / 13.4 | 13.5 mV |
| 4 | vddd between xp and xn, p1c away from both | 13.2 / 13.1 | 12.5 / 11.6 | 10.5 mV |
| 5 | xp and xn, inp and inn each spanning the union of both | 13.2 / 13.1 | 13.9 / 13.8 | -0.6 mV |
| 6 | small devices redrawn, vdd back beside p1c | 12.7 / 12.7 | 12.8 / 12.8 | -0.7 mV |
| 7 | latch outputs at a 1 um pitch | 11.4 / 11.3 | 12.6 / 12.5 | +0.01 mV |

On attempt 3 we took groups of wiring capacitors out of copies of the extracted netlist and ran the same deck with ngspice:

| taken out | threshold at slow |
|---|---|
| none | 13.5 mV |
| all wiring | -0.03 mV |
| every capacitor on p1c | 4.8 mV |
| only p1c to xp (2.84 fF) and to xn (2.30 fF) | 4.6 mV |
| every capacitor on xp and xn | 2.3 mV |
| every capacitor on om and on | 15.5 mV |

So 0.5 fF more from the clock to xp than to xn moved the threshold by 9 mV, and most of the rest came from 0.8 fF more in all on xp. The clock track lay between xp and xn, so the four p1c wires of the lower row crossed the xp track and only the two of the upper row crossed xn's. In attempt 4 the A units still stood outside the B units, so the xp track reached 4 um further out and lay beside the wider inp track. The latch outputs move the threshold far less.

Mismatch was not simulated. The systematic threshold of the drawn comparator is small against the random offset of the 4 um^2 input devices.
