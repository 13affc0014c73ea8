# Rows still missed and the attempts at them

A row of the specification that the design still misses stays in signoff/pending with its best figure. This page records the attempts made at each one, with the note that holds its cause and figures. Figures name their run: "CI" is the clean-clone run named in the README, "sim" is `signoff sim signoff/pll.toml BENCH --corner CORNER -j 1` on this machine.

## bandwidth

The closed-loop bandwidth must lie within 1.5 to 4.5 MHz at every corner. It is set by Kd · Kvco, which spreads about 6.8:1 over the corners without calibration, so the detector carries a gain code that the calibration sets from the counted Kvco.

| Attempt | What was tried | Result | Note |
|---|---|---|---|
| 1 | first-cut detector, degeneration sized for the planned held gain | 1.32 to 1.43 MHz at tt, 0.54 to 0.61 MHz at ss_hot (model bench, CI on c7a066a) | model-loop-gain, loop-gain |
| 2 | steered transconductor with a 4-bit gain code | 1.9 to 3.6 fC a cycle at zero held difference, not in the loop | detector-steered-first-attempt |
| 3 | gate edges squared up, net current steered, pair isolated from the track | within about 0.06 fC at codes 0 and 8, code 15 and gm over N missed, not in the loop | detector-steered-second-attempt |
| 4 | halved degeneration and doubled pair current, so that the pair settles before the gate; dump follower centred | code 15 at ff_cold and gm over N missed, not in the loop | detector-steered-third-attempt |
| 5 | steered detector rebuilt and put in the loop with its gain code, gm centred on the steady-state loop gain (diode units 78 and 81) | 2.56 to 3.26 / 1.40 to 2.17 / 2.47 to 3.92 MHz over N = 16, 18, 20 and the middle third of the band (model bench, sim); only N = 20 at ss_hot misses | detector-steered-rebuilt, detector-gain-centring |

| 6 | the detector measurement repeats its steady run about the charge zero when both levels lie on one side of it, so the held gain is read where the loop works (5.59 instead of 5.06 to 5.35 mV/ps at ss_hot) | 2.40 to 2.83 / 1.59 to 2.47 / 2.29 to 3.53 MHz, met at every corner, with 59.2 to 60.4 / 58.0 to 61.3 / 57.0 to 59.4 deg (model bench, sim on 849ff40) | detector-steady-centring |

Until the fifth attempt the miss was put down to the calibration's secant, which reads band 6 at ss_hot 25 % steeper than it is at the N = 20 lock point. The sixth showed that most of it came from the measurement: at ss_hot the steady levels sat 15 to 45 ps before the charge zero, where the held difference flattens, and the held gain there was extrapolated about 10 % low. The transistor loop's own fit over its held and stepped cycles reads 6.00 mV/ps at ss_hot (loop bench, sim).

## jitter

The integrated jitter must be at most 12 ps rms. The first-cut ring's phase noise, about -74 dBc/Hz at 1 MHz, set 68.0 / 83.2 / 63.1 ps (CI on c7a066a). Three reworks were measured but kept out of the loop (notes ring-low-noise-first-attempt, -second-attempt and -third-attempt). The fourth, rebuilt from those notes with the bleeders of ring-band-plate-drift, is in the loop, and the row is met: -98.0 / -99.0 / -97.4 dBc/Hz at 1 MHz and 4.5 / 4.9 / 4.5 ps at tt / ss_hot / ff_cold (model bench, sim, detector with 96 and 99 diode units; note ring-low-noise-rebuild).

## agreement

The model must follow the transistor loop's response to a phase step within 20 % of the step.

| Attempt | What was tried | Result | Note |
|---|---|---|---|
| 1 | one 2.4 us closed transistor run, preset at the held-difference zero | the run did not finish within the bench's time in CI on f53af71, so no figure | loop-preset |
| 2 | two-run form, ten transistor cycles from the charge zero of two-cycle runs | 937.5 / 1048.8 / 545.8 % (CI on 8fa5952), excursion 89 / 94 / 53 ps | loop-charge-zero-drift |
| 3 | ring's off band capacitors held by bleeders, so that the open-loop period stops drifting (ring on a branch, not merged because of the cold-start failure in model-cold-start-watchdog) | 816.0 % at tt, excursion 75.8 ps (sim) | ring-band-plate-drift, loop-charge-zero-drift |

