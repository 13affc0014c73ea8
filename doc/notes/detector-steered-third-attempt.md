# Detector: steered transconductor, third attempt

## What failed

The second steered transconductor missed its charge at zero held difference at code 15 at ss_hot (+0.166 fC) and ff_cold (-0.138 fC), and at code 8 by about 0.01 fC at tt and ff_cold, against +-0.05 fC. Its gm x k/N varied by 12 to 18 % over N = 16, 18 and 20 against 5 %, and gm was about three times the DC figure. The held gain read 2.7 to 5.3 mV/ps against 10 mV/ps +-15 %, and inwin stayed high beyond +-0.6 V (see the note on the second attempt and the note on the window threshold).

## Cause

Every figure below comes from the static part of the detector testbench on the schematic. Runs that list fewer configurations used the testbench's own static plan cut down to those ratios and codes, with six warm-up cycles.

### gm against N

The second attempt blamed the minimum steering switches, whose resistance near mid-rail left the output node up to 14 mV from the dump node. That was tested first. Switches of about 1.6 kOhm at tt (nfet_01v8_lvt w=2 and pfet_01v8_lvt w=1 l=0.35 on each side) held the output node within 0.2 mV of vctrl through the gate, but gm over N did not improve and the larger channel charge moved about -0.94 fC into vctrl at the falling edge of the gate.

| Steering switches (tt, code 8) | gm at N = 16, 18, 20 (uA/V) | gm k/N flatness | Charge at zero held difference, N = 18 |
|---|---|---|---|
| minimum, second attempt | 3.30, 2.93, 3.42 | 14.7 % | -0.058 fC |
| lvt, about 1.6 kOhm | 2.44, 2.70, 3.54 | 10.7 % | -0.94 fC |

The resistance of the switches was therefore not the cause, and the minimum switches were kept. The cause is the degeneration resistor. Its 1.25 MOhm of res_high_po at N = 18 is about 2300 squares of 0.35 um poly, which carry a few tens of femtofarads to the substrate along their length. When the pass switches give the pair its new held difference, 1.4 ns before the gate opens, the pair's sources step and the distributed line charges through its own resistance for several nanoseconds, so an extra current that follows the held difference but not N flows during the gate. With ideal resistors of the same values in place of the kit's, gm k/N was flat within 0.77 % (2.16, 1.94 and 2.39 uA/V at N = 18, 16 and 20).

### Charge at zero held difference

One kept cycle at zero held difference (tt, code 8) showed the dump node 2 mV below vctrl, and the output node (about 50 fF) carried it into vctrl at every gate, about -0.06 fC. In the dump follower the pmos mirror held bm near 0.75 V while dump sat at 0.9 V, so the two input devices ran at drain voltages 0.14 V apart and their drain-induced barrier lowering gave the offset. DC runs of the follower alone gave dump - vctrl at vctrl = 0.9 V of -1.8, -1.0 and -2.0 mV at tt, ss_hot and ff_cold.

The misses at code 15 at ss_hot and ff_cold were checked against the unit mirrors. With the gate held high and the pair's gates at the same level (DC, vctrl = 0.9 V), the net unit current into vctrl was -0.3, -0.9 and -1.7 nA at codes 0, 8 and 15 at tt, 6.7, 4.1 and 1.8 nA at ss_hot, and 2.0, 1.2 and 3.6 nA at ff_cold, under 0.015 fC a gate, so the units and their cascodes match and have headroom at every code. The charge came from the testbench instead. Its kept cycle at zero held difference was the second after a change of ratio or gain code, and the change had not settled by then. At ss_hot and code 15 that cycle read +0.083 fC and the charge at zero held difference +0.068 fC. With one more cycle at the first level after each code change, the same cell's three cycles after the change read +0.31, +0.03 and -0.018 fC, and the charge at zero held difference +0.008 fC.

## Fix

| Change | Reason |
|---|---|
| Degeneration resistors at half their length (443, 41.5, 78 and 140.5 kOhm), pair tails at 20 uA, and the mirror diodes and the fold copy at 40 units instead of 20 | The distributed resistor line settles four times faster, within the 1.4 ns between the pass switches and the gate. The unit current stays 0.5 uA, and gm is unchanged because the mirror ratio halves with the resistor |
| Bypass switches of the degeneration at w=4 | They stay under 5 % of the shorter segments |
| Dump follower mirror xb3 and xb4 as pfet_01v8_lvt w=5.5 l=2 | bm sits near 0.9 V, so both input devices see the same drain voltage at vctrl = 0.9 V. dump - vctrl at 0.9 V is +0.1, -0.6 and +1.2 mV at tt, ss_hot and ff_cold |
| The testbench spends one cycle at the first level after each code change (CODE_SETTLE) | A code change is not an operating condition, so its settling is kept out of the kept cycles |

