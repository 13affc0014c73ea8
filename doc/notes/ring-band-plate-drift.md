# Ring: the period drifts while the off band capacitors' plates settle

## What failed
With vctrl held by an ideal source, the ring alone (bias, ring and output buffer at tt, band 4, vctrl 0.8714 V) ran at a period of 1111.59 ps at 30 ns, 1111.31 ps at 300 ns and 1111.24 ps at 595 ns. The period was still moving at the end of the run, so after every start or band change the frequency creeps by about 300 ppm over the first 600 ns. In the loop bench this showed up as the ten transistor cycles swinging 53 to 94 ps past the charge zero (note on the loop's charge zero), and the gain calibration would count a moving frequency too.

## Cause
Every node of the ring's references (nn, nb, pb, ni) and nbias held still within 1 mV over the run. Presetting them from the end of a settled run did not change the drift in the whole-loop deck either. The nodes that moved were the bottom plates of the band capacitors whose switch is off. Such a plate has no DC path, so it follows the ring node through its capacitor, and its mean is set only by the switch's junction and subthreshold leakage. The plate of stage 2, step 1 had a mean of 0.31 V and a low point of -0.49 V at 30 ns, and 0.42 V and -0.37 V at 595 ns. The plate's mean sets how far the switch junction is forward-biased at the low point, and with it the load on the ring node.

The cause was checked in the same deck with an ideal 1 MOhm from every plate to an ideal 0.9 V. The period then settled within 100 ns and stayed at 1105.11 ps within 0.01 ps up to 595 ns.

## Fix
Each band capacitor has a bleeder resistor across it (res_xhigh_po_0p35, l=20, about 115 kOhm), so that an off plate takes the mean of its own ring node and swings between about 0.03 and 1.6 V. At 1 GHz the capacitor's impedance is about 9 kOhm, so the bleeder takes little of its current. With the capacitor on, the bleeder carries about 7 uA from the ring node to ground.

Two other holds were tried first in the same deck and dropped.

| Hold | Period at 30 ns and 595 ns (ps) | Why it was dropped |
|---|---|---|
| none | 1111.59, 1111.24 | the drift itself |
| long pfet (w=0.42, l=4) from each plate to a local mid-rail divider, gate on the band bit | 1145.09, 1132.63 | the pfet conducts harder when the plate is high, so the plate is pumped down to the junction clamp and the divider node drifts with it |
| long transmission gate (l=16) to the same divider | 1458.03, 1459.15 | the gate capacitance of the long devices holds the off plate, so the off capacitors load the ring as if on |
| bleeder across the capacitor, l=50 (about 290 kOhm) | 1175.33, 1175.34 | settled, but the resistor's body capacitance slows the ring by 6 % |
| bleeder across the capacitor, l=20 (about 115 kOhm) | 1112.18, 1112.18 | kept: settled within 20 ns, within 0.03 ps up to 595 ns |

The runs are ring-alone decks made from the loop bench's tt netlist, 600 ns each, on this machine.

The duty was centred at the same time. The first buffer on ring node n2, which feeds only ph_o, now has equal nfet and pfet widths (3 and 3 um, the same total width as the other nodes' buffers), so its trip point is lower and it sees the node high for longer. The output testbench at tt without mismatch gave a clk_out duty of 46.7 % with the bleeders alone and 49.85 % with the buffer changed (`signoff sim signoff/pll.toml output --corner tt -j 1 --samples 0`). The output testbench now also picks the band nearest 0.9 GHz at each corner before it judges the duty. Without mismatch it gave 49.4 % at tt (band 4, 0.911 GHz), 50.4 % at ss_hot (band 6, 0.957 GHz) and 49.3 % at ff_cold (band 2, 0.924 GHz).

## Status
The bleeders and the lower-trip ph_o buffer are now in cells/ring.spice, first on the first-cut ring and then in the rebuilt low-noise ring (note on the rebuilt ring). On branch ring-bleeders, the model bench's cold start at tt failed (note on the cold start's reference watchdog), so the lock_time row would fail. The cause was found in the logic's watchdog and is fixed on branch watchdog-quiet, and both branches wait for a whole CI run before they join the main line. The loop and output figures above come from that branch.

The model bench was run at every corner on the two branches combined (branch ring-watchdog, `signoff sim signoff/pll.toml model --corner CORNER -j 1`, sim). The cold start locked in 12.81 / 14.39 / 11.71 us at tt / ss_hot / ff_cold, against 15 us. The phase margin was 64.5 to 64.9 / 55.1 to 57.9 / 62.9 to 63.7 deg, so ss_hot sits 0.1 deg above its 55 deg limit. The bandwidth was 1.27 to 1.34 / 0.51 to 0.58 / 1.57 to 1.74 MHz. The jitter estimate was 66.4 / 117.9 / 55.7 ps, against 68.0 / 83.2 / 63.1 ps in CI on c7a066a. At ss_hot the free-running ring's estimate is -75.6 dBc/Hz at 1 MHz, against -78.1, and the bias block's share rose from -79.3 to -76.7 dBc/Hz. The bleeders' own noise (ring loads) stays below -298 dBc/Hz. This rise is not traced. The model bench took 22.8 / 22.6 / 25.0 CPU minutes, against 16.7 / 16.2 / 18.5, because the kit resistor model is costly in the ring's decks.
