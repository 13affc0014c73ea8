# Detector: doubled pair current ran the pair out of headroom at ss_hot

## What failed

To make the unit mirrors settle faster within the gate, the pair tails were doubled to 40 uA a side with the degeneration at RBASE = 122 kOhm. At ss_hot the charge a cycle then grew from 0.65 fC at +53 mV of held difference to 20 fC at +0.7 V, and the slope near zero was about 9.6 fC/V, 30 % above the DC gm of 3.24 uA/V. The sampling instant also ran away toward positive held differences by 13 to 22 ps a cycle (detector bench at ss_hot, run outside signoff).

## Cause

The pmos pair's sources sit one source-gate voltage above input_main. At 40 uA that voltage is larger, and at 1.71 V the main side's tail leaves saturation once input_main is about 0.15 V above the replica level. The main side's current then collapses instead of falling by the held difference over the degeneration, and the output runs to the units' full current.

## Fix

The tails are back at 20 uA (xtail1 and xtail2, four w=4 l=2 units each). The fold keeps its 32 stacks, which doubles the fold current and speeds up the pmos diode pq.
