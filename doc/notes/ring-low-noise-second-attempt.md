# Ring: second low-noise attempt, Kvco held within the calibration's range

## What failed
The first low-noise ring met every tuning row but had Kvco at vmid of 970 to 1482 MHz/V at ff_cold, band steps of 8.60 % at ff_cold and 9.45 % at tt, and an nbias filter that needed about 50 us to settle after enable. The second attempt holds Kvco within 200 to 700 MHz/V and every step within 9.5 to 10.5 % at all three corners, and the filter settles in 0.75 us at tt. It misses two figures and loses some duty margin. The band ratio over vctrl 0.4 to 1.4 V is 1.26 to 1.29 in bands 5 to 7 at ss_hot, against 1.30, and the noise estimate at tt is -93.3 dBc/Hz, against -94. The duty at clk_out fell to 47.1 to 48.0 % without mismatch, and the 20-sample mismatch run was not made.

## Design
The ring keeps the first attempt's structure: the nbias filter (about 1 MOhm and 10 pF), three starved P/N 3 stages of w=32/11, a fixed 4 x 4 um MIM and seven graded band capacitors on each node, and the islew slew-limited ph_s buffer. These parts changed:

| Device | First attempt | Second attempt | Reason |
|---|---|---|---|
| Xmoff (floor) | 15 units w=4 l=2, about 150 uA | 18 units w=4 l=4, about 100 uA | lower current keeps the ring nearer its current limit, long L for flicker |
| Xrv (V-to-I resistor) | res_high_po_2p85 l=6.8, about 0.9 kOhm | res_high_po_0p69 l=5.9, about 4 kOhm | the resistor, not the lvt's 1/gm, sets the slope |
| Xmpd, Xsp1 to Xsp3 | w=6 l=1 | w=12 l=1 | lower saturation voltage, so the stages stay current-limited at ss_hot |
| Xmnd, Xsn1 to Xsn3 | w=2 l=1 | w=4 l=1 | same for the pull-down side |
| Xmpc, Xmnd | 16 units | 32 units | more current in the pull-down reference lowers its share of noise |
| Band capacitor sides | 2.81 to 2.24 um | 2.28 to 2.16 um | regraded so that the three corners straddle 10 % |
| Xpre | none | nfet w=1 l=0.15 across the nbias filter, gate on vhold | shorts the filter while the logic presets the loop |

The ring gained one port, vhold, which is the logic's preset signal that also drives the cp preset switches. While vhold is high the filter's resistors are bypassed, so the filtered node follows nbias as the bias block starts. When the preset ends the switch opens with a step of 0.05 mV on the filtered node, and the filter's 16 kHz corner then holds for the loop. Every testbench that runs after the preset ties vhold to ground, and so does the loop deck, where the port joins the existing vhold net by name.

## Results
The figures come from `signoff sim signoff/pll.toml BENCH --corner CORNER -j 1 --samples 0` on the schematics (runs in /work/runs/ring2/so_BENCH_CORNER). Kvco is the tuning testbench's secant from 0.65 to 1.15 V.

| Figure | tt | ss_hot | ff_cold | Required |
|---|---|---|---|---|
| Kvco at vmid, bands 0 to 7 (MHz/V) | 409 to 462 | 265 to 297 | 497 to 609 | 200 to 700 |
| Band step at vmid (%) | 9.64 to 10.33 | 9.73 to 9.86 | 9.50 to 9.83 | 9.5 to 10.5 |
| Lowest and highest frequency (GHz) | 0.475, 1.453 | 0.482, 1.274 | 0.611, 1.767 | at most 0.8, at least 1.0 |
| Least overlap (%) | 27.9 | 15.8 | 32.7 | at least 5 |
| Least band ratio | 1.394 | 1.262 | 1.438 | at least 1.30 |
| f(vmid) in the band (%) | 42.2 to 48.5 | 45.6 to 49.6 | 35.2 to 44.2 | 32.5 to 67.5 |
| ph_s slope (mV/ps) | 10.59 | 10.07 | 10.00 | 8.5 to 11.5 |
| Ring and bias power, band 4 at vmid (mW) | 3.62 | 3.34 | 4.19 | |
| Noise estimate at 1 MHz (dBc/Hz) | -93.3 | -93.0 | -93.7 | -94 at tt, -92 |
| clk_out duty, no mismatch (%) | 47.18 | 48.02 | 47.13 | 45 to 55 at 3 sigma |
| Output testbench band, vctrl, frequency | 4, 0.859 V, 0.890 GHz | 4, 1.027 V, 0.890 GHz | 2, 0.859 V, 0.891 GHz | 0.8 to 1.0 GHz |
| Bias unit (uA) | 10.00 | 10.81 | 9.82 | 8 to 12 |

