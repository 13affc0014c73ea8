# quietsample-pll

quietsample-pll is the forwarded-clock PLL of the transmit die of a chiplet die-to-die link, on SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 16 to 20 and drives 0.8 to 1.0 GHz into the link's clock transmitter. The loop is a sub-sampling PLL: a buffered node of a three-stage current-starved ring is sampled at each reference edge against the trip point of a replica inverter, and a transconductor gated for two ring periods drives a passive filter. There is no divider in the locked loop, so the detector's noise is not multiplied by N². A divider, a phase-frequency detector and a charge pump form a frequency-locked helper that brings the ring to N times the reference before the sampling loop takes over.

Every analog block is a hand-written SPICE subcircuit on the sky130A kit, simulated in ngspice 45. The control logic is synthesisable SystemVerilog. The model is a behavioural ngspice loop (Verilog-A ring and filter compiled by OpenVAF, XSPICE divider, PFD and pump, and the logic co-simulated through d_cosim with Verilator) whose parameters are fitted at each corner from block simulations, with a noise budget from the ring's impulse sensitivity function and .noise.

The loop runs on the rebuilt low-noise ring (doc/notes/ring-low-noise-rebuild.md) and the rebuilt steered detector with its 4-bit gain code (doc/notes/detector-steered-rebuilt.md), so the gain calibration acts: the code that the logic sets from the counted Kvco drives the detector in the model's cold start and in the loop bench's decks. The reference watchdog counts reference edges in a 2-bit Gray code, and a reference event in the FLL, track or locked state goes through the preset straight back to the FLL with the band and gain code kept (doc/notes/logic-reference-relock.md). The model measures the detector in steady state about its charge zero, with the hold's memory and its offset charge, and its cold start takes each corner's measured pump, vwin, wide-flag and follower figures. The loop bench holds the loop at its equilibrium with the transconductor off, so the detector starts settled, and then closes it on a 32 ps reference step, in a settling run with a behavioural ring and divider and in a run of the whole transistor loop (doc/loop_bench.md). The logic goes through the kit's stock OpenROAD flow on sky130hd (doc/logic_flow.md). The detector is drawn by a klayout.db script (doc/detector_layout.md) and signed off on its own in signoff/detector.toml, where DRC and LVS pass and its rows run on the extracted netlist. Still open: on that netlist the detector's switch timing chain, slowed by the drawn wiring, opens the top switches before the bottom plates, so its offset charge and its own rows miss (a resized chain restored the order but left +0.32 fC from the mirror and steering wiring, doc/attempts.md), the loop is still simulated with the detector's schematic, the jitter monitor beyond its counter and the power bench are not built, and CI's CPU time. doc/attempts.md records the attempts at every row still missed, and signoff/pending lists every part and row still open.

## Block diagram

```
                 +-----------+  samp, gate   +-----------+
 ref --clkbuf--->| pulsegen  |-------------->| detector  |--- i --+--------> inwin
                 +-----------+               +-----------+        |
                       ^ ph_d                   ^ ph_s            v
 band[2:0] -------> +------+                    |            +--------+  nz
                    | ring |--------------------+            |  lpf   |<------+
 vctrl ------------>|      |<----------- vctrl --------------+--------+       |
                    +------+--- ph_d --> divider --> pfd --> cp ----- vctrl --+
                        |                           ^ ref    ^ vmid, vcal (preset follower)
                        |                                    vwin on vctrl --> vlow, vhigh
                        +--- ph_o --> outbuf --> clk_out --> link clock transmitter
                        +--- ph_d --> mon_count_sel --> mon_counter --> count[15:0]
 logic (rtl/): band, nsel, gate_k, gain, vhold, calsel, cp_en, ss_en, csel, window, clear, lock
 bias: nbias to ring, detector, cp and vwin; vmid to the preset follower
```

