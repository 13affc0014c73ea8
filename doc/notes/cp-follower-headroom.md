# Preset follower headroom

## What failed

The first follower sized for the 30 pF load used a slow input pair (w=2 l=4) to keep its bandwidth below the output pole. It met the preset time at tt (0.19 us) and ff_cold (0.19 us) but took 0.35 us at ss_hot, and C1 stopped 1.8 mV short of vmid and 3.8 mV short of vcal there. Longer mirror and driver devices (l=2) were tried against the offset and made it far worse, with C1 27 mV short of vcal at ss_hot.

## Cause

At ss_hot the long input devices need about 0.8 V of gate-source voltage at 10 uA, so with vmid at 0.855 V the tail source sat at 0.05 V and the tail unit was in triode. The pair then ran on less than its 20 uA and its transconductance fell, which stretched the linear settling to a time constant of about 80 ns. The offset came from the other end. The driver's gate (ota) sat near 0.54 V, so the input device on that side was also close to triode at vcal, and the first stage lost its gain. The l=2 driver needed even more gate drive and pulled ota lower still.

## Fix

The input pair is back at w=4 l=1, which leaves about 0.2 V across the tail at ss_hot. The mirror loads are w=8 l=1 and the driver is twelve w=20 l=1 devices, 30 times the load at the same current density as the 300 uA hold sink, so ota sits near 0.75 V and the hold offset is under 0.5 mV. The Miller capacitor is about 2 pF.

| Corner | C1 from 0 V (us) | vmid to vcal (us) | C1 error at vmid (mV) | C1 error at vcal (mV) |
|---|---|---|---|---|
| tt | 0.158 | 0.148 | -0.22 | -0.18 |
| ss_hot | 0.220 | 0.187 | -0.42 | -0.23 |
| ff_cold | 0.105 | 0.115 | -0.13 | -0.17 |

These figures are from the preset testbench on the schematic.

## Crossings

At the corner crossings the preset still settles from 0 V in time except at ss_cold, and the step to vcal fails there.

| Crossing | C1 from 0 V (us) | vmid to vcal (us) | C1 error at vcal (mV) |
|---|---|---|---|
| hot_low_r (tt, 1.8 V, 125 C, low) | 0.149 | 0.137 | -0.13 |
| cold_high_r (tt, 1.8 V, -40 C, high) | 0.131 | 0.271 | -0.14 |
| ss_cold (ss, 1.71 V, -40 C) | 0.311 | 0.950 | -13.4 |
| ff_hot (ff, 1.89 V, 125 C) | 0.193 | 0.143 | -0.27 |

At ss_cold the nfet thresholds are highest and the pfet driver needs the most gate drive, so the first stage runs out of headroom at vcal in the same way as the first sizing did at ss_hot, and C1 stops 13 mV short. A pfet input pair, or a driver with a lower threshold, is the next step there.
