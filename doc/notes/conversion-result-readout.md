# Conversion bench: result bits lost in the deck

## Problem

The first conversion runs reached DONE but the bench could not read the result. The deck gathered the 17 result levels in a control-language loop (`set bits = "$bits $&level"`) and echoed the string. In the CI run of the first landing the bench stopped at every corner with "expected 17 result bits, got 6". A fix to the quoting of that echo was tried on a small deck only, and it did not hold in the whole run.

## Cause

ngspice drops values when a string variable is built up in a loop from vector values, so the echoed line held only some of the levels. The bit stream of the comparator, decoded by hand with the decimator's arithmetic, gave the ideal mid-scale code, so only the reading was broken.

## Fix

Each result bit and DONE are read by a measure of their own (`meas tran r16_v find v(r16) at=132.1u`), 100 ns after the rising edge at which the result is loaded. The bench parses them with the same routine as every other measure, so a missing or failed measure stops the bench. The parser's tests decode a set of bit measures and fail on a missing one.

## Result

`signoff sim signoff/artsig.toml conversion --corner typical` on the schematic read code 0 at 0.85 V (error 0 mV), -14148 at 0.2 V and 14148 at 1.5 V (ideal -14144 and 14144, errors of -0.18 and +0.18 mV).
