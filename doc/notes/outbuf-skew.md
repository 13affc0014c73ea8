# Output buffer: duty shift across corners

## What failed
With one PMOS to NMOS width ratio in all four stages, the buffer alone moved the duty cycle by up to 1.2% between ss_hot and ff_cold, and the output rise was 40% slower than the fall at tt (ratio 2.4: rise 91 ps, fall 65 ps).

## Cause
The output stage drives the transmitter route, so it has the largest delay and its skew does not cancel against the lighter stages. The PMOS loses more strength than the NMOS at ff_cold (-40 C), which slows every rising edge there.

## Fix
The stages taper by 2.5 so that their delays are similar. The output stage uses a ratio of 3.8 for nearly equal edges into the route, and the third stage uses 3.4 to cancel the remaining skew of the output stage. The buffer alone now shifts the duty cycle by -0.07% (tt), -0.53% (ss_hot) and +0.38% (ff_cold), measured from ph_o to clk_out with a kit clkbuf_4 as the source.
