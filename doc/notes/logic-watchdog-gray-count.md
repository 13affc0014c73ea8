# Reference watchdog: a present reference flagged during FLL pull-in

## What failed
The fast heartbeat was one bit, toggled on every falling reference edge and sampled through two flip-flops on the divider clock. While the pump or the transconductor was enabled, two divider cycles in a row without a change of that bit set ref_lost. During FLL pull-in the divider period moves by a few percent around the reference period, so one divider period can hold no reference edge and the next can hold two. The first reads as quiet because no edge came, and the second reads as quiet because the bit toggled twice. Divider periods of 19 and 21 ns in turn, with the first rising divider edge 0.5 ns after a falling reference edge, set ref_lost with the reference running. This is the trip that stopped the model's cold start at tt (note "Cold start: the reference watchdog trips at the start of the FLL"). Requiring three quiet cycles makes the trip rarer but does not remove it, because periods of 19, 21 and 19 ns give three such cycles in a row.

## Fix
The fast heartbeat is now a 2-bit Gray count of falling reference edges (00, 01, 11, 10), and both bits pass through the divider domain's two-flip-flop synchroniser. A divider cycle is quiet only when the synchronised count has not changed, and two quiet cycles in a row while the pump or the transconductor is enabled still set ref_lost. Only one bit changes at an edge, so a divider edge that lands on a reference edge reads either the old or the new count, never a third value. A cycle that holds one to three reference edges therefore always reads as a change. With the reference present, two quiet cycles in a row would need a divider more than twice as fast as the reference, or about four times slower. The count stays on the falling reference edge, half a period away from an aligned divider edge.

A stopped reference is flagged as quickly as before. The count's last change reaches the divider domain two divider edges after the last falling reference edge, and the watchdog then needs one cycle to see the change and two quiet cycles. cp_en and ss_en fall four to five divider cycles after the last reference edge, which is 4P + t1 - 10 ns after the first missing rising edge for a divider period P and a first divider edge t1 after the last falling edge.

## Results
Three cases were added to the logic bench. The table gives each case with this RTL (logic bench, sim, `signoff sim signoff/pll.toml logic -j 1`) and with the previous RTL under the same testbench (run on this machine). The previous RTL flagged the reference within the first phase of divider_19_21, and with the reference flagged, the sequencer restarted and left the pump off for most of the later cycles.

| Case | Previous RTL | Gray count |
|---|---|---|
| divider_19_21, periods of 19 and 21 ns in turn at twelve phases of the first edge, from 0 to 19.5 ns after a falling reference edge and 1 ps either side of it | 2 flags, judged on 154 of 972 cycles, fail | no flag, 972 of 972 cycles judged, pass |
| fll_random_periods, periods drawn from 18 to 22 ns and held 1 to 4 cycles, fixed seed, 1500 cycles | 3 flags, judged on 239 of 1500 cycles, fail | no flag, 1500 of 1500 cycles judged, pass |
| reference_stop_flag, reference stopped in the FLL with a 20 ns divider at five phases and a 22 ns divider at three | 70.6 to 99.1 ns, pass | 70.6 to 99.1 ns, pass |

reference_stop_flag failed on a changed copy without the two-cycle rule (worst 385.1 ns), and with the planted pump fault applied, the bench fails reference_stop_fll and reference_stop_flag. Every earlier case passes, the bench ends with 0 failures of 40 cases, and the reset test reports 0 unknown outputs.

The stopped-reference droop is unchanged. In reference_stop_fll at tt, cp_en falls 96 ns after the stop, and by then the charge-conserved vctrl has moved 93.4 mV. DN stays on from the first divider edge without a reference edge until cp_en falls, so the move is close to the pump current times that time over C1 + C2 (30 uA for 96 ns on 30.8 pF is 93 mV, a hand calculation). vctrl then holds within 0.01 mV. The note "Reference watchdog latency" explains why a watchdog clocked by the divider cannot reduce that move to a few millivolts.

The model's cold start with the changed logic built through vlnggen and ran in d_cosim with Verilator (`make cold_start`, first-cut tt figures). It locked at N = 18, 16 and 20 in 12.93, 13.07 and 13.07 us, with the FLL from 8.47, 8.57 and 8.57 us, the figures that the cold-start document gives for the previous logic, because these runs never came near the trip.
