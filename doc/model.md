# Loop model bench

The model bench measures the loop's blocks as transistors at one corner, fits the behavioural ring and filter to them, and works out the linear loop from those figures. Its bandwidth and phase margin are the figures of the bandwidth and phase_margin rows. Every figure it prints comes from the schematic blocks at the corner that signoff hands it, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

You run it at one corner with

    signoff sim signoff/pll.toml model --corner tt -j 1

It takes about 13 CPU minutes a corner (about 5 for the measurements and the linear and behavioural loops, 6 for the noise budget and 2.5 for the cold start) and reports its progress as comment lines that begin with #. The band sweeps, the filter run and the detector runs at the three ratios are independent, so up to three of them run at once, each as its own single-threaded ngspice.

## Measurements

The ring is measured in two staircases of short transients, with the bias block, the ring and copies of its loads. In the first, vctrl sits on the bias block's vmid and the band steps from 0 to 7. The bench then chooses each ratio's band as the logic's search does. It counts divider cycles over 64 reference cycles, sets the band bits from the top, and finally keeps whichever of the result and the band above it has the count nearer 64. In the second staircase, vctrl steps from 0.4 to 1.4 V in each chosen band. A fourth-order polynomial through those points gives the lock point for N × 50 MHz, Kvco there, and Kvco at both ends of the middle third of the band on a log scale. Every ring run uses the same maximum time step of 10 ps.

The filter's R, C1 and C2 are fitted to the impedance of the lpf cell at vctrl, from an AC run at the corner. A wrong capacitor in the cell therefore moves the loop figures.

The detector is driven by the ring's own ph_s buffer, with the real pulse generator making samp and gate from a buffered reference. Each run starts the ring from the same state, so the reference delay alone places the single sample against the ring's edges. The bench steps into the detector's linear range and then samples at the predicted zero of the held difference and 15 ps on either side of it, and fits the samples within 0.25 V of zero. The held gain is the slope of the held difference against the sample's offset, and the charge gain is the slope of the charge delivered to vctrl in the next 6 ns against the held difference. This is done at N = 16, 18 and 20, each in its own band and at its own lock point.

## Gain calibration

The gain code comes from the rule that the logic applies to its counts. The ring is counted over 64 reference cycles with vctrl at vmid and at vcal (vmid + 0.2 V), and the difference gives Kvco. The code is the nearest to 7.5 − log(Kvco / 374 MHz/V) / log(1.095), clamped to 0 to 15, and a Kvco outside 100 to 1000 MHz/V is rejected. The bench prints the counts and the code for each chosen band. Where the detector has gain inputs, its gains are measured at that code. The present detector has none, so the bench says so and uses the measured gm.

## Loop

The linear loop is

T(s) = Kd · Z(s) · 2π Kvco / s · exp(−s Tref / 2)

where Kd is the held gain times the charge gain times fref, divided by 2π N fref, so that it is in amperes per radian of output phase. Z(s) is the fitted filter. There is no division by N, because the detector compares the ring's own phase with the reference edge. The bandwidth is the −3 dB point of T / (1 + T).

The bench prints one bandwidth_mhz and one phase_margin_deg line for each of five cases: N = 16, 18 and 20 at their lock points, and N = 18 at both ends of the middle third of its band. Each line is judged by its row. It also prints the spread of Kd · Kvco over the cases.

The behavioural loop (the OpenVAF ring and filter with the fitted parameters, in model/loop_behavioural.sp) is then run from a 30 ps phase step at N = 18. The linear loop is integrated from the behavioural run's first sample, and the largest difference between the two trajectories is printed as a percentage of the initial error.

## Noise budget and lock time

The noise budget (doc/noise_budget.md) runs at N = 18 with the measured band, lock point, held gain, gm, Kvco and filter, and prints jitter_rms_ps, the figure of the jitter row, as an estimate with each source's share.

The cold start (doc/cold_start.md) then runs the behavioural loop with the co-simulated logic from C1 at 0 V at N = 18. Its ring takes the measured frequency of every band at vmid, and the Kvco of each swept band (a band that was not swept takes the Kvco per hertz of the nearest swept band). It prints lock_time_us, the figure of the lock_time row. Because a fault reruns the whole bench at every corner, the bench starts cold at N = 18 alone, and the logic bench starts every N from 16 to 20 on its own loop model. The present detector has no gain code, so the model's transconductance does not follow the code either.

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
| cpu_minutes | min | CPU time of the bench and its simulations |

The fitted parameters of every corner are written to fitted.json in the run folder. The ring's entries are the polynomial about each lock point (f0, kvco, kvco2, kvco3 and kvco4, with v0), in the parameter names of model/ring.va.

## Step agreement

quietsample.agreement.step_error_pct gives the agreement figure of the loop bench. It takes the transistor and model phase-error trajectories at the sampling instants, aligns both on their first sample, and returns the largest difference as a percentage of the transistors' initial error. The model run must start from the state measured at the transistors' first sample and must cover the whole transistor run.
