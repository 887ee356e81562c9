# Output common mode of the drawn integrators

With both integrators and the comparator extracted, the CMFB bench printed no figure at typical. The output common modes settled 27 mV (OTA1) and 63 mV (OTA2) below VREF, outside the 20 mV band of row cmfb_idle_cycles, where the schematic of integrator2 and the first drawing of integrator1 had given +11 and -13 mV.

## Cause

The SC CMFB sets the output common mode by the charge that its banks carry between the outputs and the control node cmc. Every clock edge that couples into cmc or into a bank node by wiring adds charge that the loop then balances with a common-mode offset. Two such couplings came with the compact floorplan:

- The metal5 spine of cmc ran beside the spine of p2, 1.2 um away, over the whole height of the block. cmc took 8.5 fF from p2 and 2.7 fF from p1 in integrator1 (6.9 and 2.7 fF in integrator2). The first drawing of integrator1 had 20 fF from each phase, which cancelled.
- The y nodes of both banks are switched by NMOS devices alone, so the clock coupling into them is not cancelled by a complementary gate. The rise of each phase from the CMFB switch row to its track in channel C runs beside the drains of those switches. With p1 in the lower slot, each y node took 1.35 fF from p1 and 1.77 fF from p2. The 0.42 fF difference moves OTA2 about twice as far as OTA1, because OTA2's CMFB capacitors are half the size (6 um against 8.5 um).

## Fix

- The cmc spine of both integrators moved one place out, behind a new vss spine, so that vss shields it from p2. cmc now takes 3.6 fF from p2 and 2.7 fF from p1.
- In integrator2 p2 lies below p1 in channel C, so its y nodes take 1.35 fF from p2 and 1.77 fF from p1. That difference cancels most of OTA2's own common-mode error, which the schematic shows as -13 mV. Integrator1 keeps p1 below p2.

## Attempts

All are `signoff sim signoff/artsig.toml cmfb --corner C` with integrator1, integrator2 and the comparator extracted. The figures are the common mode against VREF at the end of the 24 cycles, and the cycles from the supply rail.

| attempt | corner | OTA1 | OTA2 | cycles from the supply, OTA1 / OTA2 |
|---|---|---|---|---|
| as drawn | typical | -26.8 mV | -62.9 mV | none / none |
| cmc spine behind vss | typical | -3.3 mV | -30.9 mV | 10 / none |
| and OTA2's CMFB capacitors 8.5 um (circuit change, not kept) | typical | -3.3 mV | -22.4 mV | 10 / none |
| and channel C reordered as p1b p2b p1 p2 in both integrators (not kept) | typical | +1.6 mV | -21.6 mV | 10 / none |
| and p2 below p1 in both integrators (not kept) | typical | +12.2 mV | -0.3 mV | 10 / 7 |
| and p2 below p1 in integrator2 only (kept) | typical | -3.2 mV | -0.4 mV | 10 / 7 |
| the same | slow | -3.9 mV | -0.2 mV | 9 / 6 |
| the same | fast | -2.8 mV | -1.3 mV | 12 / 7 |

OTA1 from the supply rail at fast now takes 12 cycles, against 10 with the first drawing, and the logic holds RST for 14 falling edges after the release of rst_n (its two release stages and 12 idle cycles), which the row counts as 12. We have not traced why OTA1's walk from the rail got slower.

## Operating point at slow

The same runs at slow first stopped in the operating point, with no transient fallback either ("Transient op failed, timestep too small"), as did the conversion deck. Nodesets at the clock generator's state in p1, which the model's block runs already needed at slow, let gmin stepping find it in both decks.

## Common mode by design

The compact drawing held OTA2 near VREF only because the order of two tracks cancelled its own offset, and the other order left it 30.9 mV low. We took the two terms of the SC CMFB apart. The banks hold out_cm - VREF = cmc - vbn plus the charge that the clocks leave in them, and the bench now prints cmc - vbn beside the settled common modes.

### Refresh voltage

On the schematic, vbn came from a diode at another length and current density than the devices it had to match, so cmc - vbn was +8.3, +7.4 and +9.1 mV for OTA1 and -13.0, -9.4 and -18.0 mV for OTA2 at typical, slow and fast (operating point of each core with the CMFB balance forced, run outside the project).

