# Ring: f(vmid) low in its band at ff_cold after the degenerated floor

## What failed

With the third low-noise ring, the tuning testbench at ff_cold puts f(vmid) at 31.8 % of band 2 on a log scale, against at least 32.5 %. The second attempt gave 35.2 % or more on the same testbench.

## Cause

The degenerated floor is exactly ten unit currents at every corner, 96 uA at ff_cold. The undegenerated mirror that it replaced ran at 10.6 unit currents there (104 uA), because its drain sat several hundred millivolts above the bias diode's. At ff_cold the lower end of the control range is flat (band 2 runs at 0.780 GHz at 0.4 V and 0.798 GHz at 0.65 V), so a lower floor moves f(vmid) down in the band.

## Fix

Open. Raise the floor to 22 units on eleven strips (11 unit currents, about 106 uA at ff_cold), then rerun the tuning testbench at all three corners, because the floor also moves the band ratio at ss_hot and the steps.
