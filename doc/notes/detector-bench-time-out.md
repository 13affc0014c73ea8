# Detector bench: main run over its time

## What failed

In the clean-clone CI run on 7740c8c the detector bench's main run of 51 reference cycles did not end within the bench's 20 minutes at any corner, so its seven own rows (charge at zero held difference at codes 0, 8 and 15, gm flatness over N, inwin at zero and both window thresholds) had no figure.

## Cause

The bench spent its time in one open-loop run. A band staircase, a phase run and a seven-cycle sweep came first, and then one deck of 51 reference cycles, about 1.2 us at a 20 ps step with the default solver. At about 0.45 CPU s per simulated nanosecond the bench took 11.7 CPU minutes a corner on a quiet machine, and more than 20 wall minutes on CI's loaded one. Its reference edges were placed from the ring's advance over two sweep cycles, so the sampling instant walked away from the zero, and most cycles at codes 0 and 15, at N = 16 and 20 and in the window landed outside the pair's linear range.

The rework showed three more effects that a shorter run must respect (tt, run outside signoff with the signoff environment):

- The probe's predicted zero (the ph_s crossing of the settled dummy level plus the bottom plates' opening delay) lies 43 to 87 ps late (tt and ss_hot). Levels placed about it sit at +0.2 to +0.5 V of held difference.
- The probe's ring period, taken over its first 57 ns, is 0.04 ps short, so a run placed from it drifts by +0.73 ps a reference cycle.
- The charge of a cycle follows the held difference and the gain code of the cycles before. Two cycles after a window cycle at +-0.5 V the charge was 0.2 to 0.3 fC off, and a change of gain code adds about 0.04 fC to the cycle in which it lands.

## Fix

The bench now reuses the model bench's steady detector runs (the probe, the steady runs and the memory fit of quietsample/blocks.py) and runs six short decks:

| Deck | Reference cycles | Purpose |
|---|---|---|
| bands | none, 67 ns | ring frequency of each band at vctrl = 0.9 V |
| probe | 2 | ring period, pulse delay, predicted zero |
| aim | 6, alternating +-25 ps about the predicted zero | held zero, and the drift against the probe's period |
| centre | 2 + 16 | code 8 at the aimed zero +-15 ps in blocks of four |
| cases | 4 + 20 | codes 0 and 15 at N = 18 and code 8 at N = 16, 18 and 20 |
| window | 2 + 8 | held differences at 100 to 250 ps from the zero, on both sides |

Every deck after the aim deck carries the aim deck's drift in its reference period. The memory fit of the centre deck gives the held gain, the hold's memory alpha, the charge gain and the charge at zero held difference from the last two cycles of each block, and its held zero places the case and window decks, which run at once with JOBS=2. Each code case settles for one cycle after its change, is measured on two cycles at about -0.05 and +0.05 V of held difference, and ends with a cycle that carries the next change. Its charge at zero is the intercept of the line through its two cycles, and the gm flatness over N comes from the three code 8 cases alone, so that every ratio is measured at the same held levels. gm is the charge gain divided by the measured gate time.

## Results

The figures below come from `signoff sim signoff/pll.toml detector --corner CORNER -j 2` on commit 6c0af98 (sim, schematic), on a machine that other simulations kept at a load of 6 to 9 on its 8 cores.

| Figure | tt / ss_hot / ff_cold |
|---|---|
| Held gain (mV/ps) | 5.67 / 5.35 / 6.17 |
| Hold memory alpha | 0.384 / 0.361 / 0.384 |
| Charge gain, code 8 (fC/V) | 5.01 / 3.37 / 6.15 |
| gm, code 8 (uA/V) | 2.20 / 1.49 / 2.91 |
| Charge at zero held difference, code 8 (fC) | +0.061 / +0.040 / +0.060 |
| Charge at zero held difference, code 0 (fC) | +0.118 / +0.053 / +0.106 |
| Charge at zero held difference, code 15 (fC) | +0.109 / +0.064 / +0.041 |
| gm at N = 16, code 8 (uA/V) | 1.93 / 1.70 / 2.32 |
| gm at N = 18, code 8, case deck (uA/V) | 2.04 / 1.72 / 2.51 |
| gm at N = 20, code 8 (uA/V) | 2.20 / 1.76 / 2.87 |
| gm x k/N flatness (%) | 5.1 / 10.0 / 2.1 |
| inwin at zero held difference | 1.00 / 1.00 / 1.00 |
| Upper window threshold (V) | not bracketed / not bracketed / not bracketed |
| Lower window threshold (V) | -0.479 / -0.581 / -0.494 |
| Highest held difference with inwin high (V) | +0.787 / +0.671 / +0.880 |
| Lowest held difference with inwin high (V) | -0.404 / -0.549 / -0.417 |
| Probe's predicted zero, late by (ps) | 43.1 / 87.4 / 44.7 |
| Bench CPU minutes | 11.7 / 12.0 / 12.2 |

The bench ends within its time at every corner, but it takes 11.7 to 12.2 CPU minutes a corner here against the aim of about 6. The probe and the aim deck cost about 2 minutes of it, the centre deck 3.5 and the case deck 4. Its wall time is about the same as its CPU time, because only the case and window decks run at once.

The charge at zero held difference is positive at every code and corner, so the steered detector delivers an offset charge of about +0.04 to +0.12 fC a cycle in steady state. The case figures move by up to 0.05 fC when their two cycles sit at other held differences (+0.066 fC at code 0 and tt with cycles at +17 and +100 mV against +0.118 fC at -53 and +64 mV), because the charge a cycle still follows the held levels of the cycles before. gm follows N less than the 16/N degeneration intends (1.70, 1.72 and 1.76 uA/V at N = 16, 18 and 20 at ss_hot). The upper window comparator never trips within the held difference that the ring-driven hold can reach, as in the note on the window threshold. The lower one trips between -0.48 and -0.58 V.
