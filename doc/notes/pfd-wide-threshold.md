# PFD wide threshold over corners

A wide flag built from a two-stage inverter delay (a 0.5 um nfet and hvt pfet stage and an edge-restoring stage) on D, sampled by the other output's rising edge in a kit dfxtp_1, tripped at 240 ps (tt), 320 ps (ss_hot) and 180 ps (ff_cold). The delay and the flip-flop setup time both grow at ss_hot, so the threshold spread 1.8:1, wider than the 200 to 300 ps window.

A kit dlygate4sd3_1 on D alone gave a flat threshold near 490 ps at all three corners, because its long-L stages speed up with temperature and cancel the setup time's growth. The cell now delays D with dlygate4sd3_1 and the sampling clock with dlygate4sd2_1. With extra probe loads on up and dn this tripped at 300 ps (tt), 220 ps (ss_hot) and 220 ps (ff_cold). In the cell with only the charge pump attached, the threshold at tt is above 300 ps, so the flag is still not set at a 300 ps error at tt. The threshold depends on the load on up and dn, so you must check it in the cell with the charge pump attached (the PFD and charge pump testbench prints wide at 200 and 300 ps for both signs). A lighter clock-path delay than dlygate4sd2_1 is the next step.

## Threshold over corners with the reworked pump

A sweep of the phase error in 25 ps steps, one error per cycle on a single PFD and charge pump lane, puts the threshold between 300 and 325 ps at tt and between 200 and 225 ps at ss_hot and ff_cold, the same for both signs. The flag is therefore symmetric, and a 300 ps error is still not flagged at tt.

The rising delays of the candidate kit cells, each driving one dfxtp_1 input, are listed below. They are from one transient at each corner.

| Cell | tt (ps) | ss_hot (ps) | ff_cold (ps) |
|---|---|---|---|
| dlygate4sd1_1 | 119 | 172 | 92 |
| dlygate4sd2_1 | 133 | 195 | 98 |
| dlygate4sd3_1 | 386 | 315 | 278 |
| clkdlybuf4s25_1 | 175 | 232 | 133 |
| buf_1 | 58 | 79 | 45 |

With the dlygate4sd3_1 on D and dlygate4sd2_1 on the clock, the delay difference is 253, 120 and 180 ps, so the flip-flop's effective setup is about 59 ps (tt), 92 ps (ss_hot) and 32 ps (ff_cold). Every kit cell and the setup time run about 0.72 to 0.77 times as long at ff_cold as at tt, so any threshold built from them keeps a ratio near 0.7 between ff_cold and tt, against the 200/300 that the rows allow. Solving for a mix of dlygate4sd3_1 and ordinary cells that meets both ends leaves under 5 ps of margin at ff_cold, which is not a design. A delay that is not faster at ff_cold is needed, for example one set by a bias current, but the PFD has no bias port.

Matched clkbuf_1 input buffers on ref and div inside the PFD were also tried. They left tt unchanged and moved ss_hot down to between 175 and 200 ps, so they were taken out again. The testbench keeps one clkbuf_4 for each input of each lane, so the two flip-flops already see equal edges there.

## Results

The PFD and charge pump testbench with the reworked pump gives the following flags (runs with a 50 ps maximum step). A 1 means the flag is set.

| Corner | lead 200 ps | lag 200 ps | lead 300 ps | lag 300 ps | offset (ps) |
|---|---|---|---|---|---|
| tt | 0 | 0 | 1 | 0 | -15 |
| ss_hot | 0 | 0 | 1 | 1 | -14 |
| ff_cold | 0 | 0 | 1 | 1 | +7 |

At tt the threshold sits within a few ps of 300 ps. The committed testbench with its 10 ps maximum step misses both 300 ps cases at tt, with an offset of -18 ps and no dead zone, so neither wide_300ps row is met at tt.

At the crossings the flag misses 300 ps at hot_low_r (both signs) and at cold_high_r (lagging), and at ss_cold it is already set at 200 ps for both signs, where the pump offset is also -126 ps. ff_hot gives the right flags with an offset of +29 ps.

## Third attempt: a charge time on a local current

