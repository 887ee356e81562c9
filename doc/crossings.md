# Crossings of supply, temperature and process

The sign-off corners pair the slow process with -20 C and 3.0 V and the fast process with 85 C and 3.6 V, with the resistors and capacitors following the process. The specification's ranges (3.0 to 3.6 V, -20 to 85 C) allow the other pairings too, and the passives can move against the transistors. We ran the shortest testbench of each block once at six such crossings, outside CI.

## Corners

vddd follows the supply as in the sign-off corners (1.08 V at 3.0 V, 1.32 V at 3.6 V). The passive crossings keep the supply and temperature of the sign-off corner of their transistors.

| crossing | MOS | vdd (V) | vddd (V) | temperature (C) | res, cap | hbt |
|---|---|---|---|---|---|---|
| ss_cold_high | ss | 3.6 | 1.32 | -20 | wcs | wcs |
| ff_hot_low | ff | 3.0 | 1.08 | 85 | bcs | bcs |
| ss_hot_low | ss | 3.0 | 1.08 | 85 | wcs | wcs |
| ff_cold_high | ff | 3.6 | 1.32 | -20 | bcs | bcs |
| ss_passives_bcs | ss | 3.0 | 1.08 | -20 | bcs | wcs |
| ff_passives_wcs | ff | 3.6 | 1.32 | 85 | wcs | bcs |

The configuration is crossings/artsig_crossings.toml. It uses the cells, schematics and testbenches of the sign-off configuration and holds the rows that those testbenches feed, with the specification's limits for OTA gain, stability and start-up and the project's limits for the latch race, clock gaps and integrator steps. It sits outside signoff/ so that CI does not run it. Every figure below is from the schematic with estimated wire loads, run before integrator1 was drawn. The configuration now simulates the extracted integrator1, as the sign-off does, and the crossings have not been run again on it.

| block | testbench |
|---|---|
| bias | startup (ramps of 1 and 100 us) |
| integrator1 | ota1 |
| integrator2 | ota2 |
| comparator | latch (with the clock generator) |
| clockgen | clocks |
| integrator1 and integrator2 | steps |

## Results

Every row holds at every crossing.

| row | limit | ss_cold_high | ff_hot_low | ss_hot_low | ff_cold_high | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|
| bias_startup, 1 us ramp (us) | at most 20 | 0.016 | 0 | 0.0023 | 0.0039 | 0 | 0.008 |
| bias_startup, 100 us ramp (us) | at most 20 | 0 | 0 | 0 | 0 | 0 | 0 |
| ota1_gain (dB) | at least 60 | 87.84 | 87.08 | 87.45 | 87.95 | 87.55 | 88.10 |
| ota1_phase_margin (deg) | at least 55 | 78.60 | 76.80 | 79.86 | 75.96 | 77.10 | 78.63 |
| ota1_cm_phase_margin (deg) | at least 45 | 88.58 | 88.48 | 88.09 | 88.89 | 88.57 | 88.46 |
| ota2_phase_margin (deg) | at least 55 | 75.84 | 73.93 | 76.66 | 73.41 | 74.60 | 75.45 |
| ota2_cm_phase_margin (deg) | at least 45 | 84.83 | 84.11 | 84.27 | 84.54 | 84.16 | 84.74 |
| latch_race_bit (V) | at least 2.7 | 3.5995 | 2.9995 | 2.9996 | 3.5994 | 2.9995 | 3.5996 |
| latch_race_p1c (V) | at most 0.3 | 0.028 | 0.022 | 0.025 | 0.025 | 0.024 | 0.025 |
| clock_gap12 (ns) | at least 1 | 3.1643 | 3.2049 | 4.4481 | 2.2078 | 3.1915 | 3.1072 |
| clock_gap21 (ns) | at least 1 | 3.1995 | 3.2466 | 4.4947 | 2.2383 | 3.2301 | 3.1441 |
| integrator_steps (mV) | at most 2 | 0.794 | 0.614 | 0.423 | 1.4595 | 0.434 | 1.0124 |
| integrator_input_sign | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 |

A bias_startup figure of 0 means that the bias current was already within 2 % of its final value when the ramp ended.

Other figures that the testbenches print, with no row here:

| figure | ss_cold_high | ff_hot_low | ss_hot_low | ff_cold_high | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|
| bias ibias1 (uA) | 7.85 | 13.22 | 10.00 | 10.27 | 10.69 | 9.57 |
| OTA1 current (uA) | 187.9 | 316.1 | 238.8 | 245.9 | 255.5 | 228.9 |
| OTA1 integration-phase unity-gain frequency (MHz) | 30.9 | 49.1 | 37.1 | 43.9 | 50.6 | 30.2 |
| OTA2 current (uA) | 97.8 | 164.6 | 124.4 | 127.9 | 132.8 | 119.4 |
| comparator decision, bit falling / rising (ns) | 1.42 / 2.31 | 1.41 / 2.21 | 1.86 / 3.10 | 1.05 / 1.61 | 1.39 / 2.32 | 1.43 / 2.18 |
| p1 to p1d delay (ns) | 3.58 | 3.01 | 4.93 | 2.12 | 3.45 | 3.05 |

## Observations

- The least margins are at ff_cold_high: the integrator steps (1.46 mV against 2 mV), the clock gaps (2.21 ns) and the OTA2 phase margin (73.4 deg). This is the crossing that led to the present NOR pull-ups of the clock generator.
- The bottom-plate delay is largest at ss_hot_low (4.93 ns), as in the clock generator's own crossing runs.
- The bias current follows the rppd resistor and the temperature, from 7.9 uA (ss_cold_high) to 13.2 uA (ff_hot_low). OTA1 then draws 316 uA at ff_hot_low against about 250 uA at typical. The supply-current row is judged at typical only, so no row covers this here.
- At ff_cold_high the operating point of the steps testbench needed dynamic gmin stepping (it converged without a transient fallback). Its nodesets hold the typical values. At the sign-off corners it converges directly.
- The noise, settling, offset and conversion testbenches were not run at the crossings.

## How to run

```
make crossings
```

It runs `signoff sim crossings/artsig_crossings.toml startup ota1 ota2 latch clocks steps -j 2` and writes the result to build/crossings/result.txt. The figures above are from that run, which took 19 min on two cores (38 CPU-min). The steps testbench takes about 4 CPU-min a crossing, and the other five testbenches about 12 CPU-min for all six crossings together.
