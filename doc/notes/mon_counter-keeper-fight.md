# Keepers on the dynamic counter bits

## What failed

With keepers on the dynamic bits, bit 1 toggled once and stuck at 1 at tt, and bit 0 glitched (a count edge followed by its reverse 64 ps later) at 1.85 GHz. At ss_hot bit 0 never toggled.

## Cause

The pull-down keeper on node b was gated by the old q. At the rising edge that must take q from 1 to 0, b has to stay high, but that keeper discharged it before q could fall, so q stayed high. The clocked keeper on q took its enable from a local inverted clock, which lags the clock, so for about 50 ps after each rising edge it fought the output stage.

## Fix

Both keepers on q and the pull-down keeper on b were removed. Bit 1 keeps a weak long-channel pull-up on b, which only holds b high while q is low and never fights a toggle. The clear forces q low in both dynamic bits, and in bit 1 it also forces a low and b high, because bit 1's clock is high while bit 0 is cleared.
