# Detector layout: schematic devices with the extracted capacitance

## What failed
To cut the cost of the detector bench on the extracted layout, layout/merge_extracted.py writes the schematic's devices with every capacitor of Magic's netlist (`make lumped`). The sign-off accepted it (`signoff run signoff/detector.toml --only lvs,pex`, with the netlist set as the detector's extracted one), and the bench ran on it at tt in 6.0 CPU minutes against 25.4 on Magic's own netlist. Its switch timing agreed, but its charge at zero held difference did not, so the sign-off keeps Magic's netlist.

| Figure (detector bench, tt) | Magic's netlist (sim on 1b3e9c3) | Schematic devices, Magic's capacitors | Magic's devices, fingers joined |
|---|---|---|---|
| offset_charge_fc | +0.246 fC | +0.053 fC | +0.246 fC |
| held gain | 1.98 mV/ps | 1.96 mV/ps | 1.98 mV/ps |
| hold memory | 0.404 | 0.388 | 0.404 |
| gm at the centre deck | 2.26 uA/V | 2.72 uA/V | 2.26 uA/V |
| bottom plates open after samp falls | 656 ps | 656.2 ps | 655.6 ps |
| inwin high over the held differences reached | -0.532 to +0.578 V | -0.538 to +0.556 V | -0.532 to +0.578 V |
| CPU minutes | 25.4 | 6.0 | 6.5 |

The last two columns are `signoff sim signoff/detector.toml detector --corner tt -j 1` with the detector's extracted netlist set to build/lumped/detector.spice and to build/lumped/detector_fingers.spice, on the layout of 73fec2f, which draws the same GDS as 1b3e9c3. The case and window rows were not measured in any of the three runs, for the reason in the note on the switch timing chain.

## Cause
The capacitance is not the cause. The lumped netlist holds 3,056 of Magic's 3,062 fF, and the timing chain, which the wiring slowed, opens the bottom plates at the same time as in Magic's netlist. The difference lies in the devices. The layout draws every MOS wider than 5.5 um as narrower fingers (w = 8 as two of 4 um, w = 10 as two of 5 um, w = 24 and 30 as fingers of 4.8 and 5.0 um), which the kit's models simulate in other width bins than the schematic's single device, among them the pmos pair (xin1, xin2), the degeneration bypass switches and the top switches. Neighbouring fingers also share their diffusions, so the unit arrays carry about 0.07 to 0.08 um² of drain and source each against the schematic's 0.145. Folded resistors add one end resistance per body (note on the detector layout guide's devices). The runs do not separate these effects. The transconductor's gm comes out 20 % higher, and the charge at zero held difference moves by 0.19 fC, nearly the width of the row's +-0.1 fC window.

The third column shows where the cost went. Magic's netlist with its identical parallel fingers joined into one device with m (`layout/merge_extracted.py --fingers`: 1078 fingers into 201 transistors, every capacitor and resistor body unchanged) repeats Magic's figures to three digits in about the same time as the schematic. The cost came from the device count, not from the capacitors.

## Fix
The detector keeps Magic's netlist in signoff/detector.toml. The netlist with the fingers joined is the candidate for the extracted netlist. It passes the same check (`signoff run signoff/detector.toml --only lvs,pex`, 3,062 fF of wiring, all of Magic's), but it has been run only at tt and ss_hot. To use it, you set extracted = "build/lumped/detector_fingers.spice" for the detector and build it in `make build` before `signoff run`.
