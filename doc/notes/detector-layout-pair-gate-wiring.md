# Detector layout: wiring load on the pair gates

## What failed
An early clean floorplan, with every net on a met3 track in one channel and the rows 200 um and 784 um long, put 107 fF of extracted wiring on input_main and 106 fF on input_dummy, against the 5 fF that the schematic estimated. Those nodes take the hold charge when the pass switches close, so their wiring divides the held difference with the 100 fF holds. steer carried 114 fF and na 249 fF.

## Cause
The pair gates' track ran about 165 um from the comparator inputs at the far end of the window group to the short switches, and over that length the neighbouring tracks (gain3 and gain0) coupled 15 fF each. met3 is 0.845 um thick, so widening the track pitch from 0.8 to 1.2 um changed the sums by less than 3 %.

## Fix
The rows were rebalanced, the pmos pair was placed over the samplers' axis with each side's mirror arrays on its own side, and the comparator input devices and the short switches were placed next to the samplers. The pair gates, steer, vctrl, na and nd keep the track levels beside them empty over their length, the nets of the lower row alone run on met1 directly above it, and the tall resistors and the replica capacitor moved to the upper row, so that the lower row's columns are short. input_main and input_dummy fell to 35 and 34 fF, vmain and vdum to 16 fF each (`signoff extract signoff/detector.toml detector` and scripts/net_capacitance.py on 1b3e9c3). steer (131 fF) and na (155 fF) stay high, because they join unit arrays on both sides of the row and each cascode's gate bar runs beside its drain bus.