| 4 | loop held at its equilibrium with ss_en low for four cycles, then closed on a 32 ps reference step; model started at its own lock point with the corner's memory and offset charge | 10.9 / 12.1 / 11.3 % of the step, met at every corner (loop bench, CI on c819a81); 36.4 % at tt in the first sim run, before the model's start was corrected | loop-held-start |

The third attempt removed the ring's drift but showed the larger cause. The detector keeps part of the previous cycle's held level, so the charge of the second cycle of a two-cycle run is about 1.5 fC from the steady state, and the transistor loop heads for a lock point about 80 ps away. Meeting the row needs the ten cycles to start from the detector's steady state, or a detector without that memory.

## loop_held_gain

This is the loop bench's own row. It compares the model bench's steady held gain with the transistor loop's own, fitted with the hold's memory over the loop bench's fourteen cycles. With the held start it read -0.9 % at tt and +1.7 % at ff_cold but -15.6 % at ss_hot (sim), because the steady runs of the detector measurement landed both levels before the charge zero, where the held difference flattens. With the steady run repeated about the charge zero it reads +2.0 / -6.7 / -0.3 % (CI on c819a81), and the row is met. The earlier excursion row of the ten transistor cycles went with the old start, and the correction row now bounds every closed cycle's error by the first's.

## charge_offset

The drawn detector's net charge into vctrl at zero held difference must lie within +-0.1 fC at every corner on its extracted layout (N = 18, middle gain code, vctrl at 0.9 V). The same case reads +0.031 fC at tt on the schematic without its wire-load estimates (`signoff sim signoff/detector.toml detector --corner tt -j 2 --schematic`).

| Attempt | What was tried | Result | Note |
|---|---|---|---|
| 1 | first clean layout, every net on a met3 track in one channel between two rows | the bench stopped in its probe deck at tt: the bottom plates never opened (bottom fell only to 1.36 V) | detector-layout-switch-timing |
| 2 | pair over the samplers' axis, timing chain in signal order beside the samplers, lower-row nets on met1 just above the row, tall parts in the upper row (1b3e9c3) | +0.246 / -0.217 fC at tt / ss_hot, held gain 1.98 / 2.70 mV/ps, the top switches open 63 ps before the bottom plates at tt; the bench stops in its centre deck at ff_cold (detector bench on the extracted layout, sim) | detector-layout-switch-timing, detector-layout-pair-gate-wiring |
| 3 | switch chain sized for its drawn wiring: late a nand of top_b and delay3, so that it rises three stages after samp, and the first five stages and the bottom-plate path two to three times wider (9c8bcd3) | the bottom plates open 135 / 159 / 111 ps ahead of the top switches at tt / ss_hot / ff_cold (probe deck on the extracted layout); +0.319 fC at tt with a held gain of 4.14 mV/ps (`signoff sim signoff/detector.toml detector --corner tt -j 2`), +0.238 fC with 5.74 mV/ps at ss_hot (`--corner ss_hot`), +0.036 fC at tt on the schematic (the same with --schematic); ff_cold not run | detector-switch-chain-drawn-wiring |

The third attempt restored the switch order with margin at every corner, so the extracted detector samples on its bottom plates again, but its charge at zero held difference reads +0.319 / +0.238 fC at tt / ss_hot, and the charge follows the held difference less linearly than on the schematic (gm flatness 10.9 %, code 15 at -1.07 fC). The switch timing no longer explains the miss. With the capacitors of the mirror and steering nets deleted from the extraction, the same centre deck reads +0.032 fC, and with those of the pair gates deleted it reads +0.330 fC, so the next attempt has to shorten or split the mirror and steering wiring (na, nd, pq and steer carry 120 to 155 fF each) and then run the bench at every corner. The resized chain is not in cells/detector.spice, because it did not improve charge_offset and it moves the bottom-plate aperture that the loop and model benches read; its device lines are in the note detector-switch-chain-drawn-wiring.
