# quietsample-pll

quietsample-pll is the forwarded-clock PLL of the transmit die of a chiplet die-to-die link, on SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 16 to 20 and drives 0.8 to 1.0 GHz into the link's clock transmitter. The loop is a sub-sampling PLL: a buffered node of a three-stage current-starved ring is sampled at each reference edge against the trip point of a replica inverter, and a transconductor gated for two ring periods drives a passive filter. There is no divider in the locked loop, so the detector's noise is not multiplied by N². A divider, a phase-frequency detector and a charge pump form a frequency-locked helper that brings the ring to N times the reference before the sampling loop takes over.

Every analog block is a hand-written SPICE subcircuit on the sky130A kit, simulated in ngspice 45. The control logic is synthesisable SystemVerilog. The model is a behavioural ngspice loop (Verilog-A ring and filter compiled by OpenVAF, XSPICE divider, PFD and pump, and the logic co-simulated through d_cosim with Verilator) whose parameters are fitted at each corner from block simulations, with a noise budget from the ring's impulse sensitivity function and .noise.

The whole transistor loop locks at tt and ff_cold. The logic, its benches, the model bench and the preset on C1 are built. Still open: the gain code in the detector (so the gain calibration cannot act yet and the bandwidth misses at tt and ss_hot), the ring's noise, the jitter monitor beyond its counter, the logic's OpenROAD flow, the detector's layout and the power bench. A reworked ring and a reworked detector were designed but missed targets and are not in the loop (doc/notes/ring-low-noise-first-attempt.md, doc/notes/detector-steered-first-attempt.md). signoff/pending lists every part and row still open.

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
| bias | cells/bias.spice | beta multiplier on res_high_po with start-up, vmid divider |
| ring | cells/ring.spice | three starved stages, V-to-I on vctrl, seven graded band capacitors, ph_s slew-limited buffer, ph_d and ph_o buffers |
| pulsegen | cells/pulsegen.spice | sampling pulse at the reference edge, transconductor gate of k ring periods |
| detector | cells/detector.spice | main and dummy samplers on 100 fF MIM, replica inverter, gated degenerated transconductor scaled by N/16, window flag |
| lpf | cells/lpf.spice | 20 kOhm res_high_po, C1 = 30 pF on the nz node, C2 = 0.83 pF (MIM) |
| divider | cells/divider.spice | four 2/3 cells in TSPC logic, N = 16 + ndiv |
| pfd | cells/pfd.spice | kit flip-flops with a delayed reset, wide flag near 250 ps |
| cp | cells/cp.spice | 30 uA pump with enable, preset switches on vctrl and nz from one follower of vmid or vcal |
| vwin | cells/vwin.spice | comparators on vctrl at 0.5 and 1.3 V |
| outbuf | cells/outbuf.spice | four-stage inverter driver for the transmitter load |
| mon_count_sel | cells/mon_count_sel.spice | counter input selection with the window retimed on the selected clock |
| mon_counter | cells/mon_counter.spice | 16-bit ripple counter, TSPC first stages |
| logic | rtl/ | sequencer, band search, gain calibration, FLL and handover, lock and loss of lock, reference watchdog, registers (rtl/README.md) |

The transmitter load in the loop and output benches is two kit clkinv_16 inputs behind a 500 um met3 route (100 Ohm, 100 fF as a pi). The datasheet is doc/datasheet.md, the model bench is described in doc/model.md, the noise budget in doc/noise_budget.md, the cold start in doc/cold_start.md and the counter in doc/monitor_counter.md. The design review table is doc/design_review.rst, and each design failure met so far has a note under doc/notes/.

## Results

