# Detector: the sampler kicks the ring by an amount that follows the last sample

## What failed

With the ring cell's own ph_s buffer and a reference period of exactly 18 measured ring periods, the sampling instant did not stay put. At tt the offset ran from 256 to 211 ps over eight cycles that were programmed at one offset, and at a held difference of -0.5 V it moved by about 13 ps a cycle, always away from the held-difference zero.

## Cause

When the top switches close, the main hold, still at the last sample's level, shares its charge with ph_s. ph_s dips, and the dip reaches the ring through the ph_s driver's gate-drain capacitance, so one ring period in every reference cycle came out up to 55 ps short. The size of the kick follows the held level of the previous cycle. A lower held level gives a larger kick, an earlier ring edge and a still lower held level, so in open loop the offset runs away from the zero. The ring advance over a reference cycle moved by about 35 ps per volt of held difference at tt (detector bench, sweep run).

Recharging the main hold to vdd after each gate was tried, so that every track phase starts from the same level. The pass switches then carried vdd onto the pair gate, the pair and its mirrors left their operating point between gates, and one cycle delivered 9 to 10 fC at held differences of 0.2 to 0.6 V. With the pass switches held open during the recharge the charge came back to 2.7 fC at 0.33 V, but the ring still followed the sampling instant, because a hold at vdd pulls ph_s up whenever the track starts after the edge. The recharge was removed.

## Fix

The cell keeps its memory-free pair (the pair gates are shorted while the top switches track), and the bench models the kick instead. Its sweep run fits the ring's advance over one reference cycle against the held difference, and the main run places every reference edge from that fit and the planned offset. The loop sees the same kick, which acts like a small extra phase gain of the opposite sign to the detector's, so the loop bench must be judged with this cell in place.
