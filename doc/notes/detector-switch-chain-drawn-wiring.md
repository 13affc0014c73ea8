# Detector: switch timing chain resized for its drawn wiring

## What failed
On the extracted layout the detector sampled on its top plates. At tt the top switches opened 596 ps after samp fell and the bottom plates 656 ps after it, so the held gain fell to 1.98 mV/ps and the charge at zero held difference read +0.246 fC against the specification's +-0.1 fC (charge_offset). The note detector-layout-switch-timing has the first figures.

## Cause
late, which gates the bottom plates' opening, rose eight stages after samp. Most of those stages were 1 um nfets sized for 5 fF of estimated wiring, and the drawn chain carries 11 to 40 fF a node. Its stages then took 65 to 134 ps each, samp to late took 741 ps against a sampling pulse of 453 ps, and late rose 289 ps after samp had fallen. The bottom plates then opened three slow gates after late (the nand's series pair and both inverters were 1 um nfets as well), after the top switches.

## Attempted fix
In the attempt late is a nand of top_b and delay3, so it rises three stages after samp and still falls two stages after top. The first five stages and the bottom-plate path are two to three times wider, and every resized device carries its reason. The two new devices (xd8_nb, xd8_pb) are drawn beside xd8 in the timing row, and the layout keeps its outline of 546.5 x 68.6 um.

scripts/detector_chain_timing.py runs the detector bench's two-sample probe deck with the switch nets probed and prints each edge against the samp fall. It takes the header.spice that a `signoff sim` run writes for its corner, and a detector netlist, either the extraction (`signoff extract signoff/detector.toml detector`) or cells/detector.spice. Bands 3, 5 and 1 were used at tt, ss_hot and ff_cold, the bands that the detector bench picks.

| Extracted layout | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| sampling pulse | 453 ps | 446 ps | 515 ps | 507 ps | 378 ps | 373 ps |
| late rises before samp falls | -289 ps | 161 ps | -427 ps | 144 ps | -216 ps | 147 ps |
| bottom plates open after samp falls | 656 ps | 257 ps | 916 ps | 324 ps | 499 ps | 203 ps |
| top switches open after samp falls | 596 ps | 393 ps | 745 ps | 483 ps | 479 ps | 314 ps |
| bottom plates ahead of the top switches | -60 ps | 135 ps | -171 ps | 159 ps | -20 ps | 111 ps |

The order now holds with at least 111 ps at every corner, and late leads samp's fall by at least 144 ps. late falls only once both delay3 and top_b are high, and at ss_hot delay3 rises 181 ps after top_b has fallen, so late has no gap between the two inputs.

The schematic, which the loop and model benches of the PLL simulate, speeds up too. Its bottom plates open earlier after samp falls, and those benches take that delay from the bottom net in every run:

| Schematic | tt | ss_hot | ff_cold |
|---|---|---|---|
| bottom plates open, before | 157 ps | 201 ps | 126 ps |
| bottom plates open, after | 133 ps | 169 ps | 106 ps |
| bottom plates ahead of the top switches, after | 88 ps | 109 ps | 66 ps |

These figures come from the probe above on 9c8bcd3 and on its parent, each with its own extraction.

## Result on the detector bench
Before the bench was run, the restored order was expected to bring the held gain back to the schematic's 5.2 to 5.6 mV/ps and the charge at zero held difference to within +-0.1 fC, near the schematic's +0.03 fC. The held gain came back only in part, and the charge did not:

| Figure at tt | Extracted, before | Extracted, 9c8bcd3 | Schematic, 9c8bcd3 |
|---|---|---|---|
| offset_charge_fc | +0.246 fC | +0.319 fC | +0.036 fC |
| held gain, aim deck | | 5.87 mV/ps | 6.38 mV/ps |
| held gain, centre deck | 1.98 mV/ps | 4.14 mV/ps | 5.36 mV/ps |
| hold memory | 0.404 | 0.441 | 0.321 |
| gm at the centre deck | 2.26 uA/V | 2.11 uA/V | 2.52 uA/V |
| charge at zero, code 0 and code 15 | not measured | +0.198, -1.071 fC | +0.073, +0.016 fC |
| gm flatness over N = 16, 18, 20 | not measured | 10.9 % | 2.5 % |
| window_lower, window_upper | not measured | not measured, inwin high from -0.443 to +0.629 V | -0.562 V, not measured (inwin high up to +0.834 V) |
| CPU minutes | 25.4 | 26.9 | 6.8 |

The runs are `signoff sim signoff/detector.toml detector --corner tt -j 2`, without and with --schematic. On the schematic every figure stays within a few percent of the parent's (+0.031 fC, 5.24 mV/ps, code 0 +0.073 fC, 2.6 %), so the change costs the schematic nothing.

