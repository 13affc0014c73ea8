# quietsample-pll

quietsample-pll is the forwarded-clock PLL of the transmit die of a chiplet die-to-die link, on SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 16 to 20 and drives 0.8 to 1.0 GHz into the link's clock transmitter. The loop is a sub-sampling PLL: a buffered node of a three-stage current-starved ring is sampled at each reference edge against the trip point of a replica inverter, and a transconductor gated for two ring periods drives a passive filter. There is no divider in the locked loop, so the detector's noise is not multiplied by N². A divider, a phase-frequency detector and a charge pump form a frequency-locked helper that brings the ring to N times the reference before the sampling loop takes over.

Every analog block is a hand-written SPICE subcircuit on the sky130A kit, simulated in ngspice 45. The behavioural loop (Verilog-A ring and filter compiled by OpenVAF) is the seed of the project's model.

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

The transmitter load in every bench is two kit clkinv_16 inputs behind a 500 um met3 route (100 Ohm, 100 fF as a pi). The datasheet is doc/datasheet.md, the design review table doc/design_review.rst, and each design failure met so far has a note under doc/notes/.

## Results

RESULTS_TABLE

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
