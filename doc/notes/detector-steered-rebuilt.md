# Detector: steered transconductor, rebuilt

## Design

The detector samples the ring's buffered node ph_s on a 100 fF cap_mim_m3_1 hold (vmain) and the trip point of a replica inverter on an identical dummy hold (vdum). Both samplers are bottom-plate samplers. The bottom plates are switched to vss by one nfet each (xbm, xbd), and these open about four gate delays after samp falls, before the top switches. The sampling instant therefore does not follow ph_s, and the top switches' charge goes mostly into the floating bottom plates. The bottom plates return to vss once the top switches have opened.

Transmission gates (xpass_mn, xpass_mp and their dummy twins) hand each hold to its pair gate (input_main, input_dummy) only after the bottom plates are back on vss, and open again as samp rises. While the top switches track, a third transmission gate shorts the two pair gates, so every cycle starts the pair from zero difference and no held difference outlives its cycle.

The pair is a degenerated pfet_01v8_lvt pair at 20 uA a side. Its degeneration follows 16/N: a fixed res_high_po_0p35 segment and three segments that nsel0, nsel1 and nsel2 bypass with pmos switches (R = 178, 167, 158 and 142 kOhm nominal at N = 16, 17, 18 and 20 for RBASE = 178 kOhm, each scaled by 122/178 in the present cell). Each side loads on a diode of identical unit stacks (a w=0.5 l=0.5 mirror device under a w=0.5 l=0.5 cascode on ncas), so every mirror device in the cell sits at the same drain voltage. The dummy side is folded through 32 such stacks onto a pmos diode of 32 stacks.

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

The testbench (benches/detector.py) picks the band nearest 0.9 GHz at vctrl = 0.9 V, drives ph_s from the ring cell itself, nbias from the bias cell, samp and gate from the pulse generator cell and the reference through a kit clkbuf_4. The detector's vctrl is held by its own source at the ring's control level. One run with a single reference edge gives the ring's edges and the pulse delay. A sweep of seven cycles then gives the held difference against the ring edge offset and, from its last two cycles at one offset, the ring's advance over a reference cycle. The main run repeats the sweep and holds three offsets about the zero for eight cycles each, keeping the last five. It then sets codes 0 and 15 and N = 16 and 20 on two offsets each, and places eight single cycles at held differences of +-0.35 to +-0.65 V for the window. You read the figures as `name = value` lines.

## Results

See the report of the run named in each row. Figures are given as tt / ss_hot / ff_cold.
