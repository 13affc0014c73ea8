# Detector: steered transconductor missed its offset charge

## What failed
A reworked detector was drawn up as a schematic with bottom-plate main and dummy samplers on 100 fF, a degenerated pfet pair whose resistor follows 16/N, cascoded 0.5 uA output units (5 + code a side) that stay on and are steered between vctrl and a dump node held by a follower, and two clocked window comparators. At DC, with the gate held high and code 8, its offset was -1.2, 4.7 and 0.3 nA at tt, ss_hot and ff_cold, under 0.01 fC a gate, and gm at zero held difference was 1.02, 0.96 and 1.17 uA/V. In transient, driven by the ring cell's own ph_s buffer and the real pulse generator, it delivered 1.9 fC a cycle near zero held difference at tt and 3.3 to 3.6 fC at ss_hot (detector bench with that cell at each corner), 40 to 70 times the 0.05 fC budget. The held difference did not rise monotonically with the edge offset, and inwin stayed high at +0.6 V at tt. The bench stopped before its narrow runs, so gm over N, the offset at codes 0 and 15, the sampler R*C, kickback and gate charge were never measured. The cell is not in the loop, and the loop runs on the first-cut detector.

## Cause
Not confirmed. The DC figures show that the mirrors and the steering are balanced, so the charge comes from the transient. The likely causes are the pair and its mirrors slewing while the hold tracks ph_s from rail to rail, charge sharing between the hold and the slew-limited ph_s buffer, and the upper comparator not resolving within the gate. The pair also runs out of headroom above +0.2 V of held difference (gm 1.55 uA/V at +0.3 V at tt, 3.09 at ss_hot), and the dump follower holds its node only from about 0.6 V up, not over 0.4 to 1.4 V.

## Fix
Open. The next attempt must measure the charge a cycle with the pair's tail and mirror nodes probed through one reference cycle, isolate the hold from ph_s before the pair sees it, widen the pair's input range, and give the gain code geometric 9.5% steps instead of the linear 5 + code units.

## Status

The cause was found in the second attempt. Most of the charge came at the gate edges, from the skew between the separately steered sink and source groups, and not from the pair's slewing (see the note on the second attempt).
