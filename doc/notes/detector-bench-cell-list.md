# Detector bench: cell list behind the ring's loads

## What failed
In the clean-clone CI run on c819a81 the detector bench stopped at every corner before its first simulation, with "no subcircuit divider in the cell netlist", so its seven rows had no value.

## Cause
The ring runs of the block measurements now load ph_d with the divider and mon_count_sel, as the loop does. The detector bench uses those ring runs for its band search, but its [[bench]] entry in signoff/pll.toml listed only bias, ring, pulsegen and detector, so signoff gave it a cell netlist without the two loads. The change that added the loads was run through the model and loop benches, whose lists were extended with it, and not through the detector bench.

## Fix
The detector bench lists the divider and mon_count_sel too (3edb02f). It then gives the same figures as before the loads were added, within 0.002 fC (sim, `signoff sim signoff/pll.toml detector --corner CORNER -j 1`).
