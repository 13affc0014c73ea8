# Bias off-state supply current

## What failed

The start-up bench reported 10 uA of supply current with en low, although an operating point at the same bias gave 0.3 nA.

## Cause

The enable source stepped down in 0.1 ns. Trapezoidal integration then rang undamped on the supply branch for microseconds, and the reading was that ringing, not a real current. Gear integration on the same deck gave the operating-point value.

## Fix

The bench drives en with 10 ns edges, which the integration follows without ringing. en is a control level, not a clock, so the slower edge changes nothing in the block. The off-state current now reads in the nanoampere range at every corner.
