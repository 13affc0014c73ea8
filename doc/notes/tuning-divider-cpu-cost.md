# Tuning and divider benches: CPU cost

The tuning bench runs each of the 40 band and vctrl points as its own 19 ns transient from the operating point, at an 8 ps maximum step, and reads the frequency over the last four ph_o periods. A ninth session reruns band 4 at 0.9 V for 16 ns at a 1 ps step for the ph_s slope and the ring power. The divider bench searches the ring's top band, counts N = 16 to 20 from a pulse source at 0.7 GHz and at 1.25 times the ring's top, counts them again from the ring's own ph_d at its top, and measures the divider's power at 1 GHz.

All runs below are `signoff sim signoff/pll.toml BENCH --corner CORNER -j 2` with JOBS=2 on this machine, schematic cells, wrapped in `/usr/bin/time`. The machine was shared, with a load of 4 to 8 on its eight cores, so one deck's CPU time moves by up to 15 % from run to run. "Before" is the benches as on a49f514, "after" those of 965e6bf.

## Divider

Rerun deck by deck after the change at tt (by hand, one ngspice thread each, two at once), the ring search took 36 s, the four pulse-fed decks 54 s, the five ring-fed decks 145 s and the power run 7 s. The ring-fed counts therefore hold 60 % of the bench.

Each case now counts two divider cycles after the skipped start-up cycle instead of four. A cycle of the 2/3 chain ends with every cell back in the same state at the same input phase, so the later cycles repeat the first ones, and two cycles still show a count that alternates between cycles. This shortens the pulse-fed decks from 128 to 88 input cycles (N = 20) and the ring-fed runs by about 30 %. The power run keeps its 116 input cycles, because its average over two divider cycles read 0.1865 mW at ss_hot against 0.1866 over four. The decks also use KLU and save only the vectors they write.

| Corner | CPU before | CPU after | /usr/bin/time before | /usr/bin/time after |
|---|---|---|---|---|
| tt | 8.0 min | 4.2 min | 480 s | 253 s |
| ss_hot | 6.7 min | 4.6 min | 407 s | 279 s |

Every printed figure is unchanged at both corners. At ff_cold the bench took 4.2 CPU minutes after the change (8.0 in the CI run on 345935d, under another load), with the CI run's figures (0 wrong counts, f_test_ghz 2.32, ring_top_ghz 1.853, ring_count_ghz 1.932, ring_count_vctrl_v 1.890, div_power_mw 0.222).

| Figure | tt | ss_hot |
|---|---|---|
| count_errors, ring_count_errors | 0, 0 | 0, 0 |
| f_test_ghz | 1.86 | 1.51 |
| ring_top_ghz | 1.423 | 1.147 |
| ring_count_ghz | 1.46 | 1.161 |
| ring_count_vctrl_v | 1.800 | 1.710 |
| div_power_mw | 0.2036 | 0.1866 |

In the CI run's ring-fed waveforms on 345935d, the frequency over the last eight periods stayed within 0.3 MHz from 30 ns to each run's end (62 to 122 ns), so the shorter runs leave ring_count_ghz where it was.

## Tuning

The sweep decks now use KLU and save only ph_o, ph_s and the supply current. Every time point and value is the same as before, and every figure and the tuning table came out identical at tt and at ss_hot.

| Corner | CPU before | CPU after | /usr/bin/time before | /usr/bin/time after |
|---|---|---|---|---|
| tt | 465 s | 432 s | 467 s | 434 s |
| ss_hot | 463 s | 396 s | 465 s | 398 s |

Run two at a time under the same load, the band 3 session at tt took 45.0 and 44.0 s before and 44.6 and 37.1 s after, and the fine-step session 57.6 s before and 52.6 s after. The gain is therefore 0 to 15 %, most of it in the fine-step session, and the bench stays near 7 CPU minutes a corner.

| Figure | tt | ss_hot |
|---|---|---|
| f_min_ghz, f_max_ghz | 0.4890, 1.4215 | 0.4357, 1.1459 |
| overlap_min_pct | 25.88 | 13.00 |
| ratio_min | 1.3637 | 1.2291 |
| kvco_min, kvco_max (MHz/V) | 297.6, 453.9 | 175.2, 247.7 |
| vmid_position_min, max (%) | 59.0, 61.1 | 61.3, 63.7 |
| lock band, lock vctrl, kvco_lock | 3, 0.9926 V, 320.7 MHz/V | 5, 0.9642 V, 192.0 MHz/V |
| slope_mv_per_ps, ring_power_mw | 11.608, 2.953 | 10.315, 2.605 |

