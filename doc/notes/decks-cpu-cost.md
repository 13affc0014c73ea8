# Output, pfdcp and pulsegen benches: CPU cost

In CI on 345935d the three plain decks cost 65.5 CPU minutes over tt, ss_hot and ff_cold: output 37.7 (the nominal run and 20 mismatch samples a corner), pfdcp 21.0 and pulsegen 6.8. They now spend less simulated time on start-up and on cycles that repeat one another, and every figure stays within its resolution. Scaled by the ratios measured below, the same CI run would spend about 31, 8.5 and 2.5 CPU minutes on them, about 42 in all. That is an estimate from runs on this machine, not a CI figure.

## Where the time went

| Bench | Cost before |
|---|---|
| pfdcp | A 60 ns transient of nine detector and pump lanes at a 10 ps maximum step, about 4 CPU s a simulated ns, measured around the third reference edge. A DC sweep of three points, each of which falls back to gmin stepping, about 15 CPU s a point. |
| pulsegen | Four 84 ns runs, one for each gate length, each timing four reference cycles and 60 ring periods. |
| output | For each run a band search of 8 ns at a 10 ps step, the netlist parsed again, and 15 ns of the chosen band at a 5 ps step. The duty and frequency are taken over five cycles after 7 ns. |

In the pulsegen bench 18 ring periods fill one reference cycle exactly, so every reference cycle repeats the first. The gate length spreads by 1.1e-4 ring periods over all cycles and gate lengths, and the first cycle's power is within 0.03 % of the four-cycle mean (one probe run at tt).

## What was cut

| Bench | Change | Why the figures hold |
|---|---|---|
| pfdcp | The charge window is the reference cycle after the first edge (5.5 to 25.5 ns) instead of the one after the third (37 to 57 ns), and the run ends at 26 ns. | The first edge sets every flip-flop, and its pump pulses end before 5.5 ns. Windows starting at 5, 5.5 and 6 ns gave the charges of the 17 to 37 ns window to within 0.2 % (probe runs at tt). |
| pfdcp | The 0.9 V pump figures come from the transient's operating point, and the DC sweep keeps only 0.4 and 1.4 V. | It is the same operating point. icp_up_ua and icp_dn_ua agree to every printed digit at tt and ss_hot. |
| pfdcp | `option klu` | 113 against 139 CPU s for the same deck, run side by side, with every figure unchanged to six digits. |
| pulsegen | Two reference cycles a gate length, 30 ns runs, the ring period from 18 periods, the power over the first whole reference cycle. | Every cycle repeats the first, as above. The ring period from 18 periods agrees with 60 periods to 1e-7. |
| pulsegen | `.options klu` | 28.5 against 29.5 CPU s, figures unchanged. |
| output | The band search runs at a 20 ps maximum step, 50 steps a cycle. | It moves the band 4 frequency by 0.04 to 0.11 %, against a band step of 9.4 %. The 21 tt runs and the nominal runs at ss_hot and ff_cold chose the same bands as before. |
| output | The chosen band is set with `alter` on the three band sources, not with `alterparam` and `reset`. | The circuit and its mismatch are the same, without parsing the netlist again. With five cycles the run gave the earlier figures to five digits. |
| output | Three cycles after 7 ns instead of five, and the run ends at 13 ns instead of 15 ns. | The duty moves by 0.008 to 0.015 points and the frequency by +0.13 to +0.17 % over the 21 tt runs and the nominal ss_hot and ff_cold runs, because the last two cycles of the five were still slowing (below). |
| output | `.options klu` | 17.7 against 19.2 CPU s for one run, figures unchanged to six digits. |

The pfdcp step was not changed. A 20 ps maximum step moved q_0ps_fc from -0.555 to -0.649 fC and set dead_zone_ps to 1.3, and a 50 ps step moved every charge by about 3 %, so the charge figures depend on the 10 ps step.

## CPU before and after

Every run was `/usr/bin/time -f '%U %S' signoff sim signoff/pll.toml BENCH --corner CORNER -j 2` on this machine, user plus system seconds of all children. "Before" is the decks of a49f514, "after" those of this change.

| Bench | Corner | Before (CPU s) | After (CPU s) | After / before |
|---|---|---|---|---|
| pulsegen | tt | 78.5 | 27.9 | 0.36 |
| pulsegen | ss_hot | 77.5 | 30.0 | 0.39 |
| pfdcp | tt | 256.3 | 121.7 | 0.47 |
| pfdcp | ss_hot | 295.3 | 100.3 | 0.34 |
| output, nominal (`--samples 0`) | tt | 17.4 | 13.6 | 0.78 |
| output, nominal (`--samples 0`) | ss_hot | 17.9 | 13.8 | 0.77 |
| output, nominal (`--samples 0`) | ff_cold | 25.6 | 19.2 | 0.75 |
| output, nominal and 20 samples | tt | 395.2 | 321.3 | 0.81 |

## Figures before and after

