# Ring: Kvco spread between ss_hot and ff_cold

## What failed
With the first low-noise ring, Kvco at vmid (secant from 0.65 to 1.15 V) was 329 to 443 MHz/V at ss_hot and 973 to 1481 MHz/V at ff_cold, so the same design could not keep every band within 200 to 700 MHz/V. Scaling the V-to-I gain alone does not help, because the spread from the lowest band at ss_hot to the highest band at ff_cold was 4.5:1 against the 3.5:1 that the range allows.

## Cause
Three factors multiply. The V-to-I slope follows its res_high_po resistor and the lvt transistor's 1/gm, about 1.5:1 from ss_hot to ff_cold. The ring's frequency follows its starving current more weakly at ss_hot, where a fixed part of each stage delay and the charge held on the starving devices' drains take a larger share. Its incremental gain (df/dI) was about half of f/I at ss_hot and two thirds at ff_cold. The highest band also runs about 1.9 times faster than the lowest, and Kvco scales with it. A larger floor current raises the frequency without raising Kvco, but it worsens the second factor, because the ring is then further from current-limited.

## Fix
The floor is about 100 uA (18 units of w=4 l=4 from the filtered nbias) instead of 150 uA, and the V-to-I is the twelve lvt units on about 4 kOhm of res_high_po_0p69, so the ring runs nearer its current limit and the resistor sets most of the V-to-I slope. The starving mirrors are twice as wide (w=12 pfet, w=4 nfet) so that they stay saturated at ss_hot. The spread is then about 2.3:1 (tuning testbench at the three corners, see the ring's second low-noise attempt).

The price is the band ratio at ss_hot. A band ratio of 1.30 over vctrl 0.4 to 1.4 V needs Kvco of about 0.3 times the band's lowest frequency, and at ss_hot the top band must still reach 1.0 GHz. With a corner spread above about 2.3:1 that can't hold beside 700 MHz/V at ff_cold, so the upper bands at ss_hot stay near 1.25.
