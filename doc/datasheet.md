# quietsample-pll datasheet

quietsample-pll multiplies a 50 MHz reference by N = 16 to 20 to give the 0.8 to 1.0 GHz forwarded clock of a chiplet link's transmit die. It is a sub-sampling PLL on SKY130 at 1.8 V around a three-stage current-starved ring with eight switched-capacitor bands. Every figure on this page names the run that made it. Only the sampling detector is drawn. Its extracted figures are under Detector layout, and every other figure comes from a schematic simulation in ngspice 45 with junction areas and estimated wire loads.

## Operation

The ring runs in one of eight bands. Its buffered node ph_s is slew-limited to about 10 mV/ps and sampled onto a 100 fF MIM capacitor during a 0.4 ns pulse that ends shortly after each reference edge. A dummy sampler holds the trip point of a replica inverter, so the held difference is zero when the ring's falling edge sits at the loop's lock point, and charge injection appears on both holds alike. For k ring periods after each sample (k = 2 by default) a degenerated transconductor drives the loop filter with the held difference. Its output current is scaled by N/16, so the gate's duty of k/N does not change the loop gain.

Before the sampling loop takes over, the band and vctrl must bring the ring within the sampler's capture range. The logic (rtl/) does this: it presets vctrl and C1 to vmid through the pump's follower, searches the band over 64-reference windows, counts the ring at vmid and at vcal to set the transconductor's gain code, runs the frequency-locked helper through the divider, PFD and charge pump, and hands over to the sampling loop once the PFD's wide flag has stayed low for 32 cycles. Lock is declared when inwin has been high in 60 of 64 cycles. The logic is verified on its own loop model and in the behavioural model's cold start. In the loop bench the band comes from the model's search and vctrl from open-loop runs of the same deck, and the loop is held at its equilibrium with the transconductor off for four reference cycles before it closes on a 32 ps reference step (doc/loop_bench.md).

## Ports of the loop

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V ± 5% |
| ref | in | 50 MHz reference |
| band0 to band2 | in | ring band, 0 slowest to 7 fastest |
| nsel0 to nsel2 | in | N = 16 + nsel, sets the divider and scales the transconductor |
| gate_k0, gate_k1 | in | transconductor gate of k = 1 + gate_k ring periods |
| ss_en | in | enables the transconductor gate |
| cp_en | in | enables the charge pump |
| vhold, calsel | in | preset switches on vctrl and C1 closed, follower on vcal (vmid + 0.2 V) instead of vmid |
| vlow, vhigh | out | vctrl below 0.5 V or above 1.3 V (vwin) |
| clk_out | out | forwarded clock, N × 50 MHz |
| inwin | out | held sample inside the window comparators' thresholds (see Known limits) |
| wide | out | PFD phase error above 250 ps |

## Performance

