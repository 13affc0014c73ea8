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

The output bench is now the largest of the three, and 7 of its 13 ns at the 5 ps step are start-up. When the ring starts from its two set nodes, the sources of the stage pull-down mirrors (dn1 to dn3) rise from 0 to about 0.1 V and kick the pull-down reference nn up by 78 mV (tt, band 3). nn then settles with a time constant of about 4.5 ns, and the period drifts from 1125 ps at 2.5 ns to 1150.8 ps after 25 ns. The frequency taken from 7 ns is therefore 0.7 % above the settled ring's, and an earlier window would move it further. Starting dn1 to dn3 and sn1 to sn3 at their running means cut the kick to 11 mV, but the period still drifted by 0.4 % after 7 ns (one probe run at tt, band 3). Those starting values would have to come from each sample's own search run. The section "Output bench start" below describes what replaced it.

In the pfdcp bench the two DC points now take about a third of the cost, because each one falls back to gmin stepping.

## Output bench start

The measured run of the output bench now starts with the starving references nn and ni held at the operating point of the band search. Two behavioural current sources in the testbench pull each node towards that voltage with 10 mS for the first nanosecond, and the conductance then falls linearly to zero by 3.5 ns. During the band search the conductance is zero. The mirror sources still rise by about 0.1 V in the first cycle, but the hold takes up the charge that used to kick nn. The window opens at the first rising edge of clk_out after 3.5 ns and the run ends at 8.5 ns instead of 13 ns, which leaves three cycles down to about 0.8 GHz. The rise and fall times are now the mean of the three cycles' edges, because single edges of the settled ring scatter by 0.15 to 0.5 ps with the time step.

The hold works because the running means of nn and ni sit within 0.3 mV of their operating point at every corner (0.1, 0.3 and 0.1 mV for nn at tt, ss_hot and ff_cold, from the reference runs below). Its target is read from the search's own operating point, so each mismatch sample starts from its own values. The band search itself is untouched and chose the same band at every corner.

### Reference runs

Each reference is the present deck with its measured run extended to 40 ns and the window moved to 33 ns. The generated run.sp of a `signoff sim` run was edited and run with ngspice, with SPICE_USERINIT_DIR set to that run's spice folder. Without signoff's .spiceinit the ss_hot and ff_cold figures move (the ff_cold duty by 0.055 points), so you must keep it when you rerun a generated deck by hand. The period changes by less than 0.01 % over the last 8 ns at every corner.

