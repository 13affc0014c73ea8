# Loop bench: preset offsets on vctrl

## What failed
`make preset_offsets` ran the loop bench at tt with vctrl of both closed runs preset off the equilibrium by 0, +1, -1, +2 and -2 mV (five `signoff sim signoff/pll.toml loop --corner tt -j 2` runs on d952455 side by side, each into build/preset_offsets/). The figures should not move with the preset. They do.

| Preset offset (mV) | 0 | +1 | -1 | +2 | -2 |
|---|---|---|---|---|---|
| loop.locked | 1 | 0 | 0 | 0 | 0 |
| Settling run spread over the last 20 cycles (ps) | 1.03 | 5.18 | 3.44 | 10.50 | 6.25 |
| Settling run period error (ppm) | 2.4 | 13.5 | -8.4 | 28.2 | -17.5 |
| Settling run start from its lock point (ps) | 31.3 | -12.3 | 74.6 | -56.7 | 117.5 |
| Transistor run, first and tenth closed error (ps) | 36.0, 3.8 | -12.7, -34.5 | 81.0, 19.7 | -80.3, -111.1 | 141.6, 41.5 |
| agreement (% of the step) | 10.9 | 105.3 | 40.8 | 324.5 | 68.1 |
| inwin high in the last 64 cycles | 64 | 64 | 64 | 64 | 64 |

The 0 mV run repeats the clean-clone CI run's figures at tt exactly.

## Cause
A preset 1 mV off puts the ring about 330 kHz (370 ppm) off N times 50 MHz at tt. The ring drifts about 7 ps a reference cycle from the preset on, so the first closed sample lands 43 to 44 ps from where it was aimed, and once the loop closes it must also move vctrl by 1 mV through the filter's slow zero (265 kHz), which leaves a frequency ramp in the settling run's last 20 cycles. The model is started at the transistors' first closed error but at its own exact lock frequency, so it has no such ramp to follow.

## Fix
The bench's equilibrium search stops within 50 ppm. In the CI run on c819a81 the transistor deck's presets lay 7 / 17 / 49 ppm from N times 50 MHz at tt / ss_hot / ff_cold, 0.02 / 0.07 / 0.11 mV, a tenth or less of the smallest offset run here. Their own effect on the figures was not measured. Two steps would make the bench robust: give the model the same vctrl offset as the transistors, and take the equilibrium vctrl from the held cycles' own drift before the loop closes.

The first step is in the bench: the behavioural deck starts vctrl and C1 as far off its own lock point as the transistors' preset is (parameter voffset, 0 in every CI run, so the CI figures do not move). The +1 and -1 mV runs were repeated with it (`LOOP_PRESET_OFFSET_MV=1` and `-1`, `signoff sim signoff/pll.toml loop --corner tt -j 2`, sim on 20f37ed):

| Preset offset (mV) | +1 | -1 |
|---|---|---|
| agreement without voffset (%) | 105.3 | 40.8 |
| agreement with voffset (%) | 6.9 | 102.8 |
| agreement against the settling run with voffset (%) | 31.3 | 69.8 |
| Transistor run, first and tenth closed error (ps) | -12.7, -34.5 | 81.0, 19.7 |
| loop.locked | 0 | 0 |

The model now follows the transistors' ramp at +1 mV. At -1 mV it does not: the four held cycles drift the first closed sample to 81 ps, outside the detector's linear range, and the equilibrium that the memory fit reads from held cycles that drift is itself off. The second step, an equilibrium taken from the held cycles' drift, has not been tried. The settling run stays unlocked at both offsets, because 1 mV must still leave C1 through the filter's zero.
