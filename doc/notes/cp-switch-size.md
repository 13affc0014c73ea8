# Charge pump switch sizes

With w=1 steering pfets, the up switch dropped 0.36 V at 30 uA, which pushed the up source out of saturation near vctrl = 1.4 V. The steering switches are now w=4 (pfet) and w=2 (nfet), for a drop under 0.1 V.

A preset switch at l=0.3 (w=1 nfet, w=2 pfet) was tried for lower off leakage. Both devices are close to threshold at mid-rail, so the switch added many kOhm in series with the filter: settling took 5.5 us and C1 was still 4.1 mV short at the end of the hold window. The switch is back at l=0.15 (w=2 nfet, w=4 pfet), and its off leakage is still negligible.
