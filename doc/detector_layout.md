# Detector layout

The sampling detector is drawn by layout/detector.py with the klayout.db module, as one flat-wired cell named detector in build/gds/detector.gds. The script reads the device list, sizes and nets from cells/detector.spice, places every device in one of two rows by hand-written group lists, and wires each net on its own track. `make build` runs it, and so does CI. The GDS is never committed.

![Detector layout](plots/detector_layout.png)

The plot is drawn from the GDS by scripts/plot_layout.py (`make layout_plot`).

## Floorplan

The cell is 546.5 um wide and 68.6 um high. Two rows of devices face a wiring channel between them:

| Region | Content |
|---|---|
| lower row, left | window comparators and their logic, with the comparator input devices (xla, xlb, xua, xub) nearest the samplers |
| lower row, centre | main sampler, then the dummy sampler mirrored about x = 295.135 um |
| lower row, right | short switches, the switch timing chain in signal order with the pass logic and the inwin flip-flop, the replica inverter, the steering and dump follower |
| met1 band | one met1 track for each net that only the lower row uses, directly above it |
| met3 channel | one met3 track for each net that reaches the upper row, with the upper row's own nets nearest to it |
| upper row, left | window resistors, bias and cascode mirrors, the main side's diode arrays and sink units, and the main half of the pmos pair |
| upper row, centre | degeneration resistors and their bypass switches, over the samplers' axis |
| upper row, right | the dummy half of the pmos pair, the source units, the dummy side's diode arrays, the fold mirror and the 0.5 pF replica capacitor |

The lower row is kept low (10.1 um, set by the hold capacitors), because its columns carry the switch timing nets. The tall parts, the window and degeneration resistors and the replica capacitor, are in the upper row.

Every pin of a device in the lower row rises on its own met2 column to a via1 on its met1 track or a via2 on its met3 track. Every pin in the upper row is lifted to met4 in the device cell and drops on a met4 column to a via3 on its met3 track. Columns never share an x position within a row, and tracks on one level never come within 1 um of each other, so no wire can touch another net. The script stops if a device is missing from the group lists or listed twice, or if two columns come closer than their pitch (0.6 um on met2, 0.85 um on met4).

Nets on which a few femtofarads matter are quiet: input_main, input_dummy, steer, vctrl, na and nd keep the track levels on either side of them empty over their length.

## Main and dummy samplers

The main sampler (xcm, xbm, xpass_mn, xtm_n, xtm_p, xpass_mp) is drawn once. The dummy sampler is the same cells placed mirrored about the axis, with their nets mapped to the dummy side's (vmain to vdum, bottom_main to bottom_dummy, ph_s to vrep, input_main to input_dummy). The script refuses to run if a dummy device differs from its main device in the schematic. vmain and vdum share the lowest met1 level, with the level above them left empty over both samplers, and bottom_main and bottom_dummy share the next one, so their wiring is a mirror image.

## Devices as drawn

| Device | Drawn as |
|---|---|
| MOS, w up to 5.5 um | one finger for each unit of m, each w wide and l long |
| MOS, w above 5.5 um | equal fingers of at most 5.5 um (w = 24 as five of 4.8 um, w = 30 as six of 5.0 um) |
| MOS with many fingers | strips of at most 12 fingers stacked away from the row's edge, joined on met1 |
| MIM (cap_mim_m3_1) | one plate of the schematic's w x l, met3 enclosing capm by 0.14 um, top plate through a row of via3 under a 0.4 um met4 strip |
| res_high_po_0p35 up to 26 um | one straight body of the schematic's l |
| res_high_po_0p35 above 26 um | an odd number of equal straight bodies of at most 26 um in series, joined on li1 over their heads |
| sky130_fd_sc_hd__dfxtp_1 | the kit's cell with a tapvpwrvgnd_1 beside it |

Every MOS strip has its own body tap along its outer edge, and each run of neighbouring pmos cells shares one n-well. LVS merges parallel fingers and series resistor bodies, so it compares the schematic's sizes. Note that each folded resistor body carries the model's end resistance (590 Ohm) once, so the folded resistors read slightly high in simulation: xrx (11 bodies) by 2.1 % and xrwu and xrwl (19 bodies) by 2.0 %, which nearly cancel in the window threshold, and xrd0 (3 bodies) by 1.4 %.

