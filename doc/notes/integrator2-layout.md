# Layout of integrator2

Integrator2 is drawn by the floorplan of integrator1 (layout/floorplan.tcl), with its own lists of devices, capacitors, channel slots and spines in layout/integrator2.tcl, OTA2's rows in layout/ota2.tcl and its switches in layout/switches.tcl. The integrator1 layout note describes the floorplan. Its inner nets carry the flattened names of the schematic (xota_cmc, xota_xcore_tail, xota_xcmfb_ybp and so on), as integrator1's do.

## Array

The 72 units stand in two halves of 18 rows of 2, each in its own ring of dummy units. On the left half Ci2 P fills the lower five rows, Cs2 and Cd2 P the next four, their N mirrors the next four and Ci2 N the upper five, and the right half is the point image. A half row of 2 units is the widest that both the 10 units of each Ci2 half and the 8 units of each sampling half fill. The DAC halves of 3 units are point symmetric but for one unit.

## Sign-off

signoff/integrator2.toml signs the block off on its own: DRC in the kit's KLayout deck, LVS, extraction, and its settling in the integration phase at slow on the extracted netlist (benches/settling2.sp). The deck drives the inputs with y1 at +0.55 V through 1 kOhm, holds v at -1 so that the DAC step adds to the input step (0.99 V of y2), and loads the outputs with the comparator held in precharge, as in the top level. The estimated wire loads of the schematic were removed, since the extracted netlist replaces them.

| figure | value | run |
|---|---|---|
| bounding box | 132.5 x 263.7 um (34,935 um^2) | `signoff run signoff/integrator2.toml` |
| wiring capacitance | 1.42 pF | the same run (integrator2.wiring_fF) |
| settling to 0.05 % at slow | 62.0 ns (61.9 ns before the channel order of integrator1) | `signoff run signoff/integrator2.toml` (SIGNOFF PASS) |

## Problems met

| problem | cause | fix |
|---|---|---|
| the model's block runs stopped with integrator2 extracted (singular matrix at xint2.xota.vbn in the fit deck) | the fit deck named OTA2's inner nets hierarchically (xint2.xota.cmc), which the flat extracted netlist lacks | the fit deck takes OTA2's prefixes as it takes OTA1's, from the netlist of the cells |

## Ratios

The wiring adds 3.41 % to Ci2 but 2.35 % to Cs2 and 2.16 % to Cd2, by the charge model of layout/ratios.py applied to integrator2's groups. So c1 is 1.02 % and a2 1.20 % below their design values. The straps of the sampling rows were widened to the limit (2.35 % for Cs2 with every strap full, the same as with the straps of integrator1), narrower straps in the Ci2 rows and moving the gn spine 2.4 um further from the outp spine changed nothing, so the excess of Ci2 lies outside the array; the reset switches, whose gn and outp rises run side by side up to channel S, are the likely place. It was not traced further.

With both integrators extracted the steps bench at typical gave 0.67 mV for integrator1's worst step (as with integrator2 a schematic) and 7.55 mV for integrator2's (`y2_step_error_mv`, no row holds it), against 0.61 mV with integrator2 a schematic. The model takes c1 and a2 from the block runs, and a2 / (2 c1 a1) moves by only 0.2 %, so the conversion at typical gave the same code (2) with integrator2 extracted as without.
