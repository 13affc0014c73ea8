# Detector: sampling kicks moved the ring through the shared nbias

## What failed

In the first transient of the rebuilt detector with the ring cell's own ph_s buffer (tt, band 4, vctrl held at 0.87 V), the ring period fell from 1111.9 to 1104 ps when sampling started and crept back over about 80 ns. A reference period set from the ring's period drifted by tens of picoseconds a cycle while it recovered.

## Cause

Every nmos current source of the detector (comparator tails, dump follower tail, cascode bias) took its gate from nbias, which the ring's ph_s slew current and starving references also use. The drains of the comparator tails swing when the held difference steps, and their gate-drain capacitance kicked nbias at each sample. The bias cell's 0.4 pF on nbias then took tens of nanoseconds to recover.

## Fix

The detector mirrors nbias once (xtn into the pmos diode tb) and makes its own nmos unit (xlocal, node nlocal) for every other nmos source. With this change the ring period under sampling stayed within 0.2 ps over 130 ns at tt.
