# Ring: third low-noise attempt, degenerated floor and a boosted preset

## What failed
The second attempt missed four figures: a least band ratio of 1.262 at ss_hot against 1.30, a noise estimate of -93.3 dBc/Hz at 1 MHz at tt against -94, an nbias settling time of 1.82 us at ss_hot against 1 us, and no 20-sample mismatch run of the duty. At tt the floor source Xmoff gave 46 % of the noise power at 1 MHz, 36 % from its thermal noise alone, and the settling figure was judged against an end value that the filtered node had not reached.

The third attempt meets the noise estimate at tt (-95.5 dBc/Hz) and the nbias settling at every corner, and keeps Kvco and the band steps within their rows at tt and ff_cold. It loses one row at ff_cold: f(vmid) sits at 31.8 % of band 2 against at least 32.5 %, because the floor there fell from 104 to 96 uA. The band ratio at ss_hot is still below 1.30, for the reasons given below, and the duty's mismatch run was not made.

## Design
The floor source is now degenerated. Xmoff keeps its unit (w=4 l=4) and runs 20 units over ten strips of res_high_po_0p35 in parallel (about 2.5 kOhm, 0.23 V at tt). Its gate can no longer come from nbias, which sits at the undegenerated unit's gate voltage, so the ring builds its own gate voltage from a replica of the floor:

| Device | Role |
|---|---|
| Xrs | one bias unit (w=4 l=2) on nbias, about 10 uA |
| Xrp, Xrq | pfet mirror, 1:1, into the replica |
| Xrd, Xrr | two floor units on one strip, so the floor is 10 replica currents |
| Xrf1, Xrf2, Xcf | the 1 MOhm and 10 pF filter, now from nbr (the replica gate) to nbf |
| Xkp, Xkn, Xkr0 to Xkr9 | tenfold replica at node kd, on only while vhold is high |
| Xkg, Xku | switch the boost source's gate between the replica's pfet gate and vdd |
| Xpre, Xprp | lvt transmission gate from kd to nbf while vhold is high |
| Xhp, Xhn | local inverter for vhold |

The replica's own noise and the pfet mirror's reach the floor through the filter, so above its 16 kHz corner only the floor's degenerated drain noise remains. With gm × R near 2.3, the floor's own drain noise at 1 MHz falls about tenfold, and with the strips' thermal noise added the floor's noise power falls 5.4-fold.

While vhold is high, the tenfold replica drives the 10 pF directly. It charges the node at about 100 uA, and its diode holds kd at nbr's voltage, because the boost source, diode and strips are ten copies of the replica's own. When vhold falls, the transmission gate opens first and the boost source turns off, so nbr never sees the switching. Both lvt switches are then held off with reverse gate drive, so they leak little into the 1 MOhm at 125 C. The floor runs at 97 uA at tt, 105 uA at ss_hot and 96 uA at ff_cold (operating point of the ring_noise testbench), against 102, 106 and 104 uA before, because it is now exactly ten unit currents at every corner.

The settling testbench judges the preset against nbr, the node that the filter settles to. It takes the last moment during the preset at which nbf is more than 1 mV from nbr, or nbr is more than 1 mV from its value just before release. It also measures the step of nbf as the preset ends, which a new row holds within 1 mV.

At ss_hot the settling is set by the boost's approach, not by the bias block. In a transient of the same testbench with the ring stopped, nbias was within 1 mV of its end value 0.3 us after enable, and nbf then closed on nbr with a time constant of about 80 ns, set by the boost diode's degenerated transconductance and the transmission gate against 10 pF.

## Results
Figures come from `signoff sim signoff/pll.toml BENCH --corner CORNER -j 1 --samples 0` on the schematics at commit 8efef09 (runs in /work/runs/ring3/so_BENCH_CORNER). Second-attempt figures are from /work/runs/ring2.

