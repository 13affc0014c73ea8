# Detector: window comparators trip beyond +-0.6 V

## What failed

inwin stayed high at +0.6 V of held difference at tt in the first steered attempt. With static held levels (detector testbench, second attempt, schematic) it stays high from -0.52 V to +0.66 V at tt and from -0.53 V to +0.63 V at ff_cold, and at ss_hot it reads low only at -0.51 V. The rows at +-0.6 V therefore fail, and the testbench cannot fit the thresholds, so no window figure is printed. In the ring-driven sweep at ff_cold the upper comparator tripped between +0.67 and +0.91 V.

## Cause

Each comparator's preamplifier has a gain of only about 0.06 V/V from the held difference to its diode loads (cx, cy), because the 400 kOhm degeneration turns 0.1 V into 0.25 uA and a diode at 5 to 10 uA has about 100 uS. In the upper comparator at tt, cx - cy was +30 mV at zero held difference and -5 mV at +0.62 V, and the latch still resolved below the threshold at +0.62 V. The signal pair's low side also ran its tail in triode (its source at 0.15 V), so the transfer depends on the replica level, which at tt sits about 25 mV below the window reference wref2 that it is compared against.

## Fix

Not fixed. Two attempts failed:

- Cross-coupled loads at 0.75 of the diode raise the differential gain, but the reference pair's 1.25 uA then pushed cx - cy to 170 to 290 mV at zero held difference, nonlinear in the held difference, and the upper comparator still had 10 mV left at +0.57 V. They were removed.
- Signal and reference nmos pairs of the upper comparator at w=8 instead of 2 lift the sources off the tails. They are kept, but the threshold stayed above +0.63 V at every corner.

The next attempt should give each comparator a preamplifier with a gain of at least 1 (resistive or current-source loads with a common-mode feedback), reference the window ladder to the replica level instead of vdd, and check the latch's input-referred offset with the kickback from its clock.