| Parameter | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Ring range over bands, vctrl 0.4 to 1.4 V (GHz) | 0.489 to 1.421 | 0.436 to 1.146 | 0.611 to 1.851 | tuning |
| Least adjacent band overlap (%) | 25.9 | 13.0 | 39.0 | tuning |
| Least band ratio over vctrl | 1.364 | 1.229 | 1.493 | tuning |
| f(vmid) in its band, log scale (%) | 59.0 to 61.1 | 61.3 to 63.7 | 60.2 to 61.7 | tuning |
| Kvco at vctrl 0.65 to 1.15 V over bands (MHz/V) | 298 to 454 | 175 to 248 | 493 to 740 | tuning |
| Band and Kvco at the 0.9 GHz lock point (MHz/V) | 3, 321 | 5, 192 | 1, 586 | tuning |
| ph_s falling slope at mid-swing (mV/ps) | 11.6 | 10.3 | 13.5 | tuning |
| Ring and bias power at band 4, 0.9 V (mW) | 2.95 | 2.61 | 3.55 | tuning |
| Duty cycle at clk_out, 20 mismatch samples, 3 sigma about the mean (%) | 49.90 to 51.88 | 51.96 to 53.85 | 47.58 to 50.30 | output |
| Output bench frequency, band nearest 0.9 GHz, nominal (GHz) | 0.869 | 0.886 | 0.839 | output |
| Divider, every N, from a pulse source at (GHz) | 1.86 | 1.51 | 2.32 | divider |
| Unit bias current (uA) | 10.00 | 10.81 | 9.82 | bias |
| vmid and vcal (V) | 0.894, 1.095 | 0.850, 1.040 | 0.939, 1.150 | bias |
| Pump current up, nbias from the bias cell (uA) | 29.1 | 31.6 | 28.5 | pfdcp |
| C1 preset settling to 5 mV from 0 V (us) | 0.152 | 0.212 | 0.100 | cp_settle |
| C1 settling from vmid to vcal (us) | 0.129 | 0.167 | 0.100 | cp_settle |
| vwin low / high threshold (V) | 0.506 / 1.303 | 0.478 / 1.300 | 0.525 / 1.310 | vwin |
| Transconductor gate length at k = 2 (ring periods) | 1.981 | 1.996 | 1.975 | pulsegen |
| Detector held gain, steady state about the charge zero, N = 18 (mV/ps) | 5.25 | 4.85 | 5.70 | model |
| Hold memory alpha | 0.339 | 0.401 | 0.314 | model |
| Charge at zero held difference, N = 18 (fC) | -0.014 | +0.004 | +0.047 | model |
| Gain code from the counted Kvco, N = 18, and gm there (uA/V) | 8, 2.43 | 12, 2.86 | 6, 2.01 | model |
| Closed-loop bandwidth over N and band (MHz) | 2.64 to 3.18 | 1.78 to 2.74 | 2.33 to 3.61 | model |
| Phase margin (deg) | 58.5 to 60.2 | 58.3 to 62.0 | 57.6 to 59.9 | model |
| Loop filter phase lead at the planned 1.6 MHz crossover (deg) | 71.4 | 71.0 | 70.5 | filter |
| Lock time from cold start, N = 18 (us) | 12.01 | 11.73 | 11.51 | model |
| Ring phase noise at 1 MHz, estimate (dBc/Hz) | -98.0 | -99.0 | -97.4 | model |
| Integrated jitter 10 kHz to 100 MHz, estimate (ps rms) | 3.81 | 3.85 | 4.08 | model |
| Settling run: locked, inwin high in the last 64 cycles | locked, 64 | locked, 64 | locked, 64 | loop |
| Settling run: spread over the last 20 cycles (ps), period error (ppm) | 1.03, 3.0 | 0.95, 2.2 | 0.49, 2.0 | loop |
| Reference spur, settling run (dBc) | -85.3 | -81.6 | -75.4 | loop |
| Transistor run: error from equilibrium, first and tenth closed cycle after the 32 ps step (ps) | 28.3, 1.9 | 43.1, 8.7 | 34.1, 0.7 | loop |
| Transistor loop's own held gain and memory, fitted over its cycles (mV/ps) | 5.50, 0.29 | 5.30, 0.32 | 6.31, 0.27 | loop |
| Model against transistors on the step, largest difference (% of the step) | 13.6 | 12.2 | 4.7 | loop |
| Kvco at the transistor lock point (MHz/V) | 328 | 216 | 497 | loop |

