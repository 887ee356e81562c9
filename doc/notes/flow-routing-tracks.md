# Logic flow: router stuck on the platform's tracks

## Problem

The first runs of artsig_logic through the kit's OpenROAD flow did not route clean. With the platform's own routing tracks, pin access alone took 75 s, and detailed routing still held 2 violations after 27 iterations, when the run was stopped.

## Cause

The platform's track pitches do not fall on the standard-cell grid of sg13g2_stdcell (0.48 um sites, rows of 9 x 0.42 um), so many cell pins sit between tracks and the router has to reach them off grid.

## Fix

flow/make_tracks.tcl lays the tracks of Metal1 to Metal5 on the cell grid (0.48 um across, 0.42 um up), and flow/fastroute.tcl gives the global router a layer adjustment of 0.3 to go with them. The flow bench then routed with no violations in about 120 s of detailed routing.

## Other changes found on the way

- The flow's finish report takes the worst slack over both library corners, so it cannot give the slow and fast rows apart. A hook after the final report (flow/corners.tcl) writes the worst paths of each corner to a report of its own, and the bench reads those.
- An earlier hook took the filler out and put it back around every antenna repair after routing. Both antenna checks of the flow found no violation, so the stock repair runs again. Antenna nets still found after routing are counted in route_violations.

## Result

`signoff sim signoff/artsig.toml flow --corner typical`: 0 route violations, worst slack 0.332 ns at slow and 0.111 ns at fast (both hold; setup slack is 45.3 and 48.0 ns), 193 s of wall time on 2 cores.