Half-size dummies on the pass switches were also tried at ss_hot. They gave +0.015 and +0.003 fC at codes 8 and 15 against +0.012 and +0.008 fC without them, so they were not kept.

The follower still moves with vctrl by about -15 mV per volt (+8.8 mV at 0.5 V and -6.1 mV at 1.3 V, tt), so the charge at zero held difference depends on where the loop holds vctrl. Each corner's band keeps vctrl near 0.9 V.

## Results

The detector testbench ran through signoff sim on the schematic at each corner (commit e6528a6, N = 18 and code 8 unless a row says otherwise). Charges at zero held difference are the intercepts of a line through the kept cycles at 0 and +-0.1 V of step.

| Figure | tt | ss_hot | ff_cold | Target |
|---|---|---|---|---|
| Charge at zero held difference (fC) | +0.004 | +0.030 | -0.026 | +-0.05 |
| same, code 0 (fC) | +0.004 | -0.001 | -0.004 | +-0.05 |
| same, code 15 (fC) | -0.008 | +0.038 | -0.071 | +-0.05 |
| same, N = 16 and N = 20 (fC) | -0.027, -0.023 | +0.003, -0.059 | -0.022, -0.130 | +-0.05 |
| gm at N = 16, 18, 20 (uA/V) | 1.87, 1.89, 2.39 | 1.88, 1.84, 2.23 | 1.52, 1.55, 2.54 | in proportion to N |
| gm k/N, largest deviation from the mean (%) | 7.6 | 7.6 | 23.6 | 5 |
| gm at code 0 and 15 (uA/V) | 0.84, 3.03 | 0.72, 2.82 | 0.57, 2.62 | |
| Held gain, ring-driven (mV/ps) | 5.3 | 4.1 | 2.7 | 10 +-15% |
| Pass ratio | 0.88 | 0.93 | 0.82 | |
| Charge at zero held difference, ring-driven sweep (fC) | -0.010 | +0.108 | +0.293 | |
| inwin | high from -0.43 to +0.66 V, low at -0.52 V | high from -0.43 to +0.68 V, low at -0.51 V | high from -0.53 to +0.63 V | high at 0 and +-0.4 V, low at +-0.6 V |

The charge at zero held difference now meets +-0.05 fC at codes 0, 8 and 15 at tt and ss_hot and at codes 0 and 8 at ff_cold. It misses at code 15 at ff_cold, where the shorter run with the same cell and testbench read -0.003 fC, and at N = 20 at ss_hot and ff_cold. gm k/N misses at every corner. In the shorter runs at tt (six warm cycles, no settling cycle after a code change) it was 3.4 % and 3.8 %, but in the full testbench N = 18, which is measured first, reads about 10 % below N = 16 and N = 20 at tt and ss_hot, and at ff_cold one kept cycle at N = 20 (-0.556 fC at -72.5 mV against +0.296 fC at +76.8 mV) sets both the N = 20 gm and its charge. Kept cycles with the same level and code differ by a few hundredths of a femtocoulomb from run to run, which is as large as the target, so single kept cycles are not enough to decide it. A shorter run at tt with the same cell and testbench but the ratios in the order 16, 18, 20 and 18 read 1.88, 1.99 and 2.39 uA/V, a flatness of 4.5 %, so about half of the tt miss comes from measuring N = 18 first, while the cell is still settling from power-up. The sampler lag measure still does not apply to the bottom-plate sampler (-11.5 ps at tt, 29.1 ps at ss_hot, not measured at ff_cold), and the lock offset read +4.3, +43.6 and -24.3 ps.

## Open

- gm k/N over N, and the spread of single kept cycles. Averaging several kept cycles at each level, or more warm-up cycles ahead of the first configuration, should come before any further change to the cell.
- The window comparators need a preamplifier with a gain of at least 1 (see the note on the window threshold). They were not reworked.
- The held gain is set by the slope of ph_s at the sampling instant and by the pass ratio. It was not reworked, and the ring-driven sweep that reads it still depends on the previous cycle's hold.
- gm at code 8 and N = 18 is about 1.9 uA/V, twice the 1.0 uA/V of the architecture, so the gain code must be recentred before the cell enters the loop.
- Beyond about -0.3 V of held difference the charge a cycle no longer grows with the difference (-0.47 fC at -258 mV and -0.22 fC at -318 mV, tt), while it reaches 2 to 3.4 fC on the positive side.
