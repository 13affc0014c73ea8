# Model: ring drift in the steady detector runs

The first steady detector run set its reference period from the ring period that a short run measured between 5 and 17 ns. The sampling phase then moved by 1.6 to 2.3 ps every reference cycle, so the two offsets of the run ran into each other.

## Cause
The ring on main runs 1 ps a cycle fast in its first 20 ns, and its period then keeps falling by about 0.25 ps over the next 300 ns while the plates of the off band capacitors settle. A period error of 0.13 ps becomes 2.3 ps a reference cycle at N = 18.

## Fix
The period is now taken from the ring's edges after 20 ns, and the sampling offset of every cycle is measured from the ring's own edges rather than assumed. The memory fit uses each cycle's measured offset, so a drift of a few ps a cycle no longer biases the gains or the memory.