| Figure | Corner | Second attempt | Third attempt | Required | Run |
|---|---|---|---|---|---|
| Noise estimate at 1 MHz (dBc/Hz) | tt | -93.3 | -95.5 | at most -94 | so_ring_noise_tt |
| Reference current (uA) | tt | 164.8 | 160.1 | | so_ring_noise_tt |
| nbias settling after enable (us) | tt | 0.75 | 0.33 | at most 1 | so_ring_start_tt |
| nbias settling after enable (us) | ss_hot | 1.82 | 0.69 | at most 1 | so_ring_start_ss_hot |
| nbias settling after enable (us) | ff_cold | 1.02 | 0.35 | at most 1 | so_ring_start_ff_cold |
| Step of nbf at release (mV) | tt, ss_hot, ff_cold | -0.05, 0.21, -0.06 | 0.08, 0.36, -0.13 | within 1 | so_ring_start_CORNER |
| nbf against nbr at the end (mV) | tt, ss_hot, ff_cold | | 0.07, 0.32, -0.12 | | so_ring_start_CORNER |
| islew settling after enable (us) | tt, ss_hot, ff_cold | 0.72, 1.01, 0.58 | 0.70, 0.89, 0.63 | | so_ring_start_CORNER |
| Kvco at vmid, bands 0 to 7 (MHz/V) | tt | 409 to 462 | 407 to 466 | 200 to 700 | so_tuning_tt |
| Band step at vmid (%) | tt | 9.64 to 10.33 | 9.80 to 10.39 | 9.5 to 10.5 | so_tuning_tt |
| Lowest and highest frequency (GHz) | tt | 0.475, 1.453 | 0.465, 1.443 | at most 0.8, at least 1.0 | so_tuning_tt |
| Least overlap (%) | tt | 27.9 | 28.8 | at least 5 | so_tuning_tt |
| Least band ratio | tt | 1.394 | 1.404 | at least 1.30 | so_tuning_tt |
| f(vmid) in the band (%) | tt | 42.2 to 48.5 | 41.5 to 48.0 | 32.5 to 67.5 | so_tuning_tt |
| ph_s slope (mV/ps) | tt | 10.59 | 10.08 | 8.5 to 11.5 | so_tuning_tt |
| Ring and bias power, band 4 at vmid (mW) | tt | 3.62 | 3.54 | | so_tuning_tt |
| Kvco at vmid, bands 0 to 7 (MHz/V) | ff_cold | 497 to 609 | 480 to 617 | 200 to 700 | so_tuning_ff_cold |
| Band step at vmid (%) | ff_cold | 9.50 to 9.83 | 9.53 to 10.19 | 9.5 to 10.5 | so_tuning_ff_cold |
| Lowest and highest frequency (GHz) | ff_cold | 0.611, 1.767 | 0.609, 1.745 | at most 0.8, at least 1.0 | so_tuning_ff_cold |
| Least overlap (%) | ff_cold | 32.7 | 33.7 | at least 5 | so_tuning_ff_cold |
| Least band ratio | ff_cold | 1.438 | 1.448 | at least 1.30 | so_tuning_ff_cold |
| f(vmid) in the band (%) | ff_cold | 35.2 to 44.2 | 31.8 to 44.2 | 32.5 to 67.5 | so_tuning_ff_cold |
| ph_s slope (mV/ps) | ff_cold | 10.00 | 10.05 | 8.5 to 11.5 | so_tuning_ff_cold |
| Ring and bias power, band 4 at vmid (mW) | ff_cold | 4.19 | 4.10 | | so_tuning_ff_cold |
| Band 7 ratio, bands 0 and 7 only | ss_hot | 1.262 | 1.264 | at least 1.30 | so_tuning_short_ss_hot |
| Kvco at vmid, bands 0 and 7 (MHz/V) | ss_hot | 265, 297 | 268, 298 | 200 to 700 | so_tuning_short_ss_hot |
| Lowest and highest frequency (GHz) | ss_hot | 0.482, 1.274 | 0.481, 1.272 | at most 0.8, at least 1.0 | so_tuning_short_ss_hot |
| ph_s slope (mV/ps) | ss_hot | 10.07 | 10.05 | 8.5 to 11.5 | so_tuning_short_ss_hot |

The second attempt's settling figures were judged against the filtered node's own value 0.4 to 0.8 us after release, the third attempt's against nbr as described above.