A resistor into a MIM capacitor does not help here, because the corners pair high resistance and high capacitance at ss_hot and low with low at ff_cold. A buf_2 driving 20 um of res_high_po_0p35 into a 4 x 4 um cap_mim_m3_1, squared by an inv_1, took 609 ps (tt), 871 ps (ss_hot) and 430 ps (ff_cold), the same 0.71 ratio between ff_cold and tt as the logic. The pulse generator met the same spread with its RC delay (see the note on the pulse generator's pulse width).

The cell now sets the threshold with a charge time. Each output discharges its own node (upchg, dnchg), which a w=1 pfet holds high while the output is low, through six sink units, each a w=1 l=0.15 switch under a w=1 l=0.5 nfet mirrored from a local diode. An inv_1 squares the ramp into the D input of the dfxtp_1, and the other output clocks that flip-flop through a buf_1 as before. The diode carries two currents:

- a 10 uA copy from a beta multiplier inside the cell (the bias block's core and start-up, always enabled), whose current goes as 1/(mobility R^2) and holds within about 10 % over the three corners
- about 3.3 uA through 310 um of res_high_po_0p35 from vdd, which is smaller at ss_hot (high R, 1.71 V) and larger at ff_cold (low R, 1.89 V)

The beta multiplier alone made the charge time flat, but the setup and logic delays then left ss_hot about 20 to 30 ps below tt (11 sink units gave 245, 225 and 255 ps at tt, ss_hot and ff_cold, reference leading). A resistor alone overshot the other way (255, 305 and 215 ps). With a quarter of the diode current from the resistor, the threshold moved by less than 5 ps between the corners (205 ps with nine units), and six units put it near 250 ps. The reset path, the detector flip-flops and the pump are unchanged.

The cost is 34.7 uA of static current at tt (the cell alone and idle, after a 100 ns supply ramp from which the core started), two 14 x 14 um and one 10 x 10 um MIM capacitors, and a threshold that now depends on a bias that must have started. The charge ramp is slow, so supply noise on upchg and dnchg moves the threshold, which matters little for a flag that qualifies 32 cycles.

### Thresholds

The threshold was found with a single PFD and charge pump lane, one phase error per 4 ns reference cycle in 5 ps steps, on the committed cell.

| Corner | Reference leading (ps) | Reference lagging (ps) |
|---|---|---|
| tt | 245 to 250 | 245 to 250 |
| ss_hot | 245 to 250 | 245 to 250 |
| ff_cold | 235 to 240 | 240 to 245 |

### Results

The PFD and charge pump testbench on commit 49337b5 (10 ps maximum step) gives the following flags and figures. A 1 means the flag is set.

| Corner | lead 200 ps | lag 200 ps | lead 300 ps | lag 300 ps | offset (ps) | dead zone (ps) | gain (uA/rad) | up current (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 1 | 1 | -15.3 | 0 | 4.98 | 29.31 |
| ss_hot | 0 | 0 | 1 | 1 | -44.3 | 0 | 4.92 | 29.44 |
| ff_cold | 0 | 0 | 1 | 1 | +11.4 | 0 | 5.08 | 29.28 |

Every wide row is met at every corner. The offset, dead zone and gain stay where the earlier cell had them (at tt -18.0 ps, 0 ps and 4.83 uA/rad, and at ss_hot -45.4 ps, 0.1 ps and 4.81 uA/rad, on the same testbench).

### Crossings

At the corner crossings the constant-gm current no longer holds, because mobility and resistance move apart there (the bias block gives 15.7 uA at hot_low_r and 6.9 uA at cold_high_r, see the note on bias start-up at the corner crossings). The threshold follows the current.

| Crossing | Testbench flags, lead/lag 200 ps | lead/lag 300 ps | Threshold, single lane (ps) | Offset (ps) |
|---|---|---|---|---|
| hot_low_r (tt, 1.8 V, 125 C, low) | 1 / 1 | 1 / 1 | 170 to 180 | -5.5 |
| cold_high_r (tt, 1.8 V, -40 C, high) | 0 / 0 | 0 / 0 | 330 to 340 | -31.7 |
| ss_cold (ss, 1.71 V, -40 C) | 0 / 0 | 0 / 0 | 290 to 300 | -68.0 |
| ff_hot (ff, 1.89 V, 125 C) | 0 / 0 | 1 / 1 | not swept | +35.4 |

The flag is therefore right at ff_hot, set too early at hot_low_r and too late at cold_high_r and ss_cold. If the flag must hold at the crossings too, the sink current needs a reference that does not follow temperature, for example a current that is trimmed once the bias has settled.
