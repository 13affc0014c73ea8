# Detector: one kit clock buffer cannot drive samp

## What failed
Driven by a single sky130_fd_sc_hd__clkbuf_4, the samp pin reached only 1.61 V during a 0.39 ns pulse at tt, and the samplers never turned fully on.

## Cause
The samp pin drives the first stage of the n-gate path and, through the always-on pass gate, the w=12 and w=24 driver of the p switches, about 100 fF in all. The clkbuf_4 output (4 x 1 um hvt pfet) is weaker than the pulse generator's w=4 and w=8 output stage.

## Fix
The testbench drives samp from three clkbuf_4 in parallel. Their falling edge (74 ps from 90% to 10% at tt) is close to the pulse generator's (89 ps). Compare samp_fall_ps with the pulse generator's own edge when either changes.
