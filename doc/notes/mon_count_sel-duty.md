# Counter clock duty at ff_cold

## What failed

At ff_cold and 2.30 GHz the counter's first bit toggled on about half of the 35 pulses. At ss_hot and 1.52 GHz the selector passed only one pulse. An earlier sizing (pfet stacks of w=1.68) did not even let pick fall below 0.7 V at tt and 1.85 GHz.

## Cause

The three-state inverters that merge the five inputs had a pfet stack of w=1.68 against an nfet stack of w=0.84, so pick_n rose in about 150 ps and fell in about 60 ps. The NAND gate and the output inverter stretched the high phase further, and clk was high for 342 ps of its 435 ps period. The 93 ps low phase was too short for the first bit to sample. At ss_hot the same pick_n took 180 ps to rise.

## Fix

The three-state pfets are w=3.36 against nfets of w=0.84 (P/N 4 in each stack), the NAND's pfet on pick is w=3.36, and the output inverter is P/N 1.5. In short schematic runs of the two blocks behind a kit clkbuf_4, clk is now high for 195 ps of 435 ps at ff_cold, 200 of 540 ps at tt and 192 of 658 ps at ss_hot.
