# Pulse generator: track time over corners

## What failed
A track time set by an inverter chain moved by a factor of about 1.8 between ff_cold and ss_hot, wider than the 0.3 to 0.5 ns window allows (a factor of 1.67). A first RC delay of res_high_po on a 4 x 4 cap_mim_m3_1 did no better: the width was 0.28 ns at ff_cold and 0.51 ns at ss_hot.

## Cause
The resistor and MIM corners move with the transistor corners in the corner set, so the RC rose by about 34% at ss_hot (res high, cap high, 125 C) and fell by about 27% at ff_cold. The inverter driving the resistor was also about half as strong as the resistor, which added a gate delay to the RC.

## Fix
The delay is a res_high_po (l=19, about 22 kOhm) onto the gate capacitance of an nfet w=1 l=1 and the input of the sharpening inverter. Gate oxide varies by a few percent only, the resistor is ten times the driver's output resistance, and the slow ramp makes the sharpening inverter's delay follow the RC as well. The width is 0.40 ns at tt, 0.46 ns at ss_hot and 0.34 ns at ff_cold, a spread of 1.36.