| Block | File | Content |
|---|---|---|
| bias | cells/bias.spice | beta multiplier on res_high_po with start-up, vmid and vcal (vmid + 0.2 V) taps |
| ring | cells/ring.spice | three starved P/N 3 stages, degenerated floor source gated from a replica through a 1 MOhm, 10 pF filter (bypassed while vhold is high), V-to-I on vctrl, seven graded band capacitors with bleeders, ph_s slew-limited buffer, ph_d and ph_o buffers |
| pulsegen | cells/pulsegen.spice | sampling pulse at the reference edge, transconductor gate of k ring periods |
| detector | cells/detector.spice | main and dummy bottom-plate samplers on 100 fF MIM, replica inverter, degenerated pmos pair scaled by N/16, output units steered between vctrl and a dump node, 4-bit gain code in 9.5 % steps, clocked window comparators at +-0.5 V |
| lpf | cells/lpf.spice | 20 kOhm res_high_po, C1 = 30 pF on the nz node, C2 = 0.83 pF (MIM) |
| divider | cells/divider.spice | four 2/3 cells in TSPC logic, N = 16 + ndiv |
| pfd | cells/pfd.spice | kit flip-flops with a delayed reset, wide flag near 250 ps from a charge time on a local constant-gm and resistor current |
| cp | cells/cp.spice | 30 uA pump with enable, preset switches on vctrl and nz from one follower of vmid or vcal |
| vwin | cells/vwin.spice | comparators on vctrl at 0.5 and 1.3 V |
| outbuf | cells/outbuf.spice | four-stage inverter driver for the transmitter load |
| mon_count_sel | cells/mon_count_sel.spice | counter input selection with the window retimed on the selected clock |
| mon_counter | cells/mon_counter.spice | 16-bit ripple counter, TSPC first stages |
| logic | rtl/ | sequencer, band search, gain calibration, FLL and handover, lock and loss of lock, reference watchdog, registers (rtl/README.md) |

The transmitter load in the loop and output benches is two kit clkinv_16 inputs behind a 500 um met3 route (100 Ohm, 100 fF as a pi). The datasheet is doc/datasheet.md, the model bench is described in doc/model.md, the noise budget in doc/noise_budget.md, the cold start in doc/cold_start.md and the counter in doc/monitor_counter.md. The loop bench is described in doc/loop_bench.md. The design review table is doc/design_review.rst, and each design failure met so far has a note under doc/notes/.

## Results

Runs named "CI" are the benches of `signoff run signoff/pll.toml` and `signoff run signoff/detector.toml` in the clean-clone run of .ci/run on commit 344c554, started with an empty HOME. Runs named "sim" are `signoff sim signoff/pll.toml BENCH --corner CORNER` on the commit named. The three corners are tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, high R and C) and ff_cold (ff, 1.89 V, -40 C, low R and C). Only the detector is drawn. Its own rows come from signoff/detector.toml on its extracted netlist, and every other figure from the schematics, in which the detector no longer carries wire-load estimates. Every figure below is from that run unless a row names another. Figures are given as tt / ss_hot / ff_cold.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| range_low | at most 0.8 GHz | 0.489 / 0.436 / 0.611 GHz. At ff, 1.89 V, 125 C the lowest band stays above 0.8 GHz over the vwin window, so the range row fails there and N = 16 does not lock. | tuning, CI | schematic |
| range_high | at least 1.0 GHz | 1.421 / 1.146 / 1.851 GHz | tuning, CI | schematic |
| band_overlap | at least 5% | 25.9 / 13.0 / 39.0% | tuning, CI | schematic |
| duty | 45 to 55%, mean and 3 sigma of 20 samples | 3 sigma about the mean 49.90 to 51.88 / 51.96 to 53.85 / 47.58 to 50.30% | output, CI | schematic |
| power | at most 20 mW | pending: no power bench, the monitor is not built | none | |
| lock_tt | locked | locked: the settling run spreads 1.03 ps over its last 20 cycles at 3.0 ppm with inwin high in 64 of its last 64 cycles, and the transistor run counts 18 in each of its ten closed cycles and corrects from 28.3 to 1.9 ps | loop, CI | settling run: behavioural ring and divider, other blocks schematic; transistor run: schematic |
| lock_corners | locked at every corner | locked / locked / locked (settling run 1.03 / 0.95 / 0.49 ps and 3.0 / 2.2 / 2.0 ppm; transistor run from 28.3 / 43.1 / 34.1 ps to 1.9 / 8.7 / 0.7 ps) | loop, CI | as lock_tt |
| spur | at most -35 dBc | -85.3 / -81.6 / -75.4 dBc | loop, CI | settling run, schematic detector, not extracted |
| spur_stretch | at most -40 dBc (stretch) | as spur | loop, CI | as spur |
| lock_time | at most 15 us | 12.01 / 11.73 / 11.51 us, cold start at N = 18 from C1 at 0 V, gain code from the co-simulated logic. These figures come from the detector's schematic. With the drawn detector's held gain (1.98 / 2.65 mV/ps at tt / ss_hot) the bandwidth row fails, under 1.5 MHz, and the lock-time row fails, over 15 us. | model, CI | model fitted to the schematic |
| bandwidth | 1.5 to 4.5 MHz | 2.64 to 3.18 / 1.78 to 2.74 / 2.33 to 3.61 MHz over N = 16, 18, 20 and the middle third of the band. These figures come from the detector's schematic; for the drawn detector see lock_time. | model, CI | model fitted to the schematic |
| phase_margin | at least 55 deg | 58.5 to 60.2 / 58.3 to 62.0 / 57.6 to 59.9 deg. These figures come from the detector's schematic; for the drawn detector see lock_time. | model, CI | model fitted to the schematic |
| jitter | at most 12 ps rms | 3.81 / 3.85 / 4.08 ps (estimate) | model, CI | estimate from the schematic |
| agreement | at most 20% | 13.6 / 12.2 / 4.7% of the 32 ps step (transistor run against the model; 5.8 / 8.7 / 6.9% against the settling run) | loop, CI | model against schematic |
| vernier_step, pp_reading, pp_reading_mismatch | 4 ps, 1 step | pending: the monitor is not built | none | |
| logic_bench | 0 | 0 failed checks of 49 cases | logic, CI | RTL around its loop model |
| logic_reset | 0 | 0 unknown outputs | logic, CI | RTL in Icarus |
| route_violations, setup and hold slacks | 0, at least 0 ns | 0 violations, setup 0.256 / 2.787 ns and hold 0.130 / 0.068 ns at slow / fast | flow, CI | logic placed and routed on sky130hd (doc/logic_flow.md) |

