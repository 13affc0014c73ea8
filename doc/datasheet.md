# quietsample-pll datasheet

quietsample-pll multiplies a 50 MHz reference by N = 16 to 20 to give the 0.8 to 1.0 GHz forwarded clock of a chiplet link's transmit die. It is a sub-sampling PLL on SKY130 at 1.8 V around a three-stage current-starved ring with eight switched-capacitor bands. Every figure on this page is from a schematic simulation in ngspice 45 with junction areas and estimated wire loads, and names the run that made it. No block has been drawn yet, so no figure comes from an extracted layout.

## Operation

The ring runs in one of eight bands. Its buffered node ph_s is slew-limited to about 10 mV/ps and sampled onto a 100 fF MIM capacitor during a 0.4 ns pulse that ends shortly after each reference edge. A dummy sampler holds the trip point of a replica inverter, so the held difference is zero when the ring's falling edge sits at the loop's lock point, and charge injection appears on both holds alike. For k ring periods after each sample (k = 2 by default) a degenerated transconductor drives the loop filter with the held difference. Its output current is scaled by N/16, so the gate's duty of k/N does not change the loop gain.

Before the sampling loop takes over, the band and vctrl must bring the ring within the sampler's capture range. The logic (rtl/) does this: it presets vctrl and C1 to vmid through the pump's follower, searches the band over 64-reference windows, counts the ring at vmid and at vcal to set the transconductor's gain code, runs the frequency-locked helper through the divider, PFD and charge pump, and hands over to the sampling loop once the PFD's wide flag has stayed low for 32 cycles. Lock is declared when inwin has been high in 60 of 64 cycles. The logic is verified on its own loop model and in the behavioural model's cold start. In the loop bench the band comes from the model's search, vctrl from open-loop runs of the same deck, and the phase from a search for the offset at which a sampling cycle gives the filter no net charge (doc/loop_bench.md).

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
| inwin | out | held sample within about 0.25 V of the replica level |
| wide | out | PFD phase error above 250 ps |

## Performance

| Parameter | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Ring range over bands, vctrl 0.4 to 1.4 V (GHz) | 0.489 to 1.422 | 0.436 to 1.146 | 0.611 to 1.852 | tuning |
| Least adjacent band overlap (%) | 25.9 | 13.0 | 39.0 | tuning |
| Least band ratio over vctrl | 1.364 | 1.229 | 1.493 | tuning |
| f(vmid) in its band, log scale (%) | 59.0 to 61.1 | 61.3 to 63.7 | 60.2 to 61.7 | tuning |
| Kvco at vctrl 0.65 to 1.15 V over bands (MHz/V) | 298 to 454 | 175 to 248 | 493 to 739 | tuning |
| Band and Kvco at the 0.9 GHz lock point (MHz/V) | 3, 321 | 5, 192 | 1, 586 | tuning |
| ph_s falling slope at mid-swing (mV/ps) | 11.6 | 10.3 | 13.5 | tuning |
| Ring and bias power at band 4, 0.9 V (mW) | 2.88 | 2.55 | 3.44 | tuning |
| Duty cycle at clk_out, 20 mismatch samples, mean and 3 sigma (%) | 50.86, 49.73 to 52.00 | 52.91, 51.82 to 53.99 | 48.91, 47.47 to 50.34 | output |
| Output bench frequency, band nearest 0.9 GHz (GHz) | 0.855 to 0.892 | 0.879 to 0.906 | 0.816 to 0.865 | output |
| Divider, every N at (GHz) | 1.86 | 1.51 | 2.32 | divider |
| Divider power at 1 GHz, N = 18 (mW) | 0.20 | 0.19 | 0.22 | divider |
| Unit bias current (uA) | 10.00 | 10.81 | 9.82 | bias |
| vmid and vcal (V) | 0.894, 1.095 | 0.850, 1.040 | 0.939, 1.150 | bias |
| Pump current up / down (uA) | 29.3 / 30.1 | 29.4 / 30.0 | 29.3 / 30.2 | pfdcp |
| C1 preset settling to 5 mV from 0 V (us) | 0.152 | 0.212 | 0.100 | cp_settle |
| C1 settling from vmid to vcal (us) | 0.129 | 0.167 | 0.100 | cp_settle |
| vwin low / high threshold (V) | 0.506 / 1.304 | 0.474 / 1.284 | 0.526 / 1.314 | vwin |
| Detector held gain, steady state, N = 18 (mV/ps) | 5.54 | 5.06 | 6.17 | model |
| Hold memory alpha | 0.380 | 0.415 | 0.339 | model |
| Charge at zero held difference, N = 18 (fC) | -0.017 | +0.017 | +0.055 | model |
| Gain code from the counted Kvco, N = 18, and gm there (uA/V) | 8, 2.31 | 12, 2.21 | 6, 2.00 | model |
| Settling run locked (behavioural ring and divider) | locked | not locked, lock point off the falling edge | locked | loop |
| Ten transistor cycles, largest error from the two-cycle charge zero (ps) | 100.4 | 181.5 | 77.1 | loop |
| Reference spur, settling run (dBc) | -81.2 | about -83 | -76.5 | loop |
| vctrl ripple at 50 MHz, settling run (mV) | 0.031 | 0.035 | 0.042 | loop |
| Kvco at the transistor lock point (MHz/V) | 343 | 218 | 416 | loop |
| Closed-loop bandwidth over N and band (MHz) | 2.56 to 3.26 | 1.40 to 2.17 | 2.47 to 3.92 | model |
| Phase margin (deg) | 57.1 to 59.5 | 60.4 to 62.5 | 56.0 to 59.3 | model |
| Lock time from cold start, N = 18 (us) | 12.05 | 12.01 | 11.57 | model |
| Ring phase noise at 1 MHz, estimate (dBc/Hz) | -98.0 | -99.0 | -97.4 | model |
| Integrated jitter 10 kHz to 100 MHz, estimate (ps rms) | 3.87 | 4.35 | 3.98 | model |

