# Flow port budgets after the clock tree

## What failed
In the first run of the logic through the OpenROAD flow, the input delays were set at the mean clock arrival of the reference tree (about 1.0 ns at the slow corner), while the output delays still counted from the ideal clock. The combinational read path from reg_addr to reg_rdata was then charged the whole tree latency. Its 4 ns window shrank to about 3 ns, and timing repair after the tree and after global routing left it at -0.008 and -0.14 ns at the slow corner. The routed block ended at +0.03 ns only because detailed routing happened to shorten the path.

## Fix
The output delays now count from the same mean arrival as the inputs (at_mean_arrival on ref_clk for both), so a bus master on the reference tree sees the read path as it is. The routed read path now has +0.27 ns at the slow corner, and no repair step reports a violation on it. The constraints are read again between clock tree synthesis and timing repair (SKIP_CTS_REPAIR_TIMING with a POST_CTS_TCL script), because the mean arrival exists only once the tree is built.
