# Detector: steered transconductor, second attempt

## What failed

The first steered transconductor delivered 1.9 fC a cycle near zero held difference at tt and 3.3 to 3.6 fC at ss_hot, against +-0.05 fC, although its DC offset was under 0.01 fC a gate (see the note on the first attempt).

## Cause

One reference cycle of the first-attempt cell was probed at tt, code 8, with the ring cell's ph_s buffer and the pulse generator, at a held difference of -6.9 mV. A 0 V source in series with the vctrl port and one in each steering switch gave the charge into vctrl by phase.

| Phase | Charge into vctrl (fC) |
|---|---|
| track, samp rise to 0.5 ns after its fall | -0.03 |
| from there to 0.3 ns before the gate | -0.03 |
| gate rising edge, 0.7 ns | +0.68 |
| gate high | +0.04 |
| gate falling edge, 1.5 ns | +1.21 |
| after the gate | +0.01 |
| whole cycle | +1.92 |

The charge came at the gate edges. The sink units (nmos switch on gate) and the source units (pmos switch on gateb) were steered separately, and gateb came from one small inverter on the pulse generator's gate, which falls in two steps with a 0.7 ns plateau at 0.22 V. The pmos switch therefore turned on about 0.15 ns after the nmos switch and off about 0.25 ns after it, while the node of the floating group drifted (oa from 0.97 to 1.09 V at the rise, ob from 0.88 to 0.67 V at the fall). About 6.4 uA of source current for 0.2 ns more than the sink current is 1.3 fC, and a slower inverter at ss_hot gives more. The pair did slew while the hold tracked ph_s (s1 moved from 1.50 V to 1.56, 1.03 and back to 1.20 V, na from 0.66 to 0.79 V), but na and nd were back within 1 mV of each other when the gate opened, and the charge while the gate was high was only 0.04 fC.

Four further mechanisms appeared once the edges were fixed. Each was found with the same probe.

- The mirror nodes were still recovering from the track when the gate opened. With the edges fixed, pq fell from 0.840 to 0.834 V through the gate and 0.17 fC flowed while the gate was high.
- Holding the pair's gates through the track and passing the new sample afterwards steps the pair by the change in held difference. A 0.72 V step slewed s1 for about 3 ns, so the charge followed the change from the previous cycle, about 9 fC per volt at tt, and no longer the held difference.
- The output node and the drains on it (about 50 fF) step from the dump level to vctrl at every gate, and return to the dump node after it. The follower held dump 5 mV below vctrl, which moved -0.25 fC into vctrl a cycle at every gain code (-0.24, -0.25 and -0.21 fC at codes 0, 8 and 15).
- The channel charge of 1 um steering switches left the output node 3 mV below vctrl after the gate's rising edge, and it settled through vctrl, so -0.17 fC remained.

## Fix

| Change | Reason |
|---|---|
| Sink and source cascodes share one output node, steered by four equal minimum switches (an nmos and a pmos to vctrl, the same to dump) | Only the net current passes the switches, so a skew between the steering clocks moves no charge at zero held difference, and the small switches carry little channel charge |
| gate is squared up by two local inverters into gon, and gonb is gon inverted | The pulse generator's dip and two-step fall no longer reach the switches |
| Pass switches (nfet_01v8_lvt) connect each hold to its pair gate only from the end of the bottom-plate window to the next samp rise, and a third switch shorts the two pair gates while the top switches are on | The pair never sees ph_s, and every cycle starts from a zero difference, so no memory of the previous held difference is left. The shared charge scales the held difference by about 0.88 |
| The dump follower's pmos mirror is w=16 and cascoded from pcas | dump sits within 2 mV of vctrl at tt, where it was 5 mV below |

With these changes one steady cycle at zero held difference, tt, code 8, delivered -0.025 fC (static held levels, below). None of the changes narrows the pair's input range or lowers gm, but the pass switches scale the held difference by 0.82 to 0.93 over the corners, which the gain code must absorb. The pair's input range and the linear gain code (5 + code units) are as in the first attempt.

## Testbench

