# Detector: transconductor pair out of headroom

## What failed
With an nmos input pair the output current was strongly asymmetric: the slope was near 3.5 uA/V for negative held differences and 1.5 uA/V for positive ones, the negative current saturated at about 1.2 uA, and the window flag was centred 60 mV off zero.

## Cause
The hold capacitors sit at the replica inverter's trip point, about 0.76 V, not at mid-supply. An nmos pair at 10 uA per side needs 0.53 to 0.66 V of gate-source voltage, so its sources sat at 0.1 to 0.2 V and the w=4 l=2 tail units were in triode. The current of the side whose input fell collapsed. The folded side also had its mirror at 1.25 V drain-source against 0.84 V on its diode, which added a 10% systematic offset.

## Fix
The pair is pmos (pfet_01v8_lvt w=16 l=0.35) with pmos tails mirrored from one bias unit. The sources now sit near 1.2 V, which leaves about 0.5 V across the tails, and the two output paths each pass through one nmos mirror, so their drain-source errors cancel. The transfer is linear and symmetric within about 5% over +-0.3 V and the offset at zero difference is under 10 nA.