- OTA1's reference diode xmnrb already sits at the sinks' length (4 um). The error comes from the l=2u tail, and it moves by only 1.7 mV across corners, so the diode was re-ratioed. Its width sets cmc - vbn steeply (12.3 mV for 0.5 um), and the extracted integrator1 lies about 4.5 mV below the schematic, because the drawn devices are split into other fingers. We centred it on the extracted netlist, which every bench simulates: xmnrb is 11.85 um, and cmc - vbn is +0.29, +0.15 and -0.18 mV on the extracted integrator1 (+4.7, +4.3 and +4.7 mV on the schematic).
- OTA2's error moves by 8.6 mV across corners, and no width of xmnrb, xmnr or xmncb narrowed that spread (each left 7 to 10 mV). OTA2 therefore got a replica: two fifths of one half of the core (load, cascodes, an input device at VREF, a fifth of the tail) with its sink diode-connected through its cascode. The tail and xmnr3 moved to their own node vbt, and vbn is now the replica's sink gate, so the banks refresh to the gate voltage at which the sinks carry the load current less half the tail's, at their own Vds. It costs 20 uA.

| OTA2 reference (schematic) | typical | slow | fast |
|---|---|---|---|
| diode at the tail's density, as drawn before | -13.0 mV | -9.4 mV | -18.0 mV |
| replica at a tenth of the core (tail copy 3 um wide) | -2.0 mV | +0.9 mV | -6.4 mV |
| replica at two fifths of the core (kept) | -0.5 mV | +0.5 mV | -2.1 mV |
| the same, the replica's output at 1.5 V by an ideal source (a test of the cause) | -1.9 mV | +1.0 mV | -6.2 mV |

The narrow tail copy of the smaller replica carried too little, and the replica's output voltage (0.82 V against 1.5 V at the real outputs) mattered little. On the extracted integrator2 cmc - vbn was -0.59, +0.10 and -1.73 mV with this replica, before the centring described below. OTA1 was given no replica because its row in the compact floorplan is full up to the spines, and its bounding box is bound by the goal of 50,000 um^2.

### Order of the phase tracks

The rise of each phase from the CMFB row to channel C runs beside the drain of its switch, so the y node of a bank took more charge from the phase on the higher track. Every phase riser of the CMFB row now runs up to the higher of the p1 and p2 tracks (and of p1b and p2b), so both phases run beside each drain for the same length. In integrator2 vbn's spine stood beside the p1 spine, which mattered once vbn became the replica's node, so a vss spine now stands between them and the spines of integrator2 moved 10 um out past the wider NMOS row.

| extracted coupling (integrator2) | as drawn before | risers matched |
|---|---|---|
| each y node from p1 / from p2 | 1.77 / 1.35 fF | 1.77 / 1.77 fF |
| cmc from p1 / from p2 | 3.57 / 2.74 fF | 3.64 / 3.61 fF |
| vbn from p1 / from p2 | | 6.97 / 3.59 fF, with the vss spine 3.62 / 3.59 fF |

With the risers matched (and the y switches still 1 um by 0.5 um), the other order of the tracks in channel C of integrator2 (p1 below p2, a copy of the layout script outside the project, built and run once) moved OTA2 from +11.19 to +11.31 mV at typical from 0 V, against 30.5 mV before. The order of integrator1's (p1 below p2) and integrator2's (p2 below p1) channels stays as drawn, since it no longer matters.

### Clock charge of OTA2

With cmc - vbn near zero, OTA2 still settles 11 mV above VREF at typical. The y nodes float during the non-overlap gaps and swing by 0.4 V as the transmission gates on the x nodes turn off, and the replica's node vbn is far weaker than the old diode node, whose tail gate held it: on the p1 fall vbn dipped by 100 mV for a few ns while the refresh switches were still on. We tried the following on the extracted netlists, edited outside the project, at typical from 0 V unless named.

| attempt | OTA2 common mode | cmc - vbn |
|---|---|---|
| as drawn (vbn of the replica alone) | +11.2 mV | -0.6 mV |
| 0.25 pF from vbn to vss | -6.4 mV | |
| 0.45 pF from vbn to vss | -9.4 mV | |
| 1 pF from vbn to vss | -12.0 mV (slow -7.2, fast -18.0) | -0.5 mV |
| x-node gates on p1d, p1db, p2d and p2db, so the y nodes open first | +20.1 mV | |
| the same, with 0.5 pF on vbn | -6.5 mV | |
| 1.5 pF on cmc | +15.4 mV (1 pF on vbn too: -7.9 mV) | |
| y switches 0.35 um by 0.45 um instead of 1 um by 0.5 um | +0.15 mV (1 pF on vbn too: -6.75 mV) | -0.5 mV |

