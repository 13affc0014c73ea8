# Detector: inwin stays high while the loop slips cycles

## What failed
A closed transistor loop at tt, N = 18, band 3, gain code 9, with the extracted detector and every other block's schematic, started 0.69 % below 0.9 GHz, slipped 3 cycles in 23 reference cycles while inwin stayed high in 82.6 % of them. No 16 cycles held more than 3 lows, against the 8 that declare loss of lock. At that error the divider count over 64 reference cycles reads 63 or 64, inside 63 to 65, so lock stays declared while the loop slips. The run used a deck outside the project's benches, which is not committed, and was not repeated for this note.

## Cause
The window comparators have no upper threshold on the schematic, and on the extracted detector no threshold was reached within the held range (note detector-window-threshold, detector bench in signoff/detector.toml). The divider count catches only frequency errors above about 1.6 %. The project's benches never run a slipping loop.

## Fix
Not fixed. The repair stays with the detector_window_lower and detector_window_upper entries of signoff/pending.