pulsegen (sim, the runs above):

| Figure | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| samp_width_ns | 0.45856 | 0.45815 | 0.52150 | 0.52116 |
| samp_delay_ns | 0.68858 | 0.68859 | 0.82995 | 0.82992 |
| gate_periods_k1 | 0.98652 | 0.98652 | 1.00019 | 1.00017 |
| gate_periods_k2 (row gate_cycles) | 1.98075 | 1.98075 | 1.99633 | 1.99631 |
| gate_periods_k3 | 2.99245 | 2.99242 | 3.00508 | 3.00508 |
| gate_periods_k4 | 3.98671 | 3.98668 | 4.00070 | 4.00070 |
| gate_periods_spread | 1.116e-4 | 1.116e-4 | 6.12e-5 | 6.12e-5 |
| overlap_ps | 0 | 0 | 0 | 0 |
| pulsegen_power_mw | 0.20311 | 0.20317 | 0.18156 | 0.18164 |
| measure_failures | 0 | 0 | 0 | 0 |

pfdcp (sim, the runs above):

| Figure | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| icp_up_ua (row pump_current) | 29.0914 | 29.0914 | 31.5494 | 31.5494 |
| icp_dn_ua | 29.8687 | 29.8687 | 32.1814 | 32.1814 |
| mismatch_pct_0v4 | 0.65797 | 0.65797 | 1.31769 | 1.31769 |
| mismatch_pct_0v9 | -2.63669 | -2.63670 | -1.98349 | -1.98334 |
| mismatch_pct_1v4 | -4.94138 | -4.94138 | -6.01976 | -6.01976 |
| en_low_leak_na | 0.0031515 | 0.0031515 | 0.064657 | 0.064657 |
| q_m100ps_fc | -3.70049 | -3.70018 | -4.84200 | -4.84018 |
| q_0ps_fc | -0.55461 | -0.55548 | -1.50746 | -1.50663 |
| q_p100ps_fc | 2.51164 | 2.51081 | 1.79049 | 1.79030 |
| gain_ua_per_rad | 4.94345 | 4.94255 | 5.27796 | 5.27637 |
| gain_pc_per_ns | 0.031061 | 0.031055 | 0.033162 | 0.033152 |
| dead_zone_ps | 0 | 0 | 0 | 0 |
| offset_ps | -17.856 | -17.887 | -45.457 | -45.446 |
| up_when_ref_leads | 1 | 1 | 1 | 1 |
| wide_lag_300ps, wide_lead_300ps | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| wide_lag_200ps, wide_lead_200ps | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

output (sim, the runs above). The duty row comes from the tt run with 20 samples, which was not repeated at the other corners.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| duty_pct, nominal | 51.0604 | 51.0478 | 53.110 | 53.098 | 49.1155 | 49.1070 |
| duty, mean + 3 sigma of 20 samples (row duty) | 51.828 | 51.816 | | | | |
| duty, mean - 3 sigma of 20 samples | 49.842 | 49.830 | | | | |
| duty sigma of 20 samples | 0.331 | 0.331 | | | | |
| rise_ps | 57.0235 | 57.0237 | 69.066 | 69.066 | 46.3581 | 46.3581 |
| fall_ps | 53.0828 | 53.0829 | 73.570 | 73.570 | 35.9819 | 35.9819 |
| outbuf_power_mw | 1.2230 | 1.2069 | 1.1544 | 1.1467 | 1.2679 | 1.2532 |
| output_band | 3 | 3 | 5 | 5 | 0 | 0 |
| frequency_ghz (row output_frequency) | 0.87516 | 0.87661 | 0.89141 | 0.89258 | 0.84245 | 0.84351 |

outbuf_power_mw moved by 0.7 to 1.3 %. The supply current averaged over single cycles of one run scatters by about ±3 % (1.15 to 1.21 mW at tt), so the figure's resolution is a few percent. It has no row.

## What is left

The output bench is now the largest of the three, and 7 of its 13 ns at the 5 ps step are start-up. When the ring starts from its two set nodes, the sources of the stage pull-down mirrors (dn1 to dn3) rise from 0 to about 0.1 V and kick the pull-down reference nn up by 78 mV (tt, band 3). nn then settles with a time constant of about 4.5 ns, and the period drifts from 1125 ps at 2.5 ns to 1150.8 ps after 25 ns. The frequency taken from 7 ns is therefore 0.7 % above the settled ring's, and an earlier window would move it further. Starting dn1 to dn3 and sn1 to sn3 at their running means cut the kick to 11 mV, but the period still drifted by 0.4 % after 7 ns (one probe run at tt, band 3). Those starting values would have to come from each sample's own search run. A start that puts nn and its mirrors at their running state would let the window open within a few nanoseconds and halve the bench again, but it would also move frequency_ghz toward the settled value by up to 0.7 %. That has not been done.

In the pfdcp bench the two DC points now take about a third of the cost, because each one falls back to gmin stepping.
