# ph_s slope over corners

## What failed
The ph_s falling slope at mid-swing was 10.9 mV/ps at tt but 8.4 mV/ps at ss_hot, 20% low, with the mirrored current unchanged.

## Cause
The first buffer stage (w=1.5/0.75) was too weak to turn the ph_s switches fully on before ph_s reached mid-swing. The nfet switch still dropped about 0.6 V there, so it limited the current instead of the mirror, and its resistance grows at ss_hot. The current source (l=0.5, small width) also sat at the edge of saturation.

## Fix
The first buffer stage on every ring node is w=4/2, the switches are w=24/12, and the current sources are wider at l=0.3 (16 copies of a w=5 pfet and a w=2 nfet on 40 uA). The remaining spread comes from the MIM hold capacitor corners (+11.5% at ss_hot, -11% at ff_cold).
