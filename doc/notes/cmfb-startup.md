# Start-up of the SC CMFB and the idle count

The SC CMFB of OTA1 and OTA2 keeps its state on capacitors only, so after power-up or a clock stop the gate of the current sinks (cmc) can sit anywhere between the rails. The logic holds RST for a fixed number of cycles after rst_n, and the integrators are reset in every p1 while the CMFB settles.

## Bench

Bench cmfb holds the whole analog top level (bias, clock generator, both integrators and the comparator as their load) with RST asserted through a kit buffer. CLK runs at 2 MHz through a kit sg13g2_buf_4 and starts high, VIN is 0.85 V through 1 kOhm and 10 pF, and VREF comes through 10 Ohm with 100 nF. The cmc node of both OTAs is set to 0 V or to the supply for the operating point only, and everything else is solved around it.

The output common mode of each OTA is read against VREF 5 ns before every CLK rise (end of p2), over 24 cycles. A count is the first cycle from which every later reading stays within 20 mV. The figure idle_cycles is the larger count of the two OTAs. The row cmfb_idle_cycles holds it to the 12 idle cycles of the logic.

## Results

Schematic with estimated wire loads. Each line was printed by `signoff sim signoff/artsig.toml cmfb --corner C --at from_supply=R`. The wall time is that of one ngspice thread on a shared machine.

| corner | cmc start | OTA1 cycles | OTA2 cycles | idle_cycles | OTA1 CM at cycle 24 | OTA2 CM at cycle 24 | wall time |
|---|---|---|---|---|---|---|---|
| typical | 0 V | 6 | 4 | 6 | +7.7 mV | -14.2 mV | 100 s |
| typical | 3.3 V | 10 | 7 | 10 | +7.7 mV | -14.2 mV | 108 s |
| slow | 0 V | 6 | 4 | 6 | +6.5 mV | -11.0 mV | 142 s |
| slow | 3.0 V | 9 | 6 | 9 | +6.5 mV | -11.0 mV | 142 s |
| fast | 0 V | 6 | 4 | 6 | +8.8 mV | -18.9 mV | 103 s |
| fast | 3.6 V | 11 | 9 | 11 | +8.8 mV | -18.9 mV | 85 s |

The worst case is OTA1 started from the supply rail at the fast corner, 11 cycles. The logic enforces 12, which leaves one cycle of margin for a clock that starts in p2 or an rst_n that is released just before a falling edge.

## Observations

- From the supply rail the sinks pull both outputs of OTA1 to ground, and at the fast corner the common mode stays near -1.4 V for seven cycles while the CMFB banks walk cmc down. It then reaches the band in about four cycles (-935, -320, -77 and -13 mV at the ends of cycles 8 to 11). We have not separated the cause of the slow walk. The likely one is the gate capacitance of the OTA1 sinks (two devices of 60 um by 4 um) against the 8.5 um bank capacitors, which moves cmc by a small step each phase.
- From 0 V the outputs start near the upper rail and both loops settle within 6 cycles at every corner.
- OTA2 settles to a common mode 11 to 19 mV below VREF. At the fast corner this is within 1.1 mV of the 20 mV band, so the OTA2 count there is set by its slow approach to that offset rather than by the start. A larger offset at a crossing of the specification's ranges would leave OTA2 outside the band for good, and the bench would then print no figure.
- A 40-cycle run of the same deck gave the same counts and end values, so 24 cycles are enough.

## Effect on the conversion deck

With START high from rst_n, the 13th falling edge starts the conversion, so cycle 0 begins at the 13th CLK rise. In the conversion deck (rst_n released at 101 ns) cycle 0 therefore moves from 4 us to 6.5 us, and the result is out at 134.5 us instead of 132 us.

## With the extracted integrator1

With integrator1 extracted, the operating point of the bench at slow fails gmin and source stepping and falls back to a transient, and ngspice drops the .ic at both CMFB gates there (both started near 0.89 V instead of 0 V or 3.0 V). The first CI run of that state still printed 4 cycles at slow, from that start, under the row. The bench has since kept the start voltage on a node of its own and prints no figure unless both gates start within 50 mV of it in total.