## Why the sweep was not shortened

The ring has not settled when the sweep reads it. In a 60 ns run of band 5 at 0.9 V at ss_hot (the sweep's deck, sim), the pull-down starving reference nn fell from 1.261 V at 2 ns to 1.168 V at 18 ns and stayed at 1.1637 V from 40 ns on, with a time constant of about 5.5 ns. The operating point is taken with the ring stopped, and nn, loaded by the gates of 72 starving nfets, reaches its running level only once the ring runs. The frequency follows nn. It read 0.88767 GHz over the four periods before 19 ns, as in the sweep, and 0.88547 GHz from 40 ns on. In an 80 ns run of the same deck, the other reference nodes (nbias, the filtered floor gate, ni) and the off band plates moved by under 3 mV after 10 ns.

Read from the CI run's own waveforms on 345935d with the bench's reductions, the figures move with the sweep's stop time.

| Stop | ratio_min tt | kvco_lock tt (MHz/V) | ratio_min ss_hot | kvco_lock ss_hot (MHz/V) |
|---|---|---|---|---|
| 19 ns | 1.3637 | 320.7 | 1.2291 | 192.0 |
| 18 ns | 1.3626 | 319.6 | 1.2279 | 193.4 |
| 17 ns | 1.3612 | 318.7 | 1.2266 | 192.9 |
| 16 ns | 1.3596 | 317.3 | 1.2251 | 190.2 |
| 15 ns | 1.3575 | 319.3 | 1.2233 | 188.8 |

A shorter stop therefore moves ratio_min by about 0.0013 a nanosecond and kvco_lock by up to 3.4 MHz/V within 4 ns, away from the settled ring. The settled values of the two ss_hot rows came from four runs of the sweep's deck at ss_hot, 60 ns each, with the frequency of the four periods before 40, 50 and 60 ns averaged. Their 19 ns readings equal the sweep's.

| Point | 19 ns | Settled | Offset at 19 ns |
|---|---|---|---|
| band 7, 0.4 V | 0.93233 GHz | 0.92731 GHz | +5409 ppm |
| band 7, 1.4 V | 1.14588 GHz | 1.14555 GHz | +292 ppm |
| band 5, 0.9 V | 0.88767 GHz | 0.88547 GHz | +2487 ppm |
| band 5, 1.15 V | 0.93568 GHz | 0.93455 GHz | +1211 ppm |

The settled ring gives a band 7 ratio of 1.2353 against 1.2291, and a lock point in band 5 at 0.9740 V with 196.3 MHz/V against 0.9642 V and 192.0 MHz/V. Both rows stay missed. The sweep's figures are thus good to about 0.5 % in frequency, 0.006 in ratio and 5 MHz/V in Kvco, much coarser than their printed digits.

A settled sweep would cost at least four fifths of the present one. A vctrl step moves nn by about 0.1 V, and 25 ns after each 0.25 V step of a vctrl staircase in band 5 the frequency still moved by 500 to 1000 ppm over the last 2 ns. A band step leaves nn where it is, and in a band staircase at 0.9 V the frequency 9 ns after each of its two completed steps lay within about 110 ppm of its value at 15 ns. Five such decks, one for each vctrl level, with 40 ns for the first band and 12 ns for each further band, simulate 620 ns against the present 760 ns. Both staircases stopped at their third step with "Timestep too small" (the band staircase with KLU and with the Sparse solver alike), which a bench would have to clear first. Cutting the tuning bench to half would need a different measurement, for example an exponential fit to the frequency of a shorter run, and that moves every tuning figure. Until then the sweep keeps its 19 ns points.

## Decks run by hand

signoff starts ngspice with its own start-up file, which sets ngbehavior=hsa. The same deck run by hand without it read band 7 at 0.4 V at ss_hot 311 ppm lower (0.93204 against 0.93233 GHz at 19 ns). The staircases and the paired timing runs above ran without it, which shifts their frequencies by about that much but not their settling or cost. The settled runs ran with the same start-up settings as signoff.
