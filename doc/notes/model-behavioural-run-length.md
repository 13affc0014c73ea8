# Model: behavioural step run past 3000 cycles

## What failed
A 4 us behavioural step run at tt, with the fitted parameters and C1 a quarter of its value, stopped advancing at 3.845 us. ngspice wrote thousands of points at one time stamp, and the waveform reader refused the file because its time did not increase.

## Cause
The OpenVAF ring integrates its phase without wrapping, so that the phase stays smooth. After about 3500 cycles the phase carries too few significant digits for the output's 10 V/ns edge, and the time-step control collapses on an edge. The ring model was written for runs of up to 3000 cycles.

## Fix
The model bench keeps the step run at the deck's 2.5 us (2250 cycles at 0.9 GHz). At ss_hot the behavioural loop has not settled within that time, so its lock point, and with it the comparison with the linear loop, is less certain there.
