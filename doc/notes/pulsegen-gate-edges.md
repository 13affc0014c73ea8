# Pulse generator: gate short by 50 ps

## What failed
The gate measured 0.956, 1.954, 2.958 and 3.956 ring periods for k = 1 to 4 at tt.

## Cause
In a TSPC flip-flop the output rises two stages after the clock edge (the precharged node discharges, then the output pfet pulls up) but falls one stage after it, through the clocked nmos pair. The gate therefore opened about 50 ps late and closed on time.

## Fix
The output nmos pair of the gate flip-flop is w=0.7 against a w=2 pfet, which slows the fall to match the rise. The gate is within 0.02 of k ring periods at tt, ss_hot and ff_cold. Only the gate flip-flop needs this; the other state bits feed logic.
