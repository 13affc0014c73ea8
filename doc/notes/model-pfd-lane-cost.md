# Model: cost of the wide-flag lanes

The first wide-flag deck mirrored the PFD bench, with one PFD and pump per phase error and 22 errors from 150 to 400 ps. It ran for over 2.5 CPU minutes without finishing. A PFD of kit flip-flops costs about 3.5 CPU seconds per simulated 10 ns, so every lane added about 20 seconds.

## Fix
One PFD now carries the whole schedule. Its divider edge leads the reference by 250 ps for one warm-up cycle, then by 200, 250 and 300 ps, then lags by the same errors, one error a reference cycle, and the flag is read 15 ns after each reference edge. The threshold of each sign is the midpoint between the largest error that leaves the flag clear and the smallest that sets it. The deck takes about 50 CPU seconds at tt.
