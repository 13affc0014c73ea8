# Loop: the transistor loop leaves the charge zero of two-cycle runs

## What failed
The loop bench starts its ten transistor cycles 10 ps late of the charge zero, the edge offset at which the second cycle of a two-cycle run gives no net charge to the filter. At tt that zero lay 10.4 ps after the sampling instant (loop bench at tt, `signoff sim signoff/pll.toml loop --corner tt -j 1`, run on this machine). The ten cycles moved the right way at first, but kept going: the error from the zero was 9.4, 12.5, 13.3, 6.8, -5.5, -21.8, -40.9, -60.3, -74.9, -84.2 and -89.2 ps. The first-cut transistor loop showed the same swing of about 110 ps in its first ten cycles.

## Cause
The ring's own bias nodes settle over hundreds of nanoseconds after the deck starts, so the open-loop runs of 25 ns and the two-cycle charge runs see a ring that is still moving. Two 300 ns probes of the transistor deck at tt show it, one with sampling off and one closed (runs on this machine, the loop bench's deck with more vectors saved). The two start these nodes at different values, because ngspice finds a different operating point with sampling enabled.

| Node | Open loop, 10 ns | Open loop, 290 ns | Closed loop, 8 ns | Closed loop, 289 ns |
|---|---|---|---|---|
| xring.nn, pull-down starving reference (V) | 1.0556 | 1.0473 | 1.0394 | 1.0547 |
| xring.nb, ph_s slew source reference (V) | 0.8590 | 0.8676 | 0.9263 | 0.8490 |
| ring period (ps) | 1111.14 at 30 ns | 1110.82 | | |

In open loop the ring's period drifts by about 300 ppm over 300 ns while vctrl is fixed, which moves the phase by tens of picoseconds over the ten transistor cycles. The loop's own vctrl and C1 hardly move (nz changes by 0.2 mV over 300 ns), and nbias, the detector's replica, tail and mirror nodes stay within 1 mV. The nodes that move are the diode-connected references inside the ring, which carry a few microamperes and drive the gates of 24 mirror devices a stage, so the ring's switching couples into them and their average settles slowly. The settling run has a behavioural oscillator without these nodes, and it locked 1.6 ps from its own two-cycle zero.

## Fix
Open. The loop rows still use the two-run form, with the ten transistor cycles judged on their count and the sign of their correction, and their excursion (row loop_transistor_excursion) is listed as missed. Two steps follow. The loop bench can preset xring.nn, xring.nb, xring.pb and xring.ni from a settled open-loop run before its equilibrium and charge runs. The ring itself needs stiffer references, which the reworked ring gives with wider starving mirrors and doubled reference devices, and that cell must be run in this probe before it enters the loop.