Only the smaller y switches brought OTA2 near VREF without a capacitor tuned to one corner, because their channel charge is what the floating y nodes and the weak vbn pass on to the bank of 6 um. Below 1 um of width the strips and gate pads of layout/wiring.tcl first broke the kit's metal rules (M2.b space, and M1.d and M2.d area), because the widened strips of a short device reached the ring contact on its side. That contact now goes to the corner of the ring for a device under 0.75 um wide and 1 um long, which only the y switches are. At 0.45 um by 0.45 um they pass DRC (0.4 um still fails M1.d, and a metal1 extension for it M1.b). The y switches of both OTAs are now 0.45 um by 0.45 um, with 41 % of the old channel charge.

| drawn y switches, every block extracted | OTA2 common mode, slow / typical / fast | cmc - vbn, slow / typical / fast |
|---|---|---|
| 1 um by 0.5 um | +3.09 / +11.19 / +19.86 mV | +0.10 / -0.59 / -1.73 mV |
| 0.5 um by 0.45 um | / +4.27 / +9.54 mV | / -0.55 / -1.69 mV |
| 0.45 um by 0.45 um | / +3.36 / +8.09 mV | / -0.55 / -1.68 mV |
| the same, replica sink 5.8 um | -5.97 / -2.03 / +1.35 mV | -3.92 / -5.28 / -7.53 mV |
| the same, replica sink 5.9 um (kept) | -3.68 / +0.70 / +4.76 mV | -1.87 / -2.89 / -4.57 mV |

The charge left in the banks still moves from about -2 mV at slow to +9 mV at fast. The replica's sink copy is therefore 1.7 % narrower than two fifths of a sink, which sets cmc - vbn a few mV negative and centres the sum. This is a cancellation of the clock charge by a ratio of the circuit, so it no longer depends on the wiring, but it holds only as long as the switches and the banks keep their sizes.

### Results

`signoff sim signoff/artsig.toml cmfb --corner C --at from_supply=R` on this branch, with integrator1, integrator2 and the comparator extracted. The settled figures are the same from either rail.

| corner | start | OTA1 cycles | OTA2 cycles | idle_cycles | OTA1 common mode (end of p2 / of p1) | OTA2 common mode (end of p2 / of p1) | cmc - vbn, OTA1 / OTA2 | hold charge, OTA1 / OTA2 |
|---|---|---|---|---|---|---|---|---|
| typical | 0 V | 6 | 5 | 6 | -0.06 / -0.65 mV | +0.70 / +0.56 mV | +0.29 / -2.89 mV | 104 / 33 fC |
| typical | 3.3 V | 8 | 5 | 8 | -0.06 mV | +0.70 mV | +0.29 / -2.89 mV | 214 / 47 fC |
| slow | 0 V | 5 | 5 | 5 | -1.18 / -2.00 mV | -3.68 / -4.27 mV | +0.15 / -1.87 mV | 104 / 34 fC |
| slow | 3.0 V | 7 | 5 | 7 | -1.18 mV | -3.68 mV | +0.15 / -1.87 mV | 212 / 47 fC |
| fast | 0 V | 6 | 5 | 6 | +0.37 / -0.15 mV | +4.76 / +4.65 mV | -0.17 / -4.57 mV | 103 / 32 fC |
| fast | 3.6 V | 8 | 5 | 8 | +0.37 mV | +4.76 mV | -0.17 / -4.57 mV | 215 / 47 fC |

Both common modes meet their 5 mV rows at every corner, OTA2 at fast by only 0.24 mV, since the clock charge of its banks spans 8.4 mV over the corners. The slowest start is OTA1 from the supply rail, 8 cycles at typical and fast with the start clamp, and row cmfb_idle_cycles now holds the count to 9, three under the 12 idle cycles of the logic. The settled common modes are the same from either rail.

From the supply rail the start clamp draws a steady current through the bench's hold switch, which cancelled most of the charge of the dip (6 fC at fast against a threshold of 5 fC), and pulled cmc off the rail before the old reading at 3 ns. The bench now takes the dip's charge against the 0.5 ns before it and reads the start at 1.9 ns, before the switches open.

