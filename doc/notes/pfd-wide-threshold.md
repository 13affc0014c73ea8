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
