# Model: bandwidth under the row

## What failed
The model bench at tt puts the closed-loop bandwidth at 1.32 to 1.43 MHz over its five cases, under the 1.5 MHz of the bandwidth row. The phase margin is 65°, and the crossover sits near 0.95 MHz against the planned 1.6 MHz. At ss_hot the bandwidth is 0.54 to 0.61 MHz with a margin of 56 to 59°, and at ff_cold it is 1.74 to 1.94 MHz with a margin of 64°.

## Cause
The transconductor delivers 1.38 fC per volt of held difference in a gate of two ring periods at N = 18, which is 0.62 uA/V. The detector testbench gives 0.88 uA/V, and the plan wants about 1.0 uA/V at the middle gain code. The held gain against the ring's own ph_s is 8.7 mV/ps, under the planned 10 mV/ps. Kvco at the lock point is 465 MHz/V, above the 374 MHz/V middle of the gain code's range, which makes up only part of the loss. The product Kd · Kvco is about 0.67 of the design centre.

The present detector also delivers about −0.97 fC a cycle at zero held difference. By the linear fit the transistor loop then locks about 80 ps from the point where these gains are measured, so its own gains may differ from the model's.

Over the three corners Kd · Kvco spreads 6.8:1, from ss_hot at N = 20 (Kvco 263 MHz/V, held gain 6.4 mV/ps, gm 0.56 uA/V) to ff_cold at N = 16 (595 MHz/V, 8.1 mV/ps, 0.66 uA/V). Within one corner it spreads at most 1.17:1 over N and the middle third of the band.

## Fix
Not closed here. The gain code of the redesigned detector is meant to set Kd · Kvco to its centre at every corner, and the model bench then measures the gains at the code that the calibration rule picks. The bandwidth is left as measured.
