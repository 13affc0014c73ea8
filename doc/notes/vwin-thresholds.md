# vwin threshold references

## Design

vwin has no reference port, so each threshold is made from gate-source voltages at a current copied from one bias unit. A divider from vdd was ruled out, because a 1.3 V tap moves by 65 mV over the 5% supply range, more than the 50 mV tolerance.

The low comparator compares one lvt nfet (w=10 l=1) with a 5 uA pfet source. Its drain is high while vctrl is below the device's gate-source voltage at 5 uA, about 0.5 V. The high comparator stacks two lvt nfets (w=2 l=1 on vctrl, w=10 l=1 diode below it) against 10 uA, so it trips at the sum of their gate-source voltages, about 1.3 V. At these currents the threshold shift of the slow and fast processes is largely cancelled by the temperature of the corner that goes with each, so the spread stays near 30 mV although nothing in the cell is trimmed.

## What failed

A w=16 lvt device at 5 uA for the low threshold sat deeper in weak inversion. Its temperature coefficient outweighed the process shift, and it tripped at 0.482 V (tt), 0.445 V (ss_hot) and 0.506 V (ff_cold), so ss_hot fell outside 0.45 V. With w=8 the spread shrank but the centre moved to 0.517 V at tt and 0.536 V at ff_cold. w=10 centres the spread.

## Results

| Corner | vlow trip (V) | vhigh trip (V) | vctrl input capacitance (fF) |
|---|---|---|---|
