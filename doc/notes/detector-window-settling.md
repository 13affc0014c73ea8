# Detector: window flag too slow

## What failed
With held differences of +-0.2 V the window flag was still low 16 ns after the sampling pulse, although a DC sweep showed it high for differences up to +-0.25 V.

## Cause
Each comparison node is pulled up by a pmos copy of one side's current and down by an nmos copy of the other's. The first sizing used 8 and 12 units of the 62.5 nA output unit, so the net current near the threshold was well under 0.5 uA into about 20 fF of drain and wire capacitance, which needs tens of nanoseconds to cross the inverter threshold.

A second attempt drew the branches as single wide devices (w=16 and w=24) to keep the drain capacitance down. The flag then stayed low everywhere, because a w=0.5 unit and a w=16 device have different thresholds in this PDK and the 1.5:1 ratio was lost.

## Fix
The comparison branches carry four times the current, as 32 and 48 fingers of the same w=0.5 l=0.5 unit as the mirrors. Read the flag just before the next sampling pulse, as the logic does. The settling time of this version has not yet been confirmed in the transient testbench.
