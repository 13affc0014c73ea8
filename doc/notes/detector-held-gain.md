# Detector: held difference moves three times faster than the ring node

## What failed
On the falling ph_s edge, the edge on which the loop locks, the held difference moved by 31 mV per picosecond of edge offset at tt, 22 at ss_hot and 34 at ff_cold, against a ph_s slope of about 10 mV/ps. The effective sampling instant is 74 to 111 ps after the 50% point of the falling samp pulse.

## Cause
The switch gates fall at about 1.5 times the ph_s slope. While ph_s falls, the n switch stays on longer, because its gate-source voltage grows with the falling input, so a later edge is sampled later and the held difference is amplified. The detector's phase gain is therefore not the ph_s slope alone.

## Fix
Not fixed. The loop gain budget must use gain_mv_per_ps from the detector testbench, or the switch clocks must become much faster than the ring edge.
