# Cold start in the model

The cold-start run closes the behavioural loop around the control logic itself, so that the lock time includes the preset, the band search, the gain calibration, the FLL and the handover to the sampling loop. The logic is the RTL of pll_logic, built with Verilator and run inside ngspice through d_cosim. Every analog block is behavioural, so a 20 us run at 1 GHz takes about three CPU minutes on one core.

## Running it

You start the three tt runs (N = 18, 16 and 20) with

```
build/venv/bin/python -m quietsample.cold_start --run-dir build/cold_start
```

and `--ratio 19` runs one ratio alone. The command builds the co-simulation library once, prints the simulated time every 20 s while ngspice runs, and prints the figures of each run followed by the worst `lock_time_us`. Each run folder keeps the generated deck, the ngspice log, the phase error at every reference edge (phase_error.csv) and a plot of vctrl, the codes and the phase error (cold_start.png).

The model bench calls `cold_start(folder, parameters, ratio, log)` with each corner's fitted parameters, which include its own measured pump current, preset follower, vcal offset, vwin trip points, wide threshold, detector memory and offset charge (doc/model.md, Helper blocks), and prints them before the run. The function returns a dictionary with the lock time and its details, and raises ColdStartError when ngspice fails or writes no waveforms.

## The deck

| Block | Model |
|---|---|
| ring | ring.va as a phase integrator with a smooth output, driven by a band law of f(vmid) and Kvco per band |
| filter | filter.va with R, C1 on nz and C2 |
| divider | five XSPICE d_fdiv counters (16 to 20) on the digitised ring output, one selected by nsel |
| logic | pll_logic_cosim through d_cosim, with the register write of CTRL.nsel 100 ns after reset release |
| PFD | two XSPICE flip-flops with a 50 ps reset delay, wide set when a pulse lasts over 250 ps |
| pump | the pump current into vctrl while cp_en is high |
| preset follower | i = imax·tanh(g·(target − v) / imax) on vctrl and on nz, towards the preset level or, with calsel high, the preset level plus the vcal offset, while vhold is high |
| detector | held difference from the ring phase at the reference edge, keeping α of the previous held level at each sample, clamped at 0.9 V, gated for gate_k + 1 ring cycles, with the offset charge spread over the gate |
| window flags | inwin inside 0.5 V of held difference, vlow under 0.5 V and vhigh over 1.3 V of vctrl |
| fast counter | ring cycles while the window is open, handed to count[11:0] once it closes |

The band law sits in a B-source in front of ring.va, so the Verilog-A model keeps its own linear law and runs at 1 GHz per volt. Its output is a frequency in GHz, which the detector and the fast counter also read.

The transconductance is `transconductance × 1.095^(code − 7.5) × N/18`, so the parameter is the value between codes 7 and 8 at N = 18. The held difference is `held_gain × sin(2π φ) / (2π f)`, where φ is the ring phase in cycles at the reference edge, so it is zero when the ring's rising edge meets the reference edge.

The deck is integrated with Gear's second-order method, because the two sample nodes track through a 0.2 ps time constant during a 20 ps aperture and would ring under the trapezoidal rule. The time step is at most 50 ps, which puts up to 50 ps of jitter on the divider output but none on the detector, which reads the phase node directly.

## Parameters

The parameters form one dictionary, and the ring's own figures are a dictionary inside it under `ring`. The tt values below are those of the first cut, with the band law of the logic testbench's tt corner.

| Name | tt value | Meaning |
|---|---|---|
| ring.band_frequency | 0.624 GHz × 1.10^band | ring frequency at vmid for each of the eight bands |
| ring.band_kvco | 0.549 /V × band_frequency | Kvco at vmid for each band |
| ring.vmid | 0.9 V | vctrl at which band_frequency is given |
| ring.slope | 10 V/ns | output slope at mid-swing |
| held_gain | 10 mV/ps | detector gain |
| transconductance | 0.88 uA/V | gm between codes 7 and 8 at N = 18 |
| alpha | 0 | fraction of the previous held level that a sample keeps |
| offset_charge | 0 | charge a cycle into vctrl at zero held difference |
| filter_r, filter_c1, filter_c2 | 20 kOhm, 30 pF, 0.83 pF | loop filter |
| pump_current | 30 uA | FLL pump |
| follower_vctrl, follower_nz | 1 mS, 0.52 mS | preset follower's conductance at its target |
| follower_limit_vctrl, follower_limit_nz | 1 A | preset follower's current limit (1 A is linear) |
| preset_level, vcal_offset | 0.9 V, 0.2 V | preset follower's targets |
| vlow, vhigh | 0.5 V, 1.3 V | vwin trip points |
| wide_threshold | 250 ps | PFD wide flag |
| stop_time, max_step | 16.5 us, 50 ps | run length and largest time step |

