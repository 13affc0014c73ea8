# Ring tuning curve shape

## What failed
A plain nfet_01v8 on vctrl, in parallel with bias units, gave an S-shaped curve. Below about 0.6 V the transistor was off and the frequency hardly moved, so f(0.9 V) sat low in each band and Kvco in the middle was far above the average slope.

## Cause
The nfet threshold (about 0.5 V) is inside the usable vctrl range, and its square law makes the current convex above threshold.

## Fix
The V-to-I transistor is an nfet_01v8_lvt (w=2 l=2) with a res_high_po source resistor. The lower threshold moves the turn-on to the bottom of the range, and the resistor makes the current nearly linear in vctrl. Three bias units (30 uA) set the floor, so f(0.9 V) sits near the middle of each band on a log scale at every corner.
