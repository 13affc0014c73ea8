# Ring: frequency falling with current at a low floor

## What failed
With a floor of 70 uA (7 units of w=4 l=2), band 0 at ff_cold ran at 0.675 GHz at vctrl = 0.4 V and 0.647 GHz at 0.65 V, although the ring drew 16 % more current at 0.65 V (40 ns transient, both points run alone). f(vmid) then sat at 12 % of the band on a log scale, far below the 32.5 % that the band search needs, and the tuning curve was not monotonic.

## Cause
Not traced device by device. Swept over the floor at vctrl = 0.4 V, band 0 at ff_cold ran slowest near 80 uA of reference current and faster both below and above it, so the ring changes its mode of operation at low current when the starving devices are cold and fast. The likely cause is that the starving devices' drains recharge fully between edges at low current, so the charge that they hold, and not the current, sets the edge.

## Fix
The floor is kept at about 100 uA (18 units of w=4 l=4) at every corner, above the minimum. The tuning testbench's band 0 at ff_cold then rises monotonically from 0.4 V.
