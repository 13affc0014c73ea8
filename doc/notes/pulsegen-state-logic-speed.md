# Pulse generator: wrong gate length at ss_hot

## What failed
At ss_hot the gate lasted 6 ring periods for k = 4 and the state machine fell back from the wait state to idle, while tt was correct.

## Cause
The first stage of each TSPC flip-flop charges its node through four pfets in series (the clock pfet and the next-state network), and it may only do so while the clock is low. With w=1 pfets the node reached about 1.1 V in the 0.55 ns low phase at ss_hot, so the second stage read it as low.

## Fix
The series pfets are w=2. Every k from 1 to 4 now gives its exact count at all three corners. Check the gate length for every k at ss_hot after any change to the flip-flops.
