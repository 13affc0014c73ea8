# Charge pump switch drive skew

The up switch was driven from a nand2_1 and the dn switch from an and2_1. The pfet switch then turned off about 70 ps before the nfet switch at each reset, so every cycle at zero phase error carried -3.7 fC, a static phase offset of -122 ps at tt (measured with a slow shared ref buffer, see the PFD testbench note).

Driving both from an and2_1 (the up pfet through one more inverter) moved the offset by +205 ps on the same testbench. With a fair testbench the offset is now +127 ps at tt and +149 ps at ss_hot (+3.7 and +4.4 fC a cycle), so the dn drive is now the short one. The pfet conducts while its gate is below about 1.2 V and the nfet while its gate is above about 0.6 V, so equal gate pulses still give unequal on-times. The residual offset has to be trimmed by the edge rates of the two drives, not by their delay, because a pure delay shifts both edges of a pulse.
