# First counter bit at ss_hot

## What failed

Once the selector passed clock pulses at ss_hot, a short deck of the two blocks at 1.523 GHz counted 14 of 16 full pulses on clk, and with an earlier selector sizing 8 of 16. The first bit missed the first pulses of a window and then toggled late, and its q node sat near 0.55 V between pulses.

## Cause

The first bit is a single-phase clocked toggle stage, and its q node is driven only while clk is high, which at ss_hot lasts about 250 ps of the 657 ps period. The evaluating nfets of w=0.65 let b fall about 150 ps after the clock edge, and the q pfet of w=1.3 then raised q, with the carry inverter and 10 fF of wire on it, to only about 1.0 V before clk fell. The pull-down pair of w=0.65 likewise took q from 1.63 V to only 0.55 V. With q at a half level the sampling stage was left undecided, so the next edge sometimes reset q instead of toggling it.

## Fix

The evaluating nfets and the q pull-down pair are w=1.3, and the q pfet is w=1.95. In the short deck at ss_hot, b falls within about 100 ps of the clock edge, q reaches 1.6 V within the high phase and falls to the rail, and every window counts exactly the pulses on clk. The stage's low-phase devices are unchanged, so the short low phase at ff_cold (about 190 ps) is not affected.
