# Divider mode path at ss_hot

## What failed

At ss_hot the divider lost the divide-by-3 of the first stage from about 1.5 GHz (N = 17 and 19 counted one short).

## Cause

The mode window of the first stage has two input periods to propagate. It runs from the input edge through the first stage (140 ps), the qan0 inverter (180 ps), the second stage (400 ps), the three-input NAND (300 ps) and the first stage's input latch (280 ps). That is 1.3 ns against 1.33 ns at 1.5 GHz.

## Fix

The second stage is now sized like the first (nfet 0.65, pfet 1.3), and the NAND's nfet stack is 1.0 wide. With these, ss_hot counts correctly up to 1.52 GHz against a test frequency of 1.25 GHz. The path stays the limit of the divider at every corner, so keep it short when the block is drawn.
