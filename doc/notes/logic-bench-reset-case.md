# Logic bench: a result expected from a cut conversion

## Problem

The first whole run of the logic bench reported failures in case reset_mid_conversion, although the logic did what the architecture asks.

## Cause

The bench's reference planned a result for every conversion that it saw start, including the one that the case cuts short by asserting rst_n. The logic clears its sums on rst_n and gives no DONE for that conversion, which is right, so the reference waited for a result that never comes and compared the next result against the wrong conversion.

## Fix

The reference drops a conversion that rst_n cuts short and expects no result from it. After rst_n the case checks the 12 idle cycles and the next conversion as after power-up.

## Result

`signoff sim signoff/artsig.toml logic --corner typical`: failures 0 and unknown outputs 0, over 51 conversions started, 49 finished and 130,347 checks. With the planted fault (raw = S2 + S1) the bench reports 18,791 failures.
