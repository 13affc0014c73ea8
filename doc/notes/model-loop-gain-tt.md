# Model: bandwidth under the row at tt

## What failed
The model bench at tt puts the closed-loop bandwidth at 1.32 to 1.43 MHz over its five cases, under the 1.5 MHz of the bandwidth row. The phase margin is 65°, and the crossover sits near 0.95 MHz against the planned 1.6 MHz.

## Cause
The transconductor delivers 1.38 fC per volt of held difference in a gate of two ring periods at N = 18, which is 0.62 uA/V. The detector testbench gives 0.88 uA/V, and the plan wants about 1.0 uA/V at the middle gain code. The held gain against the ring's own ph_s is 8.7 mV/ps, under the planned 10 mV/ps. Kvco at the lock point is 465 MHz/V, above the 374 MHz/V middle of the gain code's range, which makes up only part of the loss. The product Kd · Kvco is about 0.67 of the design centre.

The present detector also delivers about −0.97 fC a cycle at zero held difference. By the linear fit the transistor loop then locks about 80 ps from the point where these gains are measured, so its own gains may differ from the model's.

## Fix
Not closed here. The gain code of the redesigned detector is meant to set Kd · Kvco to its centre at every corner, and the model bench then measures the gains at the code that the calibration rule picks. The bandwidth is left as measured.
