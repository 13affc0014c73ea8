# Model: cost of the block runs

## What failed
The first ring staircase of the model bench at tt held every block that the loop puts on the ring (pulse generator, detector, divider, output buffer and the transmitter load). It cost 46 CPU seconds for 40 ns, about 1.15 s per simulated nanosecond, so the ring and detector runs alone came to about 12 CPU minutes a corner.

## Cause
Trial decks of the same 40 ns showed where the time goes. The two clkinv_16 of the transmitter load cost 13 s, the switching divider 14 s, and the pulse generator with the detector 11 s. The bias block and the ring alone took 8 s.

## Fix
The ring staircases now load ph_s with a copy of the sampler switch and its hold capacitor, and ph_d and ph_o with kit inverters, as the tuning bench does. The detector runs keep the real pulse generator and detector on the ring's own ph_s, with kit inverters standing in for the divider and output buffer inputs. The transmitter load sits behind the output buffer and does not reach the ring.
