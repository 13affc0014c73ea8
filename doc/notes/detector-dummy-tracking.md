# Detector: dummy hold did not track the replica

## What failed
With both samplers fed from ideal levels equal to the replica trip point, the held difference was -175 mV instead of a few millivolts.

## Cause
The replica inverter (w=1 and w=2 at l=0.3) has an output resistance of a few kilohms, so it needs about 0.3 ns to recharge the 100 fF dummy hold, which is as long as the whole track time. The charge that the switch injects at each turn-off was therefore only partly removed in the next track phase and built up on the dummy hold, while the main hold, driven by the ring buffer, was reset every cycle.

## Fix
A 0.5 pF cap_mim_m3_1 on the replica node makes it a stiff source during the track phase. The dummy hold settles to the replica level within the switch time constant, and the replica node recovers within a few nanoseconds of the 20 ns reference period.
