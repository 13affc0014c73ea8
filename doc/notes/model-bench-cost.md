# Model: cost of the bench

The model bench measures every block at the corner, fits the loop model and runs the linear loop, the noise budget and the cold start. A fault reruns the whole bench at every corner, so each of its CPU minutes counts six times in CI.

## Where the time went

The first ring staircase held every block that the loop puts on the ring. It cost 46 CPU seconds for 40 ns, because the two clkinv_16 of the transmitter load, the switching divider and the pulse generator with the detector each cost about as much as the bias block and the ring together. The staircases then took a sampler copy and kit inverters as the ring's loads, which the design review rejected for ph_d (CR10).

On main at 5b73274 the bench took 13.9 CPU minutes at tt on a shared machine (`signoff sim signoff/pll.toml model --corner tt -j 1`, two runs at once). The seconds below come from each run's deck and output file times, one ngspice thread a run. The CI run on 7740c8c, with the same cells and bench, took 23.6 to 26.0 CPU minutes a corner, because every bench of the run shared the machine's eight cores.

| Step | Runs | CPU s |
|---|---|---|
| Band staircase, 116 ns | 1 | 25 |
| vctrl staircases, 102 ns each | 3 | 60 |
| Detector probes, 57 ns each | 3 | 87 |
| First steady run, N = 18, 16 cycles | 1 | 169 |
| Second steady run, N = 18, 16 cycles | 1 | 166 |
| Filter and helper blocks | 3 | 19 |
| Behavioural step | 1 | 8 |
| Noise transients (free, kicked, two nudges, chains) | 5 | 144 |
| Frozen .noise runs | 2 | 16 |
| Cold start, 16.5 us | 1 | 124 |
| Verilator build and Python | | 16 |

The two steady runs are 40 % of the bench. The first one only aims the second. Its levels sat 250 to 470 mV of held difference from zero at tt, outside the hold's linear range, so the second run moved to the charge zero on the first run's ring edges, and only the second run's figures are used.

## What was cut

| Change | CPU s at tt |
|---|---|
| The aiming run holds each offset for one turn of four cycles, half the first steady run | −85 |
| The cold start ends 2 us after the lock flag rises (14.03 us at tt instead of 16.5 us) | about −20 |
| The nudge runs of the noise budget take 16 ps steps, since they measure frequency alone | −13 |
| The band staircase dwells 11 ns a band instead of 14, with the same 7 ns tail | −5 |
| Probe, aiming and steady runs end 3 ns after their last held read instead of after a 6 ns charge window | −4 |
| The buffer-chain run warms up for 16 ns instead of 24 | −5 |

The steady run places its samples on the aiming run's ring edges and carries the last reference cycle's advance past the aiming run's end. Refitted from the first eight cycles of the earlier first run, the short aiming run gave the same charge zero (282.28 ps against 282.28 ps), and its carried edges lay within 0.8 ps of the longer run's real ones. An aiming run of three cycles an offset missed the charge zero by 4.7 ps, which moved the bandwidth by 2 %, so the aim keeps four.

At ss_hot the short aim moved the figures. Both aims extrapolate from levels 290 to 460 mV of held difference, because the probe's zero lies 50 to 70 ps late of the charge zero at every corner. The aim of four cycles an offset came out at 291.6 ps, the earlier one of eight at 280.7 ps, against a charge zero of 310 ps. The steady levels therefore sat 4 to 34 ps below the charge zero instead of 16 to 46 ps, and the held gain came out 5.32 mV/ps with α = 0.455, against 5.06 mV/ps and 0.415 (model bench at ss_hot with kit inverters on ph_d, and main at 5b73274). The ss_hot bandwidths rose by about 5 % and the phase margins fell by 1 deg. A steady run centred on the charge zero would need an aim inside the hold's linear range, which the probe does not give.

## Real loads on ph_d

The ring staircases now load ph_d with the divider cell and the counter selector (mon_count_sel) with sut selected, as the logic leaves them in lock. Both switch at the ring's rate, so a staircase costs 0.5 CPU s a nanosecond instead of 0.22. This adds about 100 CPU s a corner. They move the band frequencies at vmid by up to 0.03 %, but the vctrl staircase by up to 0.15 %, its Kvco at the lock point by +0.5 % and at the low end of the middle third by −1.3 % at tt.

The detector and noise runs keep the kit inverters on ph_d. In a probe run at tt the real loads delayed the ph_d edge by 65 ps and moved the ring period and the ph_s slope by 0.02 %, at 0.87 CPU s a nanosecond against 0.41. In those runs they would add about 4.5 CPU minutes a corner, and about 2.5 more in the 5 ps noise transients.

## Result

The bench's own cpu_minutes after the cuts, from `signoff sim signoff/pll.toml model --corner CORNER -j 2` with JOBS=2 on commit b64d037, schematic cells, on the same shared machine with a load of about five on eight cores:

| Corner | CPU minutes | Steady and aiming runs | Staircases | Noise budget | Cold start |
|---|---|---|---|---|---|
| tt | 12.5 | 264 s | 165 s | 138 s | 80 s |
| ss_hot | 10.9 | 217 s | 123 s | 139 s | 69 s |
| ff_cold | 12.9 | 239 s | 147 s | 193 s | 79 s |

The same bench with kit inverters on ph_d in the staircases took 12.0 CPU minutes at tt, against 13.9 before the cuts. Its bandwidths came out 0.2 % higher and its phase margins 0.06 deg lower than before, the lock time one reference cycle (20 ns) earlier, and the ring's phase noise the same. The same deck took up to half as long again in one run as in another (the cold start of 14.03 us took 80 and 122 s at tt), so the CPU figures carry that much noise.

The bench stays above 10 CPU minutes. The steady run of 16 cycles (eight at each offset, as the architecture requires), the kicked ring transient at 200 steps a cycle and the cold start's 14 us at a 50 ps step are each needed as they are, and together they take about 5 minutes. The real ph_d loads cost a further 1.5 to 2 minutes.

## Tried and left out

- Inlining only the kit cells that a deck names, instead of reading the whole standard-cell library, saved nothing measurable (1.3 s for a short run either way).
- ngspice's bypass option halved the staircase cost but moved the ring frequencies by 0.5 to 1 %.
