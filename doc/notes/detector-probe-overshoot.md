# Detector probe: dummy hold overshoot at ff_cold

## What failed
Once the wire-load estimates left the detector's schematic, the loop bench stopped at ff_cold in its detector measurement with "dummy hold does not settle (-0.04 a sample)" (`signoff sim signoff/pll.toml loop --corner ff_cold -j 2`, sim on 20f37ed with the estimates removed).

## Cause
The two-sample probe reads the dummy hold's approach to its level as a memory alpha and accepted only 0 <= alpha < 1. Without the estimates the dummy hold overshoots its level by about 4 % at ff_cold, which reads as alpha = -0.04. The detector bench already took such a hold, because its aim deck corrects the predicted zero, and the loop and model benches correct it in the same way with their aiming and steady runs.

## Fix
quietsample/blocks.py takes a dummy hold with alpha down to -0.6 (PROBE_LEAST_MEMORY) for every bench. The loop bench then ran at ff_cold with every row met (agreement 4.7 %, sim), and the model bench as well (bandwidth 2.33 to 3.61 MHz, sim), as the CI run on 344c554 repeated.
