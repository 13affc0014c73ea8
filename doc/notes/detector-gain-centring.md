# Detector: gain code centred on the steady-state loop gain

## What failed
The rebuilt steered detector went into the loop with 60 and 62 units in its main and dummy diodes. The model bench at tt, with the steady-state detector measurement, gave a held gain of 5.51 mV/ps and a gm of 3.33 uA/V at code 8 and N = 18, so the loop ran at 3.8 to 4.7 MHz with 50.6 to 54.8 deg of phase margin, against 1.5 to 4.5 MHz and 55 deg.

## Cause
The cell was sized from DC runs with the pair gates held (2.89 uA/V at code 8) and a held gain of about 3.5 mV/ps from its own bench, a product of about 10 against the 11 that the loop wants at code 7.5. In steady state the held gain is 5.5 mV/ps and gm is 15 % above its DC figure, so the product was 18. The hold also keeps about 0.38 of its previous level, which costs phase at a high crossover.

## Fix
The diodes set the output ratio of every unit, so gm scales with them at every code and N alike. Three sizes were run through the model bench (`signoff sim signoff/pll.toml model --corner CORNER -j 1`, sim, schematic, N = 16, 18 and 20 and both ends of the middle third of the band at N = 18).

| Diode units | gm at code 8, N = 18, tt (uA/V) | Bandwidth (MHz), tt / ss_hot / ff_cold | Phase margin (deg), tt / ss_hot / ff_cold |
|---|---|---|---|
| 60 and 62 | 3.33 | 3.82 to 4.68 / not run / not run | 50.6 to 54.8 / not run / not run |
| 96 and 99 | 1.66 | 1.78 to 2.27 / 1.13 to 1.72 / 1.87 to 2.93 | 60.3 to 61.1 / 61.5 to 62.1 / 58.6 to 59.6 |
| 78 and 81 (kept) | 2.31 | 2.56 to 3.26 / 1.40 to 2.17 / 2.47 to 3.92 | 57.1 to 59.5 / 60.4 to 62.5 / 56.0 to 59.3 |

With 78 and 81 units every case meets both rows except N = 20 at ss_hot (1.40 MHz). The fitted model, scaled by hand, shows that no common gain meets both that case and the phase margin at ff_cold's low band end: 7 % more gain gives 1.5 MHz at ss_hot but 55.0 deg at ff_cold. The spread comes from the calibration. It counts Kvco as a secant from vmid to vcal (250 MHz/V in band 6 at ss_hot), while the N = 20 lock point at 1.07 V lies where that band flattens (199 MHz/V). A calibration step nearer the lock point, or a smaller C2 for more margin at the top, are the next steps.
