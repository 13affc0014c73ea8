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
| Ring range over bands, vctrl 0.4 to 1.4 V (GHz) | 0.496 to 1.483 | 0.448 to 1.216 | 0.568 to 1.840 | tuning |
| Least adjacent band overlap (%) | 29.5 | 8.4 | 52.9 | tuning |
| Least band ratio over vctrl | 1.43 | 1.21 | 1.66 | tuning |
| Kvco near 0.9 V over bands (MHz/V) | 303 to 553 | 146 to 264 | 515 to 907 | tuning |
| ph_s falling slope at mid-swing (mV/ps) | 11.5 | 10.7 | 12.2 | tuning |
| Ring power at band 4, 0.9 V (mW) | 2.24 | 1.94 | 2.67 | tuning |
| Duty cycle at clk_out, 20 mismatch samples (%) | 45.8 to 48.0 | 46.1 to 48.1 | 46.1 to 48.7 | output |
| clk_out rise / fall (ps) | 57 / 53 | 69 / 73 | 46 / 35 | output |
| Output buffer power at about 0.9 GHz (mW) | 1.5 to 1.6 | 1.25 to 1.32 | 1.8 to 2.1 | output |
| Divider, every N at (GHz) | 1.86 | 1.51 | 2.32 | divider |
| Divider power at 1 GHz, N = 18 (mW) | 0.20 | 0.19 | 0.22 | divider |
| Unit bias current (uA) | 10.00 | 10.81 | 9.82 | bias |
| Sampling pulse width (ns) | 0.40 | 0.46 | 0.34 | pulsegen |
| Gate length at k = 2 (ring periods) | 1.988 | 2.008 | 1.980 | pulsegen |
| Transconductance at N = 18 (uA/V) | 0.88 | 0.78 | 1.07 | detector |
| Pump current up / down (uA) | 29.3 / 30.1 | 29.4 / 30.0 | 29.3 / 30.2 | pfdcp |
| C1 preset settling to 5 mV from 0 V (us) | 0.158 | 0.220 | 0.105 | cp_settle |
| C1 settling from vmid to vcal (us) | 0.148 | 0.187 | 0.115 | cp_settle |
| vwin low / high threshold (V) | 0.506 / 1.304 | 0.474 / 1.284 | 0.526 / 1.314 | vwin |
| Loop locked, two-run form | locked | locked | locked | loop |
| Settling to 2 ps from a 30 ps start, settling run (us) | 0.36 | 0.60 | 0.26 | loop |
| Reference spur, settling run (dBc) | -80.9 | -77.4 | -75.0 | loop |
| vctrl ripple at 50 MHz, settling run (mV) | 0.020 | 0.056 | 0.024 | loop |
| Held gain at the loop's charge zero (mV/ps) | 10.6 | 10.7 | 15.7 | loop |
| Kvco at the lock point (MHz/V) | 457 | 233 | 646 | loop |
| Closed-loop bandwidth over N and band (MHz) | 1.32 to 1.43 | 0.54 to 0.61 | 1.74 to 1.94 | model |
| Phase margin (deg) | 64.8 to 65.4 | 56.3 to 58.8 | 63.7 to 64.3 | model |
| Lock time from cold start, N = 18 (us) | 12.81 | 14.15 | 11.81 | model |
| Ring phase noise at 1 MHz, estimate (dBc/Hz) | -74.4 | -78.1 | -73.3 | model |
| Integrated jitter 10 kHz to 100 MHz, estimate (ps rms) | 68.0 | 83.2 | 63.1 | model |

The block benches were run with `signoff sim signoff/pll.toml BENCH --corner CORNER -j 1`. The rows of the first-cut blocks (ring, output buffer, divider, bias, pulse generator, detector) are from the CI run on commit 31ae9a7, whose cells are unchanged. The cp_settle and vwin rows are from runs of the present cells at each corner. The loop rows come from the loop bench in the clean-clone CI run on commit c7a066a (settling runs of 1.08, 1.12 and 1.00 us; the settling run's oscillator and divider are behavioural, the rest schematic). The pump row is from the same run, and in it the PFD's wide flag was set at 300 ps and clear at 200 ps for both signs at every corner, and the monitor counter counted every window right with no runt at 1.853, 1.523 and 2.303 GHz. The model rows come from the model bench in the CI run on f53af71.

## Tuning

![Tuning curves](plots/tuning_tt.png)

The curves were made from the tuning bench at tt (`signoff sim signoff/pll.toml tuning --corner tt`, plotted from its tuning.csv by scripts/plot_tuning.py). Each band spans at least 1.21 times over vctrl = 0.4 to 1.4 V, and f(0.9 V) sits near the middle of each band on a log scale.

## Lock transient

![Lock transient at tt](plots/lock_tt.png)
![Lock transient at ss_hot](plots/lock_ss_hot.png)
![Lock transient at ff_cold](plots/lock_ff_cold.png)

The transients are the settling runs of the loop bench at tt, ss_hot and ff_cold (sim runs of the same bench before its run length was capped at 1.5 us, 1.34, 1.68 and 1.02 us long, plotted by scripts/plot_lock.py). Each starts at its own equilibrium, 30 ps late of the charge zero of its deck, and the runs show 28.0, 38.6 and 27.0 ps from their final lock points. The upper trace is the phase error of clk_out at each sampling instant, less its final value. The band of ±2 ps is the lock criterion's spread over the last 20 reference cycles. The ring and divider of these runs are the behavioural models fitted at the corner. Ten cycles of the whole transistor loop, started 10 ps late of its own charge zero, correct the right way but swing 53 to 94 ps past that zero (doc/notes/loop-charge-zero-drift.md).

## Phase noise

![Phase noise by source at tt](plots/phase_noise_tt.png)

The plot is the noise budget at tt with the first-cut loop figures (noise bench on commit 16642ab, schematic, an estimate), drawn by scripts/plot_phase_noise.py. The bias block and the ring's starving references set the output's phase noise over the whole band. doc/noise_budget.md describes the method.

## Known limits

- The loop gain spreads about 4.7:1 over the corners, because the ring's Kvco at the lock point runs from 231 to 686 MHz/V and the detector's held gain from 6.8 to 10.7 mV/ps. The linear loop then gives a closed-loop bandwidth of about 0.85 MHz at ss_hot and 4.4 MHz at ff_cold, against the specification's 1.5 to 4.5 MHz. The model bench now judges this row (1.32 to 1.43, 0.54 to 0.61 and 1.74 to 1.94 MHz), and the detector has no gain code yet.
- The unit bias current follows the beta multiplier's law. It is 15.7 uA at tt, 125 C with low resistance and 6.9 uA at tt, -40 C with high resistance (bias bench at the crossings), so the ph_s slope spreads with it.
