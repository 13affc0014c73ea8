# Detector: low sampling gain from slow switch clocks

## What failed
The held difference moved by 3.8 mV for each picosecond of ring edge offset, against the 10 mV/ps slope of the ring node, and the effective sampling instant was 80 ps after the pulse's falling edge.

## Cause
The switch clock drivers (w=4 and w=8) took over 100 ps to swing the gates of both samplers (about 100 fF each way). While the gate voltage falls slowly, the instant at which the switch opens follows the input, so a later ring edge is sampled later and most of the slope is lost.

## Fix
The drivers are w=12 and w=24 with a w=2 and w=4 first stage, and the pulse generator's output stage is doubled to w=4 and w=8. With these drivers the switch opens about 40 ps after its gate starts to fall. The held slope read 14.7 mV/ps at ss_hot, above the input slope, because the pmos switch opens last and its turn-off follows a rising input. Check gain_mv_per_ps at every corner.
