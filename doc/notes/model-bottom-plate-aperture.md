# Model bench: steady detector runs aimed before the sampling instant

## What failed
With the rebuilt detector the model bench's two steady levels at tt came out at -598 and -572 mV of held difference, both saturated, and its charge-zero fit landed 63 ns away. The second run was aimed from that fit and the bench could not measure the gains.

## Cause
The bench aims each level from the instant at which samp falls. The rebuilt detector samples on its bottom plates, which open three gates after samp falls (241 ps at tt), when ph_s has already fallen through the replica level.

## Fix
The bench reads the detector's bottom-plate net where the cell has one, takes the delay from each samp fall to its fall, and adds it to the predicted zero. The first levels at tt then fell 35 and 210 mV from zero, and the second run bracketed the charge zero. A cell without that net keeps the old aim.
