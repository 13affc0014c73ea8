# quietsample-pll datasheet

quietsample-pll multiplies a 50 MHz reference by N = 16 to 20 to give the 0.8 to 1.0 GHz forwarded clock of a chiplet link's transmit die. It is a sub-sampling PLL on SKY130 at 1.8 V around a three-stage current-starved ring with eight switched-capacitor bands. Every figure on this page is from a schematic simulation in ngspice 45 with junction areas and estimated wire loads, and names the run that made it. No block has been drawn yet, so no figure comes from an extracted layout.

## Operation

The ring runs in one of eight bands. Its buffered node ph_s is slew-limited to about 10 mV/ps and sampled onto a 100 fF MIM capacitor during a 0.4 ns pulse that ends shortly after each reference edge. A dummy sampler holds the trip point of a replica inverter, so the held difference is zero when the ring's falling edge sits at the loop's lock point, and charge injection appears on both holds alike. For k ring periods after each sample (k = 2 by default) a degenerated transconductor drives the loop filter with the held difference. Its output current is scaled by N/16, so the gate's duty of k/N does not change the loop gain.

Before the sampling loop takes over, the band and vctrl must bring the ring within the sampler's capture range. In the product this is done by the logic (band search and the frequency-locked helper through the divider, PFD and charge pump), which is not built yet. The loop bench does it instead with open-loop runs of the same transistor deck, and presets the filter to that equilibrium.

## Ports of the loop

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V ± 5% |
| ref | in | 50 MHz reference |
| band0 to band2 | in | ring band, 0 slowest to 7 fastest |
| nsel0 to nsel2 | in | N = 16 + nsel, sets the divider and scales the transconductor |
| gate_k0, gate_k1 | in | transconductor gate of k = 1 + gate_k ring periods |
| ss_en | in | enables the transconductor gate |
| cp_en, vhold | in | enables the charge pump, presets vctrl to vmid |
| clk_out | out | forwarded clock, N × 50 MHz |
| inwin | out | held sample within about 0.25 V of the replica level |
| wide | out | PFD phase error above 250 ps |

## Performance

DATASHEET_TABLE

## Tuning

![Tuning curves](plots/tuning_tt.png)

The curves were made from the tuning bench at tt (`make tuning`, run folder build/signoff/final_tuning/spec/tuning/tt, plotted by scripts/plot_tuning.py). Each band spans at least 1.21 times over vctrl = 0.4 to 1.4 V, and f(0.9 V) sits near the middle of each band on a log scale.

## Lock transient

![Lock transient at tt](plots/lock_tt.png)

The transient is the loop bench at tt (`make loop`, run folder build/signoff/loop_tt/spec/loop/tt, plotted by scripts/plot_lock.py). The loop starts at its own equilibrium with the ring 30 ps late of its lock point. The upper trace is the phase error of clk_out at each sampling instant, less its final value. The band of ±2 ps is the lock criterion's spread over the last 20 reference cycles.

## Known limits

- The loop gain spreads about 4.7:1 over the corners, because the ring's Kvco at the lock point runs from 231 to 686 MHz/V and the detector's held gain from 6.8 to 10.7 mV/ps. The linear loop then gives a closed-loop bandwidth of about 0.85 MHz at ss_hot and 4.4 MHz at ff_cold, against the specification's 1.5 to 4.5 MHz. The model bench that judges this row is not built yet.
- The vctrl preset reaches C1 only through the filter's 20 kOhm, so C1 takes 2.6 to 4.8 us to come within 5 mV of vmid (cp_settle bench), against the 0.3 us in the lock-time budget.
- The unit bias current follows the beta multiplier's law. It is 15.7 uA at tt, 125 C with low resistance and 6.9 uA at tt, -40 C with high resistance (bias bench at the crossings), so the ph_s slope spreads with it.
