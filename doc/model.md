# Loop model bench

The model bench measures the loop's blocks as transistors at one corner, fits the behavioural ring and filter to them, and works out the linear loop from those figures. Its bandwidth and phase margin are the figures of the bandwidth and phase_margin rows. Every figure it prints comes from the schematic blocks at the corner that signoff hands it, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

You run it at one corner with

    signoff sim signoff/pll.toml model --corner tt -j 1

It reports its progress as comment lines that begin with #, and prints its own CPU minutes (cpu_minutes) at the end. Up to JOBS decks run side by side (two unless JOBS is set in the environment), each as its own single-threaded ngspice, so its wall time is shorter than its CPU time. The aiming and steady runs of the detector at N = 18 follow each other and are the longest chain, so the bench sweeps the centre ratio's band first, starts that chain as soon as its lock point is known, and runs the other bands' sweeps, the probes at N = 16 and 20, the filter, the helper blocks and the free-running ring's noise runs beside it. The cold start and the rest of the noise budget, which need the detector's figures, follow. The decks are the same in any order.

## Measurements

The ring is measured in two staircases of short transients, with the bias block, the ring and its loads. ph_d drives the divider cell at the run's ratio and the counter selector (mon_count_sel) with sut selected and its window closed, as the logic leaves them in lock. ph_s carries a copy of the sampler switch and its hold capacitor, and ph_d and ph_o the input inverters of the pulse generator and the output buffer. In the first staircase, vctrl sits on the bias block's vmid and the band steps from 0 to 7, 11 ns a band (18 ns for the first), and the frequency is taken over the last 7 ns of each step. The bench then chooses each ratio's band as the logic's search does. It counts divider cycles over 64 reference cycles, sets the band bits from the top, and finally keeps whichever of the result and the band above it has the count nearer 64. In the second staircase, vctrl steps from 0.4 to 1.4 V in seven levels of 14 ns in each chosen band. The ring's frequency still creeps by about 0.1 % a nanosecond at the end of each level, so these figures belong to that timing and the levels are not shortened. A fourth-order polynomial through those points gives the lock point for N × 50 MHz, Kvco there, and Kvco at both ends of the middle third of the band on a log scale. Every ring run uses a maximum time step of 16 ps, which keeps 50 steps a cycle up to 1.25 GHz.

The filter's R, C1 and C2 are fitted to the impedance of the lpf cell at vctrl, from an AC run at the corner. A wrong capacitor in the cell therefore moves the loop figures.

### Detector

The detector is driven by the ring's own ph_s buffer, with the real pulse generator making samp and gate from a buffered reference, at the ratio's band and lock point. The divider's input on ph_d is a kit inverter in these runs, because the divider and counter selector double the cost of a detector run. In a probe run at tt with and without them, they delayed the ph_d edge by 65 ps and moved the ring period and the ph_s slope by 0.02 %, so they shift only the offsets that the bench quotes against the ph_d rise. Its gains are taken in steady state at N = 18, because the main hold keeps part of its previous level at every sample, and a sample from the hold's DC state sits far from the level that the loop sees (doc/notes/model-detector-steady-state.md).

1. A probe run takes two samples at one offset and ends 3 ns after the second. The dummy hold's approach over them gives its settled level, and the offset at which the ring's own ph_s waveform falls through that level predicts the zero of the held difference. The probe also gives the ring period after its first 20 ns and the delay from the reference to the sampling instant.
2. A short aiming run holds two offsets 15 ps either side of that zero for four reference cycles each. The reference period is N ring periods, and the sampling offset of every cycle is measured from the ring's own ph_d edges. Its last two cycles at each offset are fitted as in step 4, which gives the charge zero to aim at.
3. The steady run holds two offsets 15 ps apart in turns of four reference cycles, eight cycles at each offset, with every sample placed on the aiming run's own ring edges. This takes out the ring's slow drift (doc/notes/model-detector-ring-drift.md). The edges past the end of the aiming run follow its last reference cycle, which placed the samples within 0.8 ps of a longer run's edges at tt. The run stays about the probe's zero where the aiming levels came out at least 15 ps apart with the charge zero within 15 ps of them, and moves about the charge zero (or 0.3 V of held difference towards it) otherwise. Where the aiming levels ran together, it aims at zero held difference by the probe's ph_s slope.
4. Each cycle after the first two of a turn is fitted to the hold's memory, v[n] = α·v[n−1] + (1 − α)·g·(x[n] − x0). The fit gives α, the held gain g and the offset x0 of zero held difference. The charge delivered to vctrl over each cycle is fitted against the held difference, which gives the charge gain and, as its intercept, the charge at zero held difference.

