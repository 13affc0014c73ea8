# Runt on clk when the window closes

## What failed

In the counter testbench at tt and 1.853 GHz, clk carried one partial pulse just after each window closed (peaks of 0.28, 0.32 and 0.50 V, 49 to 105 ps wide, at 66.6, 166.4 and 266.2 ns). The counter did not count them, so every count was right, but the testbench counts any excursion above 10% of the supply that does not reach 90% as a failure.

## Cause

The enable flip-flop's output falls about 300 ps after the falling edge of the selected clock, and at tt the clock is low for only about 300 ps of its 540 ps period. The NAND that forms clk therefore sees enable still falling while the clock is already rising, which is the runt that the retiming is meant to prevent.

## Fix

The clock reaches the NAND through two more inverters (pickd), and the enable flip-flop's falling output was made as fast as its rising one, so enable now changes near the middle of the NAND's low phase. The counter testbench shows no runt at tt, ss_hot or ff_cold (the note on the selector's third attempt).

## At ss_hot

With the same cells the testbench at ss_hot (1.523 GHz) stopped with an error, because no clock edge reached clk. The retiming clock sync_ck swung only between 1.04 and 1.74 V. The three-state nfets were reduced to w=0.84 to even out the duty at ff_cold, and the retiming flip-flops' clock load grew with their larger input gates, so at ss_hot the merge node can no longer follow the clock. This is fixed by a wider merge and sync_ck inverter, described in the note on the selector's third attempt.
