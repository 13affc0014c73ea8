# Output bench: measure results read as figures

## What failed
The first run of the output testbench reported `start`, `fall_at`, `next_rise` and the other intermediate measures as figures beside `duty_pct`.

## Cause
A `meas` command in a `.control` block prints its result as a `name = value` line, and signoff judges every such line in the log.

## Fix
Every `meas` in the deck is redirected to `/dev/null`. Only the four figures are printed with `echo`. Each measure is preset to an impossible value first, so a failed measure ends the run with an error instead of reusing a stale value.