## Ports

Every port is labelled on its track in the top cell, on met1 for the nets of the lower row and on met3 otherwise. vmain, vdum and bottom carry labels too, because the detector bench probes them.

| Port | Label layer | Use |
|---|---|---|
| vdd, vss | met3 | supplies; vss is the only net that taps the substrate |
| ph_s, samp | met1 | ring node to sample, sampling pulse |
| gate | met1 | transconductor gate from pulsegen |
| vctrl | met1 | output into the loop filter |
| inwin | met1 | registered window flag |
| nbias | met3 | bias unit from the bias cell |
| nsel0 to nsel2, gain0 to gain3 | met3 | N - 16 and the gain code |

## Checking the layout

You run the layout checks through signoff:

```
make build
signoff run signoff/detector.toml --only drc,lvs
signoff extract signoff/detector.toml detector
python3 scripts/net_capacitance.py
```

The first check takes about 7 s. The extraction writes build/extracted/detector.spice, and scripts/net_capacitance.py sums its capacitors on the nets named in it.

## Reduced netlists

Magic's netlist has one device for each finger, which makes the detector bench about four times as slow as on the schematic. layout/merge_extracted.py writes two smaller netlists of the same layout into build/lumped/ from Magic's. `make build` writes detector_fingers.spice, and signoff/detector.toml signs off on it as the detector's extracted netlist, because joining parallel fingers of one size into one device with m keeps each group's total width and diffusion, and it repeated every tt figure of Magic's netlist on the detector bench. At ss_hot the two read +0.180 and -0.217 fC, where the bench extrapolates its charge at zero over about 0.6 V of held difference (note detector-layout-lumped-netlist). `make lumped` also writes detector.spice, which is kept for comparison only.

| Netlist | Devices | Capacitors |
|---|---|---|
| detector.spice | the schematic's devices with their own m and sizes, the flip-flop as its kit transistors (211) | every capacitor of Magic's netlist, one per net pair, those on nets that only the layout has moved to the nearest schematic net |
| detector_fingers.spice (`--fingers`) | Magic's devices with identical parallel fingers joined into one device with m (201 transistors, 58 resistor bodies and MIM plates) | every capacitor of Magic's netlist, unchanged |

The nearest schematic net is the one reached through the fewest channels or resistor bodies, and a tie shares the capacitance equally. In the detector only the joints between the bodies of the folded resistors are such nets. A capacitor that ends up with both ends on one net is dropped. The script prints the totals:

| Figure | Value |
|---|---|
| Magic's netlist | 1,291 capacitors, 3,062.4 fF |
| detector.spice | 3,056.1 fF in 1,086 capacitors, of which 3,034.3 fF stay between the same nets |
| moved from the 48 resistor joints | 21.8 fF, to lsa, lsb, usa, usb, window_ref, vdd, s1 and segment1 |
| dropped | 6.3 fF, between a joint and the end it was moved to |

Both netlists pass LVS and the extraction check when set as the detector's extracted netlist (`signoff run signoff/detector.toml --only lvs,pex`). On the detector bench at tt, detector_fingers.spice repeats every figure of Magic's netlist in 6.5 CPU minutes, while detector.spice reads +0.053 fC at zero held difference against +0.246 fC and a 20 % higher gm, because the schematic's wide devices and unshared diffusions are not what the layout draws. At ss_hot, detector_fingers.spice agrees with Magic's netlist cycle by cycle, but the bench extrapolates its charge at zero over about 0.6 V of held difference there, and it reads +0.180 fC against -0.217 fC (note detector-layout-lumped-netlist).

## Results

The layout passes DRC in both decks with no error, and LVS matches 211 devices and 15 ports: the 188 devices of cells/detector.spice, with the flip-flop as its kit transistors. The planted fault (tests/faults/detector_dummy_plate_net.patch) drops the dummy's bottom-plate net from the mirror's net map, and LVS fails on it. These figures come from `signoff run signoff/detector.toml --only drc,lvs,pex,faults` on the committed script.

