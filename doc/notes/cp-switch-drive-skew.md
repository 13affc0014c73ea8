# Charge pump switch drive skew

The up switch was driven from a nand2_1 and the dn switch from an and2_1. The pfet switch then turned off about 70 ps before the nfet switch at each reset, so every cycle at zero phase error carried -3.7 fC, a static phase offset of -122 ps at tt (measured with a slow shared ref buffer, see the PFD testbench note).

Driving both from an and2_1 (the up pfet through one more inverter) moved the offset by +205 ps on the same testbench. With a fair testbench the offset is now +127 ps at tt and +149 ps at ss_hot (+3.7 and +4.4 fC a cycle), so the dn drive is now the short one. The pfet conducts while its gate is below about 1.2 V and the nfet while its gate is above about 0.6 V, so equal gate pulses still give unequal on-times. The residual offset has to be trimmed by the edge rates of the two drives, not by their delay, because a pure delay shifts both edges of a pulse.

## Parked charge on the source nodes

The offset at zero phase error stayed at +131 ps (tt), +135 ps (ss_hot) and +113 ps (ff_cold) after the preset rework, about +4.4 fC a cycle. The cause is the order in which each pump's two steering switches change. On the up side the vctrl switch is driven one inverter after the dump switch, so at turn-on both are briefly off, src_up charges, and the parked charge goes into vctrl. On the dn side the vctrl switch was driven by dn_on directly and the dump switch one inverter later, so the dn gap fell at turn-off and its charge came from vdump instead of vctrl.

The dn vctrl switch is now driven through one more inverter (dn_on_b to dn_on_d), so both pumps park their charge the same way. An inv_1 in that place overshot to -46 ps at tt. An inv_2, with its faster edge, gives -15 ps (tt), -14 ps (ss_hot) and +7 ps (ff_cold) on the PFD and charge pump testbench, and -17 ps at tt on a single lane run with a 10 ps maximum step. The gain and the sign of the pump are unchanged.

Note that the testbench must keep its 10 ps maximum step. A run with 50 ps moved the charge at a 100 ps error by about 1 fC and showed a false dead zone of 10 to 14 ps at tt and ss_hot, while the 10 ps run gives 92% of the full gain at +-10 ps.