Runs named "CI" are the benches of `signoff run signoff/pll.toml` in the clean-clone run of .ci/run on commit f53af71 (started with .ci/run on a clean clone with an empty HOME). In that run the loop bench reached its 90-minute limit before its closed runs ended, so it gave no figure; the loop bench now has 150 minutes, and the loop figures below are from the first cut's CI run on commit 31ae9a7, whose loop cells (all but cp, lpf and vwin, which are idle or passive in the closed run) are unchanged. Runs named "sim" are `signoff sim signoff/pll.toml BENCH --corner CORNER -j 1` on the same cells. The three corners are tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, high R and C) and ff_cold (ff, 1.89 V, -40 C, low R and C). No block is drawn yet, so nothing is extracted. Figures are given as tt / ss_hot / ff_cold.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| range_low | at most 0.8 GHz | 0.496 / 0.448 / 0.568 GHz | tuning, CI | schematic |
| range_high | at least 1.0 GHz | 1.483 / 1.216 / 1.840 GHz | tuning, CI | schematic |
| band_overlap | at least 5% | 29.5 / 8.4 / 52.9% | tuning, CI | schematic |
| duty | 45 to 55%, mean and 3 sigma of 20 samples | mean 46.8 / 46.9 / 47.3%, 3 sigma low side about 45.0 / 45.3 / 45.2% | output, CI | schematic |
| power | at most 20 mW | pending: no power bench, the monitor is not built | none | |
| lock_tt | locked | locked (0.59 ps spread over the last 20 cycles, 1.3 ppm), first cut | loop, CI | schematic |
| lock_corners | locked at every corner | locked / not locked (4.53 ps, 12.2 ppm) / locked, first cut | loop, CI | schematic |
| spur | at most -35 dBc | -83.6 / -74.3 / -78.3, first cut dBc | loop, CI | schematic detector, not extracted |
| spur_stretch | at most -40 dBc (stretch) | as spur | loop, CI | schematic |
| lock_time | at most 15 us | 12.81 / 14.15 / 11.81 us, cold start at N = 18 from C1 at 0 V | model, CI | model fitted to the schematic |
| bandwidth | 1.5 to 4.5 MHz | 1.32 to 1.43 / 0.54 to 0.61 / 1.74 to 1.94 MHz over N = 16, 18, 20 and the middle third of the band, missed at tt and ss_hot | model, CI | model fitted to the schematic |
| phase_margin | at least 55 deg | 64.8 to 65.4 / 56.3 to 58.8 / 63.7 to 64.3 deg | model, CI | model fitted to the schematic |
| jitter | at most 12 ps rms | 68.0 / 83.2 / 63.1 ps, missed (estimate) | model, CI | estimate from the schematic |
| agreement | at most 20% | not measured: the loop bench did not finish in the CI run on f53af71 | loop, CI | model against schematic |
| vernier_step, pp_reading, pp_reading_mismatch | 4 ps, 1 step | pending: the monitor is not built | none | |
| logic_bench | 0 | 0 failed checks of 37 cases | logic, CI | RTL around its loop model |
| logic_reset | 0 | 0 unknown outputs | logic, CI | RTL in Icarus |
| route_violations, setup and hold slacks | 0, at least 0 ns | pending: the logic's flow is not built | none | |

The project's own rows:

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| divider_counts | 0 wrong counts, N = 16 to 20 at 0.7 GHz and 1.25 times the ring's top | 0 / 0 / 0 at 1.86 / 1.51 / 2.32 GHz | divider, CI | schematic |
| preset_settling | at most 0.3 us, C1 from 0 V to within 5 mV | 0.158 / 0.220 / 0.105 us | cp_settle, CI | schematic |
| preset_cal_settling | at most 0.3 us, C1 from vmid to vcal | 0.148 / 0.187 / 0.115 us | cp_settle, CI | schematic |
| vwin_low_threshold, vwin_high_threshold | 0.45 to 0.55 V, 1.25 to 1.35 V | 0.506 / 0.474 / 0.526 and 1.304 / 1.284 / 1.314 V | vwin, CI | schematic |
| gate_cycles | 1.95 to 2.05 ring periods at k = 2 | 1.988 / 2.008 / 1.980 | pulsegen, CI | schematic |
| bias_unit | 8 to 12 uA | 10.00 / 10.81 / 9.82 uA | bias, CI | schematic |
| pump_current | 27 to 33 uA | 29.31 / 29.44 / 29.28 uA | pfdcp, CI | schematic |
| wide_200ps_lead, wide_200ps_lag | flag clear at 200 ps | clear at every corner | pfdcp, CI | schematic |
| wide_300ps_lead, wide_300ps_lag | flag set at 300 ps | clear at tt (missed), set at ss_hot and ff_cold | pfdcp, CI | schematic |
| counter_counts | 0 wrong counts | 2 (runts, every count right) / no count (no clock passes) / 2, missed | counter, CI | schematic |
| loop_start | 20 to 40 ps from the final lock point | not measured in CI (69 / 58 / 35 in the first cut) ps | loop, CI | schematic |
| loop_closed_cpu | at most 30 CPU minutes | not measured in CI (the closed runs took about 81 minutes of wall time each in the run on f53af71) min | loop, CI | schematic |
| loop_output_frequency | 0.8 to 1.0 GHz | not measured in CI GHz | loop, CI | schematic |
| loop_held_gain | detector measurement within 10% of the loop's held gain | not measured in CI; the model bench's detector measurement gives 8.71 / 6.59 / 8.17 mV/ps against the loop's 10.0 / 6.8 / 10.7 in the first cut% | loop, CI | schematic |

