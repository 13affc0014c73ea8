# Gain code path at the slow corner

## What failed
The longest register path of the logic runs from vmid_fast and measured_fast through the 17-bit difference kvco_count and code_of into the gain register. code_of adds fifteen comparisons one after the other, and synthesis without ABC keeps that as a chain of half adders and multiplexers. At the slow corner with the 5% derate the path takes 19.2 ns of the 20 ns reference period. Repair after global routing left it at -0.053 ns on the estimated wires, and the routed block has +0.63 ns (flow bench, `signoff sim signoff/pll.toml flow -j 1`). The flow rows are met, but a small change to the calibration's arithmetic or a slower corner would break it.

## Fix
Not made yet, because the routed block meets the rows. measured_fast is written at least one reference cycle before the sequencer takes the gain code, so a register on kvco_count would remove the hazard without changing the behaviour. Forming the code as the count of the fifteen comparisons in an adder tree instead of a chain would also do. Until then, check the flow bench's setup_slack_slow_ns after every change to pll_sequencer.sv.
