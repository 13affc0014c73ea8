# Ring V-to-I headroom

## What failed
The top of every band flattened: at tt the frequency rose only 5% from vctrl 1.15 V to 1.4 V, and the band ratio was reached only by a steep middle section, so Kvco near 0.9 V came out twice the average slope.

## Cause
The pull-up reference diode was a plain pfet_01v8 (w=2 l=0.5). It needs about 1.3 V of source-gate voltage at 20 uA, so its gate sat near 0.3 to 0.5 V. The V-to-I nfet that feeds it then left saturation as vctrl rose, and its current stopped following vctrl.

## Fix
The reference diode, its copy and the starving pfets are pfet_01v8_lvt, which need about 0.8 V at the same current. The diode node now sits near 0.9 V, and the V-to-I transistor stays saturated up to vctrl = 1.4 V at every corner.