The project's own rows:

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| divider_counts | 0 wrong counts, N = 16 to 20 at 0.7 GHz and 1.25 times the ring's top, and from the ring's own ph_d at its top | 0 / 0 / 0 at 1.86 / 1.51 / 2.32 GHz | divider, CI | schematic |
| preset_settling | at most 0.3 us, C1 from 0 V to within 5 mV | 0.152 / 0.212 / 0.100 us | cp_settle, CI | schematic |
| preset_cal_settling | at most 0.3 us, C1 from vmid to the bias cell's vcal | 0.129 / 0.167 / 0.100 us | cp_settle, CI | schematic |
| vwin_low_threshold, vwin_high_threshold | 0.45 to 0.55 V, 1.25 to 1.35 V | 0.506 / 0.478 / 0.525 and 1.303 / 1.300 / 1.310 V | vwin, CI | schematic |
| gate_cycles | 1.95 to 2.05 ring periods | 1.981 / 1.996 / 1.975 | pulsegen, CI | schematic |
| bias_unit | 8 to 12 uA | 10.00 / 10.81 / 9.82 uA | bias, CI | schematic |
| pump_current | 27 to 33 uA | 29.09 / 31.55 / 28.50 uA, nbias from the bias cell | pfdcp, CI | schematic |
| wide_200ps_lead, wide_200ps_lag, wide_300ps_lead, wide_300ps_lag | flag clear at 200 ps, set at 300 ps | as required at every corner | pfdcp, CI | schematic |
| counter_counts | 0 wrong counts | 0 / 0 / 0 | counter, CI | schematic |
| output_frequency | 0.8 to 1.0 GHz | 0.869 / 0.886 / 0.839 GHz, the output bench started at the ring's running state | output, CI | schematic |
| ring_noise_tt, ring_noise | at most -94 dBc/Hz at tt, -92 at every corner | -98.0 / -99.0 / -97.4 dBc/Hz at 1 MHz (estimate) | model, CI | estimate from the schematic |
| ring_band_ratio | at least 1.30 | 1.364 / 1.229 / 1.493, missed at ss_hot | tuning, CI | schematic |
| ring_vmid_position_low, ring_vmid_position_high | 32.5 to 67.5% | 59.0 to 61.1 / 61.3 to 63.7 / 60.2 to 61.7% | tuning, CI | schematic |
| ring_lock_kvco | 200 to 700 MHz/V | 321 / 192 / 586 MHz/V, missed at ss_hot | tuning, CI | schematic |
| filter_phase_lead | at least 55 deg, the filter's phase lead at the planned 1.6 MHz crossover | 71.4 / 71.0 / 70.5 deg | filter, CI | schematic |
| detector_charge_zero_code0, _code8, _code15 | +-0.05 fC | code 8: +0.246 / +0.180 fC and no figure at ff_cold; codes 0 and 15: no figure, missed | detector (signoff/detector.toml), CI | extracted detector, drivers schematic |
| detector_gm_flatness | at most 5 % | no figure, missed | detector, CI | extracted detector |
| detector_inwin_zero | inwin high at zero held difference | 0.999 / 0.999 / no figure | detector, CI | extracted detector |
| detector_window_lower, detector_window_upper | -0.6 to -0.4 V, 0.4 to 0.6 V | no threshold within the held range reached, missed | detector, CI | extracted detector |
| charge_offset (drawn detector) | +-0.1 fC | +0.246 / +0.180 fC and no figure at ff_cold, missed | detector, CI | extracted detector |
| loop_start | 20 to 40 ps from the final lock point | 33.4 / 32.9 / 27.1 ps | loop, CI | settling run |
| loop_closed_cpu | at most 30 CPU minutes | 7.1 / 6.8 / 7.9 min; 16.7 / 15.6 / 17.4 min on the slower machine of the clean-clone run on b0b45bb (CI time) | loop, CI | |
| loop_output_frequency | 0.8 to 1.0 GHz | 0.900 / 0.900 / 0.900 GHz | loop, CI | settling run |
| loop_held_gain | the model's steady held gain within 10% of the transistor loop's own | -4.7 / -8.5 / -9.8% (5.25 / 4.85 / 5.70 against 5.50 / 5.30 / 6.31 mV/ps) | loop, CI | schematic |
| loop_cycle_counts | no closed reference cycle with a count other than N | 0 / 0 / 0 | loop, CI | schematic |
| loop_correction_sign | the last closed error below half the first, none above the first by more than 10% | 1 / 1 / 1 | loop, CI | schematic |
| loop_inwin | inwin high in at least 60 of the settling run's last 64 cycles | 64 / 64 / 64 | loop, CI | settling run |

