# Ring inverter length

## What failed
With the ring inverters at twice the minimum length (l=0.3), the ring with its buffers and the 15 fF wire estimates reached only about 1.5 GHz at tt with the starving devices fully on. Band 7 must reach well above 1.0 GHz at ss_hot and still tune, so no starving margin was left at the top.

## Cause
The frequency of this ring falls steeply with inverter length in sky130 (unloaded, starving wide open, tt): 3.6 GHz at l=0.15, 2.5 GHz at l=0.2, 1.9 GHz at l=0.25 and 1.5 GHz at l=0.3. At l=0.3 the inverters, not the starving current, set the period.

## Fix
The ring inverters use l=0.2, the longest length that leaves the band-7 curve current-controlled at ss_hot. The starving mirrors and the V-to-I devices keep long channels (l=0.5 and l=2), so the flicker of the bias path stays low.