Further figures of the loop bench (CI): none from the run on f53af71. Before its closed run, the loop bench at tt found vctrl 0.8714 V at 0.900001 GHz in band 4, Kvco 485 MHz/V, the held-difference zero at a held gain of 9.96 mV/ps, and a detector charge of -0.974 fC at zero held difference, a shift of the lock point of 81 ps by a linear fit (`signoff sim signoff/pll.toml loop --corner tt -j 1`, stopped once its closed run had started).

The model bench at N = 18 chose the gain codes 5, 12 and 1 at tt, ss_hot and ff_cold from the counted Kvco, but the detector has no gain input yet, so these codes change no figure. The ring's phase noise at 1 MHz is -74.4, -78.1 and -73.3 dBc/Hz (model bench, CI, estimate), against -94 at tt and -92 at every corner, and the bias block and the ring's starving references give 99% of the jitter. The logic bench locks its own loop model from cold start at every N from 16 to 20 at each corner's first-cut figures in 11.4 to 13.7 us, and passes its 37 cases (logic bench, CI).

## CI time

The clean-clone run of .ci/run on f53af71 took 133 minutes on 8 cores and ended in SIGNOFF FAIL, because the loop benches reached their 90-minute limit. It spent 3 minutes building and testing, 13 on tuning and output before the loop benches could start, 90 in the loop benches until their time-out, and 28 on the faults, most of them the model-row fault's rerun of the model bench, which is now out of CI. The closed transistor run alone costs about 2 CPU seconds per simulated nanosecond, 80 minutes for 2.4 us, so a whole run is expected to take about 110 minutes, far over the 45-minute aim (listed as ci_time). Per corner, the model bench took 12.7 / 12.4 / 13.9 CPU minutes, the logic bench about 1 minute once, the counter bench about 14 minutes, and the tuning bench about 12 minutes.

## Getting started

You need the sky130A PDK under `$PDK_ROOT`, ngspice 45, OpenVAF, Icarus Verilog, Verilator, Python 3.11, and the sign-off command `signoff`. `make build` makes a virtual environment in build/venv with the pinned packages of requirements.txt (numpy, scipy, pytest, matplotlib) and compiles the Verilog-A models, and every command bench runs from that environment.

Two commands do the whole set-up on a fresh machine:

```
make loop      # the whole transistor loop at tt (about 80 CPU minutes on one core)
make test      # the Python tests
```

`make loop CORNER=ss_hot` runs another corner, and `make model`, `make logic`, `make tuning`, `make output`, `make divider`, `make pfdcp`, `make cp_settle`, `make vwin`, `make bias`, `make pulsegen`, `make detector` and `make counter` run the other benches the same way, each on one core (`JOBS=N` gives a bench more). Each bench reports its progress as it runs. `make cold_start` runs the model's cold start at N = 18, 16 and 20 with the first-cut tt figures, and `make behavioural` runs the behavioural loop and prints its linear model.

## Sign-off

The project is signed off by `signoff`, a tool that this project needs and does not contain. `signoff run signoff/pll.toml` runs every bench at tt, ss_hot and ff_cold and holds each figure to the specification's limits in signoff/pll.limits.toml, a locked copy that must not be edited (signoff/detector.limits.toml, the drawn detector's, waits for its layout). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the project's list of rows not met and parts not built, which CI prints on every run. Two planted faults (tests/faults/) must each fail their row in CI: a pump enable left without the watchdog's clear (logic_bench) and the C1 preset switch wired to vctrl (preset_settling). A third, C1 entered with a quarter of its plates, fails phase_margin at tt on a patched copy (35.8 to 36.9 deg), but it is not a CI fault yet, because its rerun of the model bench at every corner would take CI past its time limit (signoff/pending, fault_circuit_model).

CI (.ci/run) builds the virtual environment and the OSDI models, runs the tests, prints signoff/pending and runs `signoff run` whole on each configuration in signoff/.
