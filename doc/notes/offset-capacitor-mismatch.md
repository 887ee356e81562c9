# First integrator offset and capacitor mismatch

The first integrator's input-referred offset before trim must stay within 10 mV over the 30-sample mismatch run.

## Cause

The capacitor groups of both integrators were written as one cap_cmim with m=N. Copies made with m share one mismatch draw, so each group varied like a single 3 x 3 um unit (1 % / 3 um = 0.33 % sigma) and not like N independent units. The 30-unit VIN branch against the 17-unit VREF group gives about 0.85 V x 0.33 % x 1.41 = 4 mV sigma from that alone, which is the sigma that was seen in attempt 1.

## Fix

Every capacitor unit of integrator1 and integrator2 is now its own instance, as the common-centroid array will be drawn. The spread of each group falls by the square root of its unit count, and the OTA1 input pair (100 um2 a device) dominates.

## Attempts

Both runs are `signoff sim signoff/artsig.toml offset --corner typical` on the schematic, 30 samples.

| attempt | capacitor groups | offset_mv, worst of 30 | sigma |
|---|---|---|---|
| 1 | one instance with m=N a group | -10.80 to 9.28 mV | 4.09 mV |
| 2 | one instance a unit | -4.86 to 4.29 mV | 2.48 mV |

Attempt 2 meets the row. The y1 drift over the bench's four cycles, which the bench prints beside the offset, spans -5.83 to 5.14 mV over the same samples.
