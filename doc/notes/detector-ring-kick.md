# Detector: the sampler kicks the ring by an amount that follows the last sample

## What failed

With the ring cell's own ph_s buffer and a reference period of exactly 18 measured ring periods, the sampling instant did not stay put. At tt the offset ran from 256 to 211 ps over eight cycles that were programmed at one offset, and at a held difference of -0.5 V it moved by about 13 ps a cycle, always away from the held-difference zero.

## Cause

When the top switches close, the main hold, still at the last sample's level, shares its charge with ph_s. ph_s dips, and the dip reaches the ring through the ph_s driver's gate-drain capacitance, so the ring periods around each sample came out up to 47 ps long or short. The kick follows the change of held level from the cycle before. At ss_hot, cycles that repeated their offset advanced the ring by 20297 to 20316 ps over a reference cycle, while the cycles of a sweep, whose held level changed by up to 0.5 V from cycle to cycle, advanced it by 20310 to 20373 ps. A reference period taken from the sweep's average advance therefore moved the sampling instant by about 19 ps a cycle once the levels settled. The ring's own period also crept from 1129.09 to 1128.40 ps over 600 ns at ss_hot, which adds a few picoseconds a cycle late in a long run (detector bench at ss_hot, run outside signoff with the signoff environment).

Recharging the main hold to vdd after each gate was tried, so that every track phase starts from the same level. The pass switches then carried vdd onto the pair gate, the pair and its mirrors left their operating point between gates, and one cycle delivered 9 to 10 fC at held differences of 0.2 to 0.6 V. With the pass switches held open during the recharge the charge came back to 2.7 fC at 0.33 V, but the ring still followed the sampling instant, because a hold at vdd pulls ph_s up whenever the track starts after the edge. The recharge was removed.

## Fix

The cell keeps its memory-free pair (the pair gates are shorted while the top switches track). The bench ends its sweep with two cycles at one offset and takes the ring's advance over a reference cycle from those settled cycles, then places every reference edge of the main run from that advance. The loop sees the same kick, so the loop bench must be judged with this cell in place.
