# Rows still missed and the attempts at them

A row of the specification that the design still misses stays in signoff/pending with its best figure. This page records the attempts made at each one, with the note that holds its cause and figures. Figures name their run: "CI" is the clean-clone run named in the README, "sim" is `signoff sim signoff/pll.toml BENCH --corner CORNER -j 1` on this machine.

## bandwidth

The closed-loop bandwidth must lie within 1.5 to 4.5 MHz at every corner. It is set by Kd · Kvco, which spreads about 6.8:1 over the corners, so the detector needs the gain code that the calibration sets from the counted Kvco. The reworked detector that carries it has had three recorded attempts, none of which met all of its own targets, so the loop still runs on the first-cut detector and the bandwidth is the first cut's.

| Attempt | What was tried | Result | Note |
|---|---|---|---|
| 1 | first-cut detector, degeneration sized for the planned held gain | 1.32 to 1.43 MHz at tt, 0.54 to 0.61 MHz at ss_hot (model bench, CI) | model-loop-gain, loop-gain |
| 2 | steered transconductor with a 4-bit gain code | 1.9 to 3.6 fC a cycle at zero held difference, not in the loop | detector-steered-first-attempt |
| 3 | gate edges squared up, net current steered, pair isolated from the track | within about 0.06 fC at codes 0 and 8, code 15 and gm over N missed, not in the loop | detector-steered-second-attempt |
| 4 | halved degeneration and doubled pair current, so that the pair settles before the gate; dump follower centred | charge at zero held difference within 0.05 fC at codes 0 and 8 at every corner and at code 15 at tt and ss_hot, -0.071 fC at code 15 at ff_cold; gm k/N flat within 7.6 / 7.6 / 23.6 % against 5 %; held gain and window not reworked; not in the loop (detector testbench, sim, on the branch's cell) | detector-steered-third-attempt |

## jitter

The integrated jitter must be at most 12 ps rms. The estimate is set by the ring's phase noise, which the shared bias and the ring's starving references hold near -74 dBc/Hz at 1 MHz against -94.

| Attempt | What was tried | Result | Note |
|---|---|---|---|
| 1 | filtered nbias, larger references, P/N near 3, switched-capacitor islew | met the tuning rows, Kvco up to 1482 MHz/V at ff_cold | ring-low-noise-first-attempt |
| 2 | lower floor current, resistor-set slope, regraded bands | -93.3 dBc/Hz at tt (linearised estimate), band ratio 1.262 at ss_hot | ring-low-noise-second-attempt |
| 3 | degenerated floor from a local replica, start-up boost of the nbias filter during the preset | -95.5 dBc/Hz at tt (linearised estimate) and nbias settled within 0.69 us, but the band ratio at ss_hot is 1.264 and f(vmid) at ff_cold 31.8 %; duty not run; not in the loop (tuning, ring noise and ring_start testbenches, sim, on the branch's cells) | ring-low-noise-third-attempt |

None of the reworked rings is in the loop, so the model bench's estimate is still 68.0 / 83.2 / 63.1 ps (CI on c7a066a).

## agreement

The model must follow the transistor loop's response within 20 % of the initial error.

| Attempt | What was tried | Result | Note |
|---|---|---|---|
| 1 | one 2.4 us closed transistor run, preset at the held-difference zero | the run did not finish within the bench's time in CI on f53af71, so no figure | loop-preset |
| 2 | two-run form, ten transistor cycles from the charge zero of two-cycle runs | 937.5 / 1048.8 / 545.8 % (CI on 8fa5952), excursion 89 / 94 / 53 ps | loop-charge-zero-drift |
| 3 | ring's off band capacitors held by bleeders, so that the open-loop period stops drifting (ring on a branch, not merged because of the cold-start failure in model-cold-start-watchdog) | 816.0 % at tt, excursion 75.8 ps (sim) | ring-band-plate-drift, loop-charge-zero-drift |

The third attempt removed the ring's drift but showed the larger cause. The detector keeps part of the previous cycle's held level, so the charge of the second cycle of a two-cycle run is about 1.5 fC from the steady state, and the transistor loop heads for a lock point about 80 ps away. Meeting the row needs the ten cycles to start from the detector's steady state, or a detector without that memory.

## loop_transistor_excursion and loop_held_gain

These are the loop bench's own rows. The excursion follows from the same cause as agreement, and its attempts are those above. loop_held_gain compares the detector measurement, taken at zero held difference, with the loop's held gain at its charge zero, where the held difference is 0.4 to 0.9 V. It closes with the same fix as agreement.
