# Loop: gain set from the wrong detector figure

## What failed
The first closed run of the whole transistor loop at tt (loop bench, schematic, 1.2 us, before the pump and the lean pulse generator were in) held the right mean frequency but rang at about 3 MHz, decaying about five times a cycle, and still varied by 5.7 ps over the last 20 reference cycles. The transconductor then gave 1.3 uA/V.

The degeneration resistor was raised to 400 kOhm (gm 0.42 uA/V) because the detector testbench measured a held gain of 31 mV/ps, three times the planned 10 mV/ps. The loop then locked at tt, but the behavioural loop, fitted with the gains measured at ss_hot, crossed over at 0.33 MHz and did not settle within the longest run of 2.4 us.

## Cause
The detector testbench drives ph_s from a stiff ramp. In the loop the ph_s buffer is slew-limited and the sampler loads it while tracking, so the held gain against the ring's own phase is 7 to 11 mV/ps (lock point search of the loop bench at ss_hot and ff_cold), close to the plan. The 400 kOhm resistor had cut the loop gain by about three times too much. The ringing of the first run came mostly from its large start error (95 ps, which saturates the held difference), not from a low margin.

## Fix
The resistor is 150 kOhm (l = 140 um), giving 0.88 uA/V at N = 18 in the detector testbench at tt. The linear loop with the gains measured by the loop bench puts the crossover at about 0.6 MHz at ss_hot and 2.5 MHz at ff_cold. That 4.7:1 spread comes from the ring's Kvco (231 to 686 MHz/V at the lock point) and the held gain (6.8 to 10.7 mV/ps), and it is open: no single gm meets the bandwidth row at both extremes. Loop-gain work must use the held gain that the loop bench measures, not the detector testbench's.