The ring-driven sweep cannot place the held difference. Its sampling instants do not follow the programmed reference edges: in one run at tt the programmed offsets went from -50 to +160 ps in 15 ps steps and the measured ones stayed between -32 and +93 ps in no order, and the held difference also follows the previous cycle's hold through the charge it shares with ph_s. The testbench therefore measures the transconductor and the window on static held levels. ph_s is replaced by a copy of the replica inverter on its own 0.5 pF plus a stepped source, while the ring still clocks the pulse generator. Every level is held for two cycles and the second is kept, and eight cycles are spent first because the charge at zero held difference settles with about 22 ns after power-up (-2.5, -0.98, -0.39 and -0.17 fC in the first four cycles). The ring-driven runs still give the held gain, the lock offset, the pass ratio and the sampler lag. The offset and gain figures in the testbench fit the charge against the held difference at the gate of each kept cycle.

## Results

The detector testbench ran through signoff sim on the schematic at each corner (commit 2b1dc24, N = 18 and code 8 unless a row says otherwise). Charges at zero held difference are the intercepts of a line through the kept cycles at 0 and +-0.1 V of step.

| Figure | tt | ss_hot | ff_cold | Target |
|---|---|---|---|---|
| Charge at zero held difference (fC) | -0.058 | +0.012 | -0.064 | +-0.05 |
| same, code 0 (fC) | -0.020 | +0.005 | -0.070 | +-0.05 |
| same, code 15 (fC) | +0.028 | +0.166 | -0.138 | +-0.05 |
| Charge of the kept cycle at 0 V (fC) | -0.025 | -0.008 | -0.101 | |
| same at N = 16 and N = 20 (fC) | -0.015, -0.017 | +0.055, +0.063 | -0.098, -0.142 | |
| gm at N = 16, 18, 20 (uA/V) | 3.30, 2.93, 3.42 | 2.98, 2.96, 2.63 | 2.68, 2.53, 3.45 | in proportion to N |
| gm k/N, largest deviation from the mean (%) | 14.7 | 18.2 | 12.4 | 5 |
| gm at code 0 and 15 (uA/V) | 1.34, 4.69 | 1.11, 4.36 | 1.03, 4.64 | |
| Held gain, ring-driven (mV/ps) | 5.3 | 4.1 | 2.7 | 10 +-15% |
| Pass ratio | 0.88 | 0.93 | 0.82 | |
| inwin | high from -0.52 to +0.66 V | low at -0.51 V, high up to +0.68 V | high from -0.53 to +0.63 V | high at 0 and +-0.4 V, low at +-0.6 V |

The charge at zero held difference is now within about 0.06 fC at codes 0 and 8 at every corner, against 1.9 to 3.6 fC in the first attempt, but code 15 misses at ss_hot and ff_cold and code 8 misses by 0.01 fC at tt and ff_cold. gm is about three times the 1 uA/V of the DC operating point and does not follow N. One more probe at tt, on a kept cycle at +79 mV, shows why. Before the gate the output node sat 14 mV above the dump node, because the net current of about 80 nA passes the minimum dump switches (about 180 kOhm near mid-rail), and the output node's 50 fF carried that difference into vctrl when the gate opened. This charge follows the held difference but not N, and it moves with the switches' resistance over the corners. The window is covered by its own note. The held gain is read from the ring-driven sweep, whose held differences also depend on the previous cycle, so it is not a reliable figure. The sampler lag measure does not apply to the bottom-plate sampler and read -11.5 ps at tt, 28.8 ps at ss_hot and nothing at ff_cold.

## Next steps

- Give the output node low-resistance switches near mid-rail whose channel charge still cancels (nfet_01v8_lvt and pfet pairs, or 1 um switches with half-size dummies), so that the output node stays within 1 mV of vctrl and of dump at the largest net current. With 1 um switches the charge at zero held difference was -0.17 fC at tt, with minimum switches -0.025 fC.
- Rerun the static part at every corner and read gm against N before the window is reworked.
- Check the unit mirrors at code 15 at ss_hot and ff_cold, where the charge at zero held difference grows with the number of units.

## Status

The third attempt tested the low-resistance steering switches first. They held the output node within 0.2 mV of vctrl but left gm over N as it was, so the switch resistance was not the cause of the gm miss. The cause was the distributed capacitance of the degeneration resistor (see the note on the third attempt).
