# Detector bench: main run stopped on a time step at ff_cold

## What failed

At ff_cold the detector bench's main run stopped at 1.029 us with "Timestep too small" at the branch of the source that holds the detector's vctrl. The sweep before it had run (zero near 174.6 ps, 4.40 mV/ps, ring advance 20.1908 ns a cycle, pulse delay 610.2 ps), so no ff_cold figure of the main run exists.

## Cause

Not found yet. The stop falls in the part of the run where codes and ratios change between cycles and the sampling instant had drifted far from the zero, so the output units were steering their full current while the gain and ratio switches moved.

## Fix

Open. Slower edges on the bench's code sources, or a small series resistance between the detector's vctrl and its source, are the first things to try.

The reworked bench changes codes only between cycles near zero held difference, half a reference period before the edge, and its ff_cold run ended without a time-step stop (note detector-bench-time-out). The cause of the stop is still unexplained.