The detector's rows run in signoff/detector.toml on Magic's extracted netlist with its identical parallel fingers joined (doc/detector_layout.md), fed from the ring's ph_s buffer and the bias cell, whose schematics it simulates. signoff therefore reports each row twice: the item on the extracted layout waits for the drivers to be drawn, and the item named ROW/schematic carries the figures above. On the extracted netlist the switch timing chain, slowed by the drawn wiring, opens the top switches before the bottom plates, the held gain falls to 1.98 / 2.65 mV/ps and the bench stops in its centre deck at ff_cold. On the schematic without its wire-load estimates the same bench read +0.031 fC and 5.24 mV/ps at tt (sim on 1b3e9c3). A resized chain that restores the order was tried and is not in the cell (doc/attempts.md, charge_offset).

The model bench measures the detector's schematic in steady state at N = 18: held gain 5.25 / 4.85 / 5.70 mV/ps, hold memory alpha 0.339 / 0.401 / 0.314, charge at zero held difference -0.014 / +0.004 / +0.047 fC, and gm 2.43 / 2.86 / 2.01 uA/V at the gain codes 8 / 12 / 6 that the counted Kvco gives. The co-simulated logic of the cold start chose the codes 7 / 12 / 4 from its own counts. Without the wire-load estimates the held gain at tt fell from 5.72 to 5.25 mV/ps and the bandwidth at ss_hot rose from 1.59 to 1.78 MHz at its lowest.

## CI time

