# Bias start-up at the corner crossings

## What failed

The bias bench gave the right unit current at tt, ss_hot and ff_cold, but at the crossings of temperature and resistance corner (tt process, 1.8 V) it failed cold. At -40 C with high resistance and cap it read 0.53 uA instead of about 7 uA, and at ss, 1.71 V, -40 C it read 0.11 uA. ip_ua and iu_ua also disagreed there (0.91 against 0.53 uA), which a working beta multiplier never shows.

## Cause

The start-up never released. Its kick node stayed at 1.72 V, so the injector nfet held pbias and nbias together at 0.62 V. This is the lock-up state described in the note Bias start-up lock-up, come back at the cold corners. The old start-up sensed nbias with an nfet (w=2 l=0.5) against a long pfet pull-up. In the locked state nbias is set by a pfet diode and an nfet diode in series across the supply, and at -40 C the higher thresholds put it low enough (0.62 V) that the sense device sank less than the pull-up. Neither a device out of saturation nor a second core operating point was involved. With the injector forced off after 1.5 us, the same core settled to 6.65 uA at -40 C with high resistance, with xmn2 well in saturation.

## Fix

The start-up now senses the core current itself instead of a node voltage that the injector also drives. Two copies of xmp1 (pfet w=8 l=2 m=2, gate on pbias) pull kickb up against a weak pull-down of two stacked nfets w=0.42 l=15 (2 to 7 uA, gate on en). While kickb is low, a pfet w=1 l=0.5 pushes current from vdd into nbias. Any core current above about 1 uA turns the injector off, and the locked state no longer exists because the injector no longer ties pbias to nbias. With en low, a switch holds kickb at vdd. In every corner that was run, kickb ends within 12 mV of vdd, so the injector is off.

Note that the pull-down is split into two devices because a single nfet of l=20 at this width has no model at ss. A single l=8 device is not weak enough, because it sinks up to 12 uA at ff_cold.

The core ratio K was also raised from 4 to 16 (xmn2 m=16, res_high_po l=13.56). A larger K puts xmn2 closer to weak inversion, which flattens the current over temperature and resistance a little while tt, ss_hot and ff_cold stay within 0.2 % of their earlier values. The remaining spread follows from the constant-gm law (current proportional to 1/(mobility R squared)) and can only be reduced much further with a different kind of reference. That would change the current at ss_hot and ff_cold, which the downstream blocks are tuned to.

## Results

These are schematic runs of the bias testbench. Crossing corners use the tt process at 1.8 V, and the ss_cold and ff_hot rows use nominal resistance and cap.

| Corner | Process, supply, temperature, res/cap | Before (uA) | New start-up, K = 4 (uA) | Final, K = 16 (uA) | Final start-up (us) |
|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 10.00 | 10.00 | 10.00 | 0.88 |
| ss_hot | ss, 1.71 V, 125 C, high | 10.79 | 10.80 | 10.81 | 0.99 |
| ff_cold | ff, 1.89 V, -40 C, low | 9.83 | 9.83 | 9.82 | 0.90 |
| hot_low_r | tt, 1.8 V, 125 C, low | 16.64 | 16.64 | 15.74 | 0.95 |
| cold_high_r | tt, 1.8 V, -40 C, high | 0.53 | 6.65 | 6.90 | 1.07 |
| ss_cold | ss, 1.71 V, -40 C, nominal | 0.11 | 8.40 | 8.58 | 1.05 |
| ff_hot | ff, 1.89 V, 125 C, nominal | 11.96 | 11.96 | 11.80 | 0.88 |

The final cell gives ip_ua within 1.6 % of iu_ua, vmid_v from 0.849 to 0.941 V, a restart from en within 0.33 us and an off-state current under 0.3 nA in every row. The crossings at the ss and ff processes also start, with either a 1 us or a 10 ns supply ramp:

| Process, supply, temperature, res/cap | Final (uA) |
|---|---|
| ss, 1.71 V, -40 C, high | 7.17 |
| ss, 1.71 V, 125 C, low | 16.57 |
| ff, 1.89 V, -40 C, high | 6.63 |
| ff, 1.89 V, 125 C, low | 14.90 |

Twenty mismatch samples at each of tt, cold_high_r and ss_cold all started, with iu_ua from 6.28 to 10.91 uA.
