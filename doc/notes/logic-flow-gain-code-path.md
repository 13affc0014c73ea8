# Gain code path at the slow corner

## What failed
The longest register path of the logic ran from vmid_fast and measured_fast through the 17-bit difference kvco_count and code_of into the gain register. code_of added fifteen comparisons one after the other, and synthesis without ABC kept that as a chain of incrementers and multiplexers. At the slow corner with the 5% derate the path took 19.2 ns of the 20 ns reference period. It entered repair after global routing at -1.26 ns on the estimated wires and left it at -0.053 ns, and the routed block had +0.63 ns. The flow rows were met, but a small change to the calibration's arithmetic or a slower corner would have broken them.

## Fix
The code is now the sum of the fifteen comparisons, formed in a tree of adders (pairs, then fours, then eights), and kvco_count is a register loaded on every reference edge. The gain code, the clamp flag and the cycle on which the calibration takes them are unchanged.

The tree gives the chain's code and clamp flag for every one of the 2^17 values of kvco_count, which was checked by simulating both functions over all of them in Icarus.

The register is safe because of the measurement engine's timing in pll_sequencer.sv. measured_fast is written on the edge where the WAIT timer reads 2, and measure_done can rise no earlier than the next edge, because it needs the timer above 2. The calibration reads kvco_count on the edge after measure_done rises, so the register has held the new difference for one cycle by then. vmid_fast is written when the vcal window is started, at least 71 cycles before the read. This was also checked in the loop testbench with a copy of the sequencer that compared the register with the direct difference at every read. Over every case of the logic bench there were 50 reads (two each in kvco_rejected, cycle_slip and n_rewritten) and no mismatch. The logic bench then passed every case and printed the same lines as before, lock and relock times, bands and gain codes included, apart from its own CPU time (logic bench, `signoff sim signoff/pll.toml logic -j 1`).

The register alone was tried first. It took the subtractor out of the path, but the chain still filled most of the period. The path entered repair after global routing at -1.15 ns, and the routed path had 1.08 ns of slack. The tree was needed as well.

With both changes the gain path has 7.27 ns of slack at the slow corner and is no longer among the endpoints that timing repair works on. It is still the longest register path of the reference domain. The block has 217 fewer cells and 995 um2 less area than before, the register included. The worst setup slack of the block is still on the read path to reg_rdata, and the worst hold slack is on reset pins of the divider domain, which the change did not touch.

| Figure (flow bench, routed, extracted parasitics) | Before | Register only | Register and tree |
|---|---|---|---|
| Gain path setup slack, slow / fast (ns) | 0.629 / 13.976 | 1.083 / 14.605 | 7.269 / 16.584 |
| Worst endpoint entering repair after global routing (ns) | gain[2], -1.264 | gain[2], -1.153 | reg_rdata[5], -0.193 |
| Worst setup slack, slow / fast (ns) | 0.272 / 2.755 | 0.491 / 2.861 | 0.256 / 2.787 |
| Worst hold slack, slow / fast (ns) | 0.156 / 0.082 | 0.135 / 0.070 | 0.130 / 0.068 |
| Cell area (um2) | 23399 | 23095 | 22404 |
| Cells, with taps, without fill | 2803 | 2765 | 2586 |

Each column is one run of the flow bench on the RTL of that column, `signoff sim signoff/pll.toml flow -j 1`. The gain path figures come from the same routed block, loaded at each corner with report_checks to the gain and clamped registers.
