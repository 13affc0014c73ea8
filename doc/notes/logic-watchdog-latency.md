# Reference watchdog latency

When the reference stops during FLL acquisition, the first divider edge with no reference edge sets the PFD's DN, and the pump discharges the filter until the watchdog clears cp_en. The watchdog is clocked by the divider and sees the reference only through a two-flip-flop synchroniser, so it can act three to four divider cycles after the last reference edge at the earliest. In the loop testbench this was 96 ns at tt, and the filter lost 93 mV of its charge-conserved vctrl before cp_en fell. Once cp_en was low, vctrl held to within 0.01 mV for the rest of the 2 us gap.

While the pump or the transconductor is enabled, the watchdog flags loss after two divider cycles in a row without a heartbeat change, because the divider is then within 50% of the reference and no such pair can occur with the reference present. At other times it waits 16 divider cycles. A total move under 10 mV would need cp_en cleared within about 10 ns of the first unmatched divider edge (10 mV on 30.8 pF at 30 uA), which no watchdog clocked by the divider can do. If that figure is required, the pump or the PFD must limit an unmatched DN itself. The testbench checks the step before the watchdog acts against the pump current over the watchdog's 150 ns (146 mV), and the drift after it against 10 mV, and prints both.

The first watchdog sampled a heartbeat launched on the rising reference edge. Once the FLL or the sampling loop has aligned the divider's rising edge with the reference's, every sample falls inside the heartbeat's own transition. Each sample then resolves to the old or the new value at random, and a run of new, old, new reads as two quiet cycles, which would flag a present reference as lost. The fast heartbeat is now launched on the falling reference edge, half a period away from an aligned divider edge. The model has no metastability, so the loop testbench can't show this hazard, and you should keep the falling-edge launch when you change the watchdog.
