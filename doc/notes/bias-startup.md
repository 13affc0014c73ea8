# Bias start-up lock-up

## What failed

With a stronger start-up pull-up (pfet w=0.42 l=4) the bias settled at 2.3 uA at tt and 1.9 uA at ff_cold instead of 10 uA. The kick node stayed at 1.7 V, so the injector stayed on and held pbias and nbias together near 0.64 V.

## Cause

The sense device (nfet w=1 l=1) carried less than the pull-up current at that nbias, so it never pulled kick low. The injector (w=1 l=0.5 with 1 V of gate drive) then acted as a short between pbias and nbias, which is a stable state of its own.

## Fix

The sense device is now w=2 l=0.5, which carries tens of microamperes at the working nbias, and the pull-up is back to l=8 (under 1 uA). Kick falls to about 20 mV once the core runs, at every corner. The start-up bench checks the final unit current, so this state shows up as a wrong iu_ua.

This start-up later locked up the same way at -40 C with high resistance, and it has since been replaced by one that senses pbias (see the note Bias start-up at the corner crossings).
