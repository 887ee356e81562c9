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

The configuration is crossings/artsig_crossings.toml. It uses the cells, schematics and testbenches of the sign-off configuration, with integrator1, integrator2 and the comparator extracted as the sign-off simulates them, and holds the rows that those testbenches feed, with the specification's limits for OTA gain, stability and start-up and the project's limits for the latch race, clock gaps, integrator steps, hold-phase steps and the CMFB. It sits outside signoff/ so that CI does not run it.

| block | testbench |
|---|---|
| bias | startup (ramps of 1 and 100 us) |
| integrator1 | ota1 (schematic OTA alone) |
| integrator2 | ota2 (schematic OTA alone) |
| comparator | latch (with the clock generator) |
| clockgen | clocks |
| integrator1 and integrator2 | steps, hold |
| the whole converter with RST held | cmfb |

## Results

`make crossings` on commit fd0a888 (the netlists of the CI run of commit 32c015e), with the drawn blocks extracted. Every row holds at every crossing but one: OTA2's settled common mode is +6.59 mV from VREF at ff_cold_high, against the 5 mV of row cmfb_common_mode_ota2. It stands in signoff/pending. The ota2 testbench first failed at ss_cold_high, where the operating point of its integration phase did not converge from scratch; with a shunt of 1e12 Ohm on every node for that phase alone (commit c74f648) it gave the figures below, and the hold-phase figures, taken before it, are those of the first run.

| row | limit | ss_cold_high | ff_hot_low | ss_hot_low | ff_cold_high | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|
| bias_startup, 1 us ramp (us) | at most 20 | 0.016 | 0 | 0.0023 | 0.0039 | 0 | 0.008 |
| bias_startup, 100 us ramp (us) | at most 20 | 0 | 0 | 0 | 0 | 0 | 0 |
| ota1_gain (dB) | at least 60 | 88.03 | 87.24 | 87.63 | 88.12 | 87.72 | 88.29 |
| ota1_phase_margin (deg) | at least 55 | 78.69 | 76.91 | 80.01 | 76.03 | 77.21 | 78.76 |
| ota1_cm_phase_margin (deg) | at least 45 | 88.42 | 88.22 | 87.76 | 88.77 | 88.34 | 88.27 |
| ota2_phase_margin (deg) | at least 55 | 80.57 | 79.54 | 82.37 | 78.13 | 79.99 | 80.46 |
| ota2_cm_phase_margin (deg) | at least 45 | 82.88 | 81.22 | 81.83 | 82.10 | 81.39 | 82.65 |
| latch_race_bit (V) | at least 2.7 | 3.599 | 2.999 | 2.999 | 3.599 | 2.999 | 3.599 |
| latch_race_p1c (V) | at most 0.3 | 0.023 | 0.017 | 0.020 | 0.019 | 0.019 | 0.020 |
| clock_gap12 (ns) | at least 1 | 3.164 | 3.205 | 4.448 | 2.208 | 3.192 | 3.107 |
| clock_gap21 (ns) | at least 1 | 3.199 | 3.246 | 4.494 | 2.238 | 3.230 | 3.144 |
| integrator_steps (mV) | at most 2 | 0.906 | 0.565 | 0.385 | 1.548 | 0.463 | 1.054 |
| integrator_input_sign | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| hold_step_peak (%) | at most 113 | 100.02 | 100.03 | 100.01 | 100.03 | 100.03 | 100.02 |
| cmfb_idle_cycles, from 0 V / from the supply | at most 9 | 5 / 7 | 6 / 8 | 6 / 7 | 6 / 8 | 6 / 8 | 6 / 7 |
| cmfb_common_mode_ota1 (mV) | within 5 | +0.18 | -0.76 | +0.31 | -0.11 | -3.10 | +2.39 |
| cmfb_common_mode_ota2 (mV) | within 5 | +4.18 | -3.05 | -3.64 | +6.59 (missed) | -2.48 | +2.76 |

A bias_startup figure of 0 means that the bias current was already within 2 % of its final value when the ramp ended. The settled common modes are the same from either rail.

The schematic's figures before any block was drawn, from the same testbenches at the same crossings, were 1.46 mV of integrator step at ff_cold_high (now 1.55 mV) and OTA phase margins within 1 deg of those above for OTA1; OTA2's margins rose by about 5 deg with its 8.5 um CMFB capacitors. The earlier table is in the history of this file.

## Observations

- OTA2's common mode follows the supply more than the process: +4.18 mV at ss_cold_high and +6.59 mV at ff_cold_high (3.6 V), against -3.05 and -3.64 mV at 3.0 V. The clock charge of its CMFB banks grows with the swing of the phases, and a ratio of the replica can only centre that spread, which already exceeds the 10 mV window. The 8.5 um banks halved it against 6 um at the sign-off corners (the note on the common mode of the drawn integrators); banks larger still were not tried.
- OTA1's common mode reaches -3.10 mV at ss_passives_bcs, its largest distance from VREF, which was not traced.
- The least other margins are at ff_cold_high: the integrator steps (1.55 mV against 2 mV) and the clock gaps (2.21 ns), as before.
- Both drawn integrators stay overdamped in the hold phase at every crossing (hold_step_peak at most 100.03 %).
- The CMFB starts within 8 cycles at every crossing, four under the idle count of the logic.
- The noise, settling, offset and conversion testbenches were not run at the crossings.

## How to run

```
make crossings CROSSINGS_JOBS=3
```

It runs `signoff sim crossings/artsig_crossings.toml startup ota1 ota2 latch clocks steps hold cmfb` on CROSSINGS_JOBS cores (2 by default) and writes the result to build/crossings/result.txt. The run above took 20 min on three cores while other runs shared the machine.