The clean-clone run of .ci/run on commit 344c554 ended in SIGNOFF OPEN for both configurations, with exit 0, after 32.9 minutes on the machine of that run (8 cores): the build 25 s, the tests 15 s (306 passed), and the two `signoff run` commands side by side, 32.3 minutes for signoff/pll.toml with its three faults (43 s) and 15.9 minutes for signoff/detector.toml with its layout fault. By the shell's own count all its processes took 231.9 CPU minutes, over the aim of 200, so ci_time stays in signoff/pending. A second clean-clone run on a3c9386, which changes only the Makefile's rules and documents, ended the same way after 32.5 minutes and 234.8 CPU minutes, with the same figures. The benches' own CPU figures a corner (tt / ss_hot / ff_cold) were: loop 24.9 / 23.6 / 25.7 (settling runs 7.1 / 6.8 / 7.9, transistor runs 7.1 / 6.8 / 6.2), model 12.4 / 11.4 / 12.3, tuning 9.8 / 9.6 / 11.4 in ngspice, divider 5.2 / 5.8 / 6.0 in ngspice, counter 2.6 / 2.1 / 3.0, the flow 8.5 and the logic bench 0.6 once; the machine ran both configurations at once at a load of about 13, which makes every figure higher than on a quiet machine. Against the run on 345935d, the C1 fault now fails the loop filter's own AC bench in seconds instead of rerunning the model bench at every corner, the divider, pfdcp, pulsegen and output benches simulate less time for the same figures (doc/notes/tuning-divider-cpu-cost.md, doc/notes/decks-cpu-cost.md), and the detector bench runs once a corner, on the extracted netlist. A trimmed detector aim in the model bench saved about 15 % of that bench at tt and ff_cold and nothing at ss_hot (sim) and was left out. On a machine with slower cores (AMD EPYC, family 23, at 2.0 GHz) the clean-clone run on c0224ae ended in SIGNOFF FAIL for signoff/pll.toml after 86.9 minutes and 582.0 CPU minutes, because the loop bench passed its 60-minute time-out at every corner; signoff/detector.toml ended in SIGNOFF OPEN after 50.0 minutes (doc/notes/ci-loop-time-out-slow-cores.md). Its benches' CPU figures a corner (tt / ss_hot / ff_cold) were: loop no figure, its block measurements alone 20.3 / 19.3 / 21.5 before the time-out, model 36.8 / 34.5 / 37.7, detector 29.8 / 27.7 / none (it stops early at ff_cold), tuning 30.9 / 30.1 / 34.8 in ngspice, divider 17.6 / 18.7 / 19.1 in ngspice, counter 7.1 / 5.9 / 8.4, the flow 22.7 and the logic bench 1.7 once. About twenty ngspice runs shared the eight cores there, because each configuration took every core and the loop, model, tuning and divider benches start two or three runs each. CI now sets JOBS=1 and LOOP_JOBS=2 and gives signoff/detector.toml a quarter of the cores and signoff/pll.toml the rest, and the loop and model benches start their longest chain of runs first (doc/notes/ci-loop-time-out-slow-cores.md). On the slower machine the clean-clone run on b0b45bb, started with an empty HOME and without ../shared beside it (so signoff's lock check was not applicable), then ended in SIGNOFF OPEN for both configurations with exit 0, after 68.3 minutes and 474.1 CPU minutes, with the same worst figures and ranges in signoff's report as the README's rows but loop_closed_cpu. The loop bench took 36 to 40 minutes a corner against its 60 and the model bench 28 to 30 against its 40. Its benches' CPU figures a corner were: loop 54.7 / 50.9 / 55.9, model 27.8 / 26.7 / 27.7, detector 21.0 / 19.9 / none, tuning 20.5 / 19.1 / 23.3 in ngspice, divider 10.0 / 10.8 / 10.3 in ngspice, counter 3.5 / 2.8 / 4.1, the flow 13.8 and the logic bench 1.4 once. The run on 0c5a18e, with every bench at one ngspice run, ended the same way after 71.0 minutes and 459.4 CPU minutes, but its loop bench took 44 to 51 minutes a corner. Both runs stay over the aims of 30 minutes and 200 CPU minutes, so ci_time stays in signoff/pending.

## Getting started

You need the sky130A PDK under `$PDK_ROOT`, ngspice 45, OpenVAF, Icarus Verilog, Verilator, Python 3.11, and the sign-off command `signoff`. `make build` makes a virtual environment in build/venv with the pinned packages of requirements.txt (numpy, scipy, pytest, matplotlib, klayout), compiles the Verilog-A models and draws the detector's layout into build/gds/detector.gds and its extracted netlist into build/lumped/, and every command bench runs from that environment.

Two commands do the whole set-up on a fresh machine. Each first runs `make build` (about 30 s), which makes the virtual environment, compiles the Verilog-A models and draws and extracts the detector.

```
make loop      # the loop bench at tt: 42 CPU minutes on the slower machine of doc/notes/ci-loop-time-out-slow-cores.md, about as long on one core
make test      # the Python tests: about 20 s
```

