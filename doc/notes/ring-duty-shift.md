# Ring: duty after the second low-noise attempt

## What failed
With the second low-noise ring, the output testbench gives a clk_out duty of 47.18 % at tt, 48.02 % at ss_hot and 47.13 % at ff_cold, each at about 0.89 GHz and without mismatch. The first attempt gave 48.93 % at tt and 49.18 % at ff_cold on the same testbench. The duty row still holds 45 to 55 % on the mean, but the architecture's budget of 50 ± 2 % on the mean is missed at tt and ff_cold, and less margin is left for the 3 sigma of mismatch. The 20-sample mismatch run has not been made on this ring.

## Cause
Not traced. The second attempt changed the balance of the two starving paths: the starving mirrors are twice as wide, the pull-down reference carries four times the reference current through 32 units, and the stages run at a lower current. The likely cause is that the pull-up and pull-down mirrors now sit at different drain voltages relative to their saturation voltages, so the two edges are starved unequally.

## Fix
Open. Trim the pull-down mirror ratio (Xsn1 to Xsn3 against Xmnd) or the inverters' P/N until ph_o leaves the ring at 50 %, then rerun the tuning testbench, because both change the frequency, and the output testbench with 20 samples at every corner.
