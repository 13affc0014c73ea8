# Detector layout: switch timing chain slower than drawn for

## What failed
With the first extracted netlists the detector bench stopped at tt in its probe deck with "bottom plates do not open after each samp fall" (`signoff sim signoff/detector.toml detector --corner tt -j 2`). bottom fell only to 1.36 V after each sampling pulse.

## Cause
The switch phases come from a chain of inverters on samp (xd1 to xd8) whose first stages are 1 um wide nfets, sized for the 5 fF wire-load estimates. The bottom plates open for the overlap of samp_b and late. In the schematic, with its estimates, samp to late takes 440 ps against a sampling pulse of 456 ps, so the overlap starts when samp falls and the bottom plates open 241 ps after it, 106 ps before the top switches. The order rests on those 16 ps. In the extracted netlist each chain node carried 15 to 50 fF, and samp to top took 0.78 ns against 0.35 ns. late then rose after samp had fallen, and the overlap shrank to the width of the late pulse, too short for bottom to fall.

## Fix
Partly fixed by the layout. The chain is drawn in signal order next to the samplers, the nets of the lower row alone run on met1 just above it, and the lower row is kept 10.1 um high, which brought the chain's inner nodes to 11 to 22 fF (samp_b 22, early 19, delay3 13 fF) and top and bottom, which reach the samplers, to 28 and 35 fF. In a probe deck on the extracted netlist (the bench's own probe deck at tt, cut at 32 ns) the bottom plates now open, but samp to top still takes 0.60 ns, and the top switches open 63 ps before the bottom plates instead of 106 ps after them as in the schematic. The detector therefore samples on its top plates, equally on both sides.

Because the schematic keeps only 16 ps between late's rise and samp's fall, even a standard-cell style layout of the chain would leave little margin at the slow corner. The order should be restored in the schematic, with stronger first stages (xd1 to xd5), a shorter chain to late or a wider sampling pulse, and then checked on the extracted netlist at every corner. A resized chain with late shortened to three stages was tried, as the note detector-switch-chain-drawn-wiring describes, and is not in the schematic.

On the extracted netlist the detector bench at tt (`signoff sim signoff/detector.toml detector --corner tt -j 2` on 1b3e9c3) found bottom plates opening 656 ps after samp falls, a held gain of 1.98 mV/ps with a memory of 0.40 where the schematic gave about 5.6 mV/ps, and +0.246 fC at zero held difference. The held difference also depended on the deck: the case deck held -0.23 to -0.29 V at the centre deck's held zero, so no case and neither window threshold could be measured. At ss_hot the bottom plates opened 918 ps after samp fell and the bench read -0.217 fC with a held gain of 2.70 mV/ps. At ff_cold it stopped in its centre deck, whose sampling phase drifted by -52.9 ps a cycle.
