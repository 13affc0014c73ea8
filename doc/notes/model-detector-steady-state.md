# Model: detector gains from one sample

The model bench took the detector's gains from single samples, each from the hold's DC state. At tt and N = 18 that put zero held difference 186 ps before the ph_d rise, with a held gain of 8.7 mV/ps and a charge gain of 1.38 fC/V. A run that kept sampling at one offset showed that the main hold then settles to a level 0.8 V higher, so the loop sees a different detector.

## Cause
The main hold keeps a large part of its previous level at each sample, and from its DC state near 0 V the first samples climb for five or more cycles. The fitted memory is about 0.55 at tt, far above the 0.07 to 0.18 expected, and the steady zero of the held difference lies near 118 ps, about 70 ps from the single-sample zero. In steady state the held gain follows the ph_s slope at the crossing (13.8 against 13.7 mV/ps), and the charge gain is about twice the single-sample figure.

## Fix
The bench now predicts the steady zero from the ring's own ph_s waveform and the settled dummy level, holds two offsets about it for eight reference cycles each, and fits every kept cycle to v[n] = α·v[n−1] + (1 − α)·g·(x[n] − x0). The fit gives α, the held gain and the zero even where a level has not fully settled. The charge at zero held difference is the intercept of the charge a cycle against the held difference.
