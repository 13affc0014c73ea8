# Noise budget

The noise budget estimates the integrated jitter of the locked PLL from transistor simulations of the ring and a linear model of the loop. ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure here is an estimate and is labelled as one.

## How the estimate is built

The ring runs free in the corner's lock band with vctrl at the lock point, biased by the bias block and loaded by a tracking sampler copy on ph_s, two inv_1 inputs on ph_d and one inv_4 input on ph_o (the tuning bench loads ph_d with the divider and mon_count_sel instead). Its phase noise is built from its impulse sensitivity function (ISF) and from .noise at frozen points of its cycle.

1. One transient injects 24 charge packets of 2 fC into the first ring node, each at a different phase of a cycle and five cycles after the one before. Four packets of 1 fC follow the full packets that fall near the node's two edges. The ring transients of the budget take a 5 ps step, 200 steps a cycle at 1 GHz, except the two nudge runs of step 4. The lasting shift of the node's rising edges gives Γ(θ) = Δφ q_max / Δq. The bench prints the ratio of each half-packet shift to its full-packet shift, and it stops when their mean lies outside 0.4 to 0.6.
2. The three ring nodes are then held by voltage sources at 36 phases of a cycle, taken from the free-running transient, and .noise runs at each phase with the Sparse solver. The holding currents are weighted by each node's ISF at that phase and summed through current-controlled sources. The second and third nodes use the first node's ISF shifted by their measured delay. A source that reaches all three nodes, such as nbias or the V-to-I and starving references, therefore adds coherently.
3. White noise enters as the cycle mean of the weighted power and flicker noise as the square of the cycle mean of the weighted amplitude. Both give L(f) = S / (2 q_max² (2πf)²). q_max cancels out of L(f), and the bench prints it from the first node's capacitance only to scale Γ.
4. ngspice gives noise magnitudes only, so the flicker mean is an upper bound. To check it, the bench predicts the frequency change for a steady current into nbias with the same weights (an .ac at each frozen phase) and compares it with two transients at ±0.5 µA. These two measure frequency alone, so they take the 16 ps step of the tuning staircases (50 steps a cycle up to 1.25 GHz) rather than 5 ps. The ratio is printed as isf_dc_check_ratio.

The loop gain is G(s) = Kd H(s) Z(s) 2π Kvco / s · exp(−s Tref/2), with Kd = held gain × gm × (k/N) / (2π f0), H(s) = (1 − α) / (1 − α·exp(−s Tref)) the hold's memory and Z(s) the filter's R, C1 and C2. Each source reaches the output through its own transfer:

| Source | Input | Transfer to the output phase |
|---|---|---|
| Ring, by group of devices | L(f) of the free-running ring | 1/(1 + G) |
| Filter resistor | 4kTR in series with C1 | C2 divider, 2π Kvco/s, then 1/(1 + G) |
| Detector samplers | kT/C of the main and dummy holds, sampled at fref | divided by the held gain, then G/(1 + G) |
| Transconductor | input noise, on for k of N ring periods, so divided by the duty k/N | divided by the held gain, then G/(1 + G) |
| Reference | L(f) at fref | N² G/(1 + G) |
| ph_s buffer | timing noise of one ph_s edge, sampled at fref | (2π f0)², then G/(1 + G) |
| ph_o and output buffer | timing noise of one clk_out edge, on every edge | (2π f0)², outside the loop |

The transconductor's gated noise keeps k/N of its power while its mean transconductance is k/N of gm, so referred to the held voltage it grows as N/k.

The two buffer terms come from frozen points of their edges. The inverters from a ring node to ph_s, and from a ring node through ph_o and the output buffer to clk_out, are found in the cell netlists by following each driver back from its output. A transient of the running ring with the output buffer and the transmitter load gives, for the edge that ph_s falls through the dummy's settled level (the level it is sampled at in lock) and for a rising clk_out edge, the moment each stage's output crosses on the way to that edge, and its slope there. Every ring and chain node is then held at its value at that moment, and .noise gives the noise current into the stage's own output, with an AC run for that node's capacitance. The white current density S (100 MHz to 1 GHz) acts over the edge's own duration vdd/slope, so one stage adds a timing variance of S·vdd / (2 C² slope³), and the stages of a chain add. White timing noise of variance σ² on edges at rate fs has a one-sided density of 2σ²/fs, so the ph_s edge, sampled once a reference cycle, enters at 2σ²/fref and the clk_out edge at 2σ²/f0.

