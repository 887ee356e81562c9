# Faults of the conversion bench with the extracted integrator1

Two faults of the bench itself showed up once integrator1 was drawn. Neither was in the circuit.

## The logic was not loaded

Runs in a folder whose path held capitals ended with DONE low and every result bit 0. The log held "Unable to open input file" for the compiled logic and "mismatched XSPICE/co-simulator input counts: 37/0".

- Cause: ngspice lowercases the deck, including the path to the compiled logic in the d_cosim model, so the path no longer existed. ngspice only warned, and the run went on with dead logic.
- Fix: the deck names the compiled logic relative to the run folder, where ngspice starts, and the bench fails on either message.

## The operating point search was read as a failure

At slow, with the extracted integrator1, the operating point needs ngspice's fallback to a transient. The run then converted to the end, but the bench stopped it as failed. The codes read from the logs of such runs were 12 at 0.85 V (a CI run) and 14148 at 1.5 V.

- Cause: the bench failed on any log line with "failed", and the warnings of the gmin and source stepping that come before the fallback contain that word.
- Fix: lines that begin with "Warning" are left out of that pattern. Errors, a failed transient operating point ("Error: Transient op failed") and a time step too small still stop the run.

## The hand-over's difference was not printed

When the lookup of the cmc nodes and the check of the handed-over operating point moved into benches/lib/hold.tcl, shared with the over-range bench, the whole conversion of the next CI run (commit 5da5da4) converted to the end and then stopped on its report line, which still printed the variable that the old inline check had set. The 4-cycle slice that was run after the change ends before that line, so it did not show the fault.

- Cause: the shared check kept the largest difference to itself, and the bench's report read a variable that no longer existed.
- Fix: the check returns the difference, the benches take it from the check's call, and tests/hold.test checks the value returned.