On the extracted layout the detector now samples on its bottom plates, but its charge is no longer linear in the held difference. The case deck reads a charge gain of 3.1 fC/V about zero against 4.9 fC/V in the centre deck, code 15 lands at -1.07 fC, and the window cycles give -0.51 fC at -264 mV but +0.13 fC at +236 mV. The switch order no longer explains this.

Two diagnostic runs split the rest. Each deleted a group of capacitors from the tt extraction of 9c8bcd3, ran the detector bench's script directly in the corner's environment and was stopped after its centre deck, whose fit gives the charge at zero held difference as the bench computes it:

| Extraction at tt | Charge at zero | Charge gain | Held gain | Hold memory |
|---|---|---|---|---|
| whole | +0.319 fC | 4.87 fC/V | 4.14 mV/ps | 0.45 |
| without the 432 capacitors on the mirror and steering nets (na, nd, pq, steer, dump, the unit drains and gain groups, ncas, pcas) | +0.032 fC | 7.07 fC/V | 4.19 mV/ps | 0.41 |
| without the 159 capacitors on the pair gates and sources (input_main, input_dummy, s1, s2, the degeneration segments) | +0.330 fC | 4.94 fC/V | 4.86 mV/ps | 0.34 |

The charge at zero comes from the wiring of the mirror and steering nets, and not from the switch chain or the pair gates. Those nets carry 120 to 155 fF each (steer 131 fF against an estimate of 5 fF). In the aim deck the charge of a cycle follows the step of the held difference from the cycle before more than the held difference itself, which points to nodes still settling when the gate opens 2.37 ns after samp falls. The pair gates' 34 to 35 fF share the hold charge and cost about 15 % of the held gain. The next attempt has to shorten or split the mirror and steering wiring in the layout, and then run the bench at every corner. At ss_hot the same bench on the extracted layout (`--corner ss_hot`) reads +0.238 fC with a held gain of 5.74 mV/ps and a hold memory of 0.457, against -0.217 fC and 2.70 mV/ps before. Code 0 reads +0.075 fC, code 15 -0.573 fC and the gm flatness 18.9 %, and no window threshold was found (inwin high from -0.445 to +0.618 V), in 24.9 CPU minutes. The bench has not been run at ff_cold with this change.

## Status
The resized chain is not in cells/detector.spice. It restores the switch order on the drawn wiring, but it did not bring charge_offset within its limit (+0.319 against +0.246 fC at tt), and it moves the bottom-plate aperture that the loop and model benches read, which was not rerun at every corner. These are its device lines, which replace xd1 to xd5, xd8 and the bottom-plate nand and inverters of the schematic; layout/detector.py needs xd8_nb and xd8_pb added to its timing group.

```
xd1_n samp_b samp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives 23 fF of drawn wiring, the next stage and both nands
xd1_p samp_b samp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ twice the nfet for equal edges
xd2_n early samp_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ ends the pass phase before the top switches close, sized for 19 fF of drawn wiring
xd2_p early samp_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ twice the nfet for equal edges
xd3_n delay3 early vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sized for 27 fF of drawn wiring out to the late nand
xd3_p delay3 early vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the nfet for equal edges
xd4_n delay4 delay3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sized for 11 fF of drawn wiring
xd4_p delay4 delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the nfet for equal edges
xd5_n delay5 delay4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives the w=6 and w=12 top driver
xd5_p delay5 delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice the nfet for equal edges

* late rises three stages after samp and falls once top_b has risen
* Take the rise from delay3, because a rise through the whole chain came after samp's fall on the drawn wiring
* and the bottom plates then opened after the top switches.
xd8_n late top_b late_y vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ nand of top_b and delay3, series pair
xd8_nb late_y delay3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ nand of top_b and delay3, series pair
xd8_p late top_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ nand of top_b and delay3
xd8_pb late delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, so late rises well before samp falls at ss_hot
xbn_a bottom_x samp_b bottom_y vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ nand of samp_b and late, wide series pair for a quick bottom-plate opening
xbn_b bottom_y late vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ nand of samp_b and late, wide series pair for a quick bottom-plate opening
xbp_a bottom_x samp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ nand of samp_b and late, closes the bottom plates within 0.5 ns of late
xbp_b bottom_x late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ nand of samp_b and late, closes the bottom plates within 0.5 ns of late
xbi1_n bottom_b bottom_x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sized for its fanout and the drawn wiring
xbi1_p bottom_b bottom_x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the nfet for equal edges
xbi2_n bottom bottom_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sharp fall sets the sampling instant, 36 fF of drawn wiring
xbi2_p bottom bottom_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice the nfet for equal edges
```
