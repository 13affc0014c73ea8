# Detector: window comparators could not swing their outputs

## What failed

In DC sweeps of the held difference at tt, the lower comparator's output reached only 0.89 V at -0.7 V, below the trip of the inverter behind it, and the upper comparator tripped at +0.35 V instead of +0.5 V. In the first transient, the dummy pair gate drifted by 90 mV over a cycle while the upper comparator resolved slowly near its threshold.

## Cause

Each comparator took its output from the drain of the input device whose source follows input_main. A pmos input at 0.06 V holds its source near 0.6 V, so its drain cannot rise above that, and an nmos input at 1.3 V holds its drain above about 0.8 V. The first tails (one bias unit, w=4 l=2) also ran in triode under input devices of w=2, whose gate-source voltage was 0.6 to 0.7 V. As the output moved, the input devices' gate capacitance carried the swing back onto the holds.

## Fix

The input devices are w=10 l=0.5 low-Vt devices on half-unit tails (w=2 l=2 for the nmos pair, w=4 l=2 from tb for the pmos pair), so both tails stay saturated. Both input drains sit on diodes, and the decision is made on a separate mirror node, upper or lower, whose swing does not reach the inputs. The loads are wide (w=8 and w=4 at l=1) so that the input devices stay saturated near the thresholds. In DC runs with RW = 500 kOhm the thresholds were +0.545 / -0.515 V at tt, +0.538 / -0.556 V at ss_hot and +0.528 / -0.511 V at ff_cold, so RW was cut to 465 kOhm.
