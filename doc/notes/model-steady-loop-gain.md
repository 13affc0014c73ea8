# Model: loop gain of the first-cut detector in steady state

With the detector measured in steady state, the model bench at tt gives a bandwidth of 4.75 to 5.42 MHz and a phase margin of 35.9 to 41.2° over the five cases, against 1.5 to 4.5 MHz and at least 55°. The single-sample measurement had given 1.32 to 1.43 MHz and about 65°.

## Cause
At its charge zero, 36 ps from zero held difference because of −1.65 fC a cycle of offset charge, the first-cut detector has a held gain of 12.7 mV/ps and a charge gain of 3.6 fC/V, against 8.7 mV/ps and 1.38 fC/V from single samples. The loop gain is therefore about 3.8 times the earlier figure. The hold keeps 0.53 of its previous level at every sample, and that lag costs about 24° at a 3 MHz crossover. The transistor loop's own settling (2 ps in 0.36 us at tt in the loop bench) agrees with a fast loop rather than with a 1.4 MHz one.

## Fix
None in the model, which now reports the detector as the loop sees it. The steered detector with its gain code and an offset charge within 0.05 fC is the fix, and its sampler must keep far less of its previous level. Until it lands, the bandwidth and phase_margin rows miss at tt (model bench, tt, `signoff sim signoff/pll.toml model --corner tt -j 1` on the cells of main).
