# Detector layout: li1 notch beside the bus contact pads

## What failed
The first GDS from layout/detector.py gave 19 li.3 errors in the KLayout deck and 57 in Magic's rules (`signoff run signoff/detector.toml --only drc,lvs`), all beside the source and drain buses of the pmos pair and the comparator loads.

## Cause
Each bus was a 0.17 um li1 strip with a separate 0.33 um pad under the pin's mcon. The pad stood 0.08 um proud of the bus on the diffusion side, next to a contact stripe that leaves the bus on the same side. The gap between them was 0.105 um, and because both belong to one polygon it is checked as a notch against the 0.17 um spacing.

## Fix
Every source and drain bus is now drawn 0.33 um wide over its whole length, so the pad is part of the bus and no notch is left. DRC then passes with no error in either deck.