Each source's single-sideband phase noise is integrated from 10 kHz to 100 MHz, σt = sqrt(2 ∫ L(f) df) / (2π f0), and the bench prints each source's jitter and its share of the total variance. The conversion follows "A GHz-Digital Clock Jitters in Time and Frequency" (Kim, Kim, Cho, Lim), section IV.

Three inputs are not simulated. The reference is assumed at −150 dBc/Hz at 50 MHz, and the bench prints it as an assumption. The transconductor's input noise is a hand estimate, the thermal noise of its two 150 kΩ degeneration resistors doubled for the pair and the mirrors. The loop figures are those of the first transistor loop, listed below, until the model bench passes its own fitted figures.

| Corner | Band | vctrl (V) | Held gain (mV/ps) | Kvco (MHz/V) | gm at N = 18 (µA/V) |
|---|---|---|---|---|---|
| tt | 4 | 0.8714 | 10.0 | 494 | 0.88 |
| ss_hot | 5 | 0.9554 | 6.8 | 236 | 0.78 |
| ff_cold | 2 | 0.9119 | 10.7 | 679 | 1.07 |

Band, vctrl, held gain and Kvco come from the loop bench of the first transistor loop (CI run), and gm from the detector bench. Every corner uses N = 18, k = 2, R = 20 kΩ, C1 = 30 pF, C2 = 0.83 pF and 100 fF holds.

## Running it

The model bench runs the budget at each corner with its own fitted loop figures (band, vctrl, held gain, gm, Kvco and the filter measured at that corner) and prints jitter_rms_ps with each source's share:

```
signoff sim signoff/pll.toml model --corner tt -j 1 --out DIR
```

The budget takes about 2 CPU minutes of the bench's run and writes phase_noise.csv into DIR/spec/model/tt/noise. You plot that table with

```
build/venv/bin/python scripts/plot_phase_noise.py DIR/spec/model/tt/noise/phase_noise.csv doc/plots/phase_noise_tt.png --run "model bench, tt"
```

`jitter_budget(env, folder, loop_parameters, log)` in quietsample/noise_runs.py works out the whole budget. env holds the corner's header, netlist and vdd, and loop_parameters holds the keys below. The function returns the figures as a dictionary and writes phase_noise.csv into folder. It is `ring_noise(env, folder, setting, log)`, the free-running ring at the band and vctrl of setting, followed by `loop_budget(env, folder, ring, loop_parameters, log)`, the loop's part. The model bench calls the two apart with its own fitted figures: ring_noise beside the detector's steady runs, since it needs only the ring's lock point, and loop_budget once the detector is measured.

| Key | Unit | Meaning |
|---|---|---|
| band, vctrl | code, V | ring preset at the lock point |
| held_gain | V/s | detector's held voltage per second of ring timing |
| gm | A/V | transconductance at the loop's N |
| k, n | | gate length in ring periods, division ratio |
| r, c1, c2 | Ω, F | loop filter |
| kvco | Hz/V | ring gain at the lock point |
| alpha | | fraction of the previous held level that a sample keeps |
| sampling_level | V | level at which ph_s is sampled in lock, the dummy's settled level |
| fref | Hz | reference frequency |
| temperature | K | for the kT terms |
| c_hold | F | each sampler's hold capacitor |
| gm_noise | V²/Hz | transconductor's input noise |
| reference_l | 1/Hz | reference phase noise at fref |

The bias and ring instances are written in one place, `ring_lines` in quietsample/noise_runs.py. When the ring gains its islew port and its nbias filter, you change the port lists there, and the device names in `SHARED_DEVICES` if the references are renamed.

## Results

The table below comes from the budget run as a bench of its own (noise bench on commit 16642ab, `signoff sim signoff/pll.toml noise --corner CORNER -j 1`, since folded into the model bench) on the schematic of the present ring and bias block, with the first-cut loop figures of the table above. The model bench with its steady-state detector figures (commit 610cae8, `signoff sim signoff/pll.toml model --corner CORNER -j 1`, schematic cells of main) gives 37.3 ps at tt and 36.2 ps at ff_cold, at bandwidths of 5.27 and 6.64 MHz for N = 18. The bias block takes 71.6% and 67.8% of the variance and the ring's references 27.7% and 31.2%. The ring reads −74.4 and −73.4 dBc/Hz at 1 MHz, with 1/f³ corners of 891 and 1468 kHz. The corrected transconductor term gives 0.071 and 0.052 ps. The ph_s buffer gives 1.13 and 2.26 ps an edge, 0.68 and 1.68 ps at the output, almost all of it in its last stage, whose slope at the sampling level is only 4.5 and 2.7 mV/ps with the tracking hold on ph_s. The output path gives 0.23 ps an edge at both corners, 0.11 ps at the output.

