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

The last two columns are `signoff sim signoff/detector.toml detector --corner tt -j 1` with the detector's extracted netlist set to build/lumped/detector.spice and to build/lumped/detector_fingers.spice, on 447d989, whose layout is that of 1b3e9c3. The case and window rows were not measured in any of the three runs, for the reason in the note on the switch timing chain.

## Cause
The capacitance is not the cause. The lumped netlist holds 3,056 of Magic's 3,062 fF, and the timing chain, which the wiring slowed, opens the bottom plates at the same time as in Magic's netlist. The difference lies in the devices. The layout draws every MOS wider than 5.5 um as narrower fingers (w = 8 as two of 4 um, w = 10 as two of 5 um, w = 24 and 30 as fingers of 4.8 and 5.0 um), which the kit's models simulate in other width bins than the schematic's single device, among them the pmos pair (xin1, xin2), the degeneration bypass switches and the top switches. Neighbouring fingers also share their diffusions, so the unit arrays carry about 0.07 to 0.08 um² of drain and source each against the schematic's 0.145. The folded resistors read 1.4 to 2.1 % high in Magic's netlist, because each body carries its own end resistance (the detector layout guide, Devices as drawn), while the lumped netlist keeps them whole. The runs do not separate these effects. The transconductor's gm comes out 20 % higher, and the charge at zero held difference moves by 0.19 fC, about the whole width of the row's +-0.1 fC window.

The third column shows where the cost went. Magic's netlist with its identical parallel fingers joined into one device with m (`layout/merge_extracted.py --fingers`: 1078 fingers into 201 transistors, every capacitor and resistor body unchanged) repeats Magic's figures at tt to three digits in about the same time as the schematic. The cost came from the device count, not from the capacitors.

At ss_hot the joined netlist agrees cycle by cycle but not in the fitted figures. Magic's netlist was run again at ss_hot on this layout and repeated its earlier figures:

| Figure (detector bench, ss_hot) | Magic's netlist | Magic's devices, fingers joined |
|---|---|---|
| offset_charge_fc | -0.217 fC | +0.180 fC |
| held gain | 2.70 mV/ps | 2.65 mV/ps |
| hold memory | 0.303 | 0.058 |
| gm at the centre deck | 5.45 uA/V | 5.21 uA/V |
| bottom plates open after samp falls | 918.4 ps | 918.3 ps |
| inwin high over the held differences reached | -0.561 to +0.651 V | -0.560 to +0.637 V |
| CPU minutes | 27.5 | 6.2 |

Both runs are `signoff sim signoff/detector.toml detector --corner ss_hot -j 1`. In both, the aim deck sat on a flat part of the held curve (0.35 mV/ps) and placed the centre deck 2.5 ps apart, so every centre cycle held 0.6 to 0.73 V, far from zero. The held levels of the two runs differ by 6 to 8 mV, about what the 2.5 ps gives, and the charges by 0.03 to 0.13 fC of 1 to 9 fC. The charge at zero held difference is extrapolated over those 0.6 V, so these small differences move it by 0.4 fC. The ss_hot comparison therefore says more about the bench's conditioning on this layout than about the netlist.

## Fix
The detector keeps Magic's netlist in signoff/detector.toml. The netlist with the fingers joined is the candidate to replace it. It passes the same check (`signoff run signoff/detector.toml --only lvs,pex`, 3,062 fF of wiring, all of Magic's), and it should be compared with Magic's netlist again at every corner once the switch timing chain is fixed and the centre deck holds near zero. To use it, you set extracted = "build/lumped/detector_fingers.spice" for the detector and add `lumped` to the build target, so that it is written before `signoff run`.