Every figure in this table comes from the clean-clone CI run on commit 344c554 (`signoff run signoff/pll.toml`, schematics, the detector's without wire-load estimates). The loop rows come from the loop bench's settling run (behavioural ring and divider fitted at the corner, every other block schematic) or its transistor run, as each row says. The model rows come from the model bench, whose parameters are fitted from block simulations at the same corner. The monitor counter counted every window right with no runt at each corner's top test frequency. The logic, placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow, has 0.256 / 2.787 ns of setup slack and 0.130 / 0.068 ns of hold slack at the slow / fast corner with a 5 % derate, 22404 um2 and 2586 cells, and draws 1.80 / 2.62 mW at the flow's default activity, an estimate (doc/logic_flow.md).

## Tuning

![Tuning curves](plots/tuning_tt.png)

The curves come from the tuning bench at tt in the CI run on commit 344c554, with the divider and mon_count_sel on ph_d, plotted from its tuning.csv by scripts/plot_tuning.py. Each band spans at least 1.36 times over vctrl = 0.4 to 1.4 V at tt, and f(vmid) sits at 59 to 61 % of each band on a log scale. At ss_hot the least band ratio is 1.229, under the plan's 1.30, while the overlap of adjacent bands stays at 13 % or more.

## Lock transient

![Lock transient at tt](plots/lock_tt.png)
![Lock transient at ss_hot](plots/lock_ss_hot.png)
![Lock transient at ff_cold](plots/lock_ff_cold.png)

Each plot is the loop bench at one corner in the CI run on commit 344c554, drawn by scripts/plot_lock.py. The upper trace compares the transistor run with the model on the 32 ps step: the error of clk_out at each closed sampling instant from the loop's equilibrium, and the behavioural model with the corner's fitted blocks, hold memory and offset charge, started at the transistors' first closed error. The middle trace is the settling run's error from its final lock point (behavioural ring and divider, every other block schematic), with the lock criterion's band of ±2 ps. The lower trace is the settling run's vctrl, flat over its four held cycles and then correcting the step. Both runs start held at their own equilibrium, so the detector's hold is settled before the loop closes.

## Phase noise

![Phase noise by source at tt](plots/phase_noise_tt.png)

The plot is the model bench's noise budget at tt in the CI run on commit 344c554, an estimate from the ring's impulse sensitivity function and .noise at frozen points, drawn by scripts/plot_phase_noise.py. The ring's stages and its starving references set most of the output's phase noise, and the filter resistor about a tenth. The ph_s buffer and the output path each give under 3 % of the jitter. doc/noise_budget.md describes the method.

## Detector layout

![Detector layout](plots/detector_layout.png)

The sampling detector is drawn by layout/detector.py (doc/detector_layout.md). It passes DRC and LVS through `signoff run signoff/detector.toml`, where its rows run on the extracted netlist with the drivers' schematics. Its area is 37,475 um2 (546.5 x 68.6 um) and its extracted wiring 3,062 fF (signoff's detector.area_um2 and detector.wiring_fF).

| Figure at N = 18, code 8, vctrl 0.9 V | Schematic | Extracted |
|---|---|---|
| Charge at zero held difference (fC), tt / ss_hot / ff_cold | +0.031 at tt | +0.246 / +0.180 / no figure |
| Held gain (mV/ps), tt / ss_hot | 5.24 at tt | 1.98 / 2.65 |
| Reference spur (dBc), tt / ss_hot / ff_cold | see Performance | not measured |

The schematic column is the detector bench with --schematic at tt (sim on 1b3e9c3, the same cell as now), the extracted column the detector bench in signoff/detector.toml (CI). On the extracted netlist the switch timing chain, slowed by the drawn wiring, opens the top switches before the bottom plates, so the detector samples on its top plates, and at ff_cold the bench stops in its centre deck. The loop and model benches still simulate the detector's schematic, so the spur has not been measured with the extracted detector.

## Known limits

- On its extracted netlist the drawn detector samples on its top plates, because its switch timing chain, sized for the estimated wiring, is slowed by the drawn wiring. Its charge at zero held difference reads +0.246 / +0.180 fC at tt / ss_hot against +-0.1 fC, and its own rows (codes 0 and 15, gm over N, window thresholds) have no figure (signoff/pending).
- At ff, 1.89 V, 125 C the lowest band stays above 0.8 GHz over the vwin window, so the range row fails there and N = 16 does not lock.
- Bandwidth, phase margin and lock time: These figures come from the detector's schematic. With the drawn detector's held gain (1.98 / 2.65 mV/ps at tt / ss_hot) the bandwidth row fails, under 1.5 MHz, and the lock-time row fails, over 15 us.
- On the drawn detector the window comparators do not trip, and inwin stays high through most of a slip. A loop that slips cycles therefore keeps its lock flag unless the divider count leaves 63 to 65, a frequency error above about 1.6 %.
- The detector's hold keeps 0.27 to 0.40 of its previous level each cycle, which the model carries as a first-order memory.
- The unit bias current follows the beta multiplier's law. It is 15.7 uA at tt, 125 C with low resistance and 6.9 uA at tt, -40 C with high resistance (bias bench at the crossings), so the ph_s slope spreads with it.
- The band ratio at ss_hot (1.229) and the Kvco at the ss_hot lock point (192 MHz/V) miss the plan's own targets of 1.30 and 200 MHz/V, without moving a row of the specification.
