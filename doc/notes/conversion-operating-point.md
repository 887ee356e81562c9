# Operating point of the whole converter

The first runs of the conversion deck stopped before the transient: gmin and source stepping failed, and the transient operating point ended with "timestep too small".

## Cause

The clock started low, so the operating point was taken in p2. In p2 an integrator has no DC feedback: Ci is open, the top plates float, and the OTA inputs are set by leakage only. The kit's clock buffer at the CLK pin also did not converge on its own.

## Fix

- The clock starts high, so the operating point is taken in p1 with the integrators shorted by p1r.
- A nodeset gives the RST latch of the clock generator the reset state that the logic asserts 5 ns later, and gives the clock buffer its state.
- Start rises after eight idle cycles. The logic holds RST in every idle cycle, and the SC CMFB of both OTAs settles from the arbitrary capacitor charges of the operating point (the outputs start near the upper rail).

With these, the operating point converges without stepping, and the typical run reaches the result (1226 CPU-s for 132 us, schematic).

## Every drawn block extracted

With the compact integrators and the drawn comparator extracted, the operating point at slow failed again: gmin and source stepping gave up, and the transient fallback stopped with "timestep too small", so no slice ran. Each of integrator2 and the comparator, returned to its schematic on its own, still failed, so the compact integrator1 was enough to cause it.

The model's block runs had already shown that the clock generator's own state in p1 is hard to find at slow. The conversion deck and the CMFB bench now give it by nodesets (the phases, p1r, p1c, the RST path's node rp and the outputs of both level shifters). With them, dynamic gmin stepping finds the operating point at slow in both decks, and no transient fallback was needed. Nodesets on the four integrator outputs as well changed the slice's iterations by 5 of 52,206, so they were left out.

## KLU

Under KLU the operating point failed again at typical, with dynamic gmin, true gmin and source stepping, where the default solver converges by dynamic gmin stepping. The bench now finds the point with the default solver in a 2 fs transient, hands every node inside the blocks to the KLU run as .ic, and fails if the KLU run's initial solution differs from it by more than 0.1 mV at any node. In the whole runs at the three corners the largest difference was 3.2e-10 V. The note on the conversion's CPU time gives the runs.
