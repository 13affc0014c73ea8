# One count too many from the retiming flip-flops

## What failed

In the counter testbench at tt, every window of four reference cycles (80 ns) at 1.852 GHz counted 150 cycles, where a retimed window can only give 148 or 149. The counter itself was right, because it matched the 150 full pulses that reached clk.

## Cause

The retiming flip-flops captured a rising input within about 200 ps but needed more than 490 ps to capture a falling one. The master latch passed a low only through an nfet of w=0.84 against a minimum-length feedback gate, and the output inverter (P/N 3) made q fall at 355 ps after the clock against 166 ps for a rise. The window therefore closed one or two clock cycles later than it opened, and the count grew by that much.

## Fix

In both flip-flops the master's input nfet is w=1.68, the slave's input pfet is w=1.68, the feedback gates have l=0.6 so that the input gate wins at once, and the output inverter is w=2.52 and 1.68. In a short run at tt and 1.85 GHz, q now rises 176 ps and falls 307 ps after the clock, and the second flip-flop follows the first by exactly one cycle at both edges, so the window is held open for the same number of samples that it covered.