Every figure in this table comes from the clean-clone CI run on commit 7740c8c (`signoff run signoff/pll.toml`, schematics with estimated wire loads). The loop rows come from the loop bench's settling run (behavioural ring and divider fitted at the corner, every other block schematic) or its ten transistor cycles, as each row says. The model rows come from the model bench, whose parameters are fitted from block simulations at the same corner. The monitor counter counted every window right with no runt at each corner's top test frequency.

## Tuning

![Tuning curves](plots/tuning_tt.png)

The curves come from the tuning bench at tt in the CI run on commit 7740c8c, plotted from its tuning.csv by scripts/plot_tuning.py. Each band spans at least 1.36 times over vctrl = 0.4 to 1.4 V at tt, and f(vmid) sits at 59 to 61 % of each band on a log scale. At ss_hot the least band ratio is 1.229, under the plan's 1.30, while the overlap of adjacent bands stays at 13 % or more.

## Lock transient

![Lock transient at tt](plots/lock_tt.png)
![Lock transient at ss_hot](plots/lock_ss_hot.png)
![Lock transient at ff_cold](plots/lock_ff_cold.png)

The transients are the settling runs of the loop bench at tt, ss_hot and ff_cold (sim runs of the same bench before its run length was capped at 1.5 us, 1.34, 1.68 and 1.02 us long, plotted by scripts/plot_lock.py). Each starts at its own equilibrium, 30 ps late of the charge zero of its deck, and the runs show 28.0, 38.6 and 27.0 ps from their final lock points. The upper trace is the phase error of clk_out at each sampling instant, less its final value. The band of ±2 ps is the lock criterion's spread over the last 20 reference cycles. The ring and divider of these runs are the behavioural models fitted at the corner. Ten cycles of the whole transistor loop, started 10 ps late of its own charge zero, correct the right way but swing 53 to 94 ps past that zero (doc/notes/loop-charge-zero-drift.md).

## Phase noise

![Phase noise by source at tt](plots/phase_noise_tt.png)

The plot is the model bench's noise budget at tt in the CI run on commit 7740c8c, an estimate from the ring's impulse sensitivity function and .noise at frozen points, drawn by scripts/plot_phase_noise.py. The ring's stages and its starving references set most of the output's phase noise, and the filter resistor about a tenth. The ph_s buffer and the output path each give under 3 % of the jitter. doc/noise_budget.md describes the method.

## Known limits

- At ss_hot and N = 20 the closed-loop bandwidth is 1.40 MHz, under the 1.5 MHz of the specification. The calibration counts Kvco as a secant from vmid to vcal, 250 MHz/V in band 6, while the lock point at 1.07 V sits where the band flattens, at 199 MHz/V.
- The detector's hold keeps 0.34 to 0.42 of its previous level each cycle, which the model carries as a first-order memory.
- The unit bias current follows the beta multiplier's law. It is 15.7 uA at tt, 125 C with low resistance and 6.9 uA at tt, -40 C with high resistance (bias bench at the crossings), so the ph_s slope spreads with it.
