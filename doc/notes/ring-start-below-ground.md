# Ring: operating point with a ring node below ground

## What failed
The tuning testbench on the rebuilt ring stopped at ss_hot with no ph_o edge in band 2 at vctrl 0.4 V (`signoff sim signoff/pll.toml tuning --corner ss_hot -j 1`). The deck starts the ring from `.ic v(xring.n1)=0`. The operating point at the start had n2 at 1.674 V, as it should, but n3 at -0.926 V, the pull-down source sn2 at -0.625 V and the degeneration node dn2 at -0.544 V, and the ring never left that state.

## Cause
Not traced to a device. The state appears only with the settings that signoff puts in .spiceinit (ngbehavior=hsa among them). The same deck run by ngspice without them started and ran at 0.562 GHz, and so did a plain operating point without the .ic line, which put all three nodes at 0.805 V. A node held at -0.9 V with no path to pull it there is not a physical solution, so the Newton iteration settled on a spurious root.

## Fix
The tuning and output testbenches now set the second ring node as well, `.ic v(xring.n1)=0 v(xring.n2)={vdd}`, which is the state the first node implies. Band 2 at 0.4 V at ss_hot then starts from n3 at 0 V and runs. The loop, model and noise decks still set n1 alone, so they should take the same line before they run this ring at ss_hot in its low bands.
