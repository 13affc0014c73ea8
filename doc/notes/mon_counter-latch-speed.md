# Counter flip-flop too slow at the input rate

## What failed

The first counter had sixteen identical static master-slave toggle flip-flops (transmission-gate latches with NAND clear). At tt it counted 9 of 9 pulses at 0.3 GHz but only a few of 20 at 1.85 GHz, and the master latch of the first bit stopped at mid-supply.

## Cause

Each latch passes its level through a transmission gate into about 13 fF (the next gate, the 5 fF wire estimate and the junctions). The kit's pfet is weak, so the gate passes a high level slowly and the latch took about 250 ps per half cycle at tt. The toggle loop needs a latch delay well under half the input period (270 ps at 1.85 GHz, 200 ps at 2.5 GHz). Upsizing the gates to 0.84 and 1.68 um was not enough.

## Fix

The first two bits are now true single-phase clocked toggle stages sized like the divider's first stage, which runs at 2.32 GHz at ff_cold. Bits 2 to 15 stay static, because they run at a quarter of the input rate or less, and their latch input gates have a 1.68 um pfet so that they pass a full high level at ss_hot. The dynamic bits hold for microseconds with the clock stopped, which is far longer than the logic takes to read the count.
