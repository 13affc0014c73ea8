# Output bench: rise time taken across two cycles

## What failed
The first rise-time measure returned -909 ps.

## Cause
The trigger (10% rising crossing) and the target (90% rising crossing) both searched from the first 50% rising crossing. The 90% crossing of that edge came after it, but the 10% crossing did not, so the trigger landed on the next cycle.

## Fix
The rise time is measured from the first falling crossing after the start, so both crossings belong to the same rising edge. The fall time starts from the 50% rising crossing, which precedes both of its crossings.
