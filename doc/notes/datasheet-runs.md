# Datasheet runs: two readout faults

## Sweep of whole conversions

The first `make sweep` counted the 0.2 V conversion as failed and would have written a table with no rows. Two faults stood behind it. The script took signoff's exit status as the run's, but signoff exits non-zero where a row misses, and the conversion rows are judged for 0.85 V (row conversion_typical misses at 0.2 V, where the untrimmed error is 1.01 mV). The script also read the bench's lines from signoff's own output, which holds only the rows, while the bench's lines stay in its command log.

tools/sweep.tcl now reads each run's command log and counts a run as done when it holds every line that the table needs. A run that lacks one stops the sweep, and no table is written then.

## Input sample of the loads bench

The loads bench first read the sampled input 244 ns into the cycle and found it 4 to 6.5 mV below the source, even with 1 kOhm and 10 pF at the pin. At 244 ns the top-plate switches (p1) have just opened, 2 ns before the bottom-plate switches (p1d), and their charge kicks the bottom plate through the bottom switch that is still closed. The sample is fixed when the top plates open, so the bench reads the bottom plate at 241 ns. There it is within 1 uV of the source with 1 kOhm, and the figures of the datasheet come from that reading.