N = 16 and 20 are probed only. Their held gain is N = 18's scaled by the ratio of their ph_s slopes at the crossing, because in steady state the held gain follows that slope. Their charge gain, memory and offset charge are N = 18's, because the transconductor's current follows N/16 while its gate lasts k ring periods. A steady run costs about two and a half CPU minutes, which is why the other ratios are not run in steady state.

### Helper blocks

The cold start takes the corner's own figures of the frequency-locked helper, measured from the cells with the bias block's nbias.

| Figure | Deck |
|---|---|
| pump current | a pump with up held on and one with dn held on, each into 0.9 V, averaged |
| preset follower | target, conductance at the target and current limit from 0 V, on vctrl and nz, for vmid and for vcal |
| vcal offset | the follower's vcal target less its vmid target |
| vlow, vhigh | vwin trip points on a 1 V/µs ramp |
| wide threshold | one PFD whose divider edge leads and then lags by 200, 250 and 300 ps, one error a cycle |

The ramps replace DC sweeps, which needed gmin stepping at every point under the signoff start-up file (doc/notes/model-helper-dc-sweeps.md). The PFD runs its clocks at 100 MHz, because its flag depends only on the pulse width, and one PFD carries the whole schedule (doc/notes/model-pfd-lane-cost.md). The bias cell has no vcal tap yet, so vcal comes from the block benches' resistor divider until it has one.

## Gain calibration

The gain code comes from the rule that the logic applies to its counts. The ring is counted over 64 reference cycles with vctrl at vmid and at vcal (vmid + 0.2 V), and the difference gives Kvco. The code is the nearest to 7.5 − log(Kvco / 374 MHz/V) / log(1.095), clamped to 0 to 15, and a Kvco outside 100 to 1000 MHz/V is rejected. The bench prints the counts and the code for each chosen band. Where the detector has gain inputs, its gains are measured at that code. The present detector has none, so the bench says so and uses the measured gm.

## Loop

The linear loop is

T(s) = Kd · H(s) · Z(s) · 2π Kvco / s · exp(−s Tref / 2)

where Kd is the held gain times the charge gain times fref, divided by 2π N fref, so that it is in amperes per radian of output phase. Z(s) is the fitted filter. H(s) = (1 − α) / (1 − α·exp(−s Tref)) is the hold's memory, a first-order lag of the samples that costs phase margin. There is no division by N, because the detector compares the ring's own phase with the reference edge. The bandwidth is the −3 dB point of T / (1 + T).

The bench prints one bandwidth_mhz and one phase_margin_deg line for each of five cases: N = 16, 18 and 20 at their lock points, and N = 18 at both ends of the middle third of its band. Each line is judged by its row. It also prints the spread of Kd · Kvco over the cases.

The behavioural loop (the OpenVAF ring and filter with the fitted parameters, in model/loop_behavioural.sp) is then run from a 30 ps phase step at N = 18. Its main hold keeps α of its previous level, and its transconductor adds the offset charge spread over the gate. The linear loop is integrated from the behavioural run's first sample, and the largest difference between the two trajectories is printed as a percentage of the initial error.

## Noise budget and lock time

The noise budget (doc/noise_budget.md) runs at N = 18 with the measured band, lock point, held gain, gm, Kvco and filter, and prints jitter_rms_ps, the figure of the jitter row, as an estimate with each source's share.

The cold start (doc/cold_start.md) then runs the behavioural loop with the co-simulated logic from C1 at 0 V at N = 18. Its ring takes the measured frequency of every band at vmid, and the Kvco of each swept band (a band that was not swept takes the Kvco per hertz of the nearest swept band). Its detector takes the measured held gain, gm, memory and offset charge, and its helper blocks take the figures above, which the bench prints before the run. It prints lock_time_us, the figure of the lock_time row. Because a fault reruns the whole bench at every corner, the bench starts cold at N = 18 alone, and the logic bench starts every N from 16 to 20 on its own loop model. The present detector has no gain code, so the model's transconductance does not follow the code either.

