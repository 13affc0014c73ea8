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

## Third attempt: the ring's drift removed
The open-loop drift came from the band capacitors whose switch is off (note on the ring's band-plate drift). With a bleeder across every band capacitor (a ring kept on a branch, see that note), the ring alone held its period within 0.03 ps from 20 to 595 ns. The loop bench at tt was then run again on that ring (`signoff sim signoff/pll.toml loop --corner tt -j 1`, run on this machine). The transistor charge zero moved to 0.9 ps, and the ten cycles, started 9.2 ps late of it, still went 9.3, 12.3, 13.2, 7.9, -2.3, -15.5, -31.3, -48.5, -62.7, -71.6 and -75.8 ps, with 18 ring cycles in every reference cycle. The excursion fell from 89.2 to 75.8 ps and the agreement figure from 937.5 to 816.0 %, while the settling run locked as before (start 28.3 ps from its lock point, 2 ps in 0.38 us, spur -81.3 dBc). The ring's drift was therefore a small part of the swing.

The rest comes from the detector's memory. One run of the same transistor deck with vctrl held by a source at the equilibrium and the sample 1 ps early of the charge zero, read over six cycles (charge from the source's current, run on this machine), gives:

| Cycle | Offset (ps) | Held difference (mV) | Charge over the whole cycle (fC) |
|---|---|---|---|
| 1 | -0.75 | 67 | +0.93 |
| 2 | -0.91 | 638 | +0.03 |
| 3 | -1.42 | 822 | -0.78 |
| 4 | -1.98 | 855 | -1.29 |
| 5 | -2.49 | 858 | -1.34 |
| 6 | -3.01 | 856 | -1.59 |

The hold capacitors share charge with ph_s and keep part of the previous cycle's level, so the held difference needs about four cycles to settle at a fixed offset, and the charge a cycle keeps falling for longer. The second cycle of a two-cycle run, on which the charge zero is found, is therefore about 1.5 fC from the steady state. At the loop's charge gain of 0.019 fC/ps that moves the lock point by about 80 ps, which is where the ten cycles head. The settling deck finds its charge zero the same way, yet its runs in CI started 27 to 40 ps from their final lock point when aimed 30 ps late of that zero. Its ph_s comes from the behavioural oscillator through 1 kOhm, while the ring cell drives ph_s from a slew-limiting current source, so the likely difference is how far the hold can refill ph_s within one cycle. That was not traced further.

## Fix
The ten transistor cycles must start from the detector's steady state, not from its operating point: either the loop bench presets the hold and transconductor nodes from a run that has settled at the lock point, or the detector leaves no memory from one cycle to the next. The reworked detector does the latter, because its pair starts every cycle from a zero difference (note on the second steered attempt), but it is not in the loop. Until one of the two is built, agreement and loop_transistor_excursion stay open.
