# Ring bench start-up

## What failed
Transient runs started with uic showed no oscillation for the first 45 ns at low vctrl, so the frequency measures failed.

## Cause
With uic every node starts at zero. The starving mirrors' gates (several hundred square microns of gate area) were charged only by the 20 to 30 uA reference, so the bias took tens of nanoseconds to settle.

## Fix
The bench solves the operating point and holds one ring node at 0 V with .ic (no uic). The bias nets start settled, and the ring starts from the forced node at once.
