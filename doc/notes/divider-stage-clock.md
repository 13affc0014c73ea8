# Divider stage clock too slow

## What failed

At 1.45 GHz and tt the divider counted 16 for N = 17 and 18 for N = 19, so the first stage never divided by 3.

## Cause

The inverter that makes qan0, the clock of the second stage, was w=0.42 and 0.84. With its wire estimate and the second stage's clock gates it took about 500 ps to rise, so the second stage switched almost one input period late. Its mode window then opened after the first stage had already sampled it.

## Fix

That inverter is now w=1.2 and 2.4. The wire estimate counts one fanout per gate or flip-flop rather than one per transistor stage, which matches how the cells will be drawn (the clock of a flip-flop is one short local route).