Before the detector was measured in steady state the same bench gave 68 ps at a bandwidth of 1.32 to 1.43 MHz. The ring misses its phase-noise budget by 14 to 20 dB, so the jitter row is missed by three to six times. The cause and the fix are in doc/notes/ring-shared-bias-noise.md.

| Figure | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| Ring frequency (GHz) | 0.900 | 0.900 | 0.900 | 0.8 to 1.0 |
| Half-packet over full-packet shift | 0.493 | 0.486 | 0.499 | 0.5 |
| Γrms, Γdc of the first ring node | 1.45, −0.09 | 1.58, −0.02 | 1.44, −0.18 | |
| q_max (fC) | 265 | 262 | 308 | |
| nbias check, ISF prediction over transients | 1.06 | 1.15 | 1.04 | 1 |
| Free-running ring at 1 MHz (dBc/Hz) | −74.2 | −78.0 | −73.3 | −94 at tt, −92 |
| 1/f³ corner (kHz) | 890 | 529 | 1465 | under 300 |
| Closed-loop bandwidth of the linear loop (MHz) | 2.62 | 0.77 | 5.32 | 1.5 to 4.5 |
| Integrated jitter, 10 kHz to 100 MHz, estimate (ps rms) | 47.6 | 67.6 | 37.4 | 12 |

The free-running ring's phase noise at 1 MHz by group of devices:

| Group (dBc/Hz at 1 MHz) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Bias block | −75.6 | −79.1 | −75.0 |
| V-to-I and starving references | −79.9 | −84.5 | −78.2 |
| Stages (inverters and mirrors) | −97.3 | −97.9 | −96.5 |
| ph_s, ph_d and ph_o buffers, band switches | −150.9 | −153.6 | −151.1 |

Each source's share of the integrated jitter (ps rms, and percent of the variance):

| Source | tt | ss_hot | ff_cold |
|---|---|---|---|
| Ring, bias block | 39.9 (70.5%) | 57.2 (71.7%) | 30.6 (67.0%) |
| Ring, references | 25.5 (28.8%) | 35.2 (27.1%) | 21.3 (32.3%) |
| Ring, stages | 3.48 (0.5%) | 7.34 (1.2%) | 2.65 (0.5%) |
| Ring, buffers and switches | 0.016 | 0.012 | 0.016 |
| Filter resistor | 1.63 (0.1%) | 1.60 (0.1%) | 1.55 (0.2%) |
| Detector samplers | 0.011 | 0.011 | 0.012 |
| Transconductor (hand estimate of its noise) | 0.006 | 0.006 | 0.007 |
| Reference (assumed −150 dBc/Hz) | 0.27 | 0.16 | 0.36 |

The bench took 5.7, 5.5 and 5.9 minutes of wall-clock time at tt, ss_hot and ff_cold on one core, most of it in the kicked transient. At ss_hot the low loop bandwidth leaves more of the ring's noise unsuppressed, which is why the corner with the quietest ring has the largest jitter.

## Phase noise at tt

![Phase noise by source at tt](plots/phase_noise_tt.png)

The plot shows the output phase noise of each source at tt, from the noise bench at tt on commit 16642ab (schematic, first-cut loop figures), drawn by scripts/plot_phase_noise.py from that run's phase_noise.csv. The dotted line is the free-running ring. The bias block and the ring's references set the total over the whole band, which peaks at about −77 dBc/Hz near 470 kHz.

## Limits of the estimate

The frozen points hold only the three ring nodes, so the starving sources and the bias nets sit at their DC values for each phase. The ISF of the starved ring is broad, with a positive lobe over the rising edge and a negative lobe over the falling edge, each spanning about 40% of a cycle, so 24 packets and 36 frozen phases give each lobe ten points or more. The loop model is linear and continuous, so it is less exact near half the reference frequency. The ring's loads on ph_d and ph_o are kit inverters in place of the divider, the pulse generator and the output buffer.
