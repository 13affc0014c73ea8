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

Runs named "CI" are the benches of `signoff run signoff/pll.toml` in the clean-clone run of .ci/run on commit c819a81, started with an empty HOME. Runs named "sim" are `signoff sim signoff/pll.toml BENCH --corner CORNER` on the commit named. The three corners are tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, high R and C) and ff_cold (ff, 1.89 V, -40 C, low R and C). Only the detector is drawn. Its own rows come from signoff/detector.toml on its extracted layout, and every other figure from the schematics, in which the detector no longer carries wire-load estimates. Figures are given as tt / ss_hot / ff_cold.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| range_low | at most 0.8 GHz | 0.489 / 0.436 / 0.611 GHz | tuning, CI | schematic |
| range_high | at least 1.0 GHz | 1.421 / 1.146 / 1.851 GHz | tuning, CI | schematic |
| band_overlap | at least 5% | 25.9 / 13.0 / 39.0% | tuning, CI | schematic |
| duty | 45 to 55%, mean and 3 sigma of 20 samples | 3 sigma about the mean 49.84 to 51.83 / 51.89 to 53.80 / 47.54 to 50.25% | output, CI | schematic |
| power | at most 20 mW | pending: no power bench, the monitor is not built | none | |
| lock_tt | locked | locked: the settling run spreads 1.03 ps over its last 20 cycles at 2.4 ppm with inwin high in 64 of its last 64 cycles, and the transistor run counts 18 in each of its ten closed cycles and corrects from 36.0 to 3.8 ps | loop, CI | settling run: behavioural ring and divider, other blocks schematic; transistor run: schematic |
| lock_corners | locked at every corner | locked / locked / locked (settling run 1.03 / 1.14 / 0.86 ps and 2.4 / 3.1 / 2.6 ppm; transistor run from 36.0 / 39.5 / 26.2 ps to 3.8 / 11.5 / -3.3 ps) | loop, CI | as lock_tt |
| spur | at most -35 dBc | -89.5 / -83.5 / -69.2 dBc | loop, CI | settling run, schematic detector, not extracted |
| spur_stretch | at most -40 dBc (stretch) | as spur | loop, CI | as spur |
| lock_time | at most 15 us | 12.03 / 11.81 / 11.53 us, cold start at N = 18 from C1 at 0 V, gain code from the co-simulated logic | model, CI | model fitted to the schematic |
| bandwidth | 1.5 to 4.5 MHz | 2.40 to 2.83 / 1.59 to 2.47 / 2.29 to 3.53 MHz over N = 16, 18, 20 and the middle third of the band | model, CI | model fitted to the schematic |
| phase_margin | at least 55 deg | 59.2 to 60.4 / 58.0 to 61.3 / 57.0 to 59.4 deg | model, CI | model fitted to the schematic |
| jitter | at most 12 ps rms | 4.04 / 4.11 / 4.18 ps (estimate) | model, CI | estimate from the schematic |
| agreement | at most 20% | 10.9 / 12.1 / 11.3% of the 32 ps step (transistor run against the model; 9.1 / 12.8 / 5.8% against the settling run) | loop, CI | model against schematic |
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
| output_frequency | 0.8 to 1.0 GHz | 0.875 / 0.891 / 0.843 GHz | output, CI | schematic |
| ring_noise_tt, ring_noise | at most -94 dBc/Hz at tt, -92 at every corner | -98.0 / -99.0 / -97.4 dBc/Hz at 1 MHz (estimate) | model, CI | estimate from the schematic |
| ring_band_ratio | at least 1.30 | 1.364 / 1.229 / 1.493, missed at ss_hot | tuning, CI | schematic |
| ring_vmid_position_low, ring_vmid_position_high | 32.5 to 67.5% | 59.0 to 61.1 / 61.3 to 63.7 / 60.2 to 61.7% | tuning, CI | schematic |
| ring_lock_kvco | 200 to 700 MHz/V | 321 / 192 / 586 MHz/V, missed at ss_hot | tuning, CI | schematic |
| detector_charge_zero_code0, _code8, _code15 | +-0.05 fC | +0.118, +0.061, +0.109 / +0.052, +0.040, +0.064 / +0.107, +0.058, +0.041 fC, missed except code 8 at ss_hot and code 15 at ff_cold | detector, sim on 3edb02f | schematic |
| detector_gm_flatness | at most 5 % | 5.1 / 10.0 / 2.1 %, missed at tt and ss_hot | detector, sim on 3edb02f | schematic |
| detector_inwin_zero | inwin high at zero held difference | 1.00 / 1.00 / 1.00 | detector, sim on 3edb02f | schematic |
| detector_window_lower | -0.6 to -0.4 V | -0.479 / -0.581 / -0.494 V | detector, sim on 3edb02f | schematic |
| detector_window_upper | 0.4 to 0.6 V | no threshold: inwin stays high up to +0.787 / +0.671 / +0.880 V, missed | detector, sim on 3edb02f | schematic |
| loop_start | 20 to 40 ps from the final lock point | 31.3 / 31.8 / 32.1 ps | loop, CI | settling run |
| loop_closed_cpu | at most 30 CPU minutes | 11.8 / 12.1 / 12.9 min | loop, CI | |
| loop_output_frequency | 0.8 to 1.0 GHz | 0.900 / 0.900 / 0.900 GHz | loop, CI | settling run |
| loop_held_gain | the model's steady held gain within 10% of the transistor loop's own | +2.0 / -6.7 / -0.3% (5.72 / 5.59 / 5.99 against 5.60 / 5.99 / 6.01 mV/ps) | loop, CI | schematic |
| loop_cycle_counts | no closed reference cycle with a count other than N | 0 / 0 / 0 | loop, CI | schematic |
| loop_correction_sign | the last closed error below half the first, none above the first by more than 10% | 1 / 1 / 1 | loop, CI | schematic |
| loop_inwin | inwin high in at least 60 of the settling run's last 64 cycles | 64 / 64 / 64 | loop, CI | settling run |