`make loop CORNER=ss_hot` runs another corner, and `make model`, `make logic`, `make tuning`, `make output`, `make divider`, `make pfdcp`, `make cp_settle`, `make vwin`, `make bias`, `make pulsegen`, `make filter`, `make counter` and `make flow` run the other benches the same way, and `make detector` runs the detector bench of signoff/detector.toml on the extracted netlist. The Makefile passes JOBS (default 1) to signoff and to the command benches, and a command bench starts at most JOBS ngspice processes at once: `make loop JOBS=2` runs the transistor deck's equilibrium search beside the detector's steady runs, and the transistor run beside the settling deck's runs (doc/loop_bench.md). Under `signoff run` where JOBS is not set, the loop and model benches start two ngspice processes at once, the tuning bench three, the divider bench two and every other bench one. The loop bench reads LOOP_JOBS before JOBS, and CI sets JOBS=1 and LOOP_JOBS=2. Each command bench writes its progress to command.log in its run folder (build/signoff/pll.sim.BENCH/spec/BENCH/CORNER/), which make prints while the bench runs, and the figures follow when it ends.

| Bench | CPU minutes a corner (CI on 344c554) | Content |
|---|---|---|
| loop | 23.6 to 25.7 | block measurements, presets, settling run and transistor run |
| model | 11.4 to 12.4 | block measurements, linear loop, behavioural step, noise budget, cold start |
| tuning | 9.6 to 11.4 in ngspice | band and vctrl points with the real ph_d loads |
| divider | 5.2 to 6.0 in ngspice | every N from a pulse source and from the ring's ph_d |
| detector | 9.2 to 9.4 (stops early at ff_cold) | extracted detector: steady runs at codes 0, 8 and 15, N = 16 to 20, window; in signoff/detector.toml |
| flow | 8.5, once | logic through the OpenROAD flow, both corners |
| counter | 2.1 to 3.0 | monitor counter and its input selection |
| output | no CPU figure printed; about 0.2 a run in sim (doc/notes/decks-cpu-cost.md), 21 runs a corner | duty and frequency of clk_out |
| pfdcp, pulsegen, cp_settle, vwin, bias, filter | no CPU figure printed; under 2.1 each in sim | block decks |
| logic | 0.6, once | logic bench and reset test |

`make preset_offsets` runs the loop bench at tt five times, with vctrl preset 0, +1, -1, +2 and -2 mV off its equilibrium, into build/preset_offsets/ (about 200 CPU minutes). `make cold_start` runs the model's cold start at N = 18, 16 and 20 with the first-cut tt figures, and `make behavioural` runs the behavioural loop and prints its linear model.

## Sign-off

The project is signed off by `signoff`, a tool that this project needs and does not contain. `signoff run signoff/pll.toml` runs every bench at tt, ss_hot and ff_cold and holds each figure to the specification's limits in signoff/pll.limits.toml, a locked copy that must not be edited. `signoff run signoff/detector.toml` checks the drawn detector in the same way against its own locked limits, signoff/detector.limits.toml, with DRC, LVS, extraction and its bench on the extracted netlist. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the project's list of rows not met and parts not built, which CI prints on every run. Four planted faults (tests/faults/) must each fail their check in CI: a pump enable left without the watchdog's clear (logic_bench), the C1 preset switch wired to vctrl (preset_settling), C1 entered with a quarter of its plates (filter_phase_lead, the filter bench's phase lead at the planned 1.6 MHz crossover, which drops from 71 to 47 deg), and the detector's dummy sampler drawn with its bottom plate on the main sampler's net (the detector's LVS).

CI (.ci/run) builds the virtual environment, the OSDI models, the detector's GDS and its extracted netlist, runs the tests, prints signoff/pending and runs `signoff run` whole on each configuration in signoff/, both at once, each into its own log (build/ci-pll.log, build/ci-detector.log), which it prints when both have ended. It sets JOBS=1 and LOOP_JOBS=2, so that each bench runs one ngspice at a time but the loop bench, the longest chain of runs, two, and gives `signoff run -j` a quarter of the cores for signoff/detector.toml and the rest for signoff/pll.toml, so that about as many simulations run as there are cores. Its last lines give the wall time and the CPU minutes of every process that it started.
