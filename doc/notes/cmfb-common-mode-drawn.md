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