The noise figure is the same linearised estimate as the first attempt. The ring noise testbench takes the .noise of the two starving references, weighted by their gm/Id, and scales the first cut's -76 dBc/Hz at 4.2e-7 per root Hz. It is not an impulse sensitivity function estimate. At tt the floor source Xmoff gives about 46 % of the noise power at 1 MHz, three quarters of it thermal, Xmpd about 26 % and Xmnd about 18 % (the same deck with the per-device listing of .noise).

The settling testbench (ring_start) enables the bias block and raises vhold at 0.2 us, releases vhold at 2.2 us, and runs the reference throughout. The filtered nbias is judged within 1 mV, and islew, averaged over one reference period, within 1 %, of their values 0.4 to 0.8 us after the release.

| Figure | tt | ss_hot | ff_cold | Required |
|---|---|---|---|---|
| nbias settling after enable (us) | 0.75 | 1.82 | 1.02 | at most 1 |
| islew settling after enable (us) | 0.72 | 1.01 | 0.58 | |
| islew (uA) | 9.92 | 10.63 | 9.14 | |
| Filtered node against nbias at the end (mV) | -0.06 | -1.66 | -0.05 | |
| Step of the filtered node as the switch opens (mV) | -0.05 | 0.21 | -0.06 | |

At ss_hot the filtered node ends 1.66 mV below nbias, so the 1 mV criterion, taken against that end value, counts the whole preset as unsettled. The offset is not traced. A separate operating point at ss_hot with the reference static put the filtered node at 0.41 V, and the offset went away when Xcf was removed, which points to the operating point's convergence (ngspice reported failed gmin stepping) rather than to a leak. The tuning testbench's frequencies at ss_hot show the floor current present.

## Cause
The Kvco spread and the band ratio are described in the note on the ring's Kvco spread between ss_hot and ff_cold. The lower floor is limited by the note on frequency falling with current at a low floor. The band steps moved with the corner because the ring's current and node capacitance changed, so the capacitors were regraded from a cubic fit of 1/f against the switched area at each corner, taking at each step the size whose corner steps centre on 10 %.

## Fix
Kvco and the steps are fixed, and the nbias settling at tt. The noise at tt and the settling at every corner are fixed by the ring's third low-noise attempt. These items stayed open after the second attempt:

- The band ratio at ss_hot can't reach 1.30 in the upper bands while Kvco stays under 700 MHz/V at ff_cold, because the ring's gain spreads 2.3:1 between those corners. Overlap, which is what the band search needs, is 15.8 % or more.
- The noise estimate misses -94 dBc/Hz at tt by 0.7 dB. Xmoff's thermal noise is the largest share, and a lower share needs more reference current or a degenerated floor source.
- nbias settles in 1.02 us at ff_cold and is judged at 1.82 us at ss_hot, for the offset described above. The 10 pF is charged by the bias block's own start-up, so a stronger start-up kick would shorten it, and the testbench should judge the preset against nbias itself.
- The duty cycle is described in the note on the ring's duty after the second attempt.
- islew still comes from a switched capacitor, which has no current at the operating point. It settles within 0.72 us of enable, well inside the preset, but a simulation that starts from the operating point must still preset xbias.og, xbias.ogz, xbias.sx and xring.isf from a settle run, as the tuning testbench does.
