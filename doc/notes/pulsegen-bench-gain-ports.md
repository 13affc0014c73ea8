# Pulse generator bench: detector load without its gain code

## What failed
In the clean-clone CI run on 7740c8c the pulse generator bench printed no gate_cycles figure at any corner, so the gate_cycles row failed.

## Cause
The bench loads the pulse generator with the detector, its real next stage. The rebuilt detector gained four gain-code ports (gain0 to gain3), but the bench's instance line still had the old port list, so ngspice stopped on the port count and the deck gave no measure.

## Fix
The deck wires the gain code at code 8, the middle of the range (45b5946). The bench then gives 1.981 / 1.996 / 1.975 ring periods at tt / ss_hot / ff_cold (sim, `signoff sim signoff/pll.toml pulsegen --corner CORNER -j 1`, schematic). The command benches already wire every cell by port name, so a cell that gains a port fails only the plain decks that list ports by hand.
