# quietsample-pll

quietsample-pll is the forwarded-clock PLL of the transmit die of a chiplet die-to-die link, on SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 16 to 20 and drives 0.8 to 1.0 GHz into the link's clock transmitter. The loop is a sub-sampling PLL: a buffered node of a three-stage current-starved ring is sampled at each reference edge against the trip point of a replica inverter, and a transconductor gated for two ring periods drives a passive filter. There is no divider in the locked loop, so the detector's noise is not multiplied by N². A divider, a phase-frequency detector and a charge pump form a frequency-locked helper that brings the ring to N times the reference before the sampling loop takes over.

Every analog block is a hand-written SPICE subcircuit on the sky130A kit, simulated in ngspice 45. The behavioural loop (Verilog-A ring and filter compiled by OpenVAF) is the seed of the project's model.

This is a first cut. Every analog block of the loop exists as transistors, the whole transistor loop locks at tt, and each block has its own testbench. The logic (sequencer, band search, lock detection and registers), the model bench with its noise budget, the jitter monitor and the detector's layout are not built yet. Until the logic exists, the loop bench presets the band and vctrl itself, and signoff/pending lists every part and row still open.

## Block diagram

```
                 +-----------+  samp, gate   +-----------+
 ref --clkbuf--->| pulsegen  |-------------->| detector  |--- i --+
                 +-----------+               +-----------+        |
                       ^ ph_d                   ^ ph_s            v
 band[2:0] -------> +------+                    |            +--------+
                    | ring |--------------------+            |  lpf   |
 vctrl ------------>|      |<----------- vctrl --------------+--------+
                    +------+--- ph_d --> divider --> pfd --> cp --^
                        |                           ^ ref
                        +--- ph_o --> outbuf --> clk_out --> link clock transmitter
 bias: nbias to ring, detector, cp; vmid to the cp preset
```

| Block | File | Content |
|---|---|---|
| bias | cells/bias.spice | beta multiplier on res_high_po with start-up, vmid divider |
| ring | cells/ring.spice | three starved stages, V-to-I on vctrl, seven graded band capacitors, ph_s slew-limited buffer, ph_d and ph_o buffers |
| pulsegen | cells/pulsegen.spice | sampling pulse at the reference edge, transconductor gate of k ring periods |
| detector | cells/detector.spice | main and dummy samplers on 100 fF MIM, replica inverter, gated degenerated transconductor scaled by N/16, window flag |
| lpf | cells/lpf.spice | 20 kOhm res_high_po, C1 = 30 pF, C2 = 0.83 pF (MIM) |
| divider | cells/divider.spice | four 2/3 cells in TSPC logic, N = 16 + ndiv |
| pfd | cells/pfd.spice | kit flip-flops with a delayed reset, wide flag at 250 ps |
| cp | cells/cp.spice | 30 uA pump with enable, vctrl preset through a vmid follower |
| outbuf | cells/outbuf.spice | four-stage inverter driver for the transmitter load |

The transmitter load in the loop and output benches is two kit clkinv_16 inputs behind a 500 um met3 route (100 Ohm, 100 fF as a pi). The datasheet is doc/datasheet.md, the design review table doc/design_review.rst, and each design failure met so far has a note under doc/notes/.

## Results

Figures are from schematic simulations (no block is drawn yet) at the three corners of the specification: tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, high R and C) and ff_cold (ff, 1.89 V, -40 C, low R and C). Runs named "CI" are the benches of `signoff run signoff/pll.toml` in the clean-clone run of .ci/run on commit 31ae9a7. Runs named "sim" are `signoff sim signoff/pll.toml BENCH --corner tt,ss_hot,ff_cold` on the same cells.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| range_low | at most 0.8 GHz | 0.496 / 0.448 / 0.568 GHz (tt / ss_hot / ff_cold) | tuning, sim and CI | schematic |
| range_high | at least 1.0 GHz | 1.483 / 1.216 / 1.840 GHz | tuning, sim and CI | schematic |
| band_overlap | at least 5% | 29.5 / 8.4 / 52.9% | tuning, sim and CI | schematic |
| duty | 45 to 55%, mean and 3 sigma of 20 samples | 45.00 to 49.54% over the three corners, lowest at tt | output, sim and CI | schematic |
| power | at most 20 mW | pending: no power bench, the logic and monitor are not built | none | |
| lock_tt | locked | locked (phase spread 0.59 ps over the last 20 cycles, mean period off by 1.3 ppm) | loop, CI, tt | schematic |
| lock_corners | locked at every corner | locked (0.59 ps, 1.3 ppm) / not locked (4.53 ps, 12.2 ppm) / locked (0.05 ps, 0.2 ppm) (tt / ss_hot / ff_cold) | loop, CI | schematic |
| spur | at most -35 dBc | -83.6 / -74.3 / -78.3 dBc | loop, CI | schematic detector, not extracted |
| spur_stretch | at most -40 dBc (stretch) | as spur | loop, CI | schematic |
| lock_time | at most 15 us | pending: the model bench and the logic are not built | none | |
| bandwidth | 1.5 to 4.5 MHz | pending: the model bench is not built. The linear loop with the loop bench's gains gives about 0.85 MHz at ss_hot and 4.4 MHz at ff_cold, a miss | none | |
| phase_margin | at least 55 deg | pending: the model bench is not built | none | |
| jitter | at most 12 ps rms | pending: the noise budget is not built | none | |
| agreement | at most 20% | pending: the model bench is not built | none | |
| vernier_step, pp_reading, pp_reading_mismatch | 4 ps, 1 step | pending: the monitor is not built | none | |
| logic_bench, logic_reset | 0 | pending: the logic is not built | none | |
| route_violations, setup and hold slacks | 0, at least 0 ns | pending: the logic and its flow are not built | none | |

