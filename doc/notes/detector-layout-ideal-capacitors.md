# Detector layout: LVS refused the wire-load estimates

## What failed
The first LVS of the drawn detector stopped before matching with "the schematic holds ideal elements, which can't be drawn: csamp_b, cearly, cdelay3, cdelay4, cdelay5 and 64 more".

## Cause
cells/detector.spice carried 69 plain capacitors that estimated the wiring of each node (3 to 20 fF). They have no device in the layout, and LVS refuses ideal elements.

## Fix
The estimates are removed from the schematic in the commit that makes LVS match, because the extracted netlist now holds the wiring. LVS then matches 211 devices and 15 ports (188 detector devices and the flip-flop's transistors). The extracted wiring is far above the estimates on the long nets (see the detector layout guide, Wiring capacitance), so the schematic without them reads low on those nodes. Every signoff/detector.toml run simulates the extracted netlist instead.
