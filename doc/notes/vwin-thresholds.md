# vwin threshold references

## Design

vwin has no reference port, so each threshold is made from gate-source voltages at a current copied from one bias unit. A divider from vdd was ruled out, because a 1.3 V tap moves by 65 mV over the 5% supply range, more than the 50 mV tolerance.

The low comparator compares one lvt nfet (w=10 l=1) with a 5 uA pfet source. Its drain is high while vctrl is below the device's gate-source voltage at 5 uA, about 0.5 V. The high comparator stacks two lvt nfets (w=2 l=1 on vctrl, w=10 l=1 diode below it) against 10 uA, so it trips at the sum of their gate-source voltages, about 1.3 V. At these currents the threshold shift of the slow and fast processes is largely cancelled by the temperature of the corner that goes with each, so the spread stays near 30 mV although nothing in the cell is trimmed.

## What failed

A w=16 lvt device at 5 uA for the low threshold sat deeper in weak inversion. Its temperature coefficient outweighed the process shift, and it tripped at 0.482 V (tt), 0.445 V (ss_hot) and 0.506 V (ff_cold), so ss_hot fell outside 0.45 V. With w=8 the spread shrank but the centre moved to 0.517 V at tt and 0.536 V at ff_cold. w=10 centres the spread.

## Results

| Corner | vlow trip (V) | vhigh trip (V) | vctrl input capacitance (fF) |
|---|---|---|---|
| tt | 0.506 | 1.304 | 83 |
| ss_hot | 0.474 | 1.284 | 82 |
| ff_cold | 0.526 | 1.314 | 84 |

These are schematic runs of the vwin testbench, with vctrl swept from 0.2 to 1.6 V and each flag loaded by a dfxtp_1 input. The dc current into vctrl reads 0 pA because the kit's models here carry no gate tunnelling current, so the capacitance is the load that matters. About 83 fF on C2 is 10% of its 0.83 pF, so it is part of the ripple pole.

## Crossings

The cancellation relies on the slow process going with high temperature and the fast process with low temperature, so it does not hold at the crossings.

| Crossing | vlow trip (V) | vhigh trip (V) |
|---|---|---|
| hot_low_r (tt, 1.8 V, 125 C, low) | 0.452 | 1.228 |
| cold_high_r (tt, 1.8 V, -40 C, high) | 0.548 | 1.366 |
| ss_cold (ss, 1.71 V, -40 C) | 0.569 | 1.435 |
| ff_hot (ff, 1.89 V, 125 C) | 0.430 | 1.176 |

The thresholds then move by up to 135 mV, mostly with temperature. If the window must hold there too, the references need a temperature-compensated source, for example a trimmed fraction of vmid and vcal, which would mean new ports on vwin.