A 1e15 H inductor from the start voltage to each gate, in place of the .ic, was tried: the operating point at slow still fell back to a transient, and a typical run from 0 V stopped with a time step too small at the first CLK fall.

Fix: a voltage-controlled switch (1 Ohm on, 1e15 Ohm off) joins each gate to the start voltage through the operating point and opens 2 ns into the run. A switch is part of the circuit, so the transient that replaces the operating point keeps it too. At slow the operating point still falls back to a transient, and both gates now start at the rail (read 3 ns into the run: 0.08 uV and 0.05 uV from 0 V, 3.0 V from the supply).

| corner | from 0 V | from the supply | OTA1 CM at the end | OTA2 CM at the end |
|---|---|---|---|---|
| typical | 7 | 9 | +10.9 mV | -13.4 mV |
| slow | 6 | 9 | +5.6 mV | -11.0 mV |
| fast | 8 | 10 | +16.7 mV | -17.0 mV |

These are from the CI run of `.ci/run` on a clean clone of the switch deck with the reordered array (commit 5451fe0), where both slow runs took the transient fallback and every run started both gates at the rail. Every figure is on the extracted integrator1. The two slow runs took 501 s of analysis in all.

## Walk from the supply rail

With the compact drawing OTA1 from the supply rail at fast took 12 cycles, against the 12 idle cycles of the logic. We traced the walk on the extracted integrators at fast with the CMFB bench deck, saving cmc, the bank nodes and the core's inner nets at the end of every phase (a copy of the deck outside the project).

- While cmc is above about 1 V the sinks hold both outputs near 0.07 V (common mode -1.42 V), in triode, with sa at 0.03 V. The common mode cannot move until cmc comes down.
- Each phase one bank, refreshed to VREF and vbn, is placed between the outputs and cmc. It moves cmc by only about 7 % of its distance from the balance point: 3.60, 3.32, 3.04, 2.76, 2.50, 2.26, 2.04, 1.84, 1.66, 1.50, 1.35, 1.21, 1.10 and 0.99 V at the ends of the first 14 phases.
- The limit is the gate capacitance of the sinks. The two 60 um by 4 um devices sit in deep inversion with the outputs at ground, so cmc carries about 1.6 pF against a bank capacitor of about 115 fF (8.5 um square). The wiring of the compact drawing adds only tens of fF to cmc.
- The walk took 7 cycles and the linear approach 5 more. The band of 20 mV is entered from below, so the count also depends on where the common mode settles: the first drawing settled 16.7 mV above VREF at fast and entered the band sooner than the compact drawing, which settled 2.8 mV below it.

OTA2's sinks carry a quarter of OTA1's gate area against half its bank capacitance, so OTA2 walks about twice as fast (7 cycles from the supply rail).

## Start clamp

An NMOS of 2 um by 1 um with its gate and drain on cmc and its source on vbn (xmcl, in the CMFB of both OTAs) pulls cmc down to about one threshold above vbn within the first phase, so the walk starts near 1.8 V instead of the rail. In operation cmc lies within a few mV of vbn, so the clamp is off. An operating point of the schematic cores with the CMFB balance forced gave less than 0.01 pA through it at every corner.

| run | OTA1 from the supply rail, fast | common mode at cycle 8 |
|---|---|---|
| extracted integrators of the compact drawing, no clamp | 12 cycles | -947 mV |
| the same netlists with the clamp added by hand (outside the project) | 8 cycles | -12 mV |
| the clamp drawn, with the other changes of the common-mode note | 8 cycles (7 at slow) | within 20 mV |

The clamp is drawn on the axis of the CMFB row of both integrators, between the two switches of cmc, so it needs no new track. The figures with the redrawn blocks are in the results of the note on the common mode of the drawn integrators.