The other runs on this branch, all with the drawn blocks extracted and the final sizes: settling at slow 64.20 ns for integrator1 (`signoff sim signoff/integrator1.toml settling --corner slow`, 64.8 ns before) and 66.01 ns for integrator2 (`signoff sim signoff/integrator2.toml settling2 --corner slow`, 61.8 ns before). `make ratios` gives -0.004 % (a1) and +0.022 % (b1) for integrator1, unchanged, and +0.232 % (c1) and -0.199 % (a2) for integrator2, against +0.101 % and -0.084 % before, from the moved spines and the replica's tracks. LVS matched and DRC found no violation for both integrators (`signoff run signoff/integrator1.toml --only lvs` and `--only drc`, the same for integrator2), with 154 devices in integrator2 and a bounding box of 154.9 x 271.7 um (42,080 um^2, against 35,568 um^2). Integrator1 keeps its 151.2 x 299.7 um box.

The steps bench (`signoff sim signoff/artsig.toml steps --corner C`) gave 0.690, 0.307 and 1.271 mV for integrator1's worst step at typical, slow and fast, against 0.67, 0.31 and 1.23 mV before and limits of 2 and 1.42 mV, and 2.68, 2.16 and 3.45 mV for integrator2's (y2_step_error_mv, which no row holds; 1.53 mV at typical before). The ota1 bench gave at least 87.6 dB of gain, 76.4 degrees of phase margin and 88.1 degrees in the CM loop over the corners, and the ota2 bench 82.2 dB, 73.9 and 84.4 degrees. On the schematic OTA1 with the CMFB balance forced settles its common mode 4.0 to 4.8 mV above VREF, since its diode is centred on the extracted netlist.

The 10-cycle slow slice of the conversion (ARTSIG_CYCLES=10, with the y switches and the replica sink still at their first sizes, the same devices) took 52,086 Newton iterations and 16,195 time points (131.5 CPU-s) against 51,718 and 16,057 (122.4 CPU-s) for commit 183d76e, run one after the other on the same machine while other work ran, so the eight added devices cost 0.7 % more iterations. Whole conversions and the model bench were not run again.

### Banks of 8.5 um in OTA2

Merged with the DAC columns of integrator2 (the integrator2 layout note) and the distributed junctions, OTA2 settled at +1.03, -3.77 and +5.69 mV at typical, slow and fast, so the row missed at fast by 0.69 mV. The clock charge that the banks keep, the common mode less cmc - vbn, spanned -1.89 mV (slow) to +10.28 mV (fast), and a ratio of the replica can shift that span but not narrow it. OTA2's sense and bank capacitors were therefore raised from 6 um to OTA1's 8.5 um, which doubles the capacitance that takes the same switch charge, and the replica's sink copy went back to two fifths of a sink (6 um). Integrator2's bounding box did not change, since the CMFB row had room for the larger units. `signoff sim signoff/artsig.toml cmfb --corner C` on the merge commit 9365cb4 and on 06fe0ec, every drawn block extracted:

| OTA2, every drawn block extracted | slow | typical | fast |
|---|---|---|---|
| 6 um banks, replica sink 5.9 um, merged: common mode | -3.77 mV | +1.03 mV | +5.69 mV |
| the same: cmc - vbn | -1.88 mV | -2.90 mV | -4.59 mV |
| 8.5 um banks, replica sink 6 um (kept): common mode | -1.93 mV | +0.29 mV | +2.41 mV |
| the same: cmc - vbn | +0.12 mV | -0.55 mV | -1.67 mV |

OTA1 settled at -1.24, -0.13 and +0.34 mV, and the slowest start stayed at 8 cycles (OTA1 from the supply rail at typical and fast). Integrator2's settling at slow rose from 66.0 to 73.8 ns (`signoff sim signoff/integrator2.toml settling2 --corner slow`, limit 200 ns), and OTA2's margins on the schematic bench are 78.8 and 81.8 degrees at fast (differential and common mode). With the larger load the planted fault that wired OTA2's compensation capacitors to the folded nodes left 56.3 degrees at fast and was no longer caught, so it was remade on the sources of the NMOS cascodes, where the common-mode margin falls to 43.8 degrees.

The other order of the tracks (p1 below p2 in channel C of integrator2, the layout script edited in a clone outside the project, built and run once) gave OTA2 +0.33 mV at typical and +2.46 mV at fast on the final sizes, against +0.29 and +2.41 mV in the order kept, and OTA1 -0.13 and +0.33 mV against -0.13 and +0.34 mV.