| Corner | frequency_ghz | duty_pct | rise_ps | fall_ps | Mean of 12 cycles after 25 ns: duty, rise, fall | Edge spread, rise and fall (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.868928 | 51.1237 | 57.0822 | 53.0373 | 51.124, 57.10, 53.09 | 57.02 to 57.17, 53.00 to 53.16 | 36.0 |
| ss_hot | 0.885572 | 53.1804 | 69.1592 | 73.5215 | 53.179, 69.12, 73.51 | 69.03 to 69.20, 73.44 to 73.57 | 34.9 |
| ff_cold | 0.838739 | 49.1576 | 46.2961 | 35.7364 | 49.157, 46.41, 35.82 | 46.24 to 46.50, 35.50 to 36.00 | 41.6 |

The settled period at tt, 1150.8 ps, agrees with the drift recorded in the section above.

### Figures against the settled ring

The runs are `signoff sim signoff/pll.toml output --corner C -j 2 --samples 0` (sim, schematic), "before" with the deck of 007ae6f and "after" with this change. The rise and fall columns compare with the 12-cycle means.

| Corner | Figure | Before | After | Reference | Before − reference | After − reference |
|---|---|---|---|---|---|---|
| tt | frequency_ghz | 0.876612 | 0.86925 | 0.868928 | +0.88 % | +0.037 % |
| tt | duty_pct | 51.0478 | 51.119 | 51.1237 | −0.076 | −0.005 |
| tt | rise_ps | 57.0237 | 57.102 | 57.10 | −0.08 | 0.00 |
| tt | fall_ps | 53.0829 | 53.138 | 53.09 | −0.01 | +0.05 |
| ss_hot | frequency_ghz | 0.892582 | 0.88596 | 0.885572 | +0.79 % | +0.044 % |
| ss_hot | duty_pct | 53.098 | 53.161 | 53.1804 | −0.082 | −0.019 |
| ss_hot | rise_ps | 69.066 | 69.119 | 69.12 | −0.05 | 0.00 |
| ss_hot | fall_ps | 73.570 | 73.508 | 73.51 | +0.06 | 0.00 |
| ff_cold | frequency_ghz | 0.843514 | 0.83904 | 0.838739 | +0.57 % | +0.036 % |
| ff_cold | duty_pct | 49.107 | 49.157 | 49.1576 | −0.051 | −0.001 |
| ff_cold | rise_ps | 46.358 | 46.406 | 46.41 | −0.05 | 0.00 |
| ff_cold | fall_ps | 35.982 | 35.794 | 35.82 | +0.16 | −0.03 |

Every figure is now within 0.05 % in frequency and 0.02 points in duty of the settled ring. The tt fall time is the one figure that moved away from the reference, by 0.05 ps, which is inside the spread of single edges. The output_frequency row reads the settled ring now, 0.7 to 0.9 % lower than before, and still lies between 0.8 and 1.0 GHz.

### Duty under mismatch

The duty row at tt, from `signoff sim signoff/pll.toml output --corner tt -j 2` with its 20 samples (sim, schematic):

| Figure | Before | After |
|---|---|---|
| mean of 20 samples (%) | 50.823 | 50.891 |
| sigma (%) | 0.331 | 0.331 |
| mean + 3 sigma, the row's figure (%) | 51.816 | 51.883 |
| mean − 3 sigma (%) | 49.830 | 49.899 |

The mean moved up by 0.068 points, as the nominal duty did, and the sigma did not change. Every sample chose band 3 before and after.

### CPU

Every figure is user plus system seconds from `/usr/bin/time -f '%U %S' signoff sim signoff/pll.toml output --corner C -j 2`, with `--samples 0` for the nominal rows.

| Run | Before (CPU s) | After (CPU s) | After / before |
|---|---|---|---|
| tt, nominal | 14.18 | 10.50 | 0.74 |
| ss_hot, nominal | 17.36 | 10.23 | 0.59 |
| ff_cold, nominal | 22.53 | 17.03 | 0.76 |
| tt, nominal and 20 samples | 312.3 | 250.5 | 0.80 |

The bench did not reach half its cost. At tt the ngspice run takes about 1.1 s to read the netlist and models, 2.2 s for the band search and 6.7 s for the 8.5 ns measured run. The search and the netlist are a third of what is left, and the measured run cannot open its window before the hold is released.

### Starts that were tried

| Start | Frequency against the reference | Why it was not kept |
|---|---|---|
| dn1 to dn3, sn1 to sn3 and sp1 to sp3 pinned at the search run's means for the operating point, nn and ni free | period 0.7 % long at tt | The ring starts with n1 low and n2 high, where the mirror sources carry no current, so the means do not fit the first cycle. |
| nn, ni and the nine mirror sources pinned at the search run's state where n3 has just fallen, nn and ni moved to their operating point | −0.05 % at tt, +0.10 % at ss_hot, −0.32 % at ff_cold | The search runs band 4, whose waveform differs from the chosen band's, most at ff_cold where band 0 is chosen. |
| as above, then a 4.5 ns run of the chosen band at 20 ps whose state seeds the measured run | +0.20 % at tt, +0.16 % at ss_hot, +0.20 % at ff_cold | The short run had not settled either, and it cost 1.1 s. |
| hold from 0 to 1 ns, released over 1.5 ns, window from the second rising edge | +0.21 % at tt | The fast release leaves nn 1 to 4 mV above its operating point in the window. The hold flattens nn's ripple, and the charge left at the release most likely gives a different mean once the ripple returns. |
| hold from 0 to 0.5 ns, released over 2.5 ns, window after 3 ns | +0.106 % at tt, +0.108 % at ss_hot, +0.079 % at ff_cold | The same, to a smaller degree. |

The second, third and fifth rows ran through signoff at all three corners, like the kept start. The first and fourth ran only at tt, as plain ngspice runs of the generated deck, which give signoff's figures at tt.
