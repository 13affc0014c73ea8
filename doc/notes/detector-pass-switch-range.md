# Detector: nmos pass switches clipped large held levels

## What failed

With the window comparators on the pair gates, inwin stayed high at a held difference of +0.57 V at tt, and the pair gates saw only about 0.53 V of a 0.73 V held difference.

## Cause

The pass switches that hand each hold to its pair gate were single nfet_01v8_lvt devices with their gates at vdd. A held level above about 1.3 V leaves them with too little gate drive, so input_main stopped short of vmain and the comparators never saw the full held difference.

## Fix

The pass switches and the switch that shorts the two pair gates are transmission gates (nfet_01v8_lvt w=1 with pfet_01v8 w=1), driven by pass and pass_b, and top and top_b.
