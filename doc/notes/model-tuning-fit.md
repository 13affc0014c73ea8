# Model: tuning curve fit

## What failed
A cubic fit of a band's frequency against vctrl (nine points from 0.4 to 1.4 V) left residuals of 0.3% at tt. Its slope at the lock point of N = 18 was 467 MHz/V, while a spline through the same points gave 460 MHz/V and the slope near 0.7 V differed by 8%.

## Cause
The curve is S-shaped. Below about 0.6 V the floor current of the bias units holds the frequency, and above 1.2 V the ring's own speed flattens it, so a cubic bends in the wrong places.

## Fix
The fit is of fourth order, with residuals under 0.1% at tt, and the OpenVAF ring carries the same polynomial (kvco, kvco2, kvco3 and kvco4 about the lock point).

## Note
Each vctrl step is held for 14 ns and measured over its last 7 ns. The V-to-I node settles with a time constant of about 4 ns, so a rising staircase reads about 0.4% low, which is the same as moving vctrl by about 10 mV. The slope, and with it the loop gain, is not affected, but the lock points that the bench prints sit about 10 mV above the true ones.
