# Band steps over corners

## What failed

The band steps at vctrl = vmid could not be held within 9.5 to 10.5 % at all three corners. Graded for ss_hot, they are 10.1 to 10.3 % there, but 9.45 to 9.65 % at tt and 8.7 to 9.0 % at ff_cold (tuning testbench, schematic). At one corner the step also falls as vctrl rises, from 11.6 % at 0.4 V to 8.1 % at 1.4 V in band 6 at tt.

## Cause

The band capacitors are MIM, which is 11 % high at ss_hot and 11 % low at ff_cold, while more than half of each ring node's fixed capacitance is transistor gate and junction capacitance that does not follow the MIM corner. At high starving current the inverters take a growing share of the delay, so a capacitor step moves the frequency less.

## Fix

The ring's second low-noise attempt runs the stages at a lower current, nearer their current limit, and regrades the band capacitors (sides 2.28 to 2.16 um) from a fit of 1/f against the switched area at each corner. The steps at vmid are then 9.64 to 10.33 % at tt, 9.73 to 9.86 % at ss_hot and 9.50 to 9.83 % at ff_cold (tuning testbench, schematic). ff_cold sits at the lower limit.
