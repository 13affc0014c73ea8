# Output clock: duty cycle low from the ring

## What failed
With the ring driving the output buffer (band 6, vctrl 0.9 V), the duty cycle at clk_out is 47.6% at tt, 47.4% at ss_hot and 48.3% at ff_cold. This meets the specification's row of 50 ±5%, but not the budget of 50 ±2% mean at each corner.

## Cause
The ring's own nodes cross vdd/2 with a duty cycle of 46.7% at tt, and ph_o leaves the ring at 48.1%. The starved ring swings from 0 V to about 1.78 V at tt, so its high phase at the vdd/2 level is short. The output buffer itself moves the duty cycle by -0.5% at tt.

## Fix
None in the output buffer. A buffer skewed to cancel the ring's offset would not track it over corners and would spoil the equal edges at clk_out. The duty cycle of the ring's nodes (or the trip point of its ph_o buffer) must be centred in the ring itself.

Under mismatch (20 samples a corner) the mean falls further, to 46.9% at tt, 46.9% at ss_hot and 47.4% at ff_cold, with a sigma of 0.43% to 0.55%. The lowest mean less 3 sigma is 45.5% (tt), so the row holds with only 0.5% of margin.
