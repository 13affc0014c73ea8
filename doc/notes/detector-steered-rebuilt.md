# Detector: steered transconductor, rebuilt

## Design

The detector samples the ring's buffered node ph_s on a 100 fF cap_mim_m3_1 hold (vmain) and the trip point of a replica inverter on an identical dummy hold (vdum). Both samplers are bottom-plate samplers. The bottom plates are switched to vss by one nfet each (xbm, xbd), and these open about four gate delays after samp falls, before the top switches. The sampling instant therefore does not follow ph_s, and the top switches' charge goes mostly into the floating bottom plates. The bottom plates return to vss once the top switches have opened.

Transmission gates (xpass_mn, xpass_mp and their dummy twins) hand each hold to its pair gate (input_main, input_dummy) only after the bottom plates are back on vss, and open again as samp rises. While the top switches track, a third transmission gate shorts the two pair gates, so every cycle starts the pair from zero difference and no held difference outlives its cycle.

The pair is a degenerated pfet_01v8_lvt pair at 20 uA a side. Its degeneration follows 16/N: a fixed res_high_po_0p35 segment and three segments that nsel0, nsel1 and nsel2 bypass with pmos switches (122, 114.8, 108.4 and 97.6 kOhm at N = 16, 17, 18 and 20, nominal). Each side loads on a diode of identical unit stacks (a w=0.5 l=0.5 mirror device under a w=0.5 l=0.5 cascode on ncas), so every mirror device in the cell sits at the same drain voltage. The dummy side is folded through 32 such stacks onto a pmos diode of 32 stacks.

The output units sink the main side and source the dummy side into one output node, steer. They stay on and are steered by four minimum switches into vctrl while gate is high and into dump otherwise. A 5-transistor follower (xfa, xfb, with pfet_01v8_lvt w=5.5 l=2 loads) holds dump at vctrl. The gain code scales the units as shown below. gain0 to gain2 switch unit groups on and off at their gates (no switch carries the unit current), and gain3 removes 62 of the 122 diode stacks, which multiplies the gain by 2.03.

| Code | Output units a side | Diode stacks | Gain against code 0 | 1.095^code |
|---|---|---|---|---|
| 0 | 12 | 122 | 1.000 | 1.000 |
| 7 | 22 | 122 | 1.833 | 1.888 |
| 8 | 12 | 60 | 2.033 | 2.067 |
| 15 | 22 | 60 | 3.728 | 3.901 |

Every other code lies within 4.4 % of 1.095^code.

inwin comes from two comparators on the pair gates. Each is a degenerated pair of w=10 l=0.5 low-Vt devices whose tails differ by a window current taken from the supply through xrx (about 2.2 uA at tt). The upper comparator is an nmos pair and the lower one a pmos pair, so each works where its own threshold lies. Both input drains sit on diodes, and each decision is made on a separate mirror node (upper, lower) with a gain of two, so the output swing does not kick the holds. A kit dfxtp_1 registers the result on early, as the next samp rises, so the comparators have the whole cycle to resolve and still see the last sample.

The detector mirrors nbias once (xtn) and makes its own nmos unit (nlocal) for every other nmos source, so its sampling kicks stay off the ring's nbias.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| ph_s | input | the ring cell's buffered node |
| samp | input | track while high, sample on the falling edge |
| gate | input | transconductor window, k ring periods |
| nbias | input | bias unit gate voltage from the bias cell |
| nsel0 to nsel2 | input | N - 16 |
| gain0 to gain3 | input | gain code, 9.5 % steps |
| vctrl | output | charge into the loop filter |
| inwin | output | held difference within about +-0.5 V, registered once a cycle |

## Testbench

The testbench (benches/detector.py) picks the band nearest 0.9 GHz at vctrl = 0.9 V and drives ph_s from the ring cell itself, nbias from the bias cell, samp and gate from the pulse generator cell and the reference through a kit clkbuf_4. The detector's vctrl is held by its own source at the ring's control level. It measures the detector in steady state with the model bench's runs: a two-sample probe, an aim deck that finds the held zero, and two decks at once for the centre code and the other codes and ratios (note detector-bench-time-out). You read the figures as `name = value` lines.

## Results

Two kinds of run made the figures below. The bench runs are benches/detector.py at each corner on the committed cell, run outside signoff with the signoff corner headers and cell order (run folder vB). The DC runs hold the pair gates at fixed levels with the gate high and vctrl at 0.9 V, on the same cell. Figures are given as tt / ss_hot / ff_cold.

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| gm at code 0, 8 and 15, N = 18 (uA/V) | 1.42, 2.89, 5.29 | 1.25, 2.53, 4.64 | 1.66, 3.36, 6.16 | DC |
| gm at code 7, N = 18 (uA/V) | 2.61 | 2.29 | 3.04 | DC |
| gm at N = 16, 18 and 20, code 8 (uA/V) | 2.62, 2.89, 3.16 | 2.31, 2.53, 2.77 | 3.04, 3.36, 3.69 | DC |
| gm x k/N, largest deviation from the mean (%) | 1.8 | 1.9 | 1.8 | DC |
| Net current at zero difference, codes 0, 8 and 15 (nA) | 0.04, -0.51, -0.95 | 0.15, -0.09, -0.56 | -0.04, -0.62, -1.15 | DC |
| inwin thresholds (V) | +0.48, -0.48 | +0.48, -0.51 | +0.48, -0.48 | DC |
| Held gain (mV/ps) | 3.53 | about 3.7 | 4.40 from the sweep alone | bench |
| gm at code 8, N = 18, ring-driven (uA/V) | 2.98 | about 2.3 | not measured | bench |
| Charge at zero held difference, code 8 (fC) | +0.027 | about +0.07 | not measured | bench |
| Detector supply current (uA) | 195 | 183 | not measured | bench |
| Bench CPU minutes | 11.6 | 11.7 | not measured | bench |

The bench figures marked "about" come from the three cycles of the main run that stayed within 0.15 V of the zero, because the run ran away from it (see below). The DC gm at code 8 and N = 18 with the held gain of the bench gives a product of about 10 at tt (hand calculation), against the centre of about 11 at code 7.5.

## Open

- The sampler's kick on the ring follows the held level (see the note on the ring kick). At ss_hot it drives the open-loop bench away from the zero by about 20 ps a cycle at positive held differences, so the levels at codes 0 and 15, at N = 16 and 20 and for the window land at 0.3 to 0.7 V, where the pair is out of its linear range. Those figures, and the window thresholds in transient, are not measured, and their rows fail. A bench that closes a weak loop through the ring's vctrl, or that restarts the ring for each level, is the next step.
- The memory figure alpha_hold reads 0.45 at tt and 0.47 at ss_hot, but it comes from level steps whose offset also moved, so it is not a clean figure of the hold.
- The bench takes about 11.7 CPU minutes a corner against about 8.
- The pmos pair leaves its linear range at about +0.15 V of held difference at ss_hot, so the charge a cycle grows faster than linear above it.