The detector rows in the table come from `signoff sim signoff/pll.toml detector --corner CORNER -j 1` on commit 3edb02f, on the schematic with its wire-load estimates, and took 10.8 / 10.6 / 11.3 CPU minutes (doc/notes/detector-bench-time-out.md). The bench and these rows have since moved to signoff/detector.toml, with the drawn detector's own row charge_offset. On the extracted layout at tt (`signoff sim signoff/detector.toml detector --corner tt -j 2` on 1b3e9c3) the bench reads +0.246 fC at zero held difference against +-0.1 fC, a held gain of 1.98 mV/ps, and no case or window threshold, in 25.4 CPU minutes. At ss_hot it reads -0.217 fC, and at ff_cold it stops in its centre deck (doc/detector_layout.md).

The model bench measures the detector in steady state at N = 18 (CI): held gain 5.72 / 5.59 / 5.99 mV/ps, hold memory alpha 0.359 / 0.458 / 0.342, charge at zero held difference +0.022 / +0.025 / +0.070 fC, and gm 2.01 / 2.24 / 1.87 uA/V at the gain codes 8 / 12 / 6 that the counted Kvco gives. The steady run is repeated about the charge zero when its levels lie on one side of it, which raised the ss_hot held gain from 5.06 mV/ps and brought the N = 20 bandwidth there from 1.40 to 1.59 MHz (note detector-steady-centring). The co-simulated logic of the cold start chose the codes 7 / 12 / 4 from its own counts. The ring's stages and starving references give 78 to 83 % of the jitter, the filter resistor 7 to 10 %, the ph_s buffer 0.3 to 2.0 % and the output path under 0.2 %.

## CI time

The clean-clone run of .ci/run on commit c819a81 took 75 minutes on this machine (8 cores): the build 26 s, the tests 21 s, the checks of `signoff run` 50 minutes and its three planted faults 24 minutes, most of it the model bench rerun at every corner for the C1 fault. It ended in SIGNOFF FAIL, because its detector bench stopped at once at every corner (its cell list lacked the divider that its ring runs now load ph_d with, note detector-bench-cell-list) and two rows that it met, bandwidth and loop_held_gain, were still listed as pending. Both are fixed on main since. A second clean-clone run on commit 345935d ended in SIGNOFF OPEN with exit 0 after 45.6 minutes on the same machine, less loaded this time: checks 30 minutes, with every failing row in signoff/pending and the detector bench at 6.6 to 6.7 CPU minutes a corner, and the three faults 15 minutes, all caught. Its benches took, in CPU minutes a corner (tt / ss_hot / ff_cold): loop 39.8 / 37.9 / 39.7 (settling runs 11.8 / 12.1 / 12.9, transistor runs 10.7 / 10.2 / 10.3, block measurements 9.9 / 9.5 / 10.7), model 17.1 / 16.5 / 17.4, tuning 21.2 / 20.9 / 23.8, divider 12.7 / 14.4 / 13.3, counter 3.4 / 2.9 / 4.5, and the flow 11.6 and the logic bench 0.8 once. The detector bench took 10.8 / 10.6 / 11.3 CPU minutes in its sim runs on 3edb02f. With the model bench's rerun for the C1 fault, and an estimated 40 CPU minutes for the 60 duty samples and 35 for the other decks, which print no CPU figure, CI costs about 450 CPU minutes, over the 200 of its aim, and ci_time stays in signoff/pending. Since then the divider bench counts two divider cycles a case instead of four and took 4.2 / 4.6 CPU minutes at tt / ss_hot against 8.0 / 6.7 before (sim on 965e6bf), with every figure unchanged. The tuning bench took 7.2 / 6.6 against 7.8 / 7.7 CPU minutes with the same figures. Its sweep reads the ring about 19 ns after the operating point, before the ring's starving reference has settled, so a shorter sweep would move its figures (doc/notes/tuning-divider-cpu-cost.md).

