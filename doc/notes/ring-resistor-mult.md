# Ring: res_high_po ignores mult

## What failed

The first cut of the degenerated floor source put its 2.5 kOhm as one res_high_po_0p35 instance with l=22.4 and mult=10, ten strips of the replica's 25 kOhm in parallel. The ring_noise testbench's operating point at tt then gave a floor of 14.6 uA instead of about 100 uA, 0.338 V across the resistor, and a reference current of 78 uA instead of 160 uA.

## Cause

The kit's res_high_po subcircuits take mult, but the model uses it only to scale the mismatch of the head and body resistors, never to put strips in parallel. The instance stays one strip of about 23 kOhm, which is what 0.338 V over 14.6 uA gives.

## Fix

The floor's degeneration is ten separate instances of the replica's strip (Xmof0 to Xmof9), and the boost replica's is likewise ten (Xkr0 to Xkr9). The floor then runs at 97 uA at tt with 0.226 V across the strips, matching the replica's 0.226 V. Check the operating point whenever a kit resistor carries mult.
