# Ring: low-noise rework raised Kvco past the calibration's range

## What failed
A reworked ring and bias were drawn up as schematics: nbias filtered at the ring by about 1 MOhm of res_high_po and 10 pF of MIM, larger starving references, inverters at P/N 2.9, band capacitors graded from the ss_hot steps, and a switched-capacitor islew in bias that slew-limits the ph_s buffer. Run on the tuning, output and bias benches at tt, ss_hot and ff_cold, they met every existing row, a ph_s slope of 9.19 to 10.61 mV/ps, and a noise of about -94 dBc/Hz at 1 MHz in a linearised .noise estimate that scales the first cut's -76 dBc/Hz (not from the impulse sensitivity function). But Kvco at vmid rose to 970 to 1482 MHz/V at ff_cold and 602 to 914 MHz/V at tt, above the 1000 MHz/V at which the logic rejects a calibration. The band steps were 9.45% at tt and 8.60% at ff_cold, against 9.5 to 10.5%. The nbias filter needs about 50 us to settle after enable, four times the lock-time budget, and islew takes about 1 us to settle, longer than the loop bench's 25 ns open-loop runs. The ring draws 3.4 to 4.5 mW with its bias, against 1.9 to 2.7 mW. The cells are not in the loop.

## Cause
The Kvco rise was not traced device by device. The likely cause is the twelve-unit V-to-I on a shorter res_high_po, whose current rises with vctrl faster than the added node capacitance slows the ring, and ff_cold's low resistance raises that slope further. The nbias filter's time constant was chosen for noise alone. A switched-capacitor current has no value at the operating point, so every short run starts it from zero.

## Fix
Fixed in part by the ring's second low-noise attempt. Kvco is now set by the V-to-I's resistor against a lower floor, the band capacitors are regraded, and the nbias filter is shorted while the logic presets the loop. islew still has no current at the operating point, so short runs preset its nodes from a settle run.
