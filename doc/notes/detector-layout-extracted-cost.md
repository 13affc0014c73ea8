# Detector layout: cost of the extracted netlist

## What failed
The probe deck of the detector bench took 29.5 s of analysis on the extracted detector against 6.8 s on the schematic (tt, 32 ns, same time step). The whole bench took 25.4 CPU minutes and about 23 minutes of wall time with two ngspice processes at tt on the extracted layout (`signoff sim signoff/detector.toml detector --corner tt -j 2` on 1b3e9c3), against 10.8 CPU minutes on the schematic (sim on 3edb02f).

## Cause
Magic extracts every finger as its own device, and netgen merges them only for the comparison. The extracted detector has 1136 device instances against 188 in the schematic, where each unit array is one instance with m = 78 or 81. Device evaluation took 30.6 of the 39.8 s of the probe deck on an earlier floorplan, and the circuit grew from 2382 to 6863 equations.

## Fix
None in the layout: drawing the units as they are specified (w = 0.5 um, m = 78) gives one device for each finger. The bench's time limit in signoff/detector.toml is 60 minutes, about two and a half times the measured run, because CI runs it on a loaded machine. Moving the bench from signoff/pll.toml to signoff/detector.toml keeps it to one run a corner, but each run costs about 2.3 times as much as before.

Joining Magic's identical parallel fingers into one device with m brings the bench back to 6.5 CPU minutes at tt with the same figures (`layout/merge_extracted.py --fingers`, note detector-layout-lumped-netlist). The sign-off does not use that netlist yet.