## Lock time

The lock time is the later of two instants, both counted from power-up with C1 and vctrl at 0 V and reset released at 0.5 us. The first is the last rise of the lock flag, which must still be high at the end of the run. The second is the reference edge from which the phase error stays within ±10 ps to the end. A run counts as locked only if, over its last 20 reference cycles, the mean frequency is within 20 ppm of N × 50 MHz and the phase error stays within ±10 ps. Otherwise the lock time is infinite.

The phase error is judged about the point where the detector's offset charge is cancelled, offset_charge × N fref / (gm × k × held_gain) with the final gain code, because the loop settles there rather than at zero held difference. A run of 16.5 us leaves room for the 20 checked cycles after a lock near the 15 us limit. The run ends earlier, once the lock flag has been high for 2 us (LOCK_HELD_US), which is five times the 20 checked cycles. A node in the deck integrates the lock flag, a `stop when` in the control block ends the run on it, and the padding that linearize adds after an early stop is cut at the run's own last time point. At tt this saves about a sixth of the run.

The phase-error test matters because the lock flag alone can be fooled. With the transconductor's sign reversed at N = 18, the loop settled half a ring period away (−500 ps), where the held difference is also zero, and the lock flag rose at 13.59 us. That run reports no lock.

## Results at tt

These figures come from the cold-start model run (`python -m quietsample.cold_start`) with the tt figures above, one ngspice on one core.

| N | Lock time (us) | Lock flag (us) | Within 10 ps (us) | Band | Gain code | FLL start (us) | Handover (us) | Final vctrl (V) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 13.07 | 13.07 | 12.57 | 3 | 5 | 8.57 | 11.37 | 0.833 | 160 |
| 18 | 12.93 | 12.93 | 12.39 | 4 | 4 | 8.47 | 11.19 | 0.873 | 164 |
| 20 | 13.07 | 13.07 | 12.49 | 5 | 3 | 8.57 | 11.23 | 0.891 | 135 |

Every run meets the 15 us limit, and the lock flag sets the lock time at each ratio. The final frequency is within 1 ppm of N × 50 MHz in every run.

## Figures at each corner

The model bench measures the figures below from the cells at the corner and prints them before its cold start at N = 18. They come from the model bench on the schematic cells of main (`signoff sim signoff/pll.toml model --corner CORNER -j 1`, commit 610cae8).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Pump current (up and down averaged) | 29.58 uA | 31.96 uA | 29.05 uA |
| vwin trip points | 0.519 and 1.316 V | 0.491 and 1.310 V | 0.536 and 1.323 V |
| Wide threshold, leading and lagging | 275 and 275 ps | 275 and 275 ps | 275 and 275 ps |
| Preset follower at its target, vctrl and nz | 0.239 and 1.452 mS | 0.218 and 1.267 mS | 0.394 and 2.702 mS |
| Preset level, vcal offset | 0.921 V, 198.3 mV | 0.883 V, 189.8 mV | 0.970 V, 199.1 mV |
| Detector memory alpha | 0.531 | 0.476 | 0.528 |
| Charge a cycle at zero held difference | −1.648 fC | −1.415 fC | −1.169 fC |
| Lock time | 12.29 us | not locked | 11.93 us |
| Locked from the reference edge, and as predicted | 32.9 and 35.7 ps | none, 125 ps predicted | 19.3 and 22.1 ps |

The wide threshold is resolved to 25 ps, the midpoint between 250 ps (clear) and 300 ps (set). The preset follower's target sits 25 to 30 mV above the bias block's vmid, and the follower on vctrl is a quarter to two fifths of the conductance the first-cut model assumed. The cold start took 172 to 278 CPU seconds over the runs of these cells. At ss_hot the detector's charge zero lies out of the model's reach (doc/notes/model-ss-hot-charge-zero.md).

## Limits of the model

The band law is linear in vctrl around vmid, while the ring's tuning curve bends, so the gain calibration sees the secant Kvco of the law rather than the ring's. The run has no noise. The fast counter integrates the ring frequency rather than counting edges, which moves a count by at most one.
