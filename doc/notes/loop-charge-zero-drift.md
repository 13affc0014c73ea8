# Loop: the transistor loop leaves the charge zero of two-cycle runs

## What failed
The loop bench starts its ten transistor cycles 10 ps late of the charge zero, the edge offset at which the second cycle of a two-cycle run gives no net charge to the filter. At tt that zero lay 10.4 ps after the sampling instant (loop bench at tt, `signoff sim signoff/pll.toml loop --corner tt -j 1`, run on this machine). The ten cycles moved the right way at first, but kept going: the error from the zero was 9.4, 12.5, 13.3, 6.8, -5.5, -21.8, -40.9, -60.3, -74.9, -84.2 and -89.2 ps. The first-cut transistor loop showed the same swing of about 110 ps in its first ten cycles.

## Cause
Not confirmed. A 70 ns probe of the same run gave a net charge of -0.68, +0.42 and +1.07 fC in its first three cycles (read as C1 dv(nz) + C2 dv(vctrl)), at offsets of 19.8, 22.8 and 23.6 ps, where the two-cycle runs gave about +0.2 to +0.3 fC. The charge at one offset therefore grows from cycle to cycle, so some state of the transistor loop settles over many reference cycles and moves the lock point away from the two-cycle zero. The settling run, whose oscillator is behavioural and draws nothing from nbias, locked 1.6 ps from its own two-cycle zero, which points at the ring's share of nbias or the ring's own bias nodes rather than at the detector alone.

## Fix
Open. The loop rows still use the two-run form, with the ten transistor cycles judged on their count and the sign of their correction, and their excursion (row loop_transistor_excursion) is listed as missed. The next step is to probe nbias, the ring's V-to-I nodes and the detector's hold and replica nodes over a 300 ns transistor run, and to preset the slow node, or to filter nbias at the ring as the ring rework does.