The project's own rows on the block benches:

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| divider_counts | 0 wrong counts, N = 16 to 20 at 0.7 GHz and 1.25 times the ring's top | 0 / 0 / 0 at 1.86 / 1.51 / 2.32 GHz | divider, sim and CI | schematic |
| preset_settling | at most 0.3 us | 3.64 / 4.81 / 2.61 us, missed and pending | cp_settle, sim and CI | schematic |
| gate_cycles | 1.95 to 2.05 ring periods at k = 2 | 1.988 / 2.008 / 1.980 | pulsegen, sim and CI | schematic |
| bias_unit | 8 to 12 uA | 10.00 / 10.81 / 9.82 uA | bias, sim and CI | schematic |
| pump_current | 27 to 33 uA | 29.31 / 29.44 / 29.28 uA | pfdcp, sim and CI | schematic |
| wide_200ps_lead, wide_200ps_lag | flag clear at 200 ps | 0 at every corner | pfdcp, sim and CI | schematic |
| wide_300ps_lead, wide_300ps_lag | flag set at 300 ps | 0 / 1 / 1, missed at tt and pending | pfdcp, sim and CI | schematic |

The loop bench's own CPU time on one core, with the other benches of the CI run sharing the machine early on: 72 minutes at tt, 68 at ss_hot and 77 at ff_cold. Every corner needs more than 30 minutes, because the closed run is the longest 2.4 us at every corner. The rule of two shorter runs in its place is not built, so this stands in signoff/pending (loop_cpu_time), and the whole CI run takes over 60 minutes.

Further figures of the loop bench (CI): at tt, band 4, vctrl preset 0.8714 V, Kvco 494 MHz/V, held gain 10.0 mV/ps, start 69 ps from the final lock point, within 2 ps after 1.52 us, vctrl ripple at 50 MHz 0.025 mV; at ss_hot, band 5, vctrl preset 0.9554 V, Kvco 236 MHz/V, held gain 6.8 mV/ps, start 58 ps from the final lock point, within 2 ps after inf us, vctrl ripple at 50 MHz 0.151 mV; at ff_cold, band 2, vctrl preset 0.9119 V, Kvco 679 MHz/V, held gain 10.7 mV/ps, start 35 ps from the final lock point, within 2 ps after 0.74 us, vctrl ripple at 50 MHz 0.028 mV.

## Getting started

You need the sky130A PDK under `$PDK_ROOT`, ngspice 45, OpenVAF, Python 3.11, and the sign-off command `signoff`. The project's make targets install the Python packages (numpy, scipy, pytest, matplotlib) with pip the first time they run.

Two commands do the whole set-up on a fresh machine:

```
make loop      # the whole transistor loop at tt (about 35 minutes on one core)
make test      # the Python tests, including the behavioural loop
```

`make loop CORNER=ss_hot` runs another corner, and `make tuning`, `make output`, `make divider`, `make pfdcp`, `make cp_settle`, `make bias`, `make pulsegen` and `make detector` run the other benches the same way. `make behavioural` runs the behavioural loop and prints its linear model.

## Sign-off

The project is signed off by `signoff`, a tool that this project needs and does not contain. `signoff run signoff/pll.toml` runs every bench at tt, ss_hot and ff_cold and holds each figure to the specification's limits in signoff/pll.limits.toml, a locked copy that must not be edited. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the project's list of rows not met and parts not built, which CI prints on every run.

CI (.ci/run) builds the OSDI models, runs the tests, prints signoff/pending and runs `signoff run` whole on each configuration in signoff/.