| Figure | Value |
|---|---|
| detector.area_um2 | 37,475 um² (546.5 x 68.6 um) |
| detector.wiring_fF | 3,062 fF, capacitance only |
| extracted devices | 1136, every finger and resistor body apart |

The wiring on the nets that matter most, from scripts/net_capacitance.py on the same extraction, against the estimates that the schematic carried before it was drawn:

| Net | Extracted | Estimate |
|---|---|---|
| vmain, vdum | 16.3, 16.3 fF | 5, 5 fF |
| bottom_main, bottom_dummy | 6.2, 6.2 fF | 5, 5 fF |
| input_main, input_dummy | 35.2, 33.8 fF | 5, 5 fF |
| na, nd, pq | 155, 120, 126 fF | 20 fF each |
| steer | 131 fF | 5 fF |
| samp_b, early, late | 22.3, 19.3, 13.2 fF | 5 fF each |
| top, top_b | 28.0, 39.7 fF | 20, 15 fF |
| bottom_x, bottom_b, bottom | 16.7, 11.4, 35.2 fF | 5, 5, 10 fF |
| pass, pass_b | 42.2, 33.1 fF | 10, 5 fF |
| s1, s2 | 29.5, 37.9 fF | 5, 5 fF |

The detector bench was run at tt on the extracted layout (`signoff sim signoff/detector.toml detector --corner tt -j 2` on 1b3e9c3) and once on the schematic as it now stands, without the estimates (the same command with --schematic). The last column is the schematic with its estimates (sim on 3edb02f). Every case is at N = 18 and code 8 unless named, with vctrl held at 0.9 V by a source.

| Figure | Extracted | Schematic | Schematic with estimates |
|---|---|---|---|
| offset_charge_fc, charge at zero held difference | +0.246 fC | +0.031 fC | +0.061 fC |
| held gain | 1.98 mV/ps | 5.24 mV/ps | |
| hold memory | 0.404 | 0.355 | |
| gm at the centre deck | 2.26 uA/V | 2.56 uA/V | |
| bottom plates open after samp falls | 656 ps | 157 ps | 241 ps (probe deck only) |
| charge at zero, code 0 and code 15 | not measured | +0.073, +0.017 fC | +0.118, +0.109 fC |
| gm flatness over N = 16, 18, 20 | not measured | 2.6 % | 5.1 % |
| window_lower | not measured, inwin high down to -0.532 V | -0.565 V | -0.479 V |
| window_upper | not measured, inwin high up to +0.578 V | not measured, inwin high up to +0.837 V | inwin high up to +0.787 V |
| inwin at zero held difference | 0.999 | 1 | 1.00 |
| CPU minutes | 25.4 | 6.1 | 10.8 |

The same bench on the same layout at the other corners (`--corner ss_hot` and `--corner ff_cold`):

| Corner | offset_charge_fc | Held gain | Hold memory | inwin at zero | CPU minutes |
|---|---|---|---|---|---|
| tt | +0.246 fC | 1.98 mV/ps | 0.404 | 0.999 | 25.4 |
| ss_hot | -0.217 fC | 2.70 mV/ps | 0.303 | 0.999 | 19.1 |
| ff_cold | not measured | 5.95 mV/ps in the aim deck | | not measured | none printed, about 10 minutes of wall time |

At ff_cold the bench stopped in its centre deck, whose sampling phase drifted by -52.9 ps a cycle and whose fitted hold memory was 1.014, so no row has a value there. At ss_hot the bottom plates opened 918 ps after samp fell, at ff_cold 497 ps.

The drawn detector misses its own row, charge_offset, at tt and ss_hot: +0.246 and -0.217 fC against +-0.1 fC. Its switch timing chain, sized for the estimates, runs about 1.7 times slower on the extracted wiring, so the top switches open before the bottom plates and the detector samples on its top plates. The held gain drops to about 38 % of the schematic's, and the held difference at a given sampling offset moves between decks, so the case and window rows cannot be read (note detector-layout-switch-timing). The schematic leaves only 16 ps between the end of that chain and the end of the sampling pulse, so the order has to be restored in the schematic before the layout can meet the row. The bench also costs about four times as much on the extracted netlist, because each finger is its own device (note detector-layout-extracted-cost).
