# Ring: preset switch and boost of the nbias filter

## What failed

With the degenerated floor, the filter's input moved from nbias (about 0.75 V) to the replica gate nbr (about 1.02 V at tt). Two preset circuits then failed in the settling testbench at tt, both from a transient with the ring stopped.

- The nfet switch that shorts the filter during the preset (w=1 l=0.15, gate on vhold) left the filtered node 11 mV below nbr at the end of a 2 us preset. The settling figure was 2 us, the whole preset.
- A boost that added a tenfold source and a tenfold sink at nbr, with the sink's gate on nbr and a switch in its drain, pulled nbr down by 160 mV as the preset ended. nbr took about 0.3 us to recover through the replica's 10 uA.

## Cause

With the gate at 1.8 V and the source near 1.0 V, the nfet switch has little more than its body-shifted threshold of gate drive, so it is tens of kOhm against 10 pF. The sink's gate capacitance (20 units of w=4 l=4, about 2.5 pF) changes its charge as the drain switch opens and the channel collapses, and nbr supplies that charge.

## Fix

The tenfold replica (Xkp, Xkn and ten strips) is now a self-contained diode at its own node kd, which settles at nbr's voltage at ten times the current. A transmission gate of lvt devices (nfet w=4 l=0.5, pfet w=8 l=0.5) connects kd to the filtered node only while vhold is high, so nbr never sees the boost switch. After the preset the boost source is off and kd falls to about 0.37 V, and both lvt switches are then held off with reverse gate drive. In the same transient the filtered node was within 1 mV of nbr 0.34 us after enable, and it stepped 0.08 mV as the preset ended.
