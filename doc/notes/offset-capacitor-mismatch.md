# First integrator offset and capacitor mismatch

Attempt 1 of the offset row: 30 mismatch samples at typical on the schematic gave -10.80 to 9.28 mV (sigma 4.09 mV), one sample outside the specification's 10 mV.

## Cause

The capacitor groups of integrator1 are written as one cap_cmim with m=N. Copies made with m share one mismatch draw, so each group varies like a single 3 x 3 um unit (1 % / 3 um = 0.33 % sigma) and not like N independent units. The 30-unit VIN branch against the 17-unit VREF group gives about 0.85 V x 0.33 % x 1.41 = 4 mV sigma from that alone, which is the sigma that was seen.

## Fix

One instance a unit, as the common-centroid array will be drawn. The spread of each group then falls by the square root of its unit count, and the OTA1 pair (100 um2 a device) should dominate. Not rerun yet; the row stays pending.