The noise figure is the same linearised estimate as before, not an impulse sensitivity function estimate. At tt the shares of the noise power at 1 MHz are now Xmpd 44 %, Xmnd 30 %, Xmoff 7 % and its ten strips 7 %, Xrv 4 % and Xmv 4 % (the per-device listing of .noise in the same deck). The two starving references now set the noise, so a further cut needs more reference current in Xmpd and Xmnd.

## Band ratio at ss_hot
The least band ratio is set by band 7 at ss_hot. In the second attempt's tuning testbench that band ran at 1.009 GHz at 0.4 V and 1.274 GHz at 1.4 V (ratio 1.262), with a secant Kvco of 297 MHz/V, while band 7 at ff_cold had 609 MHz/V. The ring's gain therefore spreads 2.05:1 between those two bands. The third attempt leaves that spread as it was, because the floor at ss_hot moved by less than 1 %. Its short tuning run at ss_hot gives band 7 a ratio of 1.264 and Kvco of 298 MHz/V. Bands 1 to 6 at ss_hot and the steps there were not run on the third attempt.

A ratio of 1.30 with the same f(0.4 V) needs 0.303 GHz across the control range instead of 0.264 GHz, so the gain at ss_hot must rise by 15 %. If the gain rises by the same factor at every corner, band 7 at ff_cold reaches 609 × 1.15 = 700 MHz/V, which is the row's limit with no margin left for mismatch. So a uniform change in the V-to-I can't meet both rows.

The other way is a floor that is lower at ss_hot than at ff_cold. With the same span of 0.264 GHz, f(0.4 V) in band 7 at ss_hot must fall from 1.009 to 0.881 GHz, or 12.7 %. The ring's incremental gain at ss_hot is about half of f/I (see the note on the ring's Kvco spread between ss_hot and ff_cold), so the floor must fall by about a quarter at ss_hot, to about 78 uA, while ff_cold keeps about 100 uA to stay clear of the frequency fold described in the note on the floor current. The floor follows the bias unit, which is 10.81 uA at ss_hot and 9.82 uA at ff_cold, so it runs 1.10:1 the wrong way, against the 0.78:1 that is needed. A replica current set by the supply over a kit resistor would turn this round (1.71 V with high resistance at ss_hot against 1.89 V with low resistance at ff_cold). Supply noise would then reach the floor only below the filter's 16 kHz corner, well inside the loop bandwidth. It was not simulated, and it would move every band step and f(vmid) position, so it needs a fresh grading of the band capacitors at all three corners.

## Duty
The 20-sample mismatch run of the output testbench was not made. The duty without mismatch was last measured on the second attempt, at 47.1 to 48.0 % (see the note on the ring's duty after the second attempt). The floor change lowers the reference current by 2.9 % at tt, 0.5 % at ss_hot and 4.8 % at ff_cold (ring_noise operating points), so the duty must be measured again.

## f(vmid) at ff_cold
At ff_cold the control range's lower end is flat, as in the note on the floor current: band 2 runs at 0.780 GHz at 0.4 V and 0.798 GHz at 0.65 V. A lower floor moves f(vmid) further down that flat part relative to the band. The second attempt's floor, about 104 uA at ff_cold, put f(vmid) at 35.2 % or more, and the third attempt's 96 uA puts band 2 at 31.8 %. The replica makes the floor exactly ten unit currents, where the undegenerated mirror gave 10.6 at ff_cold through its higher drain voltage. Raising the floor to 22 units on eleven strips keeps the replica's exact ratio at 11 unit currents and would bring ff_cold back to about 106 uA. It raises the floor by the same 10 % at ss_hot, to about 115 uA, which lowers the band ratio there further, and it was not simulated.

## Fix
The noise at tt and the nbias settling are fixed. f(vmid) at ff_cold, the band ratio at ss_hot and the duty's mismatch run stay open, as described above. The loop deck must tie vhold to the logic's preset net (it already does by name) and must preset xbias.og, xbias.ogz, xbias.sx and xring.isf as the tuning testbench does.