## Output

| Figure | Unit | Meaning |
|---|---|---|
| bandwidth_mhz | MHz | closed-loop −3 dB point, one line per case |
| phase_margin_deg | deg | phase margin with the sampling delay, one line per case |
| loop_gain_spread | ratio | highest over lowest Kd · Kvco of the five cases |
| linear_step_difference_pct | % | linear against behavioural step response at N = 18 |
| behavioural_locked | 0 or 1 | the behavioural loop locked after the step |
| jitter_rms_ps | ps | integrated jitter from 10 kHz to 100 MHz, estimate |
| lock_time_us | us | cold start to lock at N = 18 |
| cold_start_pump_ua, cold_start_vlow_v, cold_start_vhigh_v, cold_start_wide_ps | | helper figures that the cold start takes |
| cold_start_follower_vctrl_ms, cold_start_follower_nz_ms, cold_start_preset_v, cold_start_vcal_offset_mv | | preset follower that the cold start takes |
| cold_start_alpha, cold_start_offset_charge_fc | | detector memory and charge at zero held difference at N = 18 |
| phs_edge_fs, output_edge_fs | fs | timing noise of one ph_s edge and one clk_out edge, estimate |
| jitter_share_*_pct | % | each noise source's share of the jitter variance |
| cpu_minutes | min | CPU time of the bench and its simulations |

The fitted parameters of every corner are written to fitted.json in the run folder. The ring's entries are the polynomial about each lock point (f0, kvco, kvco2, kvco3 and kvco4, with v0), in the parameter names of model/ring.va.

## Results

These figures come from the model bench on the schematic cells of main (`signoff sim signoff/pll.toml model --corner CORNER -j 1`, with JOBS=1 in the environment), on commit 610cae8. The detector has no gain code yet and its offset charge is far from 0.05 fC, so the loop figures are those of the first-cut detector (doc/notes/model-steady-loop-gain.md).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Held gain at N = 18 | 12.73 mV/ps | 8.96 mV/ps | 18.78 mV/ps |
| Charge gain at N = 18 | 3.625 fC/V | 1.261 fC/V | 2.812 fC/V |
| Memory α | 0.531 | 0.476 | 0.528 |
| Charge at zero held difference | −1.648 fC | −1.415 fC | −1.169 fC |
| Bandwidth over the five cases | 5.09 to 5.36 MHz | 0.82 to 0.87 MHz | 6.38 to 6.81 MHz |
| Phase margin over the five cases | 36.4 to 38.5° | 59.2 to 59.8° | 29.3 to 32.3° |
| Lock time at N = 18 | 12.29 us | not locked | 11.93 us |
| Integrated jitter, estimate | 37.3 ps | 62.2 ps | 36.2 ps |
| ph_s buffer and output path at the output, estimate | 0.68 and 0.11 ps | 0.13 and 0.13 ps | 1.68 and 0.11 ps |
| CPU minutes | 13.2 (11.4 in a run with two jobs) | 13.7 | 13.1 |

At ss_hot the first steady run's levels ran together (the ring drifted 5.8 ps a cycle), so the second run was aimed at zero held difference, and a straight line through its levels puts the charge zero 1.1 V of held difference away, beyond the hold's range. The behavioural step and the cold start therefore do not lock there, although the transistor loop does, because the charge rises faster than that line at large held differences (doc/notes/model-ss-hot-charge-zero.md).

The bench costs more than its 8-minute aim. On commit b64d037 it took 12.5, 10.9 and 12.9 CPU minutes at tt, ss_hot and ff_cold with JOBS=2 on a shared machine, of which the aiming and steady runs at N = 18 take about 4, the ring staircases with their real ph_d loads 2 to 3, the noise budget 2.5 and the cold start 1.3 (doc/notes/model-bench-cost.md). CPU seconds on this shared machine moved by up to half between runs of one deck.

## Step agreement

quietsample.agreement.step_error_pct gives the agreement figure of the loop bench. It takes the transistor and model phase-error trajectories at the sampling instants, aligns both on their first sample, and returns the largest difference as a percentage of the transistors' initial error. The model run must start from the state measured at the transistors' first sample and must cover the whole transistor run.