## Getting started

You need the sky130A PDK under `$PDK_ROOT`, ngspice 45, OpenVAF, Icarus Verilog, Verilator, Python 3.11, and the sign-off command `signoff`. `make build` makes a virtual environment in build/venv with the pinned packages of requirements.txt (numpy, scipy, pytest, matplotlib, klayout), compiles the Verilog-A models and draws the detector's layout into build/gds/detector.gds, and every command bench runs from that environment.

Two commands do the whole set-up on a fresh machine. Each first runs `make build` (about 30 s), which makes the virtual environment and compiles the Verilog-A models.

```
make loop      # the loop bench at tt: about 40 CPU minutes, about as long on one core
make test      # the Python tests: about 20 s
```

`make loop CORNER=ss_hot` runs another corner, and `make model`, `make logic`, `make tuning`, `make output`, `make divider`, `make pfdcp`, `make cp_settle`, `make vwin`, `make bias`, `make pulsegen`, `make detector`, `make counter` and `make flow` run the other benches the same way. The Makefile passes JOBS (default 1) to signoff and to the command benches, and a command bench starts at most JOBS ngspice processes at once: `make loop JOBS=2` runs the loop bench's settling and transistor runs side by side. Under `signoff run`, where JOBS is not set, the loop and model benches start two ngspice processes at once, the tuning bench three, the divider bench two and every other bench one. Each bench writes its progress to command.log in its run folder (build/signoff/pll.sim.BENCH/spec/BENCH/CORNER/) and prints its figures when it ends.

| Bench | CPU minutes a corner (CI on c819a81) | Content |
|---|---|---|
| loop | 38 to 40 | block measurements, presets, settling run and transistor run |
| model | 16.5 to 17.4 | block measurements, linear loop, behavioural step, noise budget, cold start |
| tuning | 21 to 24 | band and vctrl staircases with the real ph_d loads |
| divider | 13 to 14 | every N from a pulse source and from the ring's ph_d |
| detector | 25.4 at tt on the extracted layout (sim) | steady runs at codes 0, 8 and 15, N = 16 to 20, window; in signoff/detector.toml |
| flow | 11.6, once | logic through the OpenROAD flow, both corners |
| counter | 3 to 5 | monitor counter and its input selection |
| output | under 1 a sample, 20 samples | duty and frequency of clk_out |
| pfdcp, pulsegen, cp_settle, vwin, bias | under 8 each | block decks |
| logic | 0.8, once | logic bench and reset test |

`make preset_offsets` runs the loop bench at tt five times, with vctrl preset 0, +1, -1, +2 and -2 mV off its equilibrium, into build/preset_offsets/ (about 200 CPU minutes). `make cold_start` runs the model's cold start at N = 18, 16 and 20 with the first-cut tt figures, and `make behavioural` runs the behavioural loop and prints its linear model.

## Sign-off

The project is signed off by `signoff`, a tool that this project needs and does not contain. `signoff run signoff/pll.toml` runs every bench at tt, ss_hot and ff_cold and holds each figure to the specification's limits in signoff/pll.limits.toml, a locked copy that must not be edited. `signoff run signoff/detector.toml` checks the drawn detector in the same way against its own locked limits, signoff/detector.limits.toml, with DRC, LVS, extraction and its bench on the extracted netlist. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the project's list of rows not met and parts not built, which CI prints on every run. Four planted faults (tests/faults/) must each fail their check in CI: a pump enable left without the watchdog's clear (logic_bench), the C1 preset switch wired to vctrl (preset_settling), C1 entered with a quarter of its plates (filter_phase_lead, the filter bench's phase lead at the planned 1.6 MHz crossover, which drops from 71 to 47 deg), and the detector's dummy sampler drawn with its bottom plate on the main sampler's net (the detector's LVS).

CI (.ci/run) builds the virtual environment, the OSDI models, the detector's GDS and its extracted netlist, runs the tests, prints signoff/pending and runs `signoff run` whole on each configuration in signoff/, both at once, each into its own log (build/ci-pll.log, build/ci-detector.log), which it prints when both have ended. Its last lines give the wall time and the CPU minutes of every process that it started.
